"""Pulse trains of the macro from the calibrated model, for the control's Icarus bench."""

import sys
from pathlib import Path

import numpy as np

from model import calibrate
from model.turnmap import FIRST_COUNTED, COUNTED, turns

ROOT = Path(__file__).resolve().parent.parent

TOP_TURNS = FIRST_COUNTED + COUNTED    # pulse 67 ends period 66, the last one counted
WORDS = 128                            # words of each file; unused ones are all ones

# The deciding edge of each turn is a falling clock edge; the turn map counts time from the
# falling edge before the release. pd falls just after a rising edge, so the release lies half
# a clock after the map's edge 0 (the few nanoseconds of pd's path are left out).
PHASE = 0.5

# pulsegen takes dir on the next three rising edges (two synchroniser flops, then the edge
# detector's register) and launches pulse from its own register on the third, which is
# rising edge top + 2 counted from the release edge.
LATENCY = 2

# CASES
# name: (corner, vin)
CASES = {
    "tt_1v30": ("tt", 1.30),
    "tt_1v40": ("tt", 1.40),
    "tt_1v50": ("tt", 1.50),
    "slow_1v20": ("slow", 1.20),
    "slow_1v25": ("slow", 1.25),
    "slow_1v55": ("slow", 1.55),
    "tt_1v14": ("tt", 1.14),
}


def design(corner, vin):
    """The calibrated model at one corner and input; the one place a design is made.

    The parameters are the committed generated files model/params_CORNER.json. Outside their
    1.3 to 1.5 V the currents follow the straight line through them (the model extrapolated).
    """
    params = calibrate.load(ROOT / "model" / f"params_{corner}.json")
    grid = np.asarray(params["vin"], float)
    if not grid[0] <= vin <= grid[-1]:
        extended = dict(params, vin=sorted([*grid, vin]))
        for key in [key for key in ("i_up", "i_dn", *calibrate.SWAPPED) if key in params]:
            slope, offset = np.polyfit(grid, params[key], 1)
            extended[key] = [float(np.interp(v, grid, params[key])) if grid[0] <= v <= grid[-1]
                             else float(slope * v + offset) for v in extended["vin"]]
        params = extended
    return calibrate.design(params, vin)


def train(corner, vin, phase=PHASE):
    """Rising edges after the release that launch pulses 1 to 67, and the model's count."""
    result = turns(design(corner, vin), phase, TOP_TURNS)
    edges = [int(edge) + LATENCY for edge in result.top]
    return edges, int(result.count())


def write(path, count, edges, note):
    """A $readmemh file: the expected count, then the edge of each pulse."""
    if len(edges) + 1 > WORDS:
        raise ValueError(f"a train holds at most {WORDS - 1} pulses")
    if any(later <= earlier for earlier, later in zip(edges, edges[1:])) or (edges and edges[0] < 1):
        raise ValueError("pulse edges must rise and come after the release edge")
    lines = [f"// {note}", f"{count:08x}"] + [f"{edge:08x}" for edge in edges]
    lines += ["ffffffff"] * (WORDS - 1 - len(edges))
    Path(path).write_text("\n".join(lines) + "\n")


def main(folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for name, (corner, vin) in CASES.items():
        edges, count = train(corner, vin)
        write(folder / f"{name}.hex", count, edges, f"{corner} {vin} V, model count {count}")
        print(f"{name}: {corner} {vin} V, first pulse at edge {edges[0]}, count {count}")


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/logic")

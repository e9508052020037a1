"""Icarus runs of the control: the self-checking bench on the model's pulse trains, and the reset test."""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from model import pulses  # noqa: E402

RTL = ["rtl/reset_sync.sv", "rtl/pulse_sample.sv", "rtl/control.sv"]
SILENCE = 256      # clocks without a pulse that end a conversion
SAMPLING = 2       # a pulse launched at edge t is seen by the control's sequence at edge t + 2


def figure(text, name):
    """The whole number printed as 'name = N'; a missing, repeated or garbled line fails."""
    lines = [line for line in text.splitlines() if re.match(rf"\s*{re.escape(name)}\s*=", line)]
    if len(lines) != 1:
        raise ValueError(f"expected one line '{name} = N', found {len(lines)}")
    match = re.fullmatch(rf"\s*{re.escape(name)}\s*=\s*(\d+)\s*", lines[0])
    if not match:
        raise ValueError(f"cannot read a whole number from {lines[0]!r}")
    return int(match.group(1))


def icarus_version(text):
    """Major version from the first line of 'iverilog -V'."""
    match = re.match(r"Icarus Verilog version (\d+)\.", text)
    if not match:
        raise ValueError(f"not an Icarus Verilog version line: {text.splitlines()[0] if text else ''!r}")
    return int(match.group(1))


def stalled_count(edges):
    """Count held at a time-out: from the third pulse to 256 clocks after the last one."""
    if len(edges) < 3:
        return 0
    return edges[-1] - edges[2] + SILENCE


def synthetic(folder):
    """Trains around the time-out, each with the count that the control must show."""
    model, _ = pulses.train("tt", 1.40)
    gaps = [SILENCE - SAMPLING + SILENCE * k for k in range(pulses.TOP_TURNS)]
    every_30 = [30 * k for k in range(1, 11)]
    trains = {
        "gaps_256": (gaps, gaps[-1] - gaps[2]),
        "stall_1v40": (model[:20], stalled_count(model[:20])),
        # the pulse after the gap never comes, since pd clears the macro at the time-out
        "gap_257": (every_30 + [every_30[-1] + SILENCE + 1], stalled_count(every_30)),
        "first_255": ([SILENCE - SAMPLING + 1], 0),
        "silent": ([], 0),
    }
    for name, (edges, count) in trains.items():
        pulses.write(folder / f"{name}.hex", count, edges, f"{name}, expected count {count}")


def run(command, folder):
    result = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    sys.stdout.write(result.stdout)
    sys.stderr.write(result.stderr)
    if result.returncode != 0:
        raise RuntimeError(f"{command[0]} exited with {result.returncode}")
    return result.stdout


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic")).resolve()
    folder.mkdir(parents=True, exist_ok=True)

    version = icarus_version(subprocess.run(["iverilog", "-V"], capture_output=True, text=True).stdout)
    if version < 13:
        raise RuntimeError(f"Icarus Verilog 13 or later is needed, found {version}")

    pulses.main(folder)
    synthetic(folder)

    sources = [str(ROOT / path) for path in RTL]
    figures = {}
    for bench, name in (("logic_tb", "failures"), ("logic_reset_tb", "reset_unknowns")):
        run(["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-o", f"{bench}.vvp", "-s", bench,
             str(ROOT / "benches" / f"{bench}.sv"), *sources], folder)
        output = run(["vvp", "-n", f"{bench}.vvp", f"+trains={folder}"], folder)
        figures[name] = figure(output, name)
    return figures


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, ValueError, OSError) as error:
        print(f"logic bench: {error}", file=sys.stderr)
        sys.exit(1)

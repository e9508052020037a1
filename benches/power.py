"""Active power at vin 1.5 V over whole output periods, with each block's share from the same run.

The deck wires masvif as cells/masvif.spice does, but gives each block's avdd and dvdd pins a
supply source of its own, equal to the macro's, so one run gives the total and every block's
share in both domains. The sources are made from cells/masvif.spice when the bench runs, so
they follow its wiring. An ideal rail shared by every block and one ideal source a block are
the same circuit; 0 V meters in series with one shared rail took four times the Newton
iterations a time point, on their branch currents (design notes).

The run starts awake from an operating point, as the span bench does: pd low from t = 0, vint
held on 0.5 V and the logic held in its reset state while the operating point is solved, so no
wake is simulated and the first ramp starts settled. Averaged over the two periods that follow
the first pulse (at about 0.17 us at tt, then periods of about 0.6 us).
"""

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
from post import HELD, check_held  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
# the third pulse comes at about 1.37 us at tt
STOP = 1.55e-6
SUPPLIES = ("avdd", "dvdd")

# the blocks of the share table, by instance of cells/masvif.spice
BLOCKS = {
    "bias": ["Xbias"], "vi": ["Xvi"], "mirror": ["Xmir"], "intcore": ["Xcore"],
    "cmp": ["Xchi", "Xclo"], "rslatch": ["Xrs"],
    "shifters": ["Xlpd", "Xlck", "Xls0", "Xls1", "Xls2", "Xls3", "Xlsc"], "pulsegen": ["Xpg"],
}

DECK = """Masvif active power at vin 1.5 V, each block on a supply source of its own
.include {header}
.include {netlist}
{macro}
Vdd avdd 0 {{vdd}}
Vdv dvdd 0 {{dvdd}}
Vclk clk_g 0 pulse(0 {{dvdd}} 5n 0.3n 0.3n 9.7n 20n)
Vdrv vdrv 0 {{dvdd}}                                  ; the driver's own supply, kept out of the macro's current
Xdrv1 clk_b clk_g vdrv 0 sg13g2_inv_1               ; the sensor chip's clock driver
Xdrv2 clk clk_b vdrv 0 sg13g2_inv_1
Cclk clk 0 20f                                      ; estimated clock net from the sensor chip
Vpd pd_s 0 0                                        ; awake from t = 0
Rpd pd_s pd 1k
Cpdn pd 0 10f                                       ; estimated pd net
Vref vref_s 0 1.1
Rref vref_s vref 100
Vin vin_s 0 1.5
Rin vin_s vin 10k

Xdut vin vref clk pd pulse avdd dvdd 0 masvif
Cpulse pulse 0 10f                                  ; estimated load of the counter input

* THE OPERATING POINT
* held only while it is solved, released at t = 0 (benches/post.py, HELD; benches/span.sp)
.ic {held}

* only the vectors this deck reads: the whole circuit's every node would take about 1 GB
.save v(pulse) v(avdd) v(dvdd) i(Vdd) i(Vdv) i(Vref) {sources}

.control
set num_threads=1
tran 1n {stop}
wrdata power.dat v(pulse) v(avdd) v(dvdd) i(Vdd) i(Vdv) i(Vref) {sources}
.endc
.end
"""


def supplied(text):
    """cells/masvif.spice with each instance's supply pins on a source of its own; the sources."""
    lines, sources = [], []
    for line in text.splitlines():
        code, _, comment = line.partition(";")
        tokens = code.split()
        if not tokens or not tokens[0].upper().startswith("X"):
            lines.append(line)
            continue
        name = tokens[0]
        for rail in SUPPLIES:
            if rail in tokens[1:]:
                node = f"{rail}_{name.lower()}"
                tokens = [tokens[0]] + [node if t == rail else t for t in tokens[1:]]
                source = f"Vs{rail[0]}_{name.lower()}"
                level = "vdd" if rail == "avdd" else "dvdd"
                lines.append(f"{source} {node} 0 {{{level}}}")
                sources.append((name, rail, source))
        lines.append(" ".join(tokens) + (f" ;{comment}" if comment else ""))
    return "\n".join(lines), sources


def figures(folder, sources):
    columns = 6 + len(sources)
    time, (pulse, v_avdd, v_dvdd, i_avdd, i_dvdd, i_vref, *currents) = measure.read_table(folder / "power.dat",
                                                                                          columns)
    level = 0.5 * np.max(pulse)
    if level <= 0.1:
        raise measure.MeasureError("no pulse after the release")
    edges = measure.crossings(time, pulse, level, rising=True)
    edges = edges[:3]
    if len(edges) < 3:
        raise measure.MeasureError(f"{len(edges)} pulses, three needed")
    window = (time >= edges[0]) & (time <= edges[-1])
    span = edges[-1] - edges[0]

    def mean(current):
        return np.trapezoid(current[window], time[window]) / span

    # the supplies' own levels, read from the run (the corner's vdd and dvdd); a source's
    # current is negative while it delivers
    supply = {"avdd": float(v_avdd[-1]), "dvdd": float(v_dvdd[-1])}
    share = {}
    for (name, rail, _), current in zip(sources, currents):
        block = next((b for b, names in BLOCKS.items() if name in names), None)
        if block is None:
            raise measure.MeasureError(f"{name} is in no block of the share table")
        share[(block, rail)] = share.get((block, rail), 0.0) - mean(current) * supply[rail]
    # the macro's own rails feed nothing once every block has its source: what they carry is
    # printed as the rest, and counts in the total
    rest = {"avdd": -mean(i_avdd) * supply["avdd"], "dvdd": -mean(i_dvdd) * supply["dvdd"]}
    total = {rail: rest[rail] + sum(p for (_, r), p in share.items() if r == rail) for rail in SUPPLIES}
    measure.emit("p_uw", (total["avdd"] + total["dvdd"]) * 1e6)
    measure.emit("p_avdd_uw", total["avdd"] * 1e6)
    measure.emit("p_dvdd_uw", total["dvdd"] * 1e6)
    measure.emit("power_periods", len(edges) - 1)
    for (block, rail), power in share.items():
        measure.emit(f"p_{block}_{rail}_uw", power * 1e6)
    for rail in SUPPLIES:
        measure.emit(f"p_rest_{rail}_uw", rest[rail] * 1e6)
    # vref sources the ladder's current and sinks the V-to-I's; printed apart from the supplies
    measure.emit("i_vref_ua", -mean(i_vref) * 1e6)


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    macro, sources = supplied((ROOT / "cells" / "masvif.spice").read_text())
    names = " ".join(f"i(v.xdut.{source.lower()})" for (_, _, source) in sources)
    held = " ".join(f"v({node})={value}" for node, value in HELD.items())
    deck = DECK.format(header=os.environ["SIGNOFF_HEADER"], netlist=os.environ["SIGNOFF_NETLIST"], macro=macro,
                       sources=names, held=held, stop=f"{STOP * 1e6:g}u")
    (folder / "power.sp").write_text(deck)
    with open(folder / "power.log", "w") as log:
        code = subprocess.run(["ngspice", "-b", "power.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT).returncode
    text = (folder / "power.log").read_text(errors="replace")
    if code != 0 or "timestep too small" in text:
        print(f"power: ngspice failed (exit {code}), see power.log", file=sys.stderr)
        return 1
    try:
        check_held(text, 1)
        figures(folder, sources)
    except measure.MeasureError as error:
        print(f"power: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

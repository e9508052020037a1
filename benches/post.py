"""Figures that ngspice cannot take itself, from the files a deck wrote in $SIGNOFF_DIR."""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
import measure  # noqa: E402

CLOCK = 20e-9


def run_dir():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise measure.MeasureError("SIGNOFF_DIR is not set")
    return Path(folder)


def startup(folder):
    time, (current, supply) = measure.read_table(folder / "startup.dat", 2)
    release = 1e-6
    first = time < 5e-6
    after_release = measure.settle_time(time[first], current[first], release, 0.1)
    # the ramp case counts from the start of the 1 us avdd ramp at 6 us
    if supply[-1] < 0.99 * supply[0] or np.max(supply[(time > 5.5e-6) & (time < 6e-6)]) > 0.01:
        raise measure.MeasureError("supply ramp not as the deck sets it")
    after_ramp = measure.settle_time(time, current, 6e-6, 0.1)
    measure.emit("t_start_us", after_release * 1e6)
    measure.emit("t_start_us", after_ramp * 1e6)


def lin(folder):
    # both swap states: each figure is printed once a state
    for state in (0, 1):
        for name in ("up", "dn"):
            vin, (current,) = measure.read_table(folder / f"lin_{name}{state}.dat", 1)
            if len(vin) != 9:
                raise measure.MeasureError(f"lin_{name}{state}.dat: {len(vin)} inputs, nine expected")
            if np.min(current) <= 0:
                raise measure.MeasureError(f"{name} current does not flow into its output")
            measure.emit(f"{name}_err_pct", measure.line_error_pct(vin, current))
            measure.emit(f"i_{name}13_ua", current[0] * 1e6)
            measure.emit(f"i_{name}15_ua", current[-1] * 1e6)


def wake(folder):
    release = 1e-6
    # the cascode levels that vi and the mirrors take from the bias
    time, (current, pcas, ncas) = measure.read_table(folder / "wake_up.dat", 3)
    measure.emit("t_pcas_us", measure.settle_time(time, pcas, release, 0.01) * 1e6)
    measure.emit("t_ncas_us", measure.settle_time(time, ncas, release, 0.01) * 1e6)

    for name in ("up", "dn"):
        time, (current, *_) = measure.read_table(folder / f"wake_{name}.dat", 3 if name == "up" else 1)
        final = current[-1]
        if final <= 0:
            raise measure.MeasureError(f"{name} current does not flow into its output")
        ready = measure.settle_time(time, current, release, 0.01)
        near = np.nonzero((time >= release) & (np.abs(current - final) <= 0.1 * final))[0]
        slew = time[near[0]] - release
        measure.emit("t_ready_us", ready * 1e6)
        measure.emit(f"t_slew_{name}_us", slew * 1e6)
        measure.emit(f"t_settle_{name}_us", (ready - slew) * 1e6)


def pulse_edges(time, pulse):
    level = 0.5 * np.max(pulse)
    if level <= 0.1:
        return np.array([])
    return measure.crossings(time, pulse, level, rising=True)


def whole(folder):
    release = 6.5e-6
    time, (pulse, hip, lop, vint, supply, vl, direction) = measure.read_table(folder / "whole.dat", 7)
    edges = pulse_edges(time, pulse)
    early = edges[edges < release]
    if len(early):
        raise measure.MeasureError(f"{len(early)} pulses before the release")
    measure.emit("periods", max(len(edges) - 1, 0))
    measure.emit("overlaps", measure.overlap_cycles(time, hip, lop, 0.5 * supply[-1], CLOCK, release))
    measure.emit("vint_min_v", float(np.min(vint[time > release + 1e-6])))
    measure.emit("vint_max_v", float(np.max(vint[time > release + 1e-6])))

    # vl must have settled on its new tap before the lo comparator is clocked again:
    # compare vl at each top turn with vl at the bottom turn that follows
    half = 0.5 * supply[-1]
    tops = measure.crossings(time, direction, half, rising=True)
    bottoms = measure.crossings(time, direction, half, rising=False)
    tops, bottoms = tops[tops > release], bottoms[bottoms > release]
    drift = [abs(np.interp(b, time, vl) - np.interp(t, time, vl))
             for t in tops for b in bottoms[bottoms > t][:1]]
    if not drift:
        raise measure.MeasureError("no down ramp after a top turn")
    measure.emit("vl_drift_mv", max(drift) * 1e3)


# the nodes that an awake start (benches/span.sp, benches/power.py) holds with .ic while its
# operating point is solved: vint on 0.5 V and each store that a wake finds reset held in reset
HELD = {"xdut.vint": 0.5, "xdut.xpg.pdb": 0, "xdut.xpg.xicg.int_gate": 0, "xdut.xpg.xlg.int_gate": 0,
        "xdut.xrs.pdb": 0, "xdut.xrs.q": 0}


def check_held(log, runs):
    """The operating points of an awake start: each solved, each with every held node in the circuit.

    ngspice drops an .ic on a node that does not exist without a word, so each held node must be
    listed in the initial solution."""
    if "Transient op" in log:
        raise measure.MeasureError("the operating point failed and became a transient one")
    solutions = log.split("Initial Transient Solution")[1:]
    if len(solutions) != runs:
        raise measure.MeasureError(f"{len(solutions)} initial solutions, {runs} expected")
    for solution in solutions:
        listed = {line.split()[0] for line in solution.splitlines() if line.strip()}
        missing = [node for node in HELD if node not in listed]
        if missing:
            raise measure.MeasureError(f"held node {missing[0]} is not in the circuit")


def span(folder):
    try:
        log = (folder / "run.log").read_text()
    except OSError:
        raise measure.MeasureError("run.log: cannot read the simulator's log") from None
    try:
        check_held(log, 2)
    except measure.MeasureError as error:
        raise measure.MeasureError(f"run.log: {error}") from None
    frequency = {}
    for name in ("13", "15"):
        time, (vint, direction, *bits, chop) = measure.read_table(folder / f"span{name}.dat", 7)
        # the approached comparator's kick pulls vint back by about 3 mV at each clock edge; a
        # crossing counts again only after vint has fallen 20 mV below the level
        rising = measure.ramp_crossings(time, vint, 0.75, 0.02)
        if len(rising) < 2:
            raise measure.MeasureError(f"span{name}.dat: {len(rising)} rising crossings of 0.75 V, two needed")
        # the run starts from its operating point: the first ramp must rise from 0.5 V at t = 0, and
        # the timed period must hold one bottom turn, on tap code 0 in swap state 0, as after a wake
        if abs(vint[0] - 0.5) > 1e-3 or np.interp(5e-9, time, vint) <= vint[0]:
            raise measure.MeasureError(f"span{name}.dat: vint starts at {vint[0]:.4f} V, not rising from 0.5 V")
        half = 0.5 * np.max(direction)
        bottoms = measure.crossings(time, direction, half, rising=False)
        bottoms = bottoms[(bottoms > rising[0]) & (bottoms < rising[1])]
        if len(bottoms) != 1:
            raise measure.MeasureError(f"span{name}.dat: {len(bottoms)} bottom turns in the timed period, one expected")
        code = sum(int(np.interp(bottoms[0] - 1e-9, time, bit) > half) << k for k, bit in enumerate(bits))
        state = int(np.interp(bottoms[0] - 1e-9, time, chop) > half)
        if code != 0 or state != 0 or chop[0] > half:
            raise measure.MeasureError(f"span{name}.dat: tap code {code}, swap state {state} in the first down ramp; 0 and 0 expected")
        frequency[name] = 1e-6 / (rising[1] - rising[0])
        measure.emit(f"f{name}_mhz", frequency[name])
    measure.emit("df_mhz", frequency["15"] - frequency["13"])


def taps(folder):
    from model.choose import CHOSEN

    time, (direction, *bits, chop) = measure.read_table(folder / "taps.dat", 6)
    half = 0.5 * np.max(direction)
    if half < 1.0:
        raise measure.MeasureError("dir_h never reaches the avdd level")
    bottoms = measure.crossings(time, direction, half, rising=False)
    if len(bottoms) < 20:
        raise measure.MeasureError(f"{len(bottoms)} bottom turns, 20 needed")

    # the code in use during each down ramp, read 1 ns before the ramp ends
    codes = [sum(int(np.interp(t - 1e-9, time, bit) > half) << k for k, bit in enumerate(bits)) for t in bottoms]
    expected = CHOSEN.dither[:len(codes)]
    errors = sum(code != want for code, want in zip(codes, expected))
    print("taps: codes  " + " ".join(str(c) for c in codes), file=sys.stderr)
    print("taps: design " + " ".join(str(c) for c in expected), file=sys.stderr)
    measure.emit("errors", errors)
    measure.emit("turns", len(codes))
    measure.emit("levels_seen", len(set(codes)))

    # the mirror pairs' swap state in each down ramp: 0 after wake, then alternating
    states = [int(np.interp(t - 1e-9, time, chop) > half) for t in bottoms]
    print("taps: swap   " + " ".join(str(s) for s in states), file=sys.stderr)
    measure.emit("swap_errors", sum(state != k % 2 for k, state in enumerate(states)))


BENCHES = {"span": span, "startup": startup, "lin": lin, "wake": wake, "whole": whole,
           "taps": taps}


def main():
    if len(sys.argv) != 2 or sys.argv[1] not in BENCHES:
        print(f"usage: post.py {'|'.join(BENCHES)}", file=sys.stderr)
        return 2
    try:
        BENCHES[sys.argv[1]](run_dir())
    except measure.MeasureError as error:
        print(f"post {sys.argv[1]}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

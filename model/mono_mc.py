"""Monotonic count of one mismatch sample: its own currents and thresholds, the rest calibrated.

For the sample that signoff runs (SIGNOFF_SEED), two block runs of the model bench:
  dc   the up and down currents against vin in both swap states, the swap driven through its
       shifter as in masvif, and the ladder's taps and vh (DC);
  vth  both comparators' thresholds in place, real ladder, clocked (a short transient).
C_eff, latency, dead time and the dither sequence come from the corner's committed calibration
(model/params_CORNER.json). The clocked-turn map then gives the 64-period count at 41 inputs
from 1.3 to 1.5 V over 8 release phases. Printed: the smallest step (min_step_counts), I_d/I_u
at 1.3 and 1.5 V in each swap state (r13_0, r13_1, r15_0, r15_1) and over a pair of periods
(r13, r15), and the thresholds' shifts.
"""

import os
import sys
from pathlib import Path

import numpy as np

from model import bench, calibrate
from model.calibrate import INPUTS, MeasureError
from model.turnmap import turns

PHASES = 8
# four times the model bench's threshold ramp, so a sample's thresholds take 20 clocks at most: a
# threshold to 2 mV, 0.4 % of the window; the currents every 50 mV, between which they are
# straight to 1e-5 (the linearity rows), interpolated to the 41 inputs
RATE = 2e-3
DC_STEP = 0.05


def sample_params(folder, base):
    """The corner's calibration with this sample's currents, taps and thresholds."""
    dc = bench.read_currents(folder)
    shifts = bench.read_thresholds(folder, bench.supply())
    params = dict(base)
    params.update({
        "i_up": [float(v) for v in dc["up"]], "i_dn": [float(v) for v in dc["down"]],
        "i_up1": [float(v) for v in dc["up1"]], "i_dn1": [float(v) for v in dc["down1"]],
        "vh": dc["vh"], "taps": dc["taps"], "vhold": dc["vhold"],
        "vos_hi": shifts["hi"], "vos_lo": 0.5 * (shifts["lo0"] + shifts["lo15"]),
    })
    calibrate.check(params)
    return params, shifts


def figures(params, shifts):
    code = turns(calibrate.design(params, INPUTS[None, :]), calibrate.phases(PHASES)[:, None]).count()
    result = {"min_step_counts": calibrate.min_step(code)}
    for vin in (1.3, 1.5):
        at = int(np.argmin(np.abs(INPUTS - vin)))
        tag = f"r{round(vin * 10)}"
        ratios = [params["i_dn"][at] / params["i_up"][at], params["i_dn1"][at] / params["i_up1"][at]]
        result[f"{tag}_0"] = ratios[0]
        result[f"{tag}_1"] = ratios[1]
        result[tag] = 0.5 * (ratios[0] + ratios[1])
        result[f"s{tag[1:]}"] = result[tag] * params["c_up"] / params["c_dn"]
    result["vth_hi_mv"] = shifts["hi"] * 1e3
    result["vth_lo_mv"] = 0.5 * (shifts["lo0"] + shifts["lo15"]) * 1e3
    return result


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    corner = os.environ.get("SIGNOFF_CORNER", "tt")
    base_path = calibrate.ROOT / "model" / f"params_{corner}.json"
    try:
        base = calibrate.load(base_path)
    except (OSError, ValueError) as error:
        print(f"mono_mc: {base_path.name}: {error}", file=sys.stderr)
        return 1
    texts = bench.decks(os.environ, rate=RATE, dc_step=DC_STEP)
    for name in ("dc", "vth"):
        failure = bench.run(folder, name, texts[name])
        if failure:
            print(f"mono_mc: {failure}", file=sys.stderr)
            return 1
    try:
        params, shifts = sample_params(folder, base)
        values = figures(params, shifts)
    except (MeasureError, ValueError) as error:
        print(f"mono_mc: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        calibrate.measure.emit(name, value if isinstance(value, int) else float(value))
    return 0


if __name__ == "__main__":
    sys.exit(main())

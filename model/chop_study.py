"""The chopped slope ratio on the clocked-turn map: how many mismatch draws lose monotonicity.

Each draw gives the four halves of the swapped pairs their own error: PMOS a and b carry
(1 + dp) and (1 - dp), NMOS a and b (1 - dn) and (1 + dn), dp and dn normal with the given
sigma. In swap state 0 PMOS a feeds the up output and PMOS b the NMOS mirror, whose diode is
NMOS a and output NMOS b; state 1 is the other way:

    I_u0 = I (1 + dp)    I_d0 = k I (1 - dp) (1 + dn) / (1 - dn)
    I_u1 = I (1 - dp)    I_d1 = k I (1 + dp) (1 - dn) / (1 + dn)

so each state's ratio moves by about 2 (dn - dp) and their product stays k^2. k is set so that
the slopes' ratio s = (I_d/I_u)(C_up/C_dn) has the asked mean. A sigma of 0.59 % a half gives
the 1.67 % a state that 30 samples of the schematic gave (mono_mc, r13_0). I and both C come
from the corner's calibration (model/params_CORNER.json); the map runs 8 release phases at the
41 inputs, and a draw fails when a step of the count is below 1.

    python3 -m model.chop_study [--draws 200] [--sigma 0.0059] [--seed 11] [--corner tt]
                                [--schedule period|two|none] MEAN [MEAN ...]

schedule: period swaps every period (the design), two every second period, none never.
"""

import argparse
import dataclasses
import sys

import numpy as np

from model import calibrate
from model.calibrate import INPUTS
from model.turnmap import turns

PHASES = 8          # release phases, as mono_mc


def draw_currents(params, slope, dp, dn, chopped=True):
    up = np.asarray(params["i_up"], float)
    k = slope * params["c_dn"] / params["c_up"]
    result = dict(params)
    result["i_up"] = list(up * (1 + dp))
    result["i_dn"] = list(up * k * (1 - dp) * (1 + dn) / (1 - dn))
    if chopped:
        result["i_up1"] = list(up * (1 - dp))
        result["i_dn1"] = list(up * k * (1 + dp) * (1 - dn) / (1 + dn))
    else:
        result.pop("i_up1", None)
        result.pop("i_dn1", None)
    return result


def min_steps(params, slope, sigma, draws, seed, schedule="period"):
    rng = np.random.default_rng(seed)
    result = []
    for _ in range(draws):
        dp, dn = rng.normal(0.0, sigma, 2)
        q = draw_currents(params, slope, dp, dn, chopped=schedule != "none")
        design = calibrate.design(q, INPUTS[None, :])
        if schedule == "two":
            design = dataclasses.replace(design, swap_every=2)
        code = turns(design, calibrate.phases(PHASES)[:, None]).count()
        result.append(calibrate.min_step(code))
    return np.array(result)


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("means", nargs="+", type=float)
    parser.add_argument("--draws", type=int, default=200)
    parser.add_argument("--sigma", type=float, default=0.0059)
    parser.add_argument("--seed", type=int, default=11)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--schedule", choices=("period", "two", "none"), default="period")
    args = parser.parse_args(argv)
    params = calibrate.load(calibrate.ROOT / "model" / f"params_{args.corner}.json")
    print(f"corner {args.corner}, sigma {args.sigma:g} a half, {args.draws} draws, seed {args.seed}, "
          f"schedule {args.schedule}, {PHASES} release phases")
    print("slope ratio | draws with a step below 1 | 5th percentile of the smallest step")
    for mean in args.means:
        steps = min_steps(params, mean, args.sigma, args.draws, args.seed, args.schedule)
        print(f"{mean:.4f} | {int(np.sum(steps < 1))} | {np.percentile(steps, 5):.0f}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

"""Full conversions at 1.3, 1.4 and 1.5 V on the calibrated model (tt parameters)."""

import sys
from pathlib import Path

import numpy as np

from model import calibrate
from model.turnmap import COUNTED, turns

INPUTS = (1.3, 1.4, 1.5)


def conversions(params, inputs=INPUTS, count=calibrate.PHASES):
    """Count of 64 periods after two discarded ones, for each input, one row a release phase."""
    vin = np.asarray(inputs, float)
    result = turns(calibrate.design(params, vin[None, :]), calibrate.phases(count)[:, None])
    return result.count(), result.conversion()


def main(argv):
    path = argv[0] if argv else calibrate.PARAMS_TT
    params = calibrate.load(path)
    code, periods = conversions(params)
    clock = params["T_clk"]
    print(f"model parameters: {Path(path).relative_to(calibrate.ROOT) if Path(path).is_absolute() else path} (corner {params['corner']})")
    print("| vin (V) | count, first phase | count over 16 release phases | 64 fclk / count (MHz) | periods 3 to 66 (clocks) |")
    print("|---|---|---|---|---|")
    for column, vin in enumerate(INPUTS):
        counts = code[:, column]
        frequency = COUNTED / (counts.mean() * clock) / 1e6
        print(f"| {vin:.1f} | {counts[0]} | {counts.min()} to {counts.max()} | {frequency:.4f} "
              f"| {periods[:, column].min()} to {periods[:, column].max()} |")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

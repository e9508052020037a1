"""Steps of the chosen design's 64-period count against input, one panel a corner (doc/turn-map-steps.png)."""

from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from model.choose import CHOSEN, CORNERS, INPUTS, counts, smooth_fit  # noqa: E402

PHASE_COUNT = 64


def main():
    middle = 0.5 * (INPUTS[:-1] + INPUTS[1:])
    figure, axes = plt.subplots(1, len(CORNERS), figsize=(9, 3), sharey=True, dpi=100)
    for axis, corner in zip(axes, CORNERS):
        code = counts(CHOSEN, corner, PHASE_COUNT)
        step = code[:, :-1] - code[:, 1:]
        ideal = code - smooth_fit(code)
        for row in step:
            axis.plot(middle, row, ".", color="0.75", markersize=2)
        axis.plot(middle, step.min(axis=0), color="C3", label="worst phase")
        axis.plot(middle, np.mean(ideal[:, :-1] - ideal[:, 1:], axis=0), "--", color="C0", label="smooth fit")
        axis.axhline(1, color="k", linewidth=0.6)
        axis.set_title(corner)
        axis.set_xlabel("vin (V)")
        axis.grid(alpha=0.3)
    axes[0].set_ylabel(f"count step, 5 mV ({PHASE_COUNT} phases)")
    axes[0].legend(fontsize=7)
    figure.tight_layout()
    target = Path(__file__).resolve().parent.parent / "doc" / "turn-map-steps.png"
    figure.savefig(target)
    print(f"wrote {target}")


if __name__ == "__main__":
    main()

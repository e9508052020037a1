import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

try:
    import matplotlib
except ImportError:
    sys.exit("plots: matplotlib is needed for the datasheet's plots (pip install matplotlib)")
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

import measure  # noqa: E402
from model import calibrate  # noqa: E402
from model.choose import CLOCK, CORNERS, INPUTS, VREF, phases  # noqa: E402
from model.turnmap import COUNTED, turns  # noqa: E402

DOC = ROOT / "doc"
WAKE_RUN = ROOT / "build" / "signoff" / "masvif.sim.wake"
PHASE_COUNT = 16
RELEASE = 1e-6          # the wake bench releases pd at 1 us
COLOURS = {"tt": "C0", "slow": "C3", "fast": "C2"}


class PlotError(Exception):
    pass


# MODEL
# The calibrated model at each corner, from the committed generated files model/params_CORNER.json.

PARAMS = {}


def design(corner, vin):
    if corner not in PARAMS:
        path = ROOT / "model" / f"params_{corner}.json"
        if not path.exists():
            raise PlotError(f"{path.relative_to(ROOT)} is missing; make it with the model bench at {corner}")
        PARAMS[corner] = calibrate.load(path)
    return calibrate.design(PARAMS[corner], vin)


def counts(corner):
    """64-period counts over the 41 inputs, one row a release phase."""
    return turns(design(corner, INPUTS[None, :]), phases(PHASE_COUNT)[:, None]).count()


def transfer_fit(corner):
    """period = a/(vin - vref) + b, fitted to the mean count over phases; a in V s, b in s."""
    period = counts(corner).mean(axis=0) * CLOCK / COUNTED
    a, b = np.polyfit(1 / (INPUTS - VREF), period, 1)
    return a, b, period


def overhead(corner, vin=1.4):
    """Dead time, turn waits and latency of the period averaged over turn phases, s."""
    point = design(corner, vin)
    ratio = float(point.s_d / point.s_u)
    return (2 * point.restart_delay() + (point.T_clk / 2) * (2 + ratio + 1 / ratio)
            + point.t_L * (ratio + 1 / ratio))


def line_error_pct(frequency):
    """Largest distance of 64 fclk / count from its best-fit line, % of span."""
    fitted = np.polyval(np.polyfit(INPUTS, frequency, 1), INPUTS)
    return float(np.max(np.abs(frequency - fitted)) / (frequency.max() - frequency.min()) * 100)


def transfer_plot(target):
    figure, (left, right) = plt.subplots(1, 2, figsize=(8, 3.2), dpi=90)
    for corner in CORNERS:
        a, b, period = transfer_fit(corner)
        frequency = 1e-6 / period
        fitted = 1e-6 / (a / (INPUTS - VREF) + b)
        left.plot(INPUTS, frequency, ".", color=COLOURS[corner], markersize=3, label=f"{corner}, count")
        left.plot(INPUTS, fitted, "-", color=COLOURS[corner], linewidth=0.8)
        slope, offset = np.polyfit(INPUTS, frequency, 1)
        span = frequency.max() - frequency.min()
        right.plot(INPUTS, (frequency - (slope * INPUTS + offset)) / span * 100, color=COLOURS[corner],
                   label=f"{corner}, b = {b * 1e9:.0f} ns")
    left.set_xlabel("vin (V)")
    left.set_ylabel("64 fclk / count (MHz)")
    left.set_title("transfer; lines: a/(vin - vref) + b", fontsize=9)
    left.legend(fontsize=7)
    right.axhline(0, color="k", linewidth=0.5)
    right.set_xlabel("vin (V)")
    right.set_ylabel("off the best-fit line (% of span)")
    right.set_title("bend from the overhead term b", fontsize=9)
    right.legend(fontsize=7)
    for axis in (left, right):
        axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(target)
    plt.close(figure)


def count_plot(target):
    figure, (left, right) = plt.subplots(1, 2, figsize=(8, 3.2), dpi=90)
    middle = 0.5 * (INPUTS[:-1] + INPUTS[1:])
    for corner in CORNERS:
        code = counts(corner)
        left.fill_between(INPUTS, code.min(axis=0), code.max(axis=0), color=COLOURS[corner], alpha=0.25,
                          linewidth=0)
        left.plot(INPUTS, code.mean(axis=0), color=COLOURS[corner], linewidth=0.8, label=corner)
        step = code[:, :-1] - code[:, 1:]
        right.plot(middle, step.min(axis=0), ".-", color=COLOURS[corner], markersize=3, linewidth=0.7,
                   label=f"{corner}, worst phase")
    left.set_xlabel("vin (V)")
    left.set_ylabel("clocks over 64 periods")
    left.set_title(f"41-point count, {PHASE_COUNT} release phases", fontsize=9)
    left.legend(fontsize=7)
    right.axhline(1, color="k", linewidth=0.5)
    right.set_xlabel("vin (V)")
    right.set_ylabel("count step, 5 mV (counts)")
    right.set_title("smallest step between neighbouring inputs", fontsize=9)
    right.legend(fontsize=7)
    for axis in (left, right):
        axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(target)
    plt.close(figure)


def model_figures():
    lines = []
    for corner in CORNERS:
        a, b, period = transfer_fit(corner)
        code = counts(corner)
        residue = period - (a / (INPUTS - VREF) + b)
        step = code[:, :-1] - code[:, 1:]
        lines.append(f"{corner}: a = {a * 1e9:.2f} ns V, b = {b * 1e9:.1f} ns, "
                     f"fit residue {np.max(np.abs(residue)) * 1e9:.2f} ns at most, "
                     f"code line error {line_error_pct(1e-6 / period):.2f} % of span, "
                     f"smallest step {int(step.min())} counts, "
                     f"overhead of the averaged period at 1.4 V {overhead(corner) * 1e9:.1f} ns")
        for vin in (1.3, 1.4, 1.5):
            column = code[:, int(np.argmin(np.abs(INPUTS - vin)))]
            lines.append(f"  vin {vin:.1f} V: count {column.mean():.1f} (phases {column.min()} to {column.max()}),"
                         f" 64 fclk / count {64 / (column.mean() * CLOCK) * 1e-6:.4f} MHz")
        lines.append(f"  parameters {PARAMS[corner]['generated']}")
    return lines


# WAKE BENCH

def wake_files(folder):
    folder = Path(folder)
    if not folder.is_dir():
        raise PlotError(f"{folder}: no such run folder; run: signoff sim signoff/masvif.toml wake --corner tt")
    found = {}
    for name in ("wake_up.dat", "wake_dn.dat"):
        paths = sorted(folder.rglob(name))
        if not paths:
            raise PlotError(f"{folder}: no {name} in the run folder")
        found[name] = paths[0]
    return found


def wake_plot(files, target):
    try:
        time, (up, pcas, ncas) = measure.read_table(files["wake_up.dat"], 3)
        down_time, (down,) = measure.read_table(files["wake_dn.dat"], 1)
    except measure.MeasureError as error:
        raise PlotError(str(error)) from None
    figure, (left, right) = plt.subplots(1, 2, figsize=(8, 3.2), dpi=90)
    lines = []
    for name, x, current, colour in (("up", time, up, "C3"), ("down", down_time, down, "C0")):
        final = current[-1]
        ready = measure.settle_time(x, current, RELEASE, 0.01)
        left.plot(x * 1e6, current * 1e6, color=colour, label=f"{name}, ready {(ready) * 1e6:.2f} us")
        left.axhspan(0.99 * final * 1e6, 1.01 * final * 1e6, color=colour, alpha=0.15, linewidth=0)
        lines.append(f"wake {name}: settled {final * 1e6:.3f} uA, within 1 % {ready * 1e6:.3f} us after release")
    # In power-down the hold switch joins the bench's 0.75 V on vint to vhold, off this scale.
    left.axvline(RELEASE * 1e6, color="k", linewidth=0.5)
    left.set_xlim(0.5, 2.5)
    left.set_ylim(-2, 1.3 * max(up[-1], down[-1]) * 1e6)
    left.set_xlabel("time (us); pd released at 1 us")
    left.set_ylabel("integrator current (uA)")
    left.set_title("vint held at 0.75 V; 1 % bands shaded", fontsize=9)
    left.legend(fontsize=7)
    right.plot(time * 1e6, pcas, label="pcas")
    right.plot(time * 1e6, ncas, label="ncas")
    right.axvline(RELEASE * 1e6, color="k", linewidth=0.5)
    right.set_xlim(0.5, 2.5)
    right.set_xlabel("time (us)")
    right.set_ylabel("cascode bias (V)")
    right.legend(fontsize=7)
    for axis in (left, right):
        axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(target)
    plt.close(figure)
    return [f"wake run: {files['wake_up.dat'].parent}"] + lines


def main(argv):
    wake_run = Path(argv[0]) if argv else WAKE_RUN
    try:
        files = wake_files(wake_run)
        report = model_figures()
        transfer_plot(DOC / "transfer.png")
        count_plot(DOC / "count.png")
        report += wake_plot(files, DOC / "wake.png")
    except PlotError as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    print("\n".join(report))
    for name in ("transfer", "count", "wake"):
        print(f"wrote doc/{name}.png, {(DOC / f'{name}.png').stat().st_size / 1024:.0f} kB")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

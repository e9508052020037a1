"""C_eff of the vint node at each corner, from the ramps of model/ceff.sp (schematic)."""

import os
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
MODELS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice"
CELLS = ["lsup_fs", "bias", "vi", "mirror", "intcore", "cint", "cmp"]
CLOCK = 20e-9
RELEASE = 1e-6

# name: process, res and cap corner, vdd, dvdd, temperature
CORNERS = {
    "tt": ("tt", "typ", "typ", 3.3, 1.2, 27),
    "slow": ("ss", "wcs", "wcs", 3.0, 1.08, -40),
    "fast": ("ff", "bcs", "bcs", 3.6, 1.32, 85),
}

SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
osdi {osdi}/psp103.osdi
osdi {osdi}/psp103_nqs.osdi
osdi {osdi}/r3_cmc.osdi
osdi {osdi}/mosvar.osdi
"""


def header(corner):
    process, res, cap, vdd, dvdd, temp = CORNERS[corner]
    lib = MODELS / "models"
    return "\n".join([
        f"* vint capacitance at {corner}",
        f".lib {lib}/cornerMOSlv.lib mos_{process}",
        f".lib {lib}/cornerMOShv.lib mos_{process}",
        f".lib {lib}/cornerRES.lib res_{res}",
        f".lib {lib}/cornerCAP.lib cap_{cap}",
        f".lib {lib}/cornerHBT.lib hbt_{res}",
        f".lib {lib}/cornerDIO.lib dio_{process}",
        f".temp {temp}",
        f".param vdd={vdd}",
        f".param dvdd={dvdd}",
        "",
    ])


def fit_slope(path, low, high):
    """Held current and free slope of vint, each over whole clocks on a uniform time grid."""
    data = np.loadtxt(path)
    time = np.arange(0.0, data[-1, 0], 0.05e-9)
    vint = np.interp(time, data[:, 0], data[:, 1])
    held = np.interp(time, data[:, 0], data[:, 3])

    # held current over four whole clocks before release
    before = (time >= RELEASE - 90e-9) & (time < RELEASE - 10e-9)
    current = abs(float(np.mean(held[before])))

    # slope over whole clocks inside the band
    inside = np.nonzero((time > RELEASE) & (vint >= low) & (vint <= high))[0]
    start = time[inside[0]]
    clocks = np.floor((time[inside[-1]] - start) / CLOCK)
    if clocks < 2:
        raise RuntimeError(f"{path.name}: ramp shorter than two clocks")
    span = (time >= start) & (time < start + clocks * CLOCK)
    slope = np.polyfit(time[span], vint[span], 1)[0]
    return current, abs(slope)


def run(corner):
    folder = ROOT / "build" / "ceff" / corner
    folder.mkdir(parents=True, exist_ok=True)
    cells = "".join((ROOT / "cells" / f"{name}.spice").read_text() + "\n" for name in CELLS)
    (folder / "cells.spice").write_text(cells)
    deck = (ROOT / "model" / "ceff.sp").read_text().split("\n", 1)
    (folder / "run.sp").write_text(deck[0] + "\n" + header(corner) + deck[1])
    (folder / ".spiceinit").write_text(SPICEINIT.format(osdi=MODELS / "osdi"))
    if not (folder / "ramp_dn.dat").exists() or "--reuse" not in sys.argv:
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True)
        (folder / "run.log").write_text(result.stdout + result.stderr)
        if result.returncode != 0:
            raise RuntimeError(f"ngspice failed at {corner}, see {folder / 'run.log'}")
    if not (folder / "ramp_dn.dat").exists():
        raise RuntimeError(f"ngspice failed at {corner}, see {folder / 'run.log'}")
    i_up, slope_up = fit_slope(folder / "ramp_up.dat", 0.65, 0.95)
    i_dn, slope_dn = fit_slope(folder / "ramp_dn.dat", 0.55, 0.85)
    return {
        "i_up_ua": i_up * 1e6, "c_up_pf": i_up / slope_up * 1e12,
        "i_dn_ua": i_dn * 1e6, "c_dn_pf": i_dn / slope_dn * 1e12,
    }


def main():
    for corner in [name for name in sys.argv[1:] if name in CORNERS] or list(CORNERS):
        figures = run(corner)
        print(corner, " ".join(f"{name} = {value:.4f}" for name, value in figures.items()))


if __name__ == "__main__":
    main()

"""Simulates the whole converter at the typical corner and prints frequency and period at 1.3, 1.4, 1.5 V."""

import os
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
from post import HELD  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
OUT = ROOT / "build" / "convert"
CLOCK = 20e-9
# each run starts awake from an operating point, as the span and power benches do, and stops
# about 0.15 us after its fourth pulse: the first comes at about 0.17 us at 1.5 V, then periods of
# about 44, 36 and 30 clocks; a run that ends short prints no figure
INPUTS = {1.3: 3.1e-6, 1.4: 2.5e-6, 1.5: 2.0e-6}
CELLS = ["bias", "vi", "mirror", "intcore", "cint", "ladder", "cmp", "rslatch", "lsup", "lsup_ck",
         "lsup_fs", "pulsegen", "masvif"]


def kit():
    pdk = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
    if not pdk.is_dir():
        raise SystemExit(f"convert: no IHP SG13G2 kit under {pdk.parent}")
    return pdk


def deck(pdk, vin, stop):
    models = pdk / "libs.tech" / "ngspice" / "models"
    cells = pdk / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"
    lines = [f"Masvif conversion at vin {vin} V, typical corner",
             f".lib {models}/cornerMOSlv.lib mos_tt",
             f".lib {models}/cornerMOShv.lib mos_tt",
             f".lib {models}/cornerRES.lib res_typ",
             f".lib {models}/cornerCAP.lib cap_typ",
             f".include {cells}",
             ".temp 27",
             ".param vdd=3.3 dvdd=1.2",
             ".option method=gear klu reltol=5e-4 cshunt=1e-15 rshunt=1e12",
             # held only while the operating point is solved: vint on 0.5 V, the logic in reset
             ".ic " + " ".join(f"v({node})={value}" for node, value in HELD.items())]
    lines += [f".include {ROOT / 'cells' / (name + '.spice')}" for name in CELLS]
    lines += ["Vdd avdd 0 {vdd}",
              "Vdv dvdd 0 {dvdd}",
              "Vclk clk_g 0 pulse(0 {dvdd} 5n 0.3n 0.3n 9.7n 20n)",
              "Xdrv1 clk_b clk_g dvdd 0 sg13g2_inv_1",
              "Xdrv2 clk clk_b dvdd 0 sg13g2_inv_1",
              "Cclk clk 0 20f",
              "Vpd pd_s 0 0",
              "Rpd pd_s pd 1k",
              "Cpdn pd 0 10f",
              "Vref vref_s 0 1.1",
              "Rref vref_s vref 100",
              f"Vin vin_s 0 {vin}",
              "Rin vin_s vin 10k",
              "Xdut vin vref clk pd pulse avdd dvdd 0 masvif",
              "Cpulse pulse 0 10f",
              ".control",
              "set num_threads=1",
              f"tran 1n {stop}",
              f"wrdata pulse_{vin}.dat v(pulse)",
              ".endc",
              ".end"]
    return "\n".join(lines) + "\n"


def simulate(pdk, vin, stop):
    path = OUT / f"convert_{vin}.sp"
    path.write_text(deck(pdk, vin, stop))
    env = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=str(pdk.parent))
    result = subprocess.run(["ngspice", "-b", path.name], cwd=OUT, env=env,
                            capture_output=True, text=True)
    (OUT / f"convert_{vin}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise measure.MeasureError(f"ngspice failed at {vin} V, see {OUT}/convert_{vin}.log")
    time, (pulse,) = measure.read_table(OUT / f"pulse_{vin}.dat", 1)
    edges = measure.crossings(time, pulse, 0.6)
    clocks = measure.whole_clocks(edges, CLOCK)
    if len(clocks) < 3:
        raise measure.MeasureError(f"{len(clocks)} periods at {vin} V, three needed")
    return clocks


def main():
    pdk = kit()
    OUT.mkdir(parents=True, exist_ok=True)
    shutil.copy(pdk / "libs.tech" / "ngspice" / ".spiceinit", OUT / ".spiceinit")
    with ThreadPoolExecutor(max_workers=len(INPUTS)) as pool:
        jobs = {vin: pool.submit(simulate, pdk, vin, stop) for vin, stop in INPUTS.items()}
    print("vin_V  periods_clk        mean_clk  f_MHz   (schematic, tt, 3.3 V, 27 C)")
    for vin, job in jobs.items():
        try:
            clocks = job.result()
        except measure.MeasureError as error:
            print(f"convert: {error}", file=sys.stderr)
            return 1
        mean = float(np.mean(clocks))
        print(f"{vin:.1f}    {' '.join(str(c) for c in clocks):18s} {mean:6.2f}   {1e-6 / (mean * CLOCK):.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

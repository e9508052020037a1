"""Output periods 3 to 10 after wake at 1.3 V and 1.5 V: two ngspice runs side by side."""

import os
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
CLOCK = 20e-9
RELEASE = 0.1e-6

# each run stops soon after the pulse that ends period 10 (pulse 11): 9.57 and 6.49 us at tt
# (CI runs of b11ed66 and 0a02b6a), with 0.43 and 0.31 us to spare; a run that ends short
# gives no figure
INPUTS = {"13": (1.3, 10.0e-6), "15": (1.5, 6.8e-6)}

DECK = """Masvif output periods after wake, vin {vin} V
.include {header}
.include {netlist}
.include {root}/cells/masvif.spice

* both supplies ramp up from 0 V in 20 ns with pd high, so the operating point is that of an
* unpowered circuit and the power-down state comes from the transient: the operating point of
* the powered-down macro converged only by luck of the matrix order (design notes); vint starts
* at its hold level, as a long power-down leaves it
Vdd avdd 0 pwl(0 0 20n {{vdd}})
Vdv dvdd 0 pwl(0 0 20n {{dvdd}})
.ic v(xdut.vint)=0.5
Vclk clk_g 0 pulse(0 {{dvdd}} 5n 0.3n 0.3n 9.7n 20n)
Xdrv1 clk_b clk_g dvdd 0 sg13g2_inv_1               ; the sensor chip's clock driver, on dvdd
Xdrv2 clk clk_b dvdd 0 sg13g2_inv_1
Cclk clk 0 20f                                      ; estimated clock net from the sensor chip
Vpd pd_s 0 pwl(0 0 20n {{dvdd}} {release} {{dvdd}} {release_end} 0)
Rpd pd_s pd 1k
Cpdn pd 0 10f                                       ; estimated pd net
Vref vref_s 0 1.1
Rref vref_s vref 100
Vin vin_s 0 {vin}
Rin vin_s vin 10k

Xdut vin vref clk pd pulse avdd dvdd 0 masvif
Cpulse pulse 0 10f                                  ; estimated load of the counter input

.save v(pulse) v(xdut.sel0) v(xdut.sel1) v(xdut.sel2) v(xdut.sel3)

.control
set num_threads=1
tran 1n {stop}
wrdata periods{name}.dat v(pulse) v(xdut.sel0) v(xdut.sel1) v(xdut.sel2) v(xdut.sel3)
.endc
.end
"""


def figures(folder):
    """Shortest and longest of periods 3 to 10, and the tap codes of those periods."""
    for name in INPUTS:
        time, (pulse, *bits) = measure.read_table(folder / f"periods{name}.dat", 5)
        edges = measure.crossings(time, pulse, 0.5 * pulse.max()) if pulse.max() > 0.1 else []
        shortest, longest = measure.period_range(edges, CLOCK, 3, 10)
        measure.emit(f"n{name}_clk", shortest)
        measure.emit(f"n{name}_clk", longest)

        # the tap code of each period's down ramp, read five clocks after its top turn
        half = 0.5 * pulse.max()
        taps = [sum(int(np.interp(t + 5 * CLOCK, time, bit) > half) << k for k, bit in enumerate(bits))
                for t in edges[:-1]]
        counts = " ".join(str(n) for n in measure.whole_clocks(edges, CLOCK))
        print(f"periods at {INPUTS[name][0]} V, in clocks: {counts}", file=sys.stderr)
        print(f"taps of periods 1 to {len(taps)} at {INPUTS[name][0]} V: {' '.join(map(str, taps))}", file=sys.stderr)
        measure.emit("tap_low", int(min(taps[2:10])))
        measure.emit("tap_high", int(max(taps[2:10])))


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    runs = {}
    for name, (vin, stop) in INPUTS.items():
        deck = folder / f"periods{name}.sp"
        deck.write_text(DECK.format(vin=vin, stop=stop, name=name, root=ROOT, release=RELEASE,
                                    release_end=RELEASE + 0.3e-9, header=os.environ["SIGNOFF_HEADER"],
                                    netlist=os.environ["SIGNOFF_NETLIST"]))
        log = open(folder / f"periods{name}.log", "w")
        runs[name] = (subprocess.Popen(["ngspice", "-b", deck.name], cwd=folder, stdout=log,
                                       stderr=subprocess.STDOUT), log)
    failed = []
    for name, (process, log) in runs.items():
        if process.wait() != 0:
            failed.append(name)
        log.close()
    if failed:
        print(f"periods: ngspice failed for {', '.join(failed)}, see periods{failed[0]}.log", file=sys.stderr)
        return 1

    try:
        figures(folder)
    except measure.MeasureError as error:
        print(f"periods: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

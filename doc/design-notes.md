# Design notes

Each failure met while designing, with its cause and fix. Figures are from the schematic, at tt unless a corner is named, from `signoff sim signoff/masvif.toml BENCH --corner C` or from one-off ngspice decks where that is said.

## Simulator and benches

- **Steady current drifted over microseconds.** A 2u/2u hv NMOS with fixed gate and drain drifted 2 % over 7 us in a transient (one-off deck), and a copy of the bias current fell from 1.18 to 1.04 uA while nbias stayed put. Cause: the trapezoidal rule at reltol 1e-3. Fix: `method=gear` for every run (in `[spice]`); gear at reltol 1e-3 and 1e-4 both hold the current to the last digit.
- **Power-down operating point did not converge.** The whole circuit with pd high gave NaN on every node after gmin and source stepping. Removing either vi or intcore made it converge, which points at the nodes between two off devices on the vg path. Fix: `rshunt=1e12` in `[spice]` (3 pA a node at 3.3 V, under 1 nA for the whole macro). vi and the mirror now give those nodes a level (see V-to-I); intcore's yu and yd still float, so rshunt stays.
- **Timestep too small at the clk pin.** With the bench clock through 200 ohm into a bare gate, ngspice stopped at reltol 1e-3 naming node clk; with 1 kohm and an estimated 20 fF it still stopped in the periods run at tt and the whole run at fast. In one-off runs of the failing whole deck at fast, the same deck passed with a CMOS clock driver, without rshunt, with a 0.5 ns print step, or with `cshunt=1e-16`. The first CI run with the driver and `cshunt=1e-16` still stopped in whole at tt (1.698 us), pd at fast and seq at slow. The failing whole deck passed, in one-off runs, at reltol 5e-4, at reltol 1e-4, with abstol 1e-13, with `cshunt=1e-15` or with a 0.5 ns print step, and failed again with maxord 2. Fix, for now: the benches drive clk from two sg13g2_inv_1 at the dvdd level (the sensor chip's driver) into the estimated 20 fF net, and every run uses reltol 5e-4 with 0.1 fF a node (`cshunt`). The cause at the clk pin is not found yet.
- **Whole-circuit runs are slow.** About 90 to 115 s of CPU a simulated microsecond (one-off decks). Most devices are in the 1.2 V standard cells of pulsegen (about 320 transistors of some 570). reltol 1e-4 was 2.3 times slower than 1e-3 and 5e-4 about 1.35 times; trtol 20 was faster but stopped with a timestep error. The periods bench simulates 20 us and sets the CI time.
- **Figures lost between runs in a deck.** Vectors made after one `tran` are gone after the next, and `.meas` cannot take a parameter inside `.control`. Fix: values that cross runs are carried in `set` variables.
- **Extra figures judged.** Intermediate `meas` results print as `name = number`. Fix: those lines go to `/dev/null` and only the figures are echoed.

- **Power-down current read 2.51 uA at fast.** In the CI run of commit fdf95c8 the bench's own clock driver (two sg13g2_inv_1) sat on the macro's dvdd source, so its switching current was counted as the macro's. Fix: the driver has its own supply in the pd and power benches.

## Bias

- **Start-up overshoot.** A strong start-up device (1u/0.5u) drove the branch to 42 uA and the settling was slow. Fix: a 0.3u/2u start-up device; the branch settles to 10 % in 0.22 us after release (0.43 us at slow).

## V-to-I (vi)

- **nbias collapsed at wake.** An nbias pass gate with the local sink gates pulled to vss took charge from nbias at release (0.81 to 0.19 V, 50 ns to recover); wake at slow was 0.81 us. Fix: one NMOS switch in the common source of the sinks, and smaller tail devices; wake at slow 0.63 us (vi alone).
- **Load cascode tops near triode.** A 1u/4u diode for the load cascode bias left 0.2 V across the load tops against a 0.18 V Vdsat. Fix: 1u/8u, 0.28 to 0.36 V.
- **Larger sinks spoiled the wake.** Four times the sink area cut the I_R offset only from 0.33 to 0.26 uA sigma and gave a 7 % overshoot at wake (0.82 us at slow). Reverted. The I_R offset (about 13 mV sigma at the input, 20 fixed-seed samples of the vi bench) moves the absolute frequency, not the span or linearity. It now has the `vi_offset` row (below).

### Input-referred offset

The offset row is `vi_offset` on the vi bench: v(vr) - v(vin) at the operating point at 1.5 V, sigma of 30 fixed-seed samples at tt, at most 5 mV. Each current source in the signal path reaches the input through about (RDEG + 2/gm1)/2 = 160 kohm, because the load mirror doubles the signal current at vg but a source on one side appears once. We found the contributors with one-off op decks (`build/`) that keep mismatch on one device pair at a time, 30 seeds each, at tt. The first cut's sinks were plain 6u/2u devices on nbias at gm/I = 11 /V.

| pair | first cut (mV) | now (mV) | change |
|---|---|---|---|
| fold sinks XNS1/2 | 15.8 | 1.0 | 200 kohm under each sink, from a degenerated replica (XNSR, XRSR) |
| sink resistors XRS1/2 | — | 0.9 | 390 um2 of rppd each |
| tails XPT1/2 | 4.3 | 1.4 | 4u/8u (ng=2) in place of 2u/2u |
| input pair XP1/2 | 1.8 | 1.1 | 16u/2u (ng=4) in place of 8u/1u |
| load XPL1/2 | 1.6 | 1.2 | unchanged, now at 0.5 uA |
| cascodes | 0.4 | 0.02 | unchanged |
| RDEG, R, MP0, biases | 0 | 0 | common to both sides |

Attempts, each the vi bench at tt with 30 samples (`signoff sim signoff/masvif.toml vi --corner tt --samples 30`), wake from the wake bench at slow:

| attempt | vos sigma (mV) | wake at slow (us) |
|---|---|---|
| first cut | 14.69 | 0.57 |
| degenerated sinks (2.6 uA, 200 kohm) on their own replica and cascode diode | 5.04 | not run |
| plus larger sinks, pair and tails, and 75 kohm under each tail | 3.39 | 1.66 |
| as above without the tail resistors | 3.51 | 1.58 (one-off deck) |
| plus a filter on the tail gates and Cc 0.3 pF | 3.09 | 0.59 (one-off deck) |
| the tail resistors again, with the filter | 2.63 | 0.85 (one-off deck) |
| 4u/8u tails, no tail resistors, filter | 2.26 | 0.71 (one-off deck) |
| the same with the power-down levels below (the sample draws move with the netlist) | 2.71 | 0.66 |

- **Degenerated sinks had no headroom under ncas.** With the cascode gate on ncas, f1 sits at 0.34 V, less than a 0.5 V resistor drop. Fix: vi makes its own cascode gate (ncl), a diode on top of the sink replica, which puts f1 and f2 at about 1.35 V. vi no longer uses ncas.
- **Wake at slow grew from 0.57 to 1.66 us.** At release the bias start-up drives nbias to about 1.1 V for some 50 ns at slow, and ptail follows it down to 1.07 V. The plain tails then carried several times their current, while the degenerated sinks rose only by the resistor's share, so f1 and f2 were pulled up to ncl, NC1 was off and vg stayed at avdd until ptail settled (about 0.3 us). The first cut hid this because its sinks sat on nbias and overshot with it. Fix: a 140 kohm rhigh between ptail and the tail gates, about 30 ns with their gate capacitance, so the sinks lead at release (without it 1.1 us at slow, with it 0.7 us). Resistors under the tails made it worse (0.85 us), since a degenerated diode lets ptail fall further.
- **vg slewed at about 1 V/us.** The degenerated pair steers only about 1.2 uA for the 0.4 V between vin and vr at release, so vg moves at about 1.7 uA into 1 pF. Fix: Cc 0.6 to 0.3 pF; PM 72 to 79 deg at every corner (stab bench), UGF 2.1 to 3.6 MHz.
- **Moving the start-up's precharged node did not remove the nbias overshoot.** At release su1 (charged to avdd in power-down) shares its charge with su, and su jumps to 2.5 V. With the switch moved to the avdd side, and with a weaker start-up pull-down, nbias still overshot to 1.1 to 1.45 V, and the wake at slow (tails unfiltered, one-off decks) stayed at 1.59 us or grew to 1.8 to 1.9 us against 1.58 us, so bias was left as it was.
- **The wake leans on the bias overshoot.** The vi bench, with ideal biases that do not overshoot, reads 1.19 us from release (0.70 us in the first cut): ptail, then ncl and nsr, are charged by 1 uA each. The wake bench with the real bias reads 0.46, 0.66 and 0.54 us at tt, slow and fast.
- **The OTA draws 8.0 uA at tt** (7.1 uA in the first cut): the sink replica adds 1 uA and the sinks drop from 2.8 to 2.6 uA.

### Power-down levels

In power-down these nodes sat between two devices that were both off: s1, s2, f1, f2 (tails off, pair, sinks and cascodes off), c1, c2 (load and its cascode), dp0 (MP0 and MC0), nbc (the stacked cascode-bias sinks), ncl and nsr (the new replica), nsw (the sink source switch), and in the mirror ym (XPm and XPmc) and xm (XNmc and XNm).

- Each now has a small switch: NMOS to vss on pd_h for s1, s2, f1, f2, nbc, ncl, nsr and xm; PMOS to avdd on pdb_h for c1, c2, dp0 and ym. The sink source switch is gone and the sinks return to vss, since its node floated and nbias is held at vss in power-down by the bias. The vi bench now holds its ideal nbias, pcas and ncas off in power-down as the bias does.
- The switches add nothing to the offset (0.00 mV with mismatch on them alone); the wake at slow reads 0.66 us with them.
- One-off op decks of the whole circuit in power-down without rshunt: with these cells and intcore as it is, the op fails at tt (gmin and source stepping), and converges with the ss models at 27 C and at fast; with two more switches in a scratch copy of intcore (yu to avdd, yd to vss), it converges in all three. intcore's yu and yd are the nodes that still need a level.
- Without rshunt (a development copy of the configuration): the pd bench at fast reads 0.231 uA (avdd 0.017, dvdd 0.214), with no failed operating point in its log; the CI run with rshunt read 0.234 uA. That bench starts awake, so its operating point is not the power-down one. The wake bench, which starts in power-down, reads 0.65, 0.46 and 0.54 us at slow, tt and fast without rshunt, as with it.

## Comparator

- **Strong tail, large offset.** A 4u/0.4u tail switch gave 17.4 and 9.6 mV offset sigma (lo, hi): the pair ran at large overdrive and the latch mismatch reached the input. Fix: a current-limited 0.3u/1u tail, 4.9 and 4.0 mV.
- **Long tail, slow decision.** A 0.6u/4u tail coupled the clock edge into the tail node and starved regeneration: 4.8 ns. Fix: 0.3u/1u, 2.3 ns.
- **Short input devices.** L = 0.5u gave 6.0 mV at lo from the length mismatch. Fix: L = 0.8u.

## RS latch

- **Turn-off through four gates.** up fell 0.82 ns after hip. Fix: upb from qb through a NAND, 0.59 ns.

## Ladder and thresholds

- **Kick spiked vl through the selector.** With 0.5u tap switches the lo comparator's kick lifted vl by 60 mV in the evaluate phase and the first evaluation after parking fired at once: the converter turned at vint 0.79 V instead of 0.5 V (whole bench). Fix: 10u switches, about 0.5 kohm in the path.
- **lo threshold shift above 2 mV** (cmp bench, continuous clocking, tt). Attempts: 2 pF taps with 10u switches, 4.68 mV; 5 pF on the dither taps, 4.73 mV; 5 pF taps plus 1 pF on vl, 4.46 mV; 4u switches, 7.85 mV. The shift does not follow the tap capacitance, so it is not the kick's step on the tap. It stays open with its best figure; a lower tap impedance or a smaller kick from the input pair is next.

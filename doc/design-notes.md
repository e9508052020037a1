# Design notes

Each failure met while designing, with its cause and fix. Figures are from the schematic, at tt unless a corner is named, from `signoff sim signoff/masvif.toml BENCH --corner C` or from one-off ngspice decks where that is said.

## Simulator and benches

- **Steady current drifted over microseconds.** A 2u/2u hv NMOS with fixed gate and drain drifted 2 % over 7 us in a transient (one-off deck), and a copy of the bias current fell from 1.18 to 1.04 uA while nbias stayed put. Cause: the trapezoidal rule at reltol 1e-3. Fix: `method=gear` for every run (in `[spice]`); gear at reltol 1e-3 and 1e-4 both hold the current to the last digit.
- **Power-down operating point did not converge.** The whole circuit with pd high gave NaN on every node after gmin and source stepping. Removing either vi or intcore made it converge, which points at the nodes between two off devices on the vg path. First fix: `rshunt=1e12` in `[spice]`. vi and the mirror now give those nodes a level (see V-to-I), and intcore holds yu and yd (see the core's power-down levels), so the whole circuit's power-down operating point converges at tt, slow and fast without it, and `rshunt` is gone from every configuration.
- **Timestep too small at the clk pin.** With the bench clock through 200 ohm into a bare gate, ngspice stopped at reltol 1e-3 naming node clk; with 1 kohm and an estimated 20 fF it still stopped in the periods run at tt and the whole run at fast. In one-off runs of the failing whole deck at fast, the same deck passed with a CMOS clock driver, without rshunt, with a 0.5 ns print step, or with `cshunt=1e-16`. The first CI run with the driver and `cshunt=1e-16` still stopped in whole at tt (1.698 us), pd at fast and seq at slow. The failing whole deck passed, in one-off runs, at reltol 5e-4, at reltol 1e-4, with abstol 1e-13, with `cshunt=1e-15` or with a 0.5 ns print step, and failed again with maxord 2. Fix, for now: the benches drive clk from two sg13g2_inv_1 at the dvdd level (the sensor chip's driver) into the estimated 20 fF net, and every run uses reltol 5e-4 with 0.1 fF a node (`cshunt`). The cause at the clk pin is not found yet; see the second round below.
- **Whole-circuit runs are slow.** About 90 to 115 s of CPU a simulated microsecond (one-off decks). Most devices are in the 1.2 V standard cells of pulsegen (about 320 transistors of some 570). reltol 1e-4 was 2.3 times slower than 1e-3 and 5e-4 about 1.35 times; trtol 20 was faster but stopped with a timestep error. The periods bench simulates 20 us and sets the CI time.
- **Figures lost between runs in a deck.** Vectors made after one `tran` are gone after the next, and `.meas` cannot take a parameter inside `.control`. Fix: values that cross runs are carried in `set` variables.
- **Extra figures judged.** Intermediate `meas` results print as `name = number`. Fix: those lines go to `/dev/null` and only the figures are echoed.

- **Power-down current read 2.51 uA at fast.** In the CI run of commit fdf95c8 the bench's own clock driver (two sg13g2_inv_1) sat on the macro's dvdd source, so its switching current was counted as the macro's. Fix: the driver has its own supply in the pd and power benches.

## Bias

- **Bias relaxed at 3.6 V and -40 C.** In the crossing run (doc/crossings.md) the bias current wandered between 1.18 and 1.68 uA with a period of about 1.5 us at ff_cold, ss_split and sf_split, so neither the start-up nor the wake bench found it settled. The start-up node su crept up to the start-up device's threshold and kicked the loop again: its 0.3 uA pull-up, stronger at 3.6 V and cold, nearly matched the 1 uA that XNs sinks at nbias = 0.73 V. Fix: XNs as two nbias units, so it sinks up to 2 uA once biased; it is off while nbias is low, so start-up from zero is unchanged.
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
- **lo threshold shift above 2 mV** (cmp bench, continuous clocking, tt). Attempts: 2 pF taps with 10u switches, 4.68 mV; 5 pF on the dither taps, 4.73 mV; 5 pF taps plus 1 pF on vl, 4.46 mV; 4u switches, 7.85 mV. The shift did not follow the tap capacitance.
- **Most of that shift was the bench's.** Each comparator lifts vint by about 5 mV while it evaluates and takes the charge back in reset, and the bench read vint at the output edge, kick included. Read at the falling clock edge that starts the deciding evaluation (vint's own level, which is what sets the turn), the lo threshold was -0.71 mV and the hi threshold -2.30 mV at tt on the four-tap ladder. What remains is the tap's ripple under the kick at the deciding edge: -2.39 mV on the lo tap, -3.23 mV on vh (2 pF behind about 20 kohm). Fix: 5 pF on vh, about the vint node's capacitance, so a kick moves both inputs alike: hi -1.53 mV. The bench prints both readings (vth_*_mv and vth_*_kick_mv) and the ripple.
- **One decoupling cap at vl did not serve the 16 taps.** With the taps bare and 2 pF at vl after the selector, the lo threshold moved to -3.85 mV (ripple -3.8 mV), and vl, refilled through the taps' 59 kohm, would not settle within the 22 clocks between a tap step and the next lo decision at 1.5 V. Fix: 2 pF on each tap ahead of a 10u-switch tree (about 0.5 kohm through four levels): lo +1.76 and +1.78 mV at the two end taps, hi -1.47 mV (cmp bench, tt, schematic).
- **The hi threshold left its band at one crossing.** With 5 pF on vh, the cmp bench read the hi threshold at -2.11 mV at ff, 3.6 V, -40 C (crossing ff_cold, in the crossing run of 2d86967 and again in a single-bench run on 4266f9d), against the 2 mV band that the tt row holds; -1.71 mV of it was vh's ripple at the deciding edge. Cause: the kick lifts vh while the comparator evaluates and the 20 kohm behind vh lets it settle about its tap, so at the deciding edge vh sits below the tap by about half the kick, while vint carries no such offset. More capacitance cannot change vh's average, but it shrinks the kick in proportion, and the eval-phase mismatch between the two inputs turned out the smaller term. Fix: 10 pF on vh. Single-bench runs of the cmp bench (`signoff sim ... cmp --corner C`, commit c1f17f1's ladder): hi -0.75 mV at tt and -1.51 mV at ff_cold (ripple -0.87 mV); at the other crossings -0.33 to -1.27 mV (doc/crossings.md). The cap costs about 3300 um2 of MIM more.
- **The hold lifted every dither tap for microseconds.** The pd bench, with vint now printed 2 us into the power-down, read 13.1 mV off 0.5 V at fast where the datasheet expected under 5 mV from a 0.36 us time constant (single-bench run on 85ee7ce). A one-off run with vint written out showed a drop from 0.78 to 0.537 V within 0.06 us and then a tail of about 1.8 us. Cause: vhold sits between dither taps t7 and t8 with a few hundred ohms to each, so the hold shares vint's charge with the 16 tap capacitors (2 pF each) and vhold's 1 pF, (5 x 0.781 + 33 x 0.5) / 38 = 0.537 V, and the whole cluster then drains through the string's 60 kohm, about 2.3 us. While it does, every lo threshold sits high by up to 74 mV (from vint at 1.1 V), so a conversion released soon after a power-down would count with shifted thresholds; the two discarded periods cover about 1.7 us. The hold itself stays: a hold target off the string would need a second divider on vref. Fix: the control sleeps 1024 clocks (20.48 us) after any power-down, and after reset, before it releases pd (rtl/control.sv); the new `hold` bench (ladder, cint and the hold switch) reads the taps' lift left then: 0.009, 0.040 and 0.001 mV at tt, slow and fast (time constants 2.27, 2.71 and 1.86 us; single-bench runs), against a project row of 0.3 mV, a tenth of a dither step. With the sleep counter the control's flow ran into the hold repair's buffer limit at a 0.3 ns hold margin; the margin is now 0.2 ns.

## Turn map and design constants

- **Held current read 40 % low in the C_eff deck.** The first read gave 6.66 uA of up current at tt against 11.23 uA in the lin bench. The cause was averaging the raw samples: ngspice crowds its time steps around the comparator's kick spikes, so the spikes outweighed the rest. Fix: interpolate on a uniform grid and average over whole clocks (11.24 uA).
- **The landed constants are not monotonic on the map.** The four periodic taps leave a smallest step of -2, -2 and -3 counts at tt, slow and fast (16 phases). The residue is 12 to 17 counts rms, because a four-period dither does not decorrelate the turns. Fix: slopes 0.7 % apart (13/8 and 18/11) and a 16-level LFSR dither.
- **A 16-level dither over 120 mV misses the period window.** With the landed ratios, periods at tt run from 40 to 52 clocks at 1.3 V and from 23 to 29 at 1.5 V, because the dither moves each period's window by up to 12 %. Fix: 45 mV, the smallest that keeps the map's stress figure near its best.
- **The XNOR LFSR from all-zero missed the low tap in periods 3 to 10.** With code bits 0 to 3 of the state, code 0 appears only on the first down ramp after wake. Fix: code bits 2 to 5, which stay zero for the first three ramps, so codes 0 and 15 both fall in periods 3 to 10.
- **Equal slopes lock whatever the dither.** At r = 1 the top wait maps onto itself each period, so the count follows the wake ramp alone in steps of 128. Fix: r = 144/143, which lets the wait drift by about a tenth of a clock a period.

## Comparator layout

The comparator is drawn by `layout/core.py` (`make layout`, gdstk from PyPI) as 18.84 x 15.98 um (301 um2 as signoff measures it). The input pair is one row of four 1.25 um fingers each, common centroid with a dummy on tail at each end (`D A A B B B B A A D`), so xn and xp each get two inner drains; `cells/cmp.spice` now says ng=4 for XM1 and XM2 to match. Below it, the latch and buffers stand in mirrored columns, each a PMOS over an NMOS on one gate line. The reset switches sit in two mirrored strips under the substrate tie, and reach xn, xp, op and on through Metal3. Figures are from `signoff run signoff/cmp.toml` (extracted, tt, 30 fixed-seed samples) unless a run names another source.

| result | extracted | schematic |
|---|---|---|
| DRC (kit's KLayout deck) | no violation | |
| LVS (netgen) | 19 devices and 7 ports match | |
| wiring capacitance | 26.4 fF | |
| offset sigma, 0.5 V, 30 samples | 4.48 mV | 4.87 mV (`signoff sim signoff/cmp.toml offset --corner tt --schematic`) |
| offset mean of those samples | 3.04 mV | 0.28 mV |
| tl at 5 mV overdrive, tt | 2.62 to 2.70 ns | 2.24 to 2.29 ns |
| tl, slow and fast (2 samples each) | 2.78 and 2.61 ns | 2.35 and 2.28 ns |

- **Metal1 and Metal2 pads under the minimum area.** A via pad of 0.29 um (the endcap all round) is 0.084 um2 against M1.d's 0.09; a lone Metal2 pad under a via stack was below M2.d's 0.144 um2. Fix: 0.31 um Metal1 pads, and a 0.39 um Metal2 pad only where a via1 and a via2 stack off the straps.
- **Notches on the straps.** With the 0.39 um Metal2 pad on every via1, two pads 0.53 um apart on one strap left a 0.14 um notch (M2.b). Fix: a via1 or via2 on a strap takes a pad no wider than the strap.
- **Pins wider than their metal.** 0.29 um pin boxes stuck out of 0.24 um straps and the drain joins (Pin.e, Pin.f). Fix: 0.16 um pin boxes.
- **Systematic offset from the channel straps.** With the straps ordered avdd, xn, xp, tail from the latch up, the 30 extracted samples averaged -6.3 mV (sigma 4.0 mV) against 0.28 mV on the schematic. The extracted netlist showed why: xp coupled 1.42 fF to tail and xn only 0.31 fF, while xn had 1.71 fF to avdd and xp 0.58 fF. tail moves when the clock falls, so it pushed charge into xp alone. Fix: the order avdd, xp, tail, xn, avdd from the latch up, with the xn and xp straps equally long (xp to tail 1.52 fF, xn to tail 1.60 fF, both about 1.75 fF to avdd). A one-off nominal run of the bench (no mismatch) then gave 1.9 mV extracted and -0.02 mV on the schematic. The rest comes from the op and on wires, which cross in Metal1 at two heights. The row's figure is the sigma about the mean, so this part does not enter it.
- **Latency grows by 0.4 ns when extracted.** The 26 fF of wiring, mostly on op, on and the straps, adds about 0.4 ns to the schematic's 2.27 ns at tt. This is still well inside the 4 ns planned at typical.
- The planted layout fault (`tests/faults/avdd_spine_via.patch`) drops the via stack where the avdd spine meets the well tie. signoff's faults check catches it in LVS because the five avdd-sourced PMOS lose their avdd.

## Integrator core layout

The integrator core is drawn by `intcore()` in `layout/core.py` (`make layout`) as 50.24 x 25.33 um (1273 um2 as signoff measures it). From the bottom up it holds a substrate tie along the whole width, the down output row, the down cascode row, the NMOS switch strip, a channel of gate straps, the PMOS switch strip, the up cascode row, the up output row and the well tie.

- The output rows are written as patterns with a dummy at each end: `D N N N N N N N N N N N N N N N N N N D` (18 fingers of 2u/2u) and `D P P P P P P P P P P P P P D` (13 fingers of 2u/2u). The up row has an odd count, so it ends on avdd at one side and on yu at the other. Each dummy takes the net of the column beside it (all terminals on vss, avdd or yu), and LVS drops shorted dummies, so `cells/intcore.spice` needed no change.
- The cascodes (18 and 13 fingers of 2u/0.5u) sit between the output rows and the switches, centred on them, without dummies, since a cascode's mismatch barely moves the output current.
- The gates of each row join in a poly bar beyond the Activ edge, contacted past both row ends and strapped in Metal2. Source and drain stubs cross the bar in Metal1, so no gate contact stands between two columns. On the 0.5 um cascodes a contact there would sit exactly at the 0.18 um Metal1 space.
- yd and yu each join two rows of different finger pitch. An output via and a cascode via could land 0.36 um apart, which leaves 0.05 um between their Metal1 pads. Each of these straps is therefore wide enough for two rows of vias, one per device.
- The switches use a 0.58 um column between gates, wider than the mirror rows' 0.38 um, so each gate contact clears the next column's stub. The NMOS strip reads vhold, pd_h, vint, dn, xd, dnb, avdd. Its xd column lies over a cascode xd column, so both vias land on one spot. The PMOS strip reads vss, up, xu, upb, vint.
- vint is one Metal3 spine between the two strips' vint columns. The dumps reach their supplies on Metal3 spines, avdd from the NMOS strip up to the well tie and vss from the PMOS strip down to the substrate tie. The five switch gate straps and vhold run to the left edge, where the latch's drivers will arrive.
- The estimated 40 fF wire load on vint is gone from `cells/intcore.spice`. The core's own vint wiring is now extracted (1.1 fF). The wiring of vint between blocks (cint, both comparators, the core) is estimated at the top level instead, 30 fF in `cells/masvif.spice`, and `signoff/masvif.toml` simulates the extracted core.

Figures are from `signoff run signoff/intcore.toml` on commit dd31706 (SIGNOFF PASS) unless a row names another source. The headroom bench is a DC sweep, so the wiring capacitance does not enter it. The extracted junction areas move its figures only in the fifth decimal place.

| result | extracted | schematic |
|---|---|---|
| DRC (kit's KLayout deck) | no violation | |
| LVS (netgen) | 9 devices and 14 ports match | |
| wiring capacitance | 93.4 fF (vint 1.1 fF) | |
| farthest N+ from a substrate tie | 10.05 um (one-off script over the GDS; LU.b allows 20 um) | |
| headroom.shift_pct, tt / slow / fast | 0.116 / 0.167 / 0.127 % | 0.116 / 0.167 / 0.127 % (`signoff sim signoff/intcore.toml headroom --corner C --schematic`) |
| headroom.range_pct, tt / slow / fast | 0.246 / 0.248 / 0.697 % | 0.246 / 0.248 / 0.697 % |

- No DRC or LVS failure was met. The first run of each passed, since the rule values above were worked out before drawing. A placement slip was caught by reading the coordinates before that run. The end column of a strip sits 0.15 um from the Activ edge, not half a column from the gate, so the first offsets put the NMOS xd column 0.1 um off the cascode's and the PMOS vint column 0.2 um off the NMOS one. Fix: the strips' offsets are computed from the end-column position.
- The headroom bench now `.include`s lsup_fs, bias, vi and mirror from `cells/`, because the core's configuration lists intcore alone. `signoff sim signoff/masvif.toml headroom --corner tt`, where those are listed cells, still runs and gives the same figures (shift_pct 0.11586 %).

### Power-down levels in the core

In power-down yu sat between XPu (vg parked at avdd) and XPuc (pcas parked at avdd), and yd between XNd (ngd tied off) and XNdc. These were the last two floating nodes, so the whole circuit's power-down operating point still needed `rshunt` in the simulator options.

- Fix: XPpdu (yu to avdd on pdb_h) and XNpdd (yd to vss on pd_h), both 0.5u/0.5u. They are kept small because their junctions load yu and yd, which carry the output current. pdb_h now drives a device in the core.
- Each is drawn left of its cascode row, beside the yu or yd strap. Its source column continues an avdd or vss column of the output row, its drain reaches the strap through one via, and its gate comes from the channel's pdb_h or pd_h strap on a Metal3 line. The output rows, their dummies and the cell's 50.24 x 25.33 um are unchanged.

Figures are from `signoff run signoff/intcore.toml` (SIGNOFF PASS), against the run on dd31706 above.

| result | before | with the levels |
|---|---|---|
| DRC (kit's KLayout deck) | no violation | no violation |
| LVS (netgen) | 9 devices and 14 ports match | 11 devices and 14 ports match |
| wiring capacitance | 93.4 fF | 96.7 fF (yu 11.0, yd 13.4, vint 1.1 fF) |
| headroom.shift_pct, tt / slow / fast, extracted | 0.116 / 0.167 / 0.127 % | 0.116 / 0.167 / 0.127 % |
| headroom.range_pct, tt / slow / fast, extracted | 0.246 / 0.248 / 0.697 % | 0.246 / 0.248 / 0.697 % |

Power-down without `rshunt` was run from a development copy of `signoff/masvif.toml` with `rshunt=1e12` removed, on the extracted core. The one-off op decks (`build/`) hold pd high from the start and run `op` alone on the whole circuit.

| run | without the levels | with the levels |
|---|---|---|
| whole-circuit op in power-down, tt (one-off deck) | gmin and source stepping fail, transient op | converges (dynamic gmin stepping), yu 3.3 V, yd 5 nV |
| the same at slow and fast | not run | converges at both |
| wake bench, fast (`signoff sim ... wake --corner fast`) | no failed op, t_ready 0.566 to 0.570 us | no failed op, t_ready 0.566 to 0.570 us |
| pd bench, fast (`signoff sim ... pd --corner fast`) | no failed op, 0.334 uA (avdd 0.026, dvdd 0.309) | no failed op, 0.337 uA (avdd 0.028, dvdd 0.309) |

- The levels add about 2 nA to the avdd current in power-down at fast. The pd bench starts awake, so its operating point is not the power-down one.
- `rshunt` was removed from every configuration afterwards (see Simulator, second round).

### The chopped core, redrawn

The core was redrawn for the swapped pairs (commit 4e52b28, `intcore()` in `layout/core.py`): 97.8 x 43.2 um in place of 50.2 x 25.3 um, since each pair has twice the fingers of the old output. Each pair and each cascode pair is one row of interleaved halves, written out as a pattern (`A` a finger of half a with its source on the left, `a` with it on the right, `D` a dummy on its rail, `|` a break). `matched()` asserts one centroid and one orientation mix for both halves:

- PMOS pair `D A a B b A | B b A a B b B b A a B | A a A a B b A a B b D`. Thirteen fingers a half cannot split evenly, so each half has 7 and 6, the same for both. Both end dummies have gate and diffusion on avdd.
- NMOS pair: eighteen fingers a half, 9 and 9, with two vss dummies inside the row that bring both halves onto one centroid and identical dummies at both ends.
- Every a strap and its b strap run equally long between rail shields. xu and xd are short Metal1 links in the middle of their swap-switch rows (`ngd | a | x | b | ngd`). vhold runs on the far side of the steering row from xd (L3).

From the extraction of `signoff run signoff/intcore.toml` (SIGNOFF PASS: DRC no violation, LVS 25 devices and 16 ports, headroom 0.121 / 0.168 / 0.183 % at tt / slow / fast), the net totals are xu 0.47 against xd 0.34 fF (3.67 against 5.15 fF before). ya and yb read 36.35 and 36.36 fF, na and nb 48.38 and 48.35 fF, pa and pb 12.70 and 12.45 fF, and nac and nbc 16.39 and 15.61 fF. The coupling between vhold and xd is 0 fF. nac has 11 drain columns against nbc's 10, and pa's and nac's straps lie farther from their rows, so those two pairs differ by 2 and 5 %. The swap cancels a difference between a and b over two periods. The farthest N+ from a substrate tie is now 17.2 um (`make rules`; LU.b allows 20 um), against 10.05 um before.

## Simulator, second round

- **Timestep too small at the first top turn.** With the chosen constants, the 1.3 V periods run stopped at 0.839 us, the first top turn after wake, with "timestep too small ... trouble with node clk" (and once at clk_g while the bench clock came through 1 kohm). The failure repeats exactly on the same deck. In one-off runs of that deck to 1 us: `cshunt=1e-15` passed, a 0.5 ns print step passed (11 % slower), and dropping `rshunt` passed too, on a netlist from before the power-down levels, whose operating point fell back to a transient one. First fix: 1 fF a node (`cshunt=1e-15`), the least wiring any net has, and the bench clock driver fed straight from the pulse source, since the driver itself is the clock's source impedance. The 1.5 V run then stopped at 1.639 us, at the same phase of the clock cycle (14.25 ns, nothing switching), again at clk. A sine source into the driver, which has no breakpoints, moved the stop to the pd pin at 0.164 us, so it is not the source's edges; itl4 = 100 failed at the same instant. Each of these passed one or both failing decks: the KLU solver (both), a 0.5 ns step (both, 11 % slower), gmin 1e-11, abstol 1e-13, no rshunt. Fix: KLU in every configuration, with 1 fF a node; KLU was also about 15 % faster. We take the failure to be an ill-conditioned matrix once the step is cut (C/h of the shunt caps against 1e-12 S), not a circuit event, but that is not proven.

## RS latch layout

The RS latch is drawn by `rslatch()` in `layout/core.py` (`make layout`) as one row of its 30 gates. From the left: the power-down inverse and the two clock phases, the comparator clock steering, the set-reset gates, the eleven C2MOS latches of the turn register and the dead-time chain, then the switch drivers and the direction output. Each gate is a PMOS over an NMOS on shared gate lines, with its series stacks on shared diffusion, and each latch's long keeper stands behind a diffusion break. A band of sixteen Metal3 levels between the NMOS and PMOS rows carries the nets between gates. They are reached by via stacks on gate contacts and on drain columns, and nets whose straps never overlap share a level. The substrate tie runs under the whole NMOS row, so no N+ area is more than about 2 um from it, and the well tie runs over the PMOS row. `cells/rslatch.spice` carried no estimated wire loads and is unchanged.

The row's bench, `benches/rslatch_steer.sp` (bench `steer`), clocks the latch at 50 MHz with its neighbours as loads:

- both comparators (`cells/cmp.spice`, schematic) on clk_hi and clk_lo, with their outputs into hip and lop;
- the integrator core (`cells/intcore.spice`) on up, upb, dn and dnb, with its mirror pair biased from bench sources;
- the pulse generator's down-shifter input stage on dir_h.

vint is a bench source through 100 ohm that makes five turns (top at 160, 480 and 760 ns, bottom at 320 and 620 ns), each crossing 6 to 14 ns ahead of its deciding clock edge. Power-down is released at 75 ns and entered at 795 ns, inside the dead time after the fifth turn. The expected sequence is written in the deck. Each edge of up, dn, hip, lop and dir_h must fall within 10 ns after its listed clock edge, and each comparator clock must show every evaluate and reset phase of the ranges where it is selected, and no other. One error is counted for each unexpected edge, each missing or repeated event, each narrow pulse (under 8 ns) or runt (a dip below 0.9 avdd that does not reach 0.1 avdd) on a comparator clock, and each power-down state check that fails (both clocks high, up on, dn off, dir_h low).

Figures are from `signoff run signoff/rslatch.toml` on commit e4f2621 (SIGNOFF PASS, repeated with the same figures on 2ba0aee), extracted, except the schematic column (`signoff sim signoff/rslatch.toml steer --corner tt --schematic`). The dead time runs from the deciding falling edge to 50 % of the other switch's gate. The supply current is the latch's own avdd, averaged over 20 clocks with a top and a bottom turn, and includes charging the comparator clock inputs and switch gates.

| result | tt | slow | fast | schematic, tt |
|---|---|---|---|---|
| size | 158.06 x 14.84 um (2346 um2 as signoff measures it) | | | |
| DRC (kit's KLayout deck) | no violation | | | |
| LVS (netgen) | 160 devices, 74 nets and 13 ports match | | | |
| wiring capacitance | 288.6 fF | | | |
| steer errors | 0 | 0 | 0 | 0 |
| dead time after a top turn | 5.12 clocks | 5.13 | 5.10 | 5.05 |
| dead time after a bottom turn | 5.14 clocks | 5.16 | 5.12 | 5.05 |
| clock edge to up off (comparator and latch) | 3.14 ns | 3.42 | 2.99 | 2.54 |
| hip to up off | 0.72 ns | 0.80 | 0.66 | 0.25 |
| supply current, running | 24.3 uA | 21.2 | 28.0 | 8.87 |
| supply current, powered down, clock stopped | 1.85 nA | 1.65 | 2.83 | 1.84 |

The bench was checked against two slips, each run once on the schematic at tt in a scratch copy and not kept: the drivers fed from the fourth dead-time stage (D = 4) gave 8 errors, and steering from q and qb instead of the registered e and eb gave 40 errors, 10 of them glitches.

- **Gate ends narrowed at the Activ edge.** The band's poly took the PMOS length (0.4 um) and met the 0.45 um NMOS gates right at their Activ edge, which gave 114 Gat.c and 114 Act.c errors. Fix: each device's gate keeps its own length 0.18 um past both Activ edges before it narrows.
- **The clock straps tripled the supply current.** The first extracted run drew 34.7 uA at tt against 8.9 uA on the schematic. ck carried 51 fF and ckb 74 fF of wiring, mostly to straps 0.26 um away on the next levels (pd_h, pdb and the latch chain, about 21 fF each). Fix: along the latches each clock strap keeps two free levels on either side, which gives ck 23 fF, ckb 33 fF and 24.3 uA. Most of what is left is the straps' length. The 158 um row holds eleven keepers with 6 um gates, which take 71 um of it.
- **Metal2 pads too close after the reordering.** A gate line with a PMOS only (0.4 um) put its via stack 0.44 um from the next column's, and on neighbouring levels their Metal2 pads stood 0.20 um apart (M2.b, 6 places). Fix: no slot is narrower than the NMOS pitch.
- **The bench's first expected sequence was short.** The first schematic run counted 9 errors. dir_h falling at power-down entry was not listed, although the latch forces q low there, and a floating-point comparison dropped the last clock edge of each selected range. Fix: the event listed and the range arithmetic rounded.
- The architecture's budget for the latch is 3 uA on average. The schematic already reads 8.87 uA with its loads, and the drawn latch 24.3 uA at tt, so the budget is not met. The whole-circuit power row has not been rerun with the drawn latch, since `signoff/masvif.toml` still simulates its schematic.
- Three corner crossings were run once on the extracted latch, outside CI (`signoff sim signoff/rslatch.toml steer --corner C --at ...`), all with 0 errors:

| crossing | dead time, top and bottom | clock edge to up off | supply current |
|---|---|---|---|
| ss, 3.0 V, 85 C | 5.17 and 5.21 clocks | 4.52 ns | 21.3 uA |
| ff, 3.0 V, -40 C | 5.10 and 5.12 clocks | 2.64 ns | 22.2 uA |
| ff, 3.0 V, 85 C | 5.12 and 5.15 clocks | 3.61 ns | 22.3 uA |

- Not run for the drawn latch: mismatch (the row has no samples), and the crossings with the passives against the transistors.

## Dither sequence in silicon

- **The LFSR's first stages shared a net name with the synchroniser.** In the first netlist of the 7-bit LFSR, its state bits were named s0, s1, s5 and s6, and s1 was already the synchroniser's first flop, so two flops drove one net. The taps bench found only code 0 in 24 bottom turns (21 errors). Fix: the state bits are q0 to q6; the bench then reads the designed sequence with no error and 11 levels in 24 turns.

## Benches, second round

- **The power-down bench's operating point failed without rshunt.** It was the only whole-circuit bench that started awake; at fast its operating point fell back to a failed transient one ("trouble with node pd") in the first CI run without rshunt (commit c8663c6). Fix: it starts in power-down, where every node has a level, wakes at 0.1 us and powers down again at 1.5 us; 0.336 uA at fast (avdd 0.028, dvdd 0.309), `signoff sim signoff/masvif.toml pd --corner fast`.
- **Whole-circuit runs kept every node.** Without `.save`, a 10 us run held about 1 GB of vectors. The benches now save only what they read.
- **CI over its CPU budget (209 CPU-minutes in the run of 41e4c0e).** A 0.6 us whole-circuit run at slow (ngspice `rusage all`) spent 90 % of its time loading devices: 4984 equations, 3949 time points, a quarter of them rejected, 4.2 iterations a point, about 3 CPU-minutes a simulated microsecond. We did not touch the simulator's tolerances. Cuts: span stops 0.2 us after its second crossing at slow (2.05 and 1.5 us in place of 2.4 and 1.6), whole after its second pulse (1.85 in place of 2.6 us), power averages the two periods after 1.3 us (2.75 in place of 3.4 us), the supply-sequence bench reads the dvdd-absent state at 4 to 5 us and releases pd 0.5 us after dvdd (8.05 in place of 11.8 us; at slow vint is 8.9 mV off the hold tap at 5 us against 3.6 mV at 7.5 us, the row allows 20), and both offset searches let the step grow to 0.1 ns between edges (a 20 ps cap cost four times the CPU for a threshold within 0.3 mV). At slow the new seq run took 9.8 CPU-minutes and whole 8.1.
- **Still over the budget after the cuts (221 CPU-minutes in the CI run of b11ed66).** With the model, logic and flow benches in, the four configurations took 212.4 (masvif), 3.3 (cmp), 0.8 (intcore) and 5.5 (rslatch) CPU-minutes, 50.6 minutes elapsed on 8 cores; by the run folders, periods took about 71 CPU-minutes, span 54, whole 28, seq 27, power 12 and pd 12, the model bench 4 and the flow 3. The whole-circuit transient is the cost. On the 0.6 us run at slow, ngspice's default reltol of 1e-3 took 2842 time points and 12128 iterations against 3949 and 16622 at 5e-4, and 69 against 90 CPU-seconds, run side by side. Tried: the whole-circuit benches (span, periods, whole, seq, power, pd, taps) set reltol back to 1e-3 in the deck, the block benches keeping 5e-4. In the clean-clone CI run of 25ed306 that cut masvif to 135 CPU-minutes and the run to 32 minutes, but span at slow and power at tt stopped with "timestep too small" at node clk (0.84 and 1.32 us), the failure that KLU and 1 fF a node had cured at 5e-4. Reverted: every bench runs at 5e-4 again, as in the CI run of b11ed66, and the budget stays open (signoff/pending, ci_budget).
- **Two more ways to a cheaper microsecond, neither of which worked** (one-off decks, 1.5 us of the 1.5 V periods run at tt, `rusage all`). Where the time points fall: in a taps run, about 90 of the 114 accepted points a clock lie within 3 ns of a clock edge, and the load of the devices takes 92 % of the time. A 5 ns or 2 ns cap on the step in place of the print step's 1 ns: 9352 and 9415 accepted points against 9612, and no less CPU (404 and 410 s against 390 s, run side by side). A sine clock into the driver, which has no breakpoints: "timestep too small" at clk_b at 0.2 us. The whole-circuit microsecond stays at about 4.3 CPU-minutes at tt (390 s for 1.5 us).
- **Cuts of simulated time.** The supply-sequence run already woke the macro and ran it at 1.5 V from a 10 kohm source, as the whole bench did from a DC start; one run now does both (`whole`: dvdd absent to 5.5 us, release at 6.5 us, stop 1.65 us after it, 8.15 us in all), and the seq rows read its figures. At slow it gives the same supply-sequence figures (8.90 against 8.87 mV off the hold tap) and vint 0.421 to 1.015 V against 0.424 to 1.018 V. The 1.3 V periods run stops at 10.0 us in place of 10.5 us (pulse 11 at 9.57 us at tt). The 1.5 V run was cut to 6.5 us on a wrong reading of pulse 11 (6.27 us, where the run folders of b11ed66 and 0a02b6a show 6.49 us); the CI run of 0a02b6a passed with 14 ns to spare, and the run is back at 6.8 us. the taps run turns every 2 clocks (24 bottom turns by 2.3 us, 0 errors at tt), the pd bench powers down at 1 us, after the first turns, and reads 1.5 us later as before (0.336 uA at fast, as before), and the power bench averages the two periods from the first pulse (364.9 uW at tt against 366.7 uW two periods later).
- **Within the CPU budget, not within 30 minutes.** After those cuts the clean-clone CI run of 85ee7ce pinned to 2 cores took 91.9 minutes and 178.7 CPU-minutes, and the run of 0a02b6a on 8 cores 40.8 minutes and 167.8 CPU-minutes, all four configurations SIGNOFF PASS (README, CI budget). The 8-core run is set by the 1.3 V periods run, 37 minutes for 10 us on one thread, followed by the faults (the taps fault, 3 minutes). Nothing left shortens that run: the row needs periods 3 to 10 after a wake, ngspice cannot hand a state to a second process, signoff runs ngspice on one thread, and the three recorded ways to a cheaper microsecond (default reltol, a larger step cap, a sine clock) failed or gained nothing. The 30-minute aim stays open as out of reach (signoff/pending, ci_budget), with 40.8 minutes its best figure.
- **The span bench timed its first period on the wake ramp.** The bench woke the macro at 0.1 us and timed the first period from the first rising crossing of 0.75 V, 0.72 us after the release at tt, where the up ramp was still 13 % below its settled slope (1.39 against 1.60 V/us between 0.75 and 0.80 V). Fitted from 0.77 to 0.95 V, the first up ramp after 0.75 V ran 5.6 % and 3.0 % slow at tt (1.3 and 1.5 V), 1.7 % and 4.1 % at slow, 10 % and 14 % at fast, while the down ramp and the second up ramp matched an operating-point start to 0.6 %. At slow the 1.5 V run's second crossing came at 1.498 us, 2 ns before the run stopped. Fix: each run starts awake from an operating point (pd low from t = 0, vint held at 0.5 V and every store that a wake finds reset held in reset while the point is solved, `.ic` in `benches/span.sp`), and stops when vint is 20 mV past its second crossing (`stop when` on vint). post.py fails the run unless vint starts at 0.5 V and rises, and the timed period holds one bottom turn, on tap code 0 in swap state 0. By single-bench runs (`signoff sim signoff/masvif.toml span --corner C`, core extracted, other work on the machine; the old deck run by hand with the same header): f13, f15 and df 0.96328, 1.56027 and 0.59699 MHz at slow, 1.08156, 1.78239 and 0.70083 at tt, 1.24278, 1.89992 and 0.65713 at fast before; 0.96528, 1.56703 and 0.60174, 1.09439, 1.79362 and 0.69923, 1.25879, 1.93236 and 0.67357 after. The whole difference sits in the first rise from 0.75 V to the top (11.3 ns at 1.3 V and tt) and in the turn overshoots that follow from it. CPU: 606, 700 and 627 s before; 345, 332 and 287 s after (the operating-point start alone, with fixed stops at 1.4 and 1.0 us: 493 s at tt, the same figures to eight digits). One run for both inputs (vin stepped to 1.5 V after the 1.3 V period, the 1.5 V period timed as the third, on the same tap code and swap state as the first) needs 2.26 us against 1.71 us for the two runs, and gives f15 = 1.67707 MHz: the V-to-I settles within 0.4 us of the step (vr within 0.1 mV of 1.5 V by 1.5 us), but that period starts at another phase of the clock and its two turns overshoot by 29 and 34 mV more, 1.9 clocks. Not kept.
- **Simulator settings, one at a time, none kept.** One-off decks of the 1.5 V span run as it was (wake at 0.1 us, 1.5 us, tt, core extracted, `rusage all`, run beside other work: three runs with the same time points took 265 to 290 s); reference 282 CPU-s, 9634 accepted and 3314 rejected points, 53943 iterations, f15 = 1.7823864 MHz. A setting had to leave f15 unchanged to five digits. Bench clock edges of 1 ns (edge centres kept): 320 s, 1.7824819. 0.1 ns edges: 274 s (50240 iterations), 1.7824662. A 2 ns step cap: 280 s, 1.7825624. maxord = 3: the same points and iterations as the reference. trtol = 10: 259 s, 1.7820956. vntol = 1e-5: 261 s (52961 iterations), 1.7823958. abstol = 1e-11: 275 s, 1.7824141. chgtol = 1e-13: 153 s, 1.6643834. method = trap: 204 s, 1.6658790. Six more saved vectors (those the new span deck saves): the same points, 265 s. vntol and abstol held five digits, but saved under 2 % of the iterations, within the CPU time's repeatability, and were not run on the full bench. Each setting that moved the time steps moved f15 by 5 to 160 ppm (chgtol and trap by 6.5 %), so a one-period figure keeps five digits only where the steps hardly change.
- **The supply sequence comes up in another state with a coarser step.** The whole bench at tt with a 10 ns step cap (`tran 1n 8.15u 0 10n`, against the print step's 1 ns) drew 569.9 uA from avdd with dvdd absent, against 0.0034 uA: the current rises during the avdd ramp (39 uA at 0.5 us, 575 uA at 1 us) and stays, with pd_h high and nbias at 0. With 1 ns the run takes 52 CPU-s to 5 us and draws 0.0034 uA. At 5 us the four tap-select shifters (Xls0 to Xls3) sat with nl and nr both at 1.165 V, the balance point of their cross-coupled latch, where both output inverters conduct; in the 1 ns run each latch leaves that point for a rail during the ramp (both runs' node voltages at 5 us, `.save all`). The balance point is unstable and a real part leaves it at once, but nothing in the shifter sets a side while dvdd is absent, so the seq_current figure rests on the simulator's step to break the symmetry. Not changed here (cells are untouched); a small asymmetry in the latch, or a level that dvdd-absent sets, would make the figure independent of the step.

## The chopped slope ratio

- **Mismatch, not the finger count, set the slope ratio.** Before any change, the ratio bench (`benches/ratio.sp`: the V-to-I path, the mirror and the core, vint held at 0.75 V, operating points only) on the circuit of 17083cb, core extracted, gave over 30 fixed-seed samples at tt I_d/I_u = 1.00587 mean and 2.240 % sigma at 1.3 V (0.95598 to 1.05041), 1.00576 and 1.744 % at 1.5 V (0.96584 to 1.04028), against the 0.7 % that kept the turn phase moving (22 s elapsed, 2.5 CPU-minutes). Fix: 1:1 PMOS and NMOS pairs whose roles swap once a period (doc/turn-map.md). After it, the same bench on the drawn chopped core (30 samples at tt, layout of 4e52b28 with the mirror as then in the tree, without a fixed branch): one state 1.763 % sigma at 1.3 V and 1.380 % at 1.5 V, the two-period mean 0.0143 % and 0.0083 %. With the fixed branch, the same bench at 1598f5e (the core's GDS as drawn at 4e52b28; 57 s elapsed, 6.2 CPU-minutes) gives at 1.3 V 1.00642 and 1.00325 mean and 2.02 % and 2.04 % sigma in the two states, and 1.00484 mean and 0.024 % sigma for the pair (1.00465 to 1.00592). At 1.5 V it gives 1.58 % and 1.59 % a state, and 1.00466 and 0.014 % for the pair. mono_mc at tt (3982781) reads the same: 2.06 % a state and 0.024 % for the pair at 1.3 V. The spread a state differs from the run without the branch (1.76 %) by about the 13 % that 30 samples leave on a sigma.
- **NMOS swap switches on the PMOS side failed at slow.** The first cut swapped the PMOS cascodes' drains with NMOS switches: at slow and 1.5 V the ratio read 1.035, because xu at 1.77 V left an NMOS switch too little gate drive and pushed the cascode into triode. Fix: PMOS switches on the PMOS side, NMOS switches on the NMOS side.
- **The fixed branch was sized three times.** A 2u/22u finger on the mirror input, then 2u/20u (ratio 1.0064 to 1.0072 over the corners, 1/130 on paper), then removed when the schematic's C_dn/C_up (1.005) seemed to give slopes of 0.995 by itself. The drawn core's node is more asymmetric: C_dn/C_up = 1.0085 at every corner (model bench, core extracted), so equal currents gave slopes of 0.9917, where the map fails one draw in four. Fix: 2u/30u, ratio 1.0042 to 1.0049, slopes 0.9962 to 0.9965 at the three corners (model bench on the working tree of 3982781), and 0.9964 to 0.9969 since the pull-downs on pa and pb (8327b7c).
- **The designed 0.7 % sat next to the lock.** The map sees the slopes' ratio, not the currents': with the drawn core's node the 1.007 current ratio is a 1.003 slope ratio, 0.2 % from the lock at 0.999 to 1.001 and in a band where 13 % of chopped draws fail at tt. `python3 -m model.chop_study` maps the bands; the chosen 0.996 fails 3, 1 and 7 draws of 200 at tt, slow and fast.
- **The model's thresholds in place were clipped.** The lo threshold read 5.2 mV on the schematic with the 8 mV lead: the comparator decided at the first clock after release, because the clocked comparator lifts the tap and a sample's offset (4.4 mV sigma) reaches past 8 mV. Fix: a 20 mV lead, a run that stops at its first decision (`stop when`), and an error when the decision comes within two clocks of the start. The schematic then reads 2.4 mV. mono_mc ramps four times faster, 2 mV a clock, which brackets a threshold to 2 mV.
- **ngspice forgot a vector across analyses.** `alter Vup dc = $&va` after a later `dc` found no `va`: a `let` vector lives in the plot that was current when it was made. Fix: the deck takes `va` again in the new plot.
- **The model bench did not list the swap's shifter.** Its decks wire Xlsc from masvif.spice, and with `lsup` missing from the bench's `cell` list the noise deck stopped ("unknown subckt"). Fix: `lsup` in the list.
- **The whole circuit's operating point failed with the chopped core.** span, power and pd at tt stopped with "Transient op failed, timestep too small" (trouble at clk_b, singular at a ladder resistor). In power-down the PMOS cascodes are off, and pa and pb reach xu or ngd only through PMOS swap switches whose gate is low and whose other side sits near vss, so they are off too and pa and pb float. One-off op decks of the span run (3982781's netlist) isolated it: the old circuit's cells converged after dynamic gmin stepping, and the new ones failed with the schematic core, without the fixed branch and with the swap flop replaced by a source. They converged once pa and pb had a level. Fix: two 0.5u/0.5u PMOS pull-downs on pdb_h (XPpdpa, XPpdpb), drawn in the PMOS well. They take pa and pb to about |Vtp| in power-down and draw no current there (an NMOS to vss would need substrate in the well region; a pull-up to avdd would feed ngd's power-down tie through the on switch). With the core extracted the operating point still failed (the same one-off op deck on the netlist of the pull-downs' commit): a PMOS pull-down holds pa and pb only in subthreshold. `.option rshunt=1e12` (1 pS from each node to ground) or `gmin=1e-10` let it converge; more Newton iterations (itl1 = 500) or source stepping (srcsteps = 20) did not. Every configuration now runs with rshunt = 1e12. It adds a few pA a node, a few nA in all at most, against the 1 uA power-down row. An NMOS pull-down would hold pa and pb hard, but it needs a p-substrate island in the PMOS well or a route across the core's middle channel. It is left for the next drawing of the core.
- **The span bench counted a comparator's kick as a period.** With the chopped core the span run at tt (`signoff sim signoff/masvif.toml span --corner tt`, rshunt in) read f(1.3 V) = 412 MHz: vint crossed 0.75 V at 0.8238 us, the approached comparator's clock edge pulled it back 3 mV at 0.8263 us, and it crossed again 2.4 ns later. The kick is real and was there before; the crossing had not yet fallen on it. Fix: a rising crossing counts again only after vint has fallen 20 mV below the level (`measure.ramp_crossings`, with two tests). The same run then gives 1.08 and 1.78 MHz, 0.70 MHz of span. The 1.3 V figure is lower than before because the first period starts on the wake ramp, which now settles later (the wake bench reads 0.70 us at tt against 0.51 us). vg now drives two 13-finger halves in place of the mirror's 8 (C5).
- **The control's bench lost its pulse trains.** In the clean-clone CI run of f02150b the logic bench stopped with "i_up1 must have one value for each vin": for inputs outside 1.3 to 1.5 V the pulse trains extend the calibrated currents along their straight line, and only state 0's currents were extended. Fix: `model/pulses.py` extends every current the parameters hold; the bench then met both rows (`signoff sim signoff/masvif.toml logic`).
- **A DC sweep a state costs an operating point each.** mono_mc's DC deck spends 90 % of its 8 s in four gmin-stepped operating points (5253 iterations for 20 points; `rusage all`, core extracted). One sweep over all four states through behavioural sources, and more Newton iterations (itl1 = 1000), still stepped gmin at every state change and took 9.8 and 10.4 s. Not fixed: the bench costs about 9 CPU-minutes a corner for 30 samples.


## Clocking only what has work

Figures in this section are from `signoff sim signoff/masvif.toml power --corner tt` (drawn cells extracted, the rest schematics) and from `signoff run signoff/rslatch.toml` (extracted), run while working, as each item says.

- **The power bench needed each block's share.** The bench (`benches/power.py`) now gives each block's avdd and dvdd pins a supply source of its own, made from `cells/masvif.spice` when it runs, and prints every share from the one run. Before any change (commit a44e2d7): 389.4 uW in all at 1.5 V, of which intcore 144.8, vi 58.5, rslatch 71.4, the clock shifter 45.5 (the other shifters 3.8), the two comparators 37.6, bias 15.3, the pulse generator 11.7 on dvdd and the mirror cell 0.2. The CI run of ab40e04 read 390.4 uW with the old deck.
- **0 V meters in series with the shared rail failed, twice.** First the operating point: with a meter on the pulse generator's dvdd alone, gmin and source stepping failed (singular at a flip-flop's inner node), where the same deck without it converged by dynamic gmin stepping; meters on bias or rslatch alone converged. The operating point of the powered-down macro converges by luck of the matrix order. Fix: the supplies ramp up from 0 V in 20 ns with pd high, so the operating point is that of an unpowered circuit, and vint starts at its hold level by `.ic`. Then the cost: with meters the run took 15 Newton iterations a time point instead of 4 (0.35 us at tt: 237 against 50 CPU-seconds); `abstol = 1e-9` brought it back, so the meters' branch currents were what failed to converge. Fix: one ideal source a block at the rail's level, which is the same circuit as one ideal shared rail (43 CPU-seconds for the same 0.35 us).
- **The dead-time chain was clocked every clock (a gated chain was drawn and signed off, then held back: below).** Its nine latches (Xl3 to Xl11) have work only from the edge where e follows q until F5 has followed e, about 5 of every 15 to 25 clocks. They now take ckbc and ckc, an OR-type gate parked high (like the steering): ckbc = NOR(clk_h, actb), ckc its inverse, actb = XNOR(e, f5) from one OAI22 that reads f5 through two inverters, so the window closes only after f5 has switched. While idle ckc is high and ckbc low: the odd latches hold and the even ones pass values that already agree. e changes only while the chain is parked, so the turn register's ckb/ck and the chain's ckbc/ckc need no margin against each other, and inside the chain the overlaps stay 1-1 at the falling edge and 0-0 at the rising edge. A separate gated pair for the odd and the even latches was not used: the odd latches' NMOS would open while the even latches' PMOS is still on, a race-through path the chain does not have. The redrawn row (169.43 x 14.84 um, 178 devices) puts clk_h's four gates side by side and the turn register's two latches, mirrored, beside Xck2: the always-running ckb and ck straps went from 32.7 and 23.5 fF to 5.7 and 4.0 fF; ckbc and ckc carry 25.7 and 17.8 fF, charged only in a window. `signoff run signoff/rslatch.toml` gave SIGNOFF PASS (DRC, LVS 178 devices and 83 nets, steer 0 errors at three corners, with the new chain-clock check); dead times 5.11 to 5.15 clocks (before 5.11 to 5.17). The power bench gave 369.8 uW (rslatch 50.0 uW, from 71.4).
- **On the schematic the gating costs more than it saves.** The steering bench's schematic current went from 10.10 to 11.13 uA: the added NOR and inverter cost about 20 fC in each active clock, and without wiring an idle clock saves only about 30 fC. It pays with the drawn straps, where an idle clock saves 211 fC (extracted steering run: 16.8 uA in an idle clock before, 6.3 uA after).
- **The turn is slower by 0.07 ns.** q and qb now run about 23 um further, over the new gates: extracted at tt, the latch's own delay went from 0.75 to 0.84 ns and the turn (clock edge to up off) from 3.50 to 3.57 ns. The model takes latency from its calibration; the committed parameters were not regenerated for it.
- **The chain's keepers now dominate its cost.** Their long gates take about 165 fC in each active clock, about 0.75 pC a turn. Left as they are.
- **Every whole-circuit bench now starts from an operating point that converges by construction.** The span, power and pd benches and `make`'s runs start awake: pd low from t = 0, vint held on 0.5 V and each store that a wake finds reset held in reset by `.ic` while the operating point is solved (`HELD` in benches/post.py; the span and power posts check that each held node is in the circuit and that no operating point fell back to a transient one). The periods bench keeps its wake, as its rows are read after one, and ramps both supplies up from 0 V in 20 ns with pd high; the whole bench already started unpowered. None of them solves the powered-down macro's operating point any more. The power bench from the awake start read 371.85 uW against 369.81 from a wake, both with the gated latch and the old clock shifter (`signoff sim ... power --corner tt`, 5 against 7 minutes): its periods now start settled.
- **`make` took 26 CPU-minutes.** Its three whole-circuit runs at tt (schematic) woke from power-down and ran 5.5, 4.5 and 3.5 us for two periods after the first. From the awake start, stopped about 0.15 us after the fourth pulse (3.1, 2.5 and 2.0 us), they print three periods each: 1156 CPU-seconds, 7.8 minutes on three cores (`/usr/bin/time python3 benches/convert.py` on 5510c6d with the awake start, the old clock shifter; periods 44 44 46, 34 34 34 and 28 28 28 clocks). The earlier runs with the wake, stopped at 3.8 us at 1.3 V, ended one pulse short: the first pulse came at 1.13 us.
- **The gated chain was held back: the locked count over mismatch failed with it.** With the gated latch drawn and extracted, the model bench's calibrated latency t_L moved from 3.93 to 3.77 ns at tt (3.99 to 4.02 at slow, 3.53 to 3.57 at fast; the currents and the window as before; model bench at each corner on 6db0851), shorter ck and ckb straps letting the turn register switch sooner. With parameters regenerated from those runs, mono_mc at tt (30 samples, `signoff sim signoff/masvif.toml mono_mc --corner tt --samples 30`) gave sample 19 a step of -2 counts, the locked monotonic_mismatch row missed; the same run with the committed parameters (t_L 3.93 ns) and everything else alike gave 2 to 8, as in CI. Sample 19 is the 2.8-sigma pair that already fails at fast: its count is marginal, and 0.16 ns of latency reshuffles its turns. A met locked row may not go, and parameters that no longer describe the circuit may not stay, so the gating was reverted, with the parameters of d95d5d1, until the pairs' margin over mismatch is widened (the monotonic rows' next attempt, twice the pairs' area). The gated design stays in the history (commit 683ea30: schematic, layout, the steering bench's chain-clock check, SIGNOFF PASS of `signoff/rslatch.toml`).
- **ngspice's device bypass does nothing here.** `.option bypass=1` on a 0.4 us span deck at tt gave the same 12161 iterations and 3004 time points as without it (62 s each): the kit's OSDI models are evaluated at every iteration.
- **CI after these changes, still over its budget.** Clean-clone runs of 72c1ae2: 177.5 CPU-minutes and 49.4 minutes on 6 cores, 190.9 CPU-minutes and 99.8 minutes pinned to 2 cores, against 140 and 75 (224.7 and 117.1 before). By the 6-core run's folders the whole-circuit benches take about 130 CPU-minutes: periods 66 (two runs after a wake, 10 and 6.8 us), whole 27.8, span 23.5, pd 7.3, power 7.2; mono_mc 30.5 and its fault about 10 (`signoff/pending`, `ci_cpu_budget`).

## Steering at the turns

- **The steering is break before make at each ramp's end.** rslatch drives upb about 0.08 ns ahead of up, and dn about 0.07 ns ahead of dnb, so at the end of an up ramp the switch to vint (XSu) opens before the dump (XSud) closes, and the same at the end of a down ramp; at a ramp's start the order is make before break (0.08 to 0.12 ns). The steer bench of `rslatch.toml` now prints both gaps and the jump of the output pair's drains (`signoff sim signoff/rslatch.toml steer`, rslatch extracted, intcore schematic, its pair held by fixed gate voltages): gaps 0.073 to 0.080 ns (up) and 0.063 to 0.080 ns (down) over tt, slow and fast; xu jumps 0.39 to 0.65 V above its dump level and is back within 10 mV after 0.38 to 0.45 ns; xd dips 42 to 51 mV for under 0.1 ns (a copy of the bench saving xu and xd, run once at each corner, gave these; the committed bench gives 0.078 ns, 0.070 ns, 0.538 V and 0.051 V at tt). No fix: the jump comes after vint is cut off, its charge goes to the dump, and it settles within half a nanosecond of a five-clock (100 ns) dead time, so the next ramp starts from the same xu as without it. The only effect on vint is that the ramp stops about 0.08 ns earlier, which is part of the turn latency that the model takes from its block runs.

## Layout-rule margins

`layout/rules.py` (`make rules`) measures LU.b and the wide-metal spaces on each drawn cell's GDS as margins. The layers come from the kit's KLayout layer properties (`sg13g2.lyp`) by name, and N+, ties and the p-well follow the kit deck's derivations.

- **Our spaces and KLayout's differ where metal stands in part of the gap.** A one-off KLayout Python cross-check (not kept) gave the same LU.b distances (1.6, 1.5 and 10.05 um) and the same M1.e space in cmp (2.25 um) and M2.e space in intcore (0.26 um). It found no M1.e pair within 20 um in rslatch and intcore, where our script reports 12.1 and 3.165 um over free runs of 2.98 and 1.24 um. KLayout's shielded separation check drops an edge pair once any metal stands between the two edges, while our script keeps the longest part of the run that the gap leaves free. Both are far above 0.22 um, and signoff's DRC remains the judge.

## Calibrated model

- **No noise output under KLU.** A `.noise` run with KLU, which every configuration selects, wrote no spectrum and no error. Fix: the model's noise deck says `.option sparse` after the header's options, which puts the Sparse solver back for that deck alone (its log reads "Using SPARSE 1.3").
- **Per-device noise vectors missing.** ngspice keeps each device's share of the output noise only when the noise analysis is given a points-per-summary count. Fix: the comparator's noise run ends in `1`.
- **Thresholds in place moved by a clock with the time step.** On a 1 mV a clock ramp, the lo threshold read 0.58 mV with a 1 ns step, 0.60 mV with 0.2 ns and 1.60 mV with 0.05 ns: the decision fell at under 1 mV of overdrive, so the deciding edge moved by one clock. Fix: 0.5 mV a clock and a 0.2 ns step, so the threshold is known to 0.25 mV; the other decks keep 1 ns, which moved the agreement ramp by 0.001 % and t_L by 0.06 ns.
- **The loop run was too short at slow.** The ramps at slow are about 20 % slower, and the next up ramp after the bottom turn did not start within 740 ns of release. Fix: 860 ns.

## Control logic

- **The reset test read 17 unknown outputs at power-on.** Its `reset_n` was declared low from time 0, which Icarus does not treat as a falling edge, so the asynchronous clears never ran and every output stayed x until the first clock edge. Fix: `reset_n` starts unknown, as it is while the supply comes up, and falls at 0.5 ns; the test then reads no unknown output.
- **The first flow run took 7 CPU-minutes.** With the default of one thread a core, global placement of about 240 cells ran 155 CPU-seconds in 25 s, where one thread needs about 2. Fix: `NUM_CORES = 1` in `flow/config.mk`, which brought the flow to 1.5 to 2.6 CPU-minutes in three runs here, most of it detailed routing.

## Clock shifter and pulse generator power

The power bench at tt (`signoff sim signoff/masvif.toml power --corner tt`, rslatch, cmp and intcore extracted) read 389.4 uW with the clock shifter Xlck alone taking 45.5 uW of avdd: lsup's 2u/1u output inverters sat on both latch nodes, the unused clk_hb among them, and each latch node rose through the 0.3u/0.8u PMOS against about 6 fF of inverter gate.

- **The clock shifter has a cell of its own, `cells/lsup_ck.spice`.** It keeps lsup's input inverter, thin-oxide pull-downs and thick-oxide cascodes at dvdd (F9), and the latch with its NMOS pair, and drives one output, y = a, from nl through a 1u/0.5u inverter. The load was measured, not estimated: 11.0 fF at tt into the extracted rslatch's clk_h pin (charge of one edge from an ideal 0.5 ns ramp, one-off deck), which with about 4 fF of route is the lsup bench's 15 fF. The select and swap shifters keep lsup.
- **Tried and dropped.** Halving the pull-downs (1u thin, 1.5u cascode) drew more at slow (25.6 against 19.1 uW), since the fight with the latch PMOS lasted longer; a latch PMOS of 1.2u length with those pull-downs gave about the same current and a 1.4 ns falling delay; an output taken from nr through two inverters drew the same and moved the slow edge to the rising one (0.76 ns delay at tt). All one-off decks at 15 fF without the configuration's 1 fF a node.
- **Power bench at tt, before and after** (one run before and one after, same bench and corner, on the power bench of a44e2d7): 389.4 to 368.6 uW in all; the shifters on avdd 49.3 to 28.3 uW, Xlck alone 45.5 to 24.5 uW; rslatch 71.37 to 71.54 uW (its clock phases see the slower edges), cmp 37.63 to 37.67 uW, every other share unchanged.
- **clk_h timing, lsup bench at each corner's supplies** (lsup against lsup_ck at the same 15 fF, clk_hb unloaded as in the macro; after from `signoff sim signoff/masvif.toml lsup --corner C`, before from the same deck with the old cell):

| corner | rising delay (ns) | falling delay (ns) | 10-90 % rise (ns) | 90-10 % fall (ns) | duty (%) | shifter power (uW) |
|---|---|---|---|---|---|---|
| tt, 3.3 / 1.2 V | 0.327 to 0.333 | 1.157 to 0.968 | 0.197 to 0.283 | 0.325 to 0.366 | 54.2 to 53.2 | 47.6 to 26.7 |
| slow, 3.0 / 1.08 V | 0.529 to 0.518 | 1.369 to 1.077 | 0.279 to 0.370 | 0.308 to 0.363 | 54.3 to 52.9 | 36.7 to 21.3 |
| fast, 3.6 / 1.32 V | 0.246 to 0.257 | 1.104 to 0.939 | 0.162 to 0.236 | 0.348 to 0.375 | 54.3 to 53.4 | 63.9 to 33.9 |

  The falling delay, the longer one, is 0.17 to 0.29 ns shorter; the edges are up to 0.09 ns slower and stay inside 0.38 ns, within the 0.5 ns edges at which rslatch's own bench drives clk_h.
- **The 1.08 V side still wins at avdd 3.6 V.** The lsup bench now reruns each corner at avdd 3.0 V and at 3.6 V with dvdd 1.08 V (`alterparam`), which no corner of the configuration holds: delay 0.99, 1.03 and 1.00 ns at tt, slow and fast models (1.33, 1.45 and 1.30 ns with lsup). One-off decks at 3.6 / 1.08 V with the ss, tt, ff and sf models at -40 and 85 C all switched full swing, worst 0.63 / 1.19 ns at ss, 85 C. With dvdd absent the clock shifter draws 0.06 nA of avdd at tt (0.19 nA at fast), `i_off_na`.
- **The pulse generator is unchanged.** One-off deck, tt, pulse generator alone, dir_h turning every 30 clocks (17 high, 13 low), 1.2 us averaged: gating s2 and s3 through one sg13g2_lgcp_1 (enable s1 xor s2 or s2 xor s3, two xor2 and an or2) saved 0.68 uW of 12.43 uW with the pulse's edges unchanged (6 ps); adding pf to that gate (enable also top xor pulse) saved 1.55 uW but launched the pulse 0.13 ns later, through the gate's delay. Both are under 2 uW. Against them: four to five more cells, s2 sampling s1 on a clock one gate later than s1's own (a hold margin of s1's clock-to-output less the gate's delay, not measured at slow), and a clock gate's enable taken from the synchroniser's first stage. Not worth it; s1, s2, s3 and pf stay on gclk.
- Checks run: taps at tt, slow and fast (errors 0, swap_errors 0, 25 turns, 12 levels seen), lsup at tt, slow and fast, power at tt. Not run: the wake and startup benches, the whole-circuit benches other than power, and a full `signoff run`.

# Masvif datasheet

Masvif is a power-gated voltage-to-frequency converter macro for IHP SG13G2. It turns a DC input of 1.3 to 1.5 V, such as the output of a four-wire bioimpedance front end, into one pulse a period on a 1.2 V output, at 1 to 2 MHz at typical (over the corners the band moves, see Transfer). Every period is a whole number of cycles of the 50 MHz clock. The control logic (`rtl/`, SystemVerilog) wakes the macro, counts clocks over 64 periods and holds the count, so the conversion result is a clock count. The analog part runs on sg13_hv devices from avdd = 3.0 to 3.6 V, the pulse logic on sg13g2 standard cells from dvdd = 1.08 to 1.32 V, over -40 to 85 C. Between readings the macro is held in power-down, where it draws well under 1 uA from avdd and dvdd (below).

Inside, a V-to-I loop forces vin - vref across 40 kohm, two 1:1 pairs copy that current (13/8 each) up and down into 5 pF, swapping roles once a period so that their mismatch cancels over two periods, with a small fixed branch that holds the down slope 0.4 % below the up slope, and two clocked StrongARM comparators at 1.0 V and about 0.5 V turn the ramp on clock edges. Both currents go to dumps for five clocks at each turn. The low threshold steps over 16 taps 3 mV apart, in the order of a 7-bit LFSR restarted at each wake, so the turn phase keeps moving and the 64-period count averages.

Every figure below names its run and whether it comes from the model, the schematic or the extracted layout. "CI ab40e04" is the clean-clone CI run of commit ab40e04 (6 cores; cmp, rslatch and intcore SIGNOFF PASS, masvif SIGNOFF OPEN for the two mismatch rows at slow and fast). "CI 0a02b6a" is the clean-clone CI run of commit 0a02b6a (`.ci/run` with an empty HOME, 8 cores, `signoff run` on each configuration, all four SIGNOFF PASS), in which the drawn cells (cmp, rslatch, intcore) were simulated from their extracted netlists and the other blocks as schematics.

## Ports

| port | direction | domain | function |
|---|---|---|---|
| vin | in | analog | input, 1.3 to 1.5 V, from a source of up to 10 kohm |
| vref | in | analog | 1.1 V reference. The macro returns I_R = (vin - vref)/40 kohm (5 to 10 uA) into it and draws the ladder's 4.6 uA from it, so the reference sinks up to 5.4 uA net while converting and sources 4.6 uA in power-down (design values; 5.4 uA net measured at 1.5 V, tt, by the power bench of CI 72c1ae2, core extracted). At 1.3 V the two nearly cancel, and with the rppd corner the net may go either way. vref must not be driven while avdd is absent: it would feed avdd through the 40 kohm and a drain junction |
| clk | in | dvdd | 50 MHz clock, 1.2 V CMOS |
| pd | in | dvdd | power-down, active high, 1.2 V CMOS |
| pulse | out | dvdd | one clock wide, launched by a clk rising edge, once a period on the top turn |
| avdd | supply | | 3.0 to 3.6 V |
| dvdd | supply | | 1.08 to 1.32 V |
| vss | supply | | ground |

The subcircuit is `masvif` in `cells/masvif.spice`, with the ports in the order `vin vref clk pd pulse avdd dvdd vss`.

## Control

The control (`rtl/control.sv` with `rtl/reset_sync.sv` and `rtl/pulse_sample.sv`, 1.2 V sg13g2 standard cells) sits in the sensor chip beside the macro and drives its pd.

| port | dir | width | function |
|---|---|---|---|
| clk | in | 1 | 50 MHz clock, the one the macro gets |
| reset_n | in | 1 | asynchronous reset, active low, released through a two-flop synchroniser |
| start | in | 1 | a rising edge requests a conversion, served once the macro has slept 1024 clocks; a low level withdraws or aborts one |
| pulse | in | 1 | the macro's pulse, taken on the falling edge of clk (one clock of constant latency) |
| pd | out | 1 | the macro's power-down input, 1 = asleep |
| done | out | 1 | a conversion has ended (64 periods or a time-out); held until the next request |
| count | out | 13 | clocks from the pulse that starts period 3 to the one that starts period 67, saturating at 8191 |
| overflow | out | 1 | the count saturated |
| timeout | out | 1 | no pulse for 256 clocks ended the conversion |

## Operation

A conversion runs as follows:

1. pd is high while the macro is not used; the clock may keep running.
2. A rising edge of start clears done, the count and the flags. The control releases pd on that edge if the macro has been asleep for at least 1024 clocks (20.48 us), and otherwise as soon as it has (below). The bias starts, the V-to-I loop settles and the first ramp starts from 0.5 V going up. The integrator current is within 1 % of its settled value within the wake time of the results table.
3. The control discards the first two periods after release, so that the count starts from a settled current and a running dither.
4. It counts clocks from the pulse that starts period 3 to the pulse that starts period 67: 64 periods.
5. It raises done with the count, sets pd on the same edge and holds the count until the next request.

Counts run from about 1790 (1.5 V, tt) to about 3180 (1.3 V, slow) on the calibrated model; with the wake (about 50 clocks to the first pulse) and the two discarded periods a conversion lasts about 1900 to 3350 clocks (38 to 67 us). The 13-bit counter saturates at 8191 with overflow set (an input below about 1.15 V at tt); with no pulse for 256 clocks (vin at or below vref, or a stalled macro) the conversion ends with timeout set. The control's input path takes two clocks, so the first pulse must come within 254 clocks (5 us) of the release; the macro's first pulse comes about 1 us after it at slow. Back-to-back conversions add the 1024-clock sleep between them.

pd may be set at any time, also mid-ramp. The hold switch then ties vint to the ladder's vhold tap. vhold sits among the dither taps, so vint's charge is shared at once with the taps' 2 pF capacitors (vint falls most of the way within about 0.1 us) and then drains to vref through the string's 60 kohm with a time constant of 2.27 us at tt, 2.71 us at slow and 1.86 us at fast (`hold` bench, CI 0a02b6a, schematic). Until it has, every dither tap, and with it the lo threshold, sits high: by up to 74 mV just after a power-down from vint at 1.1 V. The control therefore keeps the macro asleep for 1024 clocks (20.48 us) after every power-down and after reset before it releases pd again; the taps are then within 0.040 mV of their level at slow (row hold_rest, at most 0.3 mV, a tenth of a dither step). A host that drives pd without this control must keep the same minimum power-down time. The pd bench also prints vint 2 us into the power-down: 25.5 mV off 0.5 V at fast, entered at 0.7 us from an awake start (CI 72c1ae2, core extracted; 13.1 mV in CI 0a02b6a, entered at 1 us after a wake).

## Transfer

The count measures the period, and each period carries a fixed overhead besides the two ramps: the dead time at both turns (five clocks each), the wait for a clock edge at each turn and the comparator and latch latency. The period is therefore

period = a / (vin - vref) + b,   count = 64 period / T_clk,   vin = vref + a / (count T_clk / 64 - b)

with T_clk = 20 ns and vref = 1.1 V. The overhead b bends 64 fclk / count away from a straight line in vin (F12 of the design review).

The figures below come from the calibrated model: the clocked-turn map (`model/turnmap.py`) with every parameter taken from block runs of the `model` bench at that corner, cmp, rslatch and intcore extracted (doc/model.md). The parameters are the committed generated files `model/params_tt.json`, `params_slow.json` and `params_fast.json`; a and b are fitted to the mean count over 16 release phases at 41 inputs from 1.3 to 1.5 V (`python3 doc/plots.py`).

| corner | a (ns V) | b (ns) | overhead from the averaged turn terms at 1.4 V (ns) | 64 fclk / count off its best-fit line, mean over phases (% of span) |
|---|---|---|---|---|
| tt | 123.5 | 254.3 | 253.9 | 4.4 |
| slow | 147.8 | 255.5 | 255.0 | 3.9 |
| fast | 101.2 | 253.1 | 253.0 | 5.0 |

b hardly moves with corner, while a follows R, C and the mirror ratios by some 20 %. So the 1 to 2 MHz band holds at typical and moves with R and C over the corners. On the calibrated model, single periods leave it at 1.3 V at slow, 48 to 52 clocks (down to 0.96 MHz), and at 1.5 V at fast, 24 to 28 clocks (up to 2.08 MHz), while 64 fclk / count stays inside at 1.002 and 1.962 MHz (`python3 -m model.convert model/params_slow.json` and `params_fast.json` on commit d888f6f: periods 3 to 66 over 16 release phases, cmp, rslatch and intcore extracted in the block runs). The crossings of doc/crossings.md, such as fast transistors at -40 C, were not run for the period. A host that wants a straight reading takes b out with the formula above; an absolute reading needs a calibration of a at a known input.

Full conversions on the calibrated model at tt (`make conversions`, `model/params_tt.json`), the same counts that the control's Icarus bench checks:

| vin (V) | count over 16 release phases | 64 fclk / count (MHz) | periods 3 to 66 (clocks) |
|---|---|---|---|
| 1.3 | 2782 to 2793 | 1.148 | 42 to 46 |
| 1.4 | 2124 to 2142 | 1.502 | 32 to 36 |
| 1.5 | 1792 to 1813 | 1.777 | 26 to 30 |

The count falls monotonically with vin at every corner on the model, but with little room: the smallest step between inputs 5 mV apart is 6, 10 and 5 counts at tt, slow and fast (worst of 16 release phases; model bench on 8327b7c, core extracted), against a residue of about 4 counts rms. Over mismatch it holds for each of 30 fixed-seed samples at tt (smallest step 2 to 8 counts), and fails for 1 of 30 at slow (-5 counts) and 1 of 30 at fast (0 counts; a sample whose pairs alternate the ratio by 5 %) (mono_mc in the clean-clone CI run of f02150b, core extracted). On the map that is about 3.5 % of parts at fast, 1.5 % at tt and 0.5 % at slow (`python3 -m model.chop_study`, 200 draws). The count also moves by up to about 20 counts with the release phase at one input, which is the model's residue, not noise.

The jitter is an estimate, since ngspice has no periodic noise analysis: from `.noise` of the V-to-I, the mirrors and a comparator at fixed operating points, about 0.6 ns rms a period at tt (results table), 3 % of a clock. The count, though, counts whole clocks between top turns, so noise moves it only by whole turns: where noise carries a crossing past a clock edge, that turn waits a clock longer and the next ramp takes back its overshoot, so every later turn moves as well. The count therefore spreads by whole counts from one reading to the next, not by a fraction of one. The model puts no noise on the crossings yet, so that spread is not given here. The comparator's share is taken at a DC point that likely reads high, and the latch's own noise is left out (doc/model.md).

![transfer with its overhead term](transfer.png)

![41-point count and its steps](count.png)

## Specification and results

Figures of the clean-clone CI run of commit 0a02b6a (`spec/table.md` of each configuration). Each is the worst case over the corners the row names. "Core extracted" means the whole circuit with cmp, rslatch and intcore extracted and the other blocks as schematics. Rows marked stretch are printed and gate nothing.

| row | limit | value | corner | source |
|---|---|---|---|---|
| span: f(1.5 V) - f(1.3 V), one settled period from 0.5 V | >= 0.5 MHz | 0.602 MHz | slow | CI 72c1ae2, core extracted |
| periods 3 to 10 at 1.3 V | 25 to 50 clocks | 42 to 46 | tt | CI ab40e04, core extracted |
| periods 3 to 10 at 1.5 V | 25 to 50 clocks | 28 to 30 | tt | CI 0a02b6a, core extracted |
| wakes and completes a period, 10 kohm source at 1.5 V | >= 1 period | 1 | tt, slow | CI 0a02b6a, core extracted |
| up current linearity, nine inputs | <= 0.1 % of span | 0.00006 % | tt | CI 0a02b6a, core extracted |
| down current linearity, nine inputs | <= 0.1 % of span | 0.0028 % | tt | CI 0a02b6a, core extracted |
| up and down current linearity (stretch) | <= 0.05 % of span | 0.00006 and 0.0028 % | tt | CI 0a02b6a, core extracted |
| wake to 1 % of the settled current | <= 2 us | 0.97 us | slow | CI ab40e04, core extracted |
| wake (stretch) | <= 1.2 us | 0.97 us | slow | CI ab40e04, core extracted |
| power-down current, avdd and dvdd, clock running | <= 1 uA | 0.369 uA | fast | CI 72c1ae2, core extracted |
| active power at 1.5 V | <= 450 uW | 370.8 uW | tt | CI 72c1ae2, core extracted |
| comparator offset sigma at 0.5 V, 30 samples | <= 10 mV | 4.40 mV | tt | CI 0a02b6a, extracted |
| comparator offset sigma at 1.0 V, 30 samples | <= 10 mV | 3.72 mV | tt | CI 0a02b6a, extracted |
| V-to-I phase margin at 1.3 and 1.5 V | >= 55 deg | 72.2 deg | fast | CI 0a02b6a, schematic |
| bias start-up, after release and after a 1 us avdd ramp | <= 2 us | 0.81 us | tt | CI 0a02b6a, schematic |
| model against transistors, up-ramp time at 1.4 V | <= 1 % | 0.069 % | tt | CI 0a02b6a, model calibrated on the core extracted |
| monotonic 41-point count, worst of 16 release phases | >= 1 count | 6 (slow 10, fast 5; residue about 4 counts rms) | tt | model bench on 8327b7c, core extracted |
| monotonic count over mismatch, each of 30 samples, worst of 8 release phases | >= 1 count | 2 (slow -5 and fast 0, each at 1 sample of 30, pending) | tt | mono_mc, CI f02150b, model on block runs, core extracted |
| 41-point code linearity (printed) | none | 4.38 to 5.84 % of span | all | CI 0a02b6a, model |
| control bench, conversions at 1.3, 1.4, 1.5 V and the other cases | 0 failures | 0 | | CI 0a02b6a, RTL in Icarus |
| control reset test, unknown outputs | 0 | 0 | | CI 0a02b6a, RTL in Icarus |
| control flow, routing and antenna violations | 0 | 0 | | CI 0a02b6a, routed |
| control flow, slack at slow with 5 % derate | >= 0 ns | 0.34 ns | | CI 0a02b6a, routed, flow parasitics |
| control flow, slack at fast with 5 % derate | >= 0 ns | 0.08 ns | | CI 0a02b6a, routed, flow parasitics |
| latch inputs both active after release (project row) | 0 cycles | 0 | all | CI 0a02b6a, core extracted |
| hi threshold in place (project row) | within 2 mV | -0.75 mV | tt | CI 0a02b6a, cmp extracted |
| lo threshold in place, both end taps (project row) | within 2 mV | -0.12 mV | tt | CI 0a02b6a, cmp extracted |
| dither code at 24 bottom turns against the design (project row) | 0 errors | 0 | tt | CI 0a02b6a, schematic |
| lowest tap code in periods 3 to 10 (project row) | 0 | 0 | tt | CI 0a02b6a, core extracted |
| highest tap code in periods 3 to 10 (project row) | 15 | 15 | tt | CI 0a02b6a, core extracted |
| avdd current with dvdd absent (project row) | <= 1 uA | 0.003 uA | fast | CI 0a02b6a, core extracted |
| vint away from 0.5 V with dvdd absent, read at 5 us (project row) | <= 20 mV | 8.9 mV | slow | CI 0a02b6a, core extracted |
| wake after dvdd comes up (project row) | >= 1 period | 1 | tt, slow | CI 0a02b6a, core extracted |
| dither taps' lift after the control's 1024-clock sleep, vint held from 1.1 V (project row) | <= 0.3 mV | 0.040 mV | slow | CI 0a02b6a, schematic |
| V-to-I input offset sigma, 30 samples (project row) | <= 5 mV | 2.71 mV | tt | CI 0a02b6a, schematic |
| drawn comparator offset sigma at 0.5 V, 30 samples (`signoff/cmp.toml`) | <= 10 mV | 4.39 mV | tt | CI 0a02b6a, extracted |
| drawn latch steering errors (`signoff/rslatch.toml`) | 0 errors | 0 | all | CI 0a02b6a, extracted |
| drawn core headroom, current shift at vint 0.46 and 1.04 V (`signoff/intcore.toml`) | <= 1 % | 0.168 % | slow | CI 0a02b6a, extracted |

## Power and power-down

| figure | value | source |
|---|---|---|
| active power, avdd and dvdd, 1.5 V input, 3.3 V, 27 C | 370.8 uW (avdd 358.6, dvdd 12.3 uW) | CI 72c1ae2, tt, cmp, rslatch and intcore extracted |
| power-down current, avdd and dvdd, clock running, 3.6 V, 85 C | 0.369 uA (avdd 0.038, dvdd 0.331 uA) | CI 72c1ae2, fast, cmp, rslatch and intcore extracted |
| avdd current with dvdd absent | 0.003 uA | CI 0a02b6a, fast, core extracted |
| current the reference sources into vref in power-down | 4.6 uA at nominal sheet resistance (about 5 uW from the reference) | design value of the 240 kohm ladder in `cells/ladder.spice`, not measured |

Where the active power goes, from the same run (the power bench gives each block its own supply source; tt, 3.3 V, 1.5 V input, averaged over two whole periods; CI 72c1ae2, cmp, rslatch and intcore extracted, the rest schematics):

| block | avdd, uW | dvdd, uW | what sets it |
|---|---|---|---|
| intcore (the up and down pairs, steered or dumped) | 145.7 | | the ramp currents, 13/8 I_R each, and the NMOS copy's branch |
| rslatch | 72.7 | | clock phases and the eleven latches of the turn register and dead-time chain, every clock; the comparator clock drive |
| vi | 58.5 | | I_R through MP0 (10 uA at 1.5 V) and the OTA's bias |
| comparators, both | 37.7 | | the approached comparator's internal nodes, every clock |
| shifters | 28.4 | 0.4 | the clock shifter (lsup_ck) every clock; the select and swap shifters once a period |
| bias | 15.3 | | two beta-multiplier branches and the two cascode levels |
| pulsegen | | 11.8 | the synchroniser, pulse flop and clock gates on every clock |
| mirror cell | 0.2 | | |
| in all | 358.6 | 12.3 | 370.8 uW |

In the same run the reference sinks 5.4 uA net at vref: it takes I_R (10 uA at 1.5 V by design) from the macro and gives the ladder its 4.6 uA. The project's target is 320 uW and is not met (`signoff/pending`, power_target).

In power-down the bias and the V-to-I loop are off, both comparators are parked in reset and vint is held at 0.5 V. The ladder on vref has no switch and keeps drawing its current, while I_R stops, so the reference now sources the whole ladder current. That current comes from the reference, not from avdd, so the power-down current row does not include it. It moves by about ±10 % with the rppd corner.

## Wake

The integrator current is within 1 % of its settled value 0.61 us after pd is released at tt, 0.97 us at slow and 0.70 us at fast (wake bench, CI ab40e04, intcore extracted, the bias, V-to-I, mirror and pd shifter as schematics). The bench holds vint at 0.75 V with a source and reads the current into it, so the plot shows the current and the cascode bias, not a free vint. The plot was drawn from the slow corner's run of CI 0a02b6a, before the chopped core, and is not redrawn yet (`python3 doc/plots.py RUN_FOLDER`).

![wake transient at slow](wake.png)

## Layout

The drawn core is three cells, drawn by `layout/core.py` (`make layout`). Their areas are the bounding boxes of the GDS, from `make rules` on commit 65aa319.

| cell | size (um) | area (um2) |
|---|---|---|
| cmp (one comparator, used twice) | 18.84 x 15.98 | 301.06 |
| rslatch | 158.06 x 14.84 | 2345.61 |
| intcore | 50.24 x 25.33 | 1272.58 |
| drawn core, cmp twice | | 4220.31 |

The other blocks are not drawn yet, so the macro's area is not yet known. The capacitors alone take about 3,300 um2 for cint and about 28,700 um2 for the ladder's 43 pF of decoupling (10 pF on vh, 1 pF on vhold, 2 pF on each of 16 taps), at the kit's 1.5 fF/um2.

The kit's KLayout DRC deck signs off each drawn cell (zero violations in CI 0a02b6a). Besides, `layout/rules.py` measures two of the kit's rules as margins on each cell's GDS (`make rules`, on commit 65aa319, under 1 s). The margin is the measured figure minus the rule's, in um.

| rule | cmp | rslatch | intcore |
|---|---|---|---|
| LU.b: N+ Activ in the p-well to the nearest pSD substrate tie, at most 20 um | 1.600 um, margin 18.40 | 1.500 um, margin 18.50 | 10.050 um, margin 9.95 |
| M1.e: Metal1 beside a line wider than 0.3 um, run above 1 um, at least 0.22 um | 2.250 um, margin 2.03 | 12.100 um, margin 11.88 | 3.165 um, margin 2.945 |
| M2.e: Metal2 beside a line wider than 0.39 um, run above 1 um, at least 0.24 um | no shape wider than 0.39 um | no shape wider than 0.39 um | 0.260 um, margin 0.020 |
| M3.e to M5.e, same rule on Metal3 to Metal5 | no shape wider than 0.39 um | no shape wider than 0.39 um | no shape wider than 0.39 um |
| M1.f to M5.f: beside a line wider than 10 um, run above 10 um, at least 0.6 um | no shape wider than 10 um | no shape wider than 10 um | no shape wider than 10 um |
| TM2.bR: TopMetal2 beside a line wider than 5 um, run above 50 um, at least 5 um | no shape wider than 5 um | no shape wider than 5 um | no shape wider than 5 um |

The tightest is M2.e in intcore, 0.26 um between the yd strap (0.79 um wide, for two rows of vias) and the ncas bar above it, centred at (0.000, 5.200) um over a run of 17.25 um. A space counts over the part of its run where the gap holds no other metal, and the areas of N+ and ties follow the kit deck's derivations (nSD.block, pSD, NWell, PWell.block).

## Later work

- A second channel for the phase output.
- The rest of the macro drawn (bias, V-to-I, mirror, ladder, cint, shifters, pulsegen), so that its area and every row come from an extracted layout.
- The count corrected for the overhead term b in the control.

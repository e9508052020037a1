# Masvif

Masvif is a power-gated voltage-to-frequency converter macro for IHP SG13G2. It turns the 1.3 to 1.5 V DC output of a four-wire bioimpedance front end into 1 to 2 MHz pulses at typical (over the corners the band moves, doc/datasheet.md) on a 1.2 V output, for an in-line impedance sensor chip that sleeps between readings. The analog part runs on sg13_hv devices from avdd = 3.0 to 3.6 V; the pulse logic uses sg13g2 standard cells on dvdd = 1.2 V.

It is a multivibrator converter. A V-to-I loop forces the input across 40 kohm returned to a 1.1 V reference, two 1:1 pairs copy that current (13/8 I_R) as an up and a down current into 5 pF, their roles swapping once a period so that their mismatch cancels over two periods, with a small fixed branch that makes the down slope 0.4 % shallower than the up slope, away from the ratio that locks the turn phase. Two clocked StrongARM comparators at 1.0 V and about 0.5 V turn the ramp on edges of the 50 MHz clock. After each turn both currents go to dumps for five clocks. The low threshold steps once a period over 16 taps 3 mV apart, in the order of a 7-bit LFSR restarted at each wake, so the turn phase keeps moving and the 64-period count averages. These constants were chosen on a clocked-turn map (doc/turn-map.md). Only the comparator being approached is clocked. Power-down cuts the bias, parks both comparators in reset and holds the integrator at 0.5 V.

```
 vin ─(10k)─► vi ─vg─► mirror ─ngd─┐
 vref ──────► (OTA, MP0, 40k)      ▼
             bias ─► nbias/pcas/ncas   intcore ─vint─ cint 5 pF
                                       ▲  up/dn  │
 ladder: vh 1.0 V, vl = tap t0..t15 ◄─ sel_h ◄── lsup ◄── sel0..3 ◄┐
        │vh        │vl                                           │
     cmp hi     cmp lo ─► rslatch (SR, dead time, steering) ─dir_h─► pulsegen ─► pulse
        ▲ clk_hi   ▲ clk_lo        ▲ clk_h        ▲ pd_h         (sync, edge detect,
        └──────────┴─── rslatch    lsup_ck ◄ gclk lsup_fs ◄─ pd   dither LFSR, clock gate) ◄─ clk, pd
```

## Results

The drawn cells (cmp, rslatch, intcore) are simulated from their extracted netlists in every bench of `signoff/masvif.toml`; the other blocks (bias, vi, mirror, ladder, cint, shifters, pulsegen) are schematics. Figures are from the clean-clone CI run of commit 72c1ae2 (`.ci/run`, 2026-12-25, empty HOME, pinned to 6 cores; `spec/table.md` of each configuration), in which cmp, rslatch and intcore gave SIGNOFF PASS and masvif SIGNOFF OPEN, open only for the two project rows of the count over mismatch at slow and fast (signoff/pending). Worst case over the corners the row names.

| row | limit | worst | where | netlist | status |
|---|---|---|---|---|---|
| span: f(1.5 V) - f(1.3 V), one period from 0.5 V (awake start) | >= 0.5 MHz | 0.602 MHz | slow | core extracted | met |
| periods 3 to 10 at 1.3 V | 25 to 50 clocks | 42 to 46 | tt | core extracted | met |
| periods 3 to 10 at 1.5 V | 25 to 50 clocks | 26 to 30 | tt | core extracted | met |
| wakes and runs, 10 kohm source at 1.5 V | >= 1 period | 1 | tt, slow | core extracted | met |
| up current linearity, nine inputs | <= 0.1 % of span | 0.00002 % | tt | core extracted | met (stretch met) |
| down current linearity, nine inputs | <= 0.1 % of span | 0.0026 % | tt | core extracted | met (stretch met) |
| wake to 1 % of settled current | <= 2 us | 0.97 us | slow | core extracted | met (stretch 1.2 us met) |
| power-down current, clock running | <= 1 uA | 0.369 uA (avdd 0.038, dvdd 0.331) | fast | core extracted | met |
| active power at 1.5 V, each block's share printed (doc/datasheet.md) | <= 450 uW | 370.8 uW | tt | core extracted | met; the project's 320 uW target is not (pending) |
| comparator offset sigma at 0.5 V, 30 samples | <= 10 mV | 4.40 mV | tt | extracted | met |
| comparator offset sigma at 1.0 V, 30 samples | <= 10 mV | 3.71 mV | tt | extracted | met |
| V-to-I phase margin at 1.3 and 1.5 V | >= 55 deg | 72.2 deg | fast | schematic | met |
| bias start-up, after release and after a 1 us avdd ramp | <= 2 us | 0.81 us | tt | schematic | met |
| drawn comparator offset sigma (`signoff/cmp.toml`), 30 samples | <= 10 mV | 4.39 mV | tt | extracted | met, SIGNOFF PASS |
| drawn latch steering (`signoff/rslatch.toml`) | 0 errors | 0 | all | extracted | met, SIGNOFF PASS |
| drawn core headroom (`signoff/intcore.toml`) | <= 1 % | 0.168 % | slow | extracted | met, SIGNOFF PASS |
| latch inputs both active (project row, F3) | 0 cycles | 0 | all | core extracted | met |
| hi threshold in place (project row, F4) | within 2 mV | -0.95 mV | tt | cmp extracted | met |
| lo threshold in place, both end taps (project row, F4) | within 2 mV | -0.12 mV | tt | cmp extracted | met |
| dither code at 24 bottom turns against the design (project row, B3) | 0 errors | 0 | tt | schematic | met |
| end taps in periods 3 to 10 (project rows, B2) | codes 0 and 15 | 0 and 15 | tt | core extracted | met |
| V-to-I input offset sigma, 30 samples (project row, R1) | <= 5 mV | 2.71 mV | tt | schematic | met |
| avdd current with dvdd absent (project row, F8) | <= 1 uA | 0.008 uA | fast | core extracted | met |
| wake after dvdd comes up (project row, F8) | >= 1 period | 1 | tt, slow | core extracted | met |
| model against transistors, up ramp at 1.4 V | <= 1 % | 0.099 % | tt | model calibrated on the core extracted | met |
| monotonic 41-point count, worst of 16 phases | >= 1 count | 5 at fast (tt 6, slow 10) | fast | model calibrated on the core extracted | met, against about 4 counts rms of residue (B1) |
| code linearity (printed) | none | 5.46 % of span | tt | model | stretch |
| calibrated constants at tt: I_d/I_u (pair mean and each swap state), slope ratio, window, C_eff (project rows, B5) | 1.0017-1.0077, 0.9945-0.9975, 0.495-0.505 V, 4.98-5.18 pF | 1.0046, 0.9969, 0.5002 V, 5.078 pF | tt | model | met |
| control bench, reset test | 0 failures, 0 unknowns | 0, 0 | | RTL in Icarus | met |
| control flow: violations, slack slow / fast with 5 % derate | 0, >= 0 ns | 0, 0.34 / 0.08 ns | | routed | met |
| vint held near 0.5 V with dvdd absent, read at 5 us (project row, F8) | <= 20 mV | 9.3 mV | slow | core extracted | met |
| dither taps' lift after the control's 1024-clock sleep, vint held from 1.1 V (project row) | <= 0.3 mV | 0.040 mV | slow | schematic (ladder, cint, hold switch) | met |

The count over mismatch (M1): the `mono_mc` bench takes each fixed-seed sample's own currents in both swap states and both thresholds in place from short block runs, and the rest from the corner's calibration (`model/params_CORNER.json`), then the map at 41 inputs and 8 release phases. Figures from the clean-clone CI runs of f02150b and ab40e04 (the same figures in both), drawn cells extracted:

| row | limit | worst | where | netlist | status |
|---|---|---|---|---|---|
| monotonic count over mismatch, 30 samples (locked) | >= 1 count each | 2 (30 samples from 2 to 8) | tt | model on block runs, core extracted | met |
| the same at slow (project row) | >= 1 count each | -5 at sample 29 (29 of 30 hold, 4 to 12) | slow | model on block runs, core extracted | missed; pending after 1 of 3 attempts |
| the same at fast (project row) | >= 1 count each | 0 at sample 19 (29 of 30 hold) | fast | model on block runs, core extracted | missed; pending after 1 of 3 attempts |
| I_d/I_u sigma at 1.3 V: state 0, state 1, pair mean (printed) | none | 2.14 %, 2.15 %, 0.014 % | tt | core extracted | printed |
| I_d/I_u sigma at 1.5 V: state 0, state 1, pair mean (printed) | none | 1.67 %, 1.68 %, 0.008 % | tt | core extracted | printed |

Before the chop, 30 samples of the ratio bench gave 2.24 % sigma at 1.3 V and 1.74 % at 1.5 V on the single ratio (17083cb, core extracted; doc/design-notes.md).

The clocked-turn map (`make model`, doc/turn-map.md, model figures calibrated on schematic block runs) gives, for the chosen constants, periods 3 to 66 of 40 to 46 and 26 to 30 clocks at tt over 16 release phases, a slow span of 0.563 MHz at the worst of 64 phases, and a smallest step of the 41-point 64-period count of 6, 10 and 4 counts at tt, slow and fast; every one of 30 mismatch samples keeps its periods inside 25 to 50.

The corner crossings (`make crossings`) are recorded in doc/crossings.md.

## Use

Two commands set everything up:

- `make` installs the Python packages the project imports (NumPy, gdstk, pytest) if they are missing, simulates the whole circuit at typical (tt, 3.3 V, 27 C, core schematic) and prints the period in clocks and the frequency at 1.3, 1.4 and 1.5 V, then runs full conversions at those inputs on the calibrated model (`model/params_tt.json`) and through the SystemVerilog control in Icarus, and prints the counts. Its three whole-circuit runs start awake from an operating point and stop after their fourth pulse: about 19 CPU-minutes, so about 8 minutes on three cores and 20 on one (1156 CPU-seconds and 7.8 minutes elapsed, design notes).
- `make test` is CI (`.ci/run` installs what it needs and calls it): the unit tests of the measurement code, the model and the flow's report readers, `make layout`, `make rules`, then `signoff run` whole on each configuration in `signoff/` side by side, then the open items of `signoff/pending`, the CPU time of each configuration and the elapsed time.

The project needs `signoff`, the sign-off command installed on this machine, which judges every row of the specification from the benches here; only a last line of `SIGNOFF PASS` is signed off (`SIGNOFF OPEN` means that everything that failed is on the pending list). It also needs ngspice 45, KLayout, Magic and netgen as signoff uses them, the IHP SG13G2 kit under `$PDK_ROOT`, Icarus Verilog 13 (ahead of any older one on PATH), Yosys, OpenROAD with OpenSTA, OpenROAD-flow-scripts in `$FLOW_HOME` with its ihp-sg13g2 platform, and Python 3; `make plots` also needs matplotlib.

Other targets:

| target | what it does |
|---|---|
| `make layout` | draws cmp, rslatch and intcore with `layout/core.py` into `build/gds/`, and their PNG views into `layout/` |
| `make corner BENCH=wake CORNER=slow` | one bench of `signoff/masvif.toml` at one corner |
| `make model` | the clocked-turn map's figures of the chosen constants (`--all`: every candidate, `--sweep`: the grid) |
| `make conversions` | full conversions at 1.3, 1.4 and 1.5 V on the calibrated model (`model/params_tt.json`) |
| `make params` | runs the `model` bench at tt and writes `model/params_tt.json` from it (a generated file) |
| `make logic` | the control's self-checking Icarus bench and its reset test |
| `make flow` | the control through the stock OpenROAD flow (ihp-sg13g2, slow and fast Liberty), with slack and violations |
| `make rules` | latch-up distance and wide-metal spacing of each drawn cell, as margins (`layout/rules.py`) |
| `make plots` | the datasheet's plots from the calibrated model and a wake run (`doc/plots.py`) |
| `make crossings` | the corner crossings of `benches/crossings.toml`, outside CI |

| configuration | kind | what it judges |
|---|---|---|
| `signoff/masvif.toml` | models | every row of the specification on the whole circuit, with the drawn cells extracted, and the project's own rows |
| `signoff/cmp.toml` | analog | the drawn comparator: DRC, LVS, extraction, offset sigma over 30 samples |
| `signoff/rslatch.toml` | analog | the drawn RS latch: DRC, LVS, extraction, the self-checking steering run |
| `signoff/intcore.toml` | analog | the drawn mirror output pair and switches: DRC, LVS, extraction, headroom |

## CI budget

CI must finish within 120 minutes on a machine that may have 2 cores. The budget for this stage of the design is at most 140 CPU-minutes and 75 minutes pinned to 2 cores (170 and 90 once eight leaf cells are drawn, 200 and 100 with the macro); it is missed today (`signoff/pending`, `ci_cpu_budget`). A whole-circuit transient costs about 4 CPU-minutes a simulated microsecond at tt (KLU, reltol 5e-4, one ngspice thread; most of it loading the devices at the time points that crowd each clock edge), so the benches that run it are cut to the periods they use, and those that need no wake start awake from an operating point.

Clean-clone CI runs (`.ci/run`, empty HOME; CPU time by GNU time, signoff and every simulation it ran):

| run | cores | elapsed | CPU-minutes: masvif, cmp, rslatch, intcore, in all | verdict |
|---|---|---|---|---|
| commit 72c1ae2 (awake starts, the clock shifter lsup_ck, the power shares), pinned to 6 cores (`taskset -c 2-7`) | 6 | 49.4 min | 170.0, 2.1, 4.2, 0.9: 177.5 | cmp, rslatch, intcore SIGNOFF PASS; masvif SIGNOFF OPEN (the slow and fast mismatch rows, pending) |
| commit 72c1ae2, pinned to 2 cores (`taskset -c 0,1`), beside the 6-core run | 2 | 99.8 min | 183.2, 2.2, 4.3, 1.0: 190.9 | as the 6-core run |
| commit ab40e04 (the chopped ratio, mono_mc at three corners and its fault), pinned to 6 cores (`taskset -c 2-7`) | 6 | 53.9 min | 215.8, 2.6, 5.0, 1.3: 224.7 | cmp, rslatch, intcore SIGNOFF PASS; masvif SIGNOFF OPEN (the slow and fast mismatch rows, pending) |
| commit f02150b, pinned to 2 cores (`taskset -c 0,1`), beside the next run | 2 | 117.1 min | 218.4, 2.5, 5.3, 1.1: 227.3 | masvif SIGNOFF FAIL (the logic bench, fixed in ab40e04, and the slow mismatch row); the others PASS |
| commit f02150b, pinned to the other 6 cores | 6 | 57.0 min | 219.7, 3.2, 5.7, 1.5: 230.1 | as the 2-core run |
| commit 7443f7b (the 1.5 V periods run back to 6.8 us) | 8 | 49.3 min | 190.7, 2.6, 4.9, 0.6: 198.8 | all four SIGNOFF PASS |
| commit 0a02b6a | 8 | 40.8 min | 160.3, 2.4, 4.5, 0.6: 167.8 | all four SIGNOFF PASS |
| commit 85ee7ce, pinned to 2 cores (`taskset -c 0,1`) | 2 | 91.9 min | 170.2, 2.7, 5.2, 0.6: 178.7 | all four SIGNOFF PASS |
| commit 85ee7ce, pinned to the other 6 cores at the same time | 6 | 48.4 min | 178.0, 2.9, 5.4, 0.7: 186.9 | all four SIGNOFF PASS |
| commit b11ed66, before the last cuts (design notes) | 8 | 50.6 min | 212.4, 3.3, 5.5, 0.8: 221 | all four SIGNOFF PASS |

Each bench's budget, against the run folders of the 6-core CI run of 72c1ae2 (elapsed of each run, one ngspice thread each, with the other runs on the machine, summed over its corners and samples):

| bench | runs | minutes | budget, minutes |
|---|---|---|---|
| periods (1.3 V to 10.0 us and 1.5 V to 6.8 us after a wake, two processes) | 1 | 38.9 and 27.2: 66 of CPU | 70 |
| mono_mc (30 samples a corner; DC of four steering states and three threshold runs a sample) | 90 | 30.5 | 33 |
| whole (supply sequence, wake and run, 8.15 us) | 3 | 27.8 | 30 |
| span (awake start, one period at each input, stopped at its second crossing) | 3 | 23.5 | 26 |
| mono_mc under its fault (swap tied off, 30 samples at tt) | 30 | 10 elapsed, beside the other faults | 12 |
| pd (awake start, power-down at 0.7 us, read to 3.2 us) | 1 | 7.3 | 8 |
| power (awake start, two periods, each block on its own source) | 1 | 7.2 | 8 |
| model | 3 | 4.4 | 5 |
| taps, and again under its fault | 2 | 4.0 and 4 | 9 |
| offset (30 samples) | 30 | 4.0 | 5 |
| flow | 1 | 2.5 | 3 |
| cmp thresholds | 1 | 2.4 | 3 |
| wake, vi (30 samples), startup, lin, hold, stab, logic, the other two faults | 75 | 3.6 | 5 |
| `cmp.toml` offset (30 samples, extracted) | 30 | 2.1 of CPU | 3 |
| `rslatch.toml` steer | 3 | 4.2 of CPU | 5 |
| `intcore.toml` headroom | 3 | 0.9 of CPU | 1 |

The earlier runs are kept above for comparison: since ab40e04 the span bench starts awake and stops at its second crossing (from 53 to 23.5 minutes), the power and pd benches start awake, and the whole-circuit benches cost the same a microsecond as before (the gated latch, since held back, did not change it: span at tt 336 against 332 CPU-seconds). Simulator settings tried one at a time on the span run (edge time, step cap, maxord, trtol, vntol, abstol, chgtol, trap) moved its figure by 5 to 160 ppm or more and none was kept (design notes). The 30-minute aim on 8 cores stays out of reach (`ci_budget`): the 1.3 V periods run alone is 10 us of the whole circuit on one thread, 39 minutes.

## Ports

| port | dir | domain | function |
|---|---|---|---|
| vin | in | analog | input, 1.3 to 1.5 V, from a source of up to 10 kohm |
| vref | in | analog | 1.1 V reference. The macro returns I_R = (vin - vref)/40 kohm (5 to 10 uA) into it and draws the ladder's 4.6 uA from it: the reference sinks up to 5.4 uA net while converting and sources 4.6 uA in power-down (design values; 5.4 uA net measured at 1.5 V, tt, power bench of CI 72c1ae2, core extracted). vref must not be driven while avdd is absent |
| clk | in | dvdd | 50 MHz clock |
| pd | in | dvdd | power-down, active high |
| pulse | out | dvdd | one clock wide, launched by a clk rising edge, once a period on the top turn |
| avdd, dvdd, vss | supply | | 3.0 to 3.6 V, 1.08 to 1.32 V, ground |

## Layout of the repository

| folder | contents |
|---|---|
| cells/ | one hand-written subcircuit a block; masvif.spice only wires them |
| benches/ | one ngspice deck a row, the command benches (periods, logic, flow), the Icarus benches, the measurement code (measure.py, post.py), the crossing configuration and the `make` driver |
| layout/ | the gdstk script of the drawn core and a PNG view of each cell |
| model/ | the clocked-turn map, the choice of the design constants, the calibrated model (`bench.py`, `calibrate.py`, `convert.py`, generated `params_*.json`), the pulse trains for the control's bench |
| rtl/ | the SystemVerilog control, one module a file, with its port table |
| flow/ | the script, settings and constraints that run the control through OpenROAD-flow-scripts |
| signoff/ | one configuration a signed-off unit, the locked limits, the pending list |
| tests/ | tests of the measurement code and the model; cases/ holds their inputs, faults/ the planted faults |
| doc/ | the datasheet and its plots, design notes (failures, cause and fix), the review table, the turn map, the model, the crossings |

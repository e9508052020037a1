# Calibrated model

The model is the clocked-turn map of `model/turnmap.py` (doc/turn-map.md), with every parameter taken from block runs at the corner being judged. One `command` bench, `model` in `signoff/masvif.toml` (`python3 -m model.bench`), writes five short ngspice decks into its run folder at each corner, runs them two at a time with one thread each, reads the parameters from their waveforms, runs the map and prints its figures. The decks include `$SIGNOFF_HEADER` and `$SIGNOFF_NETLIST`, so cmp, rslatch and intcore are simulated from their extracted netlists and the other blocks as schematics. Each deck copies the instance lines it needs from `cells/masvif.spice`, so the blocks are wired (and loaded, with the 30 fF vint wire) as in the top level. The bench exits non-zero when a run fails, when its log shows an error, a transient operating point or a timestep failure, or when a figure cannot be read.

## Block runs

| deck | blocks | run | parameters |
|---|---|---|---|
| dc | lsup_fs, bias, vi, mirror, intcore, ladder, the swap's shifter | DC sweep of vin 1.3 to 1.5 V in 5 mV steps, vint held at 0.75 V, up then down in swap state 0, down then up in state 1 | I_u and I_d at the 41 model inputs in each swap state; vh, vhold and the 16 taps at 1.4 V |
| ramp | as dc, with cint, the vint wire and both comparators | vin 1.5 V; vint held by a bench switch at 0.55 or 0.95 V, then let ramp; only the approached comparator is clocked | C_eff of the up and the down ramp: held current over the slope from 0.6 to 0.9 V |
| loop | as ramp, with rslatch | vin 1.4 V; the latch is released from power-down on its own pd_h and vint from the bench switch; one up ramp, a top turn, a down ramp and a bottom turn | the agreement ramp; t_L and the restart delay of each turn |
| vth | ladder, both comparators, cint, the vint wire | vint driven by a bench current at 0.5 mV a clock from 20 mV before vh, t0 and t15, each run stopped at its first decision; only the approached comparator is clocked | threshold shift against its own tap (offset plus kick) |
| noise | lsup_fs, bias, vi, mirror, intcore; one comparator; one rppd resistor | `.noise` with the Sparse solver (`.option sparse` in the deck, since KLU gives no output) | current noise of both outputs, the comparator's input noise, the resistor's noise against 4kTR |

Waveforms are read at a fixed clock phase: vint is sampled at the falling edges of the comparator clocks, when a comparator starts to evaluate and its kick has not yet reached vint, and the samples are interpolated (F5). A turn's latency t_L is the time that the ramp, fitted before the deciding edge, takes to reach the level vint holds during the dead time. The restart delay runs from the deciding edge to where the next ramp's line leaves that level. The map takes the mean of the top and bottom turns for both, with D the whole clocks of the restart delay and t_g the rest. The down ramp keeps its own capacitance: the map's C_eff is the up ramp's and I_d is scaled by C_up/C_dn.

## Figures

From `signoff sim signoff/masvif.toml model --corner C` (drawn cells extracted). The count figures are worst over 16 release phases.

| figure | tt | slow | fast |
|---|---|---|---|
| I_u at 1.3 / 1.5 V (uA) | 8.131 / 16.243 | 7.464 / 14.912 | 8.933 / 17.844 |
| I_d at 1.3 / 1.5 V (uA) | 8.190 / 16.358 | 7.516 / 15.011 | 9.000 / 17.974 |
| C_eff, up / down ramp (pF) | 5.076 / 5.097 | 5.574 / 5.598 | 4.577 / 4.593 |
| vh, tap t0, tap t15 (V) | 1.0004, 0.4776, 0.5227 | 1.0004, 0.4777, 0.5227 | 1.0004, 0.4776, 0.5229 |
| threshold shift hi / lo t0 / lo t15 (mV) | -1.16 / 1.12 / 1.14 | -0.90 / 0.75 / 0.88 | -1.56 / 1.49 / 1.34 |
| t_L, top / bottom turn (ns) | 3.45 / 3.99 | 3.85 / 4.43 | 2.99 / 3.81 |
| restart delay, top / bottom turn (clocks) | 5.20 / 5.12 | 5.20 / 5.14 | 5.20 / 5.11 |
| up ramp 0.6 to 0.9 V at 1.4 V, transistors / model (ns) | 124.85 / 124.94 | 149.39 / 149.48 | 102.46 / 102.56 |
| ramp_err_pct (row model_agreement, at most 1 % at tt) | 0.070 | 0.059 | 0.097 |
| min_step_counts (row monotonic, at least 1) | 2 | 6 | 4 |
| residue_rms_counts | 4.14 | 3.96 | 4.27 |
| code_inl_pct (stretch row, printed) | 5.85 | 4.41 | 5.77 |
| jitter_est_ps, one period at 1.4 V (estimate) | 595 | 601 | 537 |
| CPU time of the bench (s, signoff included, machine shared) | 112 | 123 | 83 |

`signoff sim` judges the tt-only rows at every corner it runs, so it reports model_ceff as missed at slow and fast, where cint follows the cap corner; in a full run those rows are judged at tt alone.

- The smallest step depends on the phase count: 5, 2 and 2 counts at tt over 8, 16 and 64 phases, 5, 6 and 4 at slow, and 6, 4 and 2 at fast. Against a residue of about 4 counts rms, the row holds at every corner, but by chance, as doc/turn-map.md found on the schematic figures (B1).
- code_inl_pct is the worst phase's largest deviation of 64 fclk / count from its best-fit line. It is larger than the 1 to 4 % of the plan's estimate, because the dead time of five clocks makes the turn overhead (F12) about 13 clocks of a 26 to 46 clock period.

## Constants against design

Project rows at tt hold the calibrated constants to their design values, so a slip that calibration would absorb still fails (B5). Figures from the model bench at tt on 8327b7c, core extracted.

| row | figure | design | limits | tt |
|---|---|---|---|---|
| model_ratio | I_d/I_u at 1.4 V, mean of the two swap states | 1:1 pairs plus the mirror's fixed branch, 1.0047 on the ratio bench | 1.0017 to 1.0077 | 1.0046 |
| model_ratio_0, model_ratio_1 | the same in each swap state | 1.0047 | 1.0017 to 1.0077 | 1.0046, 1.0046 |
| model_slope | (I_d/I_u)(C_up/C_dn) | 0.996 | 0.9945 to 0.9975 | 0.9969 |
| model_window | vh minus the mean tap | 0.5 V | 0.495 to 0.505 V | 0.5002 V |
| model_ceff | C_eff of the up ramp | 5.08 pF: cint's 5.0 pF plus 80 fF of node | 4.98 to 5.18 pF | 5.078 pF |

The model reads each swap state's currents (state 0 for the wake's up ramp, then alternating once a period, as the pulse generator's toggle does) and the down ramp's own capacitance, so what the map sees is the slopes' ratio. The slope band keeps the slopes clear of the lock at 0.999 to 1.001 and inside the band where the map with the pairs' mismatch keeps the steps (doc/turn-map.md). The window's band is 1 % of every period. The C_eff band holds cint's edge terms (0.4 %), the plan's 60 to 100 fF of node (0.4 %) and the drawn cells' wiring.

The planted fault `tests/faults/mirror_branch_length.patch` writes the mirror's fixed branch 3u long where 30u is meant, which adds about 4 % to the down current in both states. It is aimed at model_ratio, and CI's fault check runs it.

## Jitter estimate

ngspice has no periodic noise analysis, so the jitter is an estimate from `.noise` at fixed operating points. The kit's rppd resistors make noise: a copy of the 40 kohm conversion resistor reads 1.000 of 4kTR at every corner.

- Each ramp's jitter is the charge that the output's current noise adds over the ramp, divided by the current: 154 ps for the up ramp and 171 ps for the down ramp at tt (6.2 and 6.8 pA/sqrt(Hz) at 1 MHz).
- The comparator's share is the noise of its input devices referred to the input, at the decision point (evaluating, both inputs at 1.0 V), over the bandwidth 1/(2 t_L): 933 uV rms at tt, 782 at slow and 1025 at fast. Each decision then adds that noise over the ramp's slope. At that DC point xn and xp sit near the tail, so the input pair carries little current and this share likely reads high. The latch's own noise, divided by the integration gain, is left out.
- The sum over both ramps and both decisions is jitter_est_ps, 0.6 ns rms a period at tt, 3 % of a clock.

## Conversions and the committed parameters

`make conversions` (`python3 -m model.convert`) runs full conversions at 1.3, 1.4 and 1.5 V on the map with the parameters of `model/params_tt.json`: wake from 0.5 V, two periods discarded, the count of the next 64.

| vin (V) | count over 16 release phases | 64 fclk / count (MHz) | periods 3 to 66 (clocks) |
|---|---|---|---|
| 1.3 | 2782 to 2790 | 1.148 | 42 to 46 |
| 1.4 | 2122 to 2141 | 1.503 | 32 to 36 |
| 1.5 | 1792 to 1813 | 1.778 | 26 to 30 |

`model/params_tt.json` is generated by `make params`, which runs the bench at tt and then `python3 -m model.bench --save` on that run folder. `model.calibrate.design(params, vin)` returns the map's Design at the parameters' corner and any input, and `model.calibrate.load()` reads the committed file.

## What the model leaves out

- t_L and the restart delay are one turn each at 1.4 V, and the map uses their mean for both turns. A decision at small overdrive is slower, which the map does not model.
- The thresholds are read on slow ramps, with 0.25 mV resolution. In the converter a ramp crosses at 30 to 80 mV a clock.
- The currents are DC at vint 0.75 V. The intcore headroom row bounds their change over vint's range at 0.17 %.
- No mismatch: the bench runs the nominal circuit, so up/down mismatch and the comparator offsets of a part are not in these figures.
- The map has no noise. The jitter estimate is printed beside the figures, not fed into the count.

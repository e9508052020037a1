# Clocked-turn map and the design constants

The converter's period is set by whole clocks: each turn waits for the next sampling edge, so the count over 64 periods depends on where every turn falls within its clock. We model that turn by turn (`model/turnmap.py`), calibrate it from block runs at each corner, and choose the mirror ratios, the dead time D and the low-threshold dither on it (`model/choose.py`). All figures here come from the model, calibrated on the schematic.

## The map

Sampling edges (the falling edges of the approached comparator's clock) are at whole clocks t_n = nT. A ramp that starts at t_s from v_s runs at s_u = I_u/C_eff up or s_d = I_d/C_eff down.

- Top turn: the hi comparator decides at the first edge t_n after vint passes vh + vos_hi. The up current stops t_L later, so v_top = v_s + s_u (t_n + t_L - t_s).
- Dead time: the opposite ramp starts at t_n + D T + t_g. The turn register takes q at the next rising edge, so a t_L beyond T/2 adds whole clocks.
- Bottom turn: the same against the tap of the current dither code, vl(c_k) + vos_lo, with v_bottom = v_top - s_d (t_m + t_L - t_s).
- Dither: down ramp k after wake uses code c_{k-1} of the sequence, because the code steps on each synchronised bottom turn.
- Wake: vint starts at 0.5 V and the up ramp starts at a release phase φT after an edge, 0 <= φ < 1.
- Outputs: top turns in whole clocks, period n = top(n+1) - top(n), the count = top(67) - top(3) (periods 3 to 66), and the span period between vint's first two rising crossings of 0.75 V, as the span bench times it.

Averaged over uniform turn phases, with r = I_d/I_u and dV = vh - vl:

T = C_eff dV (1/I_u + 1/I_d) + 2 (D T_clk + t_g) + (T_clk/2)(2 + r + 1/r) + t_L (r + 1/r)

Each wait lengthens the ramp before the turn and the ramp after it, and the latency only the ramp after it. The dead time counts from the deciding edge, as rslatch does, so the latency does not add a second time as in the plan's formula. The tests check this limit, the up and down ramps separately (a swap or a factor of 2 fails), the overshoot, the locked staircase of equal slopes without dither, and the refusal of a garbled design.

## Inputs

The landed cells (I_u = 9/8 I_R, I_d = 10/7 I_R, D = 2) were run at each corner on the worktree of commit e712b37. Each run used the schematic. A candidate's currents are the landed ones scaled by its finger ratios. C_eff is the up ramp's, and I_d is scaled by C_up/C_dn so that the down ramp keeps its own slope.

| figure | tt | slow | fast | run |
|---|---|---|---|---|
| I_u at 1.3 / 1.5 V (uA) | 5.617 / 11.230 | 5.156 / 10.311 | 6.171 / 12.336 | `signoff sim signoff/masvif.toml lin --corner C` |
| I_d at 1.3 / 1.5 V (uA) | 7.133 / 14.259 | 6.546 / 13.082 | 7.839 / 15.667 | same |
| cint, kit value (pF) | 5.021 | 5.521 | 4.521 | cap_cmim area and edge terms of the four plates |
| C_eff on the up ramp (pF) | 5.079 | 5.589 | 4.569 | `python3 model/ceff.py C` (deck `model/ceff.sp`) |
| C_eff on the down ramp (pF) | 5.102 | 5.615 | 4.570 | same |
| comparator decision, 5 mV overdrive (ns) | 2.329 | 2.494 | 2.312 | `signoff sim signoff/masvif.toml offset --corner C`, tl_ns, worst of 30 samples |
| latch input to up switch off (ns) | 0.591 | 0.663 | 0.539 | `signoff sim signoff/masvif.toml rslatch --corner C`, t_up_off_ns |
| t_L, the sum (ns) | 2.92 | 3.16 | 2.85 | |
| deciding clk_h edge to the next ramp (clocks) | 2.046 | 2.050 | 2.044 | rslatch, d_from_edge_clk |
| clk_h to the comparator clock (ns) | 0.708 | 0.796 | 0.648 | rslatch, t_clk_ns |
| t_g (ns) | 0.22 | 0.20 | 0.23 | (d_from_edge_clk - 2) T - t_clk |
| threshold shift in place, hi / lo (mV) | 0.98 / 4.63 | 0.86 / 3.10 | 1.25 / 6.30 | `signoff sim signoff/masvif.toml cmp --corner C` |
| offset sigma, hi / lo (mV) | 3.97 / 4.90 | 3.61 / 4.28 | 4.43 / 5.67 | offset, 30 fixed-seed samples |

The vint node carries 58 to 94 fF beyond cint, within the plan's 60 to 100 fF. The ceff deck holds vint with a bench switch, with both comparators on the node and only the approached one clocked, then lets it ramp. C_eff is the held current over the slope fitted on whole clocks.

On the landed constants the map gives periods 3 to 10 of 44 to 49 clocks at 1.3 V and 25 to 29 at 1.5 V over 64 release phases. The CI run of commit fdf95c8 measured 45 to 49 and 25 to 27 at one phase. The slow span is 0.712 MHz at most phases (0.708 MHz measured).

## Figures of every candidate

The figures are the following, from `python3 -m model.choose --all`:

- (a) Every period 3 to 66 at tt over 16 release phases.
- (b) The span at slow at the worst of 64 phases.
- (c) At each corner, the smallest step of the 41-point count (1.3 to 1.5 V in 5 mV steps), worst of 16 phases, and the rms of the count minus its second-order fit in 1/(vin - vref).
- (d) The fraction of 30 fixed-seed samples whose periods 3 to 66 stay inside 25 to 50 at tt over 8 phases. Each sample draws a vi offset (5 or 13 mV sigma), comparator offsets (the offset bench's sigmas) and an up and a down mirror error of 0.5 % sigma.
- "vi offset room" is the input offset range that keeps every period inside at tt.
- "stress" is the fraction of 147 cases (3 corners, both currents scaled 0.95 to 1.05, the down current alone moved -1.5 to +1.5 %) whose count is monotonic over 16 phases.
- "locked rows" means periods 3 to 10 inside 25 to 50, span at slow >= 0.5 MHz and a smallest step >= 1 at every corner.

| candidate | idea | up | down | r | D | dither (levels x mV) | (a) 1.3 V | (a) 1.5 V | (b) MHz | (c) tt | (c) slow | (c) fast | (d) 5 mV | (d) 13 mV | vi offset room (mV) | ends in 3-10 | stress | locked rows |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| landed | first cut, four taps in a bit-reversed count | 9/8 | 10/7 | 1.270 | 2 | 4 x 12 | 44-49 | 25-29 | 0.712 | -2 / 12.4 | -2 / 13.4 | -3 / 17.4 | 0.50 | 0.33 | -7.5 to 1.5 | yes | 0.00 | no |
| review-16 | landed ratios, 16 levels over 120 mV, LFSR bits 0-3 from reset | 9/8 | 10/7 | 1.270 | 2 | 16 x 8 | 40-52 | 23-29 | 0.670 | -2 / 7.2 | -9 / 6.5 | -2 / 6.3 | 0.00 | 0.00 | window missed | no | 0.15 | no |
| review-16-D3 | as review-16, less up gain and D = 3 | 8/8 | 10/7 | 1.429 | 3 | 16 x 8 | 45-57 | 26-33 | 0.582 | -1 / 6.8 | 3 / 6.3 | -10 / 7.2 | 0.00 | 0.00 | window missed | no | 0.29 | no |
| r1.27-small | landed ratios, 45 mV dither | 9/8 | 10/7 | 1.270 | 2 | 16 x 3 | 44-49 | 24-29 | 0.603 | -4 / 9.2 | 5 / 7.8 | -2 / 12.9 | 0.33 | 0.13 | window missed | yes | 0.10 | no |
| r1.0-none | slopes 0.7 % apart, no dither | 13/8 | 18/11 | 1.007 | 5 | 1 x 0 | 42-44 | 26-28 | 0.521 | 6 / 5.2 | 11 / 5.2 | 4 / 2.7 | 1.00 | 1.00 | -35 to 54 | yes | 0.71 | yes |
| r0.97 | down slope 3 % below up, 45 mV | 11/8 | 8/6 | 0.970 | 3 | 16 x 3 | 43-49 | 25-29 | 0.586 | 6 / 5.9 | -2 / 6.0 | 1 / 5.6 | 0.97 | 0.77 | -8.5 to 11.5 | yes | 0.52 | no |
| r0.985-90 | down slope 1.5 % below, 90 mV | 13/8 | 16/10 | 0.985 | 5 | 16 x 6 | 40-48 | 26-30 | 0.512 | 4 / 4.6 | 4 / 5.0 | 3 / 5.4 | 1.00 | 0.83 | -16 to 21.5 | yes | 0.84 | yes |
| r1.007-D5 | slopes 0.7 % apart, 45 mV, D = 5 | 13/8 | 18/11 | 1.007 | 5 | 16 x 3 | 40-46 | 26-30 | 0.563 | 6 / 4.9 | 7 / 5.2 | 4 / 4.7 | 1.00 | 1.00 | -27.5 to 34 | yes | 0.88 | yes |
| r1.007-D4 | longer ramps, D = 4 | 11/8 | 18/13 | 1.007 | 4 | 16 x 3 | 44-50 | 26-30 | 0.578 | 4 / 4.2 | 12 / 5.6 | 4 / 4.9 | 0.83 | 0.70 | -6.5 to 47.5 | yes | 0.93 | yes |
| r1.007-32 | as r1.007-D4, 32 levels | 11/8 | 18/13 | 1.007 | 4 | 32 x 1.5 | 44-50 | 26-30 | 0.578 | 4 / 4.2 | 10 / 5.2 | 6 / 5.6 | 0.83 | 0.70 | -6.5 to 47.5 | yes | 0.95 | yes |
| r1.007-vdc | as r1.007-D4, bit-reversed 4-bit count (repeats every 16) | 11/8 | 18/13 | 1.007 | 4 | 16 x 3 | 44-50 | 26-30 | 0.578 | 7 / 3.8 | 12 / 5.2 | 0 / 3.3 | 0.83 | 0.70 | -6.5 to 47 | no | 0.88 | no |
| r1.007-adj | as r1.007-D4, four adjacent LFSR bits | 11/8 | 18/13 | 1.007 | 4 | 16 x 3 | 44-50 | 26-30 | 0.545 | 6 / 4.1 | 10 / 5.2 | 5 / 4.9 | 0.83 | 0.70 | -6.5 to 47 | yes | 0.96 | yes |
| r0.992-D3 | the grid's best at 8 phases | 11/8 | 15/11 | 0.992 | 3 | 16 x 3 | 42-48 | 25-28 | 0.640 | 4 / 4.3 | 11 / 4.6 | 7 / 5.0 | 0.77 | 0.43 | -13 to 3 | yes | 0.82 | yes |
| r1.007-D5-32 | as r1.007-D5, 32 levels | 13/8 | 18/11 | 1.007 | 5 | 32 x 1.5 | 40-46 | 26-30 | 0.563 | 6 / 5.1 | 10 / 4.9 | 4 / 5.5 | 1.00 | 1.00 | -27.5 to 33 | yes | 0.87 | yes |
| r1.007-D5-2mV | as r1.007-D5, 30 mV | 13/8 | 18/11 | 1.007 | 5 | 16 x 2 | 42-46 | 26-30 | 0.563 | 4 / 5.4 | 8 / 4.8 | 3 / 4.0 | 1.00 | 1.00 | -30 to 41.5 | yes | 0.84 | yes |
| r1.007-D5-4mV | as r1.007-D5, 60 mV | 13/8 | 18/11 | 1.007 | 5 | 16 x 4 | 40-46 | 26-30 | 0.509 | 2 / 5.3 | 8 / 5.0 | 0 / 4.8 | 1.00 | 1.00 | -25 to 27 | yes | 0.86 | no |
| **chosen** | as r1.007-D5, LFSR from its all-zero reset, code = state bits 5..2 | 13/8 | 18/11 | 1.007 | 5 | 16 x 3 | 40-46 | 26-30 | 0.563 | 6 / 5.0 | 10 / 4.9 | 4 / 5.0 | 1.00 | 1.00 | -27.5 to 34.5 | yes | 0.88 | yes |

The (c) cells give the smallest step and the residue rms, both in counts.

The grid of `python3 -m model.choose --sweep` covers up fingers 9 to 15 over 8, down inputs of 6, 7, 8, 10 and 11 fingers with outputs of 1 to 2 times that, D = 2 to 6, and no dither or 16 levels over 45, 90 or 120 mV. Each design is judged at 8 phases.

| slope ratio r | designs | inside the window, span met | also monotonic at every corner |
|---|---|---|---|
| below 0.9 | 2160 | 431 | 0 |
| 0.9 to 1.1 | 1580 | 320 | 34 |
| above 1.1 | 2400 | 632 | 0 |

Before this table was fixed, we explored the same space more finely in one-off scripts that were not kept. Those runs covered some 7000 designs with r from 0.9 to 1.1, down inputs up to 16 fingers, 16 and 32 levels, three bit orders and every start state that meets the end-tap rule. Their best robust figures are the r1.007 rows above.

## The chosen design

| constant | value |
|---|---|
| up output | 13 fingers of 2u/2u against MP0's 8: I_u = 13/8 I_R (as chosen here; now one half of a swapped PMOS pair, see "The count over mismatch" below) |
| down output | 18 fingers of 2u/2u against a mirror input of 11: I_d = 18/11 I_R, r = I_d/I_u = 144/143 = 1.007 (as chosen here; now a swapped 1:1 NMOS pair and a fixed branch, slopes 0.996) |
| dead time | D = 5 clocks from the deciding edge |
| dither levels | 16 taps, 3 mV apart, 0.4775 to 0.5225 V (code 0 lowest, tap = 0.4775 V + 3 mV x code), symmetric about 0.5 V, so vhold lies between codes 7 and 8 |
| sequence | 7-bit Fibonacci LFSR x^7 + x^6 + 1. It shifts left each bottom turn with XNOR(bit 6, bit 5) into bit 0 and is reset to all-zero in power-down (all-ones is the stuck state) |
| code | code bit 3..0 = state bit 5..2. Down ramps 1 to 12 after wake use codes 0 0 0 1 3 7 15 15 15 14 13 11, so periods 3 to 10 see both end taps |

Figures of the chosen design (`python3 -m model.choose`):

| corner | min step, 16 phases | min step, 64 phases | residue rms | neighbour residue rms | smooth step at 1.5 V | span, worst of 64 phases | vint range |
|---|---|---|---|---|---|---|---|
| tt | 6 | 4 | 5.0 | 5.4 | 12.5 | 0.530 MHz | 0.409 to 1.074 V |
| slow | 10 | 6 | 5.0 | 6.5 | 15.0 | 0.563 MHz | 0.420 to 1.063 V |
| fast | 4 | 2 | 5.0 | 4.2 | 10.2 | 0.607 MHz | 0.394 to 1.090 V |

Periods 3 to 10 at tt over 64 phases are 40 to 46 clocks at 1.3 V and 26 to 30 at 1.5 V, and periods 3 to 66 are the same. No phase at any corner gives a flat or backward step.

![count steps of the chosen design](turn-map-steps.png)

`python3 -m model.plot_steps` makes the plot.

We chose this design for the following reasons:

- It meets every locked row on the map with the most room in the window. The window stays inside for a vi offset of -27.5 to +34.5 mV, and all 30 samples stay inside at 13 mV sigma. The 1.3 V periods have 4 clocks to spare, the 1.5 V periods 1 clock.
- The r1.007-D4 designs have longer ramps and do slightly better under stress (0.93 to 0.96). But their 1.3 V periods reach 50 clocks at nominal, and 17 % of the 5 mV samples leave the window.
- 45 mV is the smallest dither that keeps the stress figure near its best. At 30 mV the figure falls to 0.84 and at 60 mV the step at fast falls to 0.
- Without dither the drift alone gives 0.71.
- 32 levels gave nothing over 16.
- The start state and the choice of four state bits moved the stress figure only between 0.86 and 0.89. The all-zero reset with bits 5..2 is the simplest to build from the reset flops of pulsegen.

The cost: I_u + I_d at 1.5 V and tt is 32.5 uA against 25.5 uA landed (about +23 uW at 3.3 V). The ramps are 23 % shorter than landed at 1.5 V, and vint swings 0.394 to 1.090 V at fast. The mirrors must keep their current over that range (the plan's range is 0.35 to 1.10 V).

## Monotonicity: why the margin is out of reach on this map

Every period is a whole number of clocks. The count equals the smooth ramp terms plus the turn waits w (0 <= w < T), weighted (1 + 1/r) at the top turns and (1 + r) at the bottom turns. With waits spread evenly and independently, the residue over 64 periods is T sqrt(64/12 ((1 + 1/r)^2 + (1 + r)^2)): 6.5 counts rms at r = 1 and 6.7 at r = 1.27. The step of the count between 5 mV inputs is smallest at 1.5 V and fast, where it is 10 to 13 counts.

- r = 1 exactly locks everywhere. The top wait then maps onto itself each period, whatever the tap, so every period repeats the wake ramp's wait. The count becomes 128 (D + N0) plus a term that hardly moves with vin, where N0 is the wake ramp's length in clocks. The dither cannot unlock it.
- r = 1 + e lets the top wait drift by about e m a period, with m the bottom turn's clock count. At e = 0.7 % that is 0.05 to 0.11 clock a period (m is 8 to 16 clocks at tt), 3.5 to 7 clocks over a conversion, which breaks the lock with a small dither. Neighbouring inputs' orbits stay alike for longer, so their residues are partly correlated: the neighbour residue is 4.2 to 6.5 counts rms against 7 for independent ones. Slope ratios far from 1 behave as independent waits and were never monotonic in the grid.
- The chosen design's smallest smooth step is 10.2 counts (fast, 1.5 V) against a neighbour residue of 4.2 counts rms, a ratio of 2.4. The design review asks for about 3 for margin.
- The row holds at the calibrated corners: 4, 10 and 4 counts at 16 phases, and 4, 6 and 2 at 64 phases. But it holds by chance. Moving the calibration by a few percent leaves 12 % of the stress cases with a flat or backward step somewhere.

Monotonicity with margin is therefore out of reach on this map with these knobs. We recorded 17 attempts above, among them four different ideas: a periodic dither, a wide pseudo-random dither at r = 1.27, slopes near equal without dither, and slopes near equal with a small pseudo-random dither. A larger margin needs a longer ramp at 1.5 V, which the window of 25 to 50 clocks and the slow span forbid, or fewer independent waits, which the counting over 64 periods fixes.

## The count over mismatch: the chopped slope ratio

Unchopped, the slope ratio rested on four devices (the up and down outputs and their mirror inputs). 30 fixed-seed samples of the ratio bench on the core as first drawn (commit 17083cb, intcore extracted) gave I_d/I_u = 1.0059 mean and 2.24 % sigma at 1.3 V, 1.74 % at 1.5 V (0.956 to 1.050), against a designed 0.7 %. The design now takes both currents from 1:1 pairs (PMOS a and b, NMOS a and b in intcore) whose roles swap once a period, in the dead time after the bottom turn: in state 0 PMOS a feeds the up output and PMOS b the NMOS mirror, whose diode is NMOS a and output NMOS b; state 1 is the other way. Each half's error then enters the ratio with opposite signs in the two states, and their product is fixed.

What the map sees is the slopes' ratio s = (I_d/I_u)(C_up/C_dn), and the down ramp's node is the larger one: the drawn core gives C_dn/C_up = 1.0085 at every corner (model bench, extracted core, working tree of 4e52b28). Equal currents give s = 0.9917.

`python3 -m model.chop_study` runs the map (8 release phases, 41 inputs, each corner's calibration from the extracted core, as committed in 3982781) over 200 draws of the four halves' errors. It uses 0.59 % sigma a half, which gives the 1.67 % a state that the schematic's 30 samples gave. A draw fails when a step of the count is below 1. Draws that fail, of 200, by the mean slope ratio (swap every period, seed 11):

| s | tt | slow | fast |
|---|---|---|---|
| 0.990 | 63 | 20 | 109 |
| 0.992 | 22 | 3 | 52 |
| 0.993 | 8 | 2 | 53 |
| 0.994 | 5 | 0 | 13 |
| 0.995 | 0 | 1 | 8 |
| **0.996** | **3** | **1** | **7** |
| 0.997 | 1 | 2 | 6 |
| 0.998 | 1 | 0 | 13 |
| 0.999 | 200 | 170 | 200 |
| 1.000 | 200 | 200 | 200 |
| 1.001 | 200 | 191 | 200 |
| 1.002 | 24 | 6 | 40 |
| 1.003 | 26 | 1 | 31 |
| 1.004 | 7 | 2 | 8 |
| 1.005 | 2 | 0 | 10 |
| 1.006 | 4 | 1 | 9 |
| 1.007 | 12 | 5 | 25 |
| 1.008 | 10 | 3 | 57 |
| 1.010 | 40 | 18 | 97 |

- The slopes lock from 0.999 to 1.001, and the chop cannot help there, since the two states' mean stays in the lock.
- Two bands work, 0.995 to 0.998 and 1.004 to 1.006. The lower one is wider, and it has the fewer failures at fast.
- The current ratio of 1.007 that the unchopped design chose gives s = 1.0028 on the drawn core, in a band where 13 % of the draws fail at tt.

Every candidate, with its result on the map (200 draws a corner unless said):

| candidate | tt | slow | fast | verdict |
|---|---|---|---|---|
| unchopped at s = 0.996 and 1.005 (`--schedule none`) | 33, 37 | 28, 34 | 49, 51 | fails: the spread alone |
| chop every second period (`--schedule two`) at s = 0.996 and 1.005 | 5, 9 | 6, 1 | 27, 52 | worse than every period |
| chop every period, s = 1.0028 (1.007 of current, no change of node) | 26 (at 1.003) | 1 | 31 | fails at tt |
| chop every period, s = 1.005 (a 1.35 % branch) | 2 | 0 | 10 | works; a narrower band |
| chop every period, s = 0.9917 (1:1 pairs, no branch) | 22 to 58 | 3 to 53 | 52 to 92 | fails: the node's asymmetry alone is too much |
| **chop every period, s = 0.996 (a 0.45 % branch)** | **3** | **1** | **7** | **chosen** |
| the chosen design with half the spread (0.42 % a half, twice the pairs' area) | 0 | 0 | 3 | better at fast; costs vg's load (F7) |

On the map, the chosen design at fast loses about 3.5 % of parts to a flat step, so 30 samples at fast expect about one. The nominal step at fast is 4 counts (model bench, extracted core). C1 foresaw this: the fast corner's margin comes only from a longer ramp or a longer conversion.

The fixed branch is one 2u finger of the pairs' unit, 30u long, which adds I/195 on paper to the mirror input whichever way the pairs stand. The ratio bench reads 1.0047 at tt, and the model bench reads 1.0042 to 1.0049 at the three corners, which gave s = 0.9962, 0.9962 and 0.9965 at tt, slow and fast (the working tree of 3982781). Since the pull-downs on pa and pb (8327b7c), C_dn/C_up is 1.0078 at tt and s = 0.9969, 0.9968 and 0.9964 (the runs that wrote `model/params_*.json`), inside the same band. mono_mc's figures above are from 3982781. Its own mismatch is a small part of the ratio: over 30 samples the two-period mean has 0.024 % sigma at 1.3 V and 0.014 % at 1.5 V (ratio bench at 1598f5e, core extracted).

## Window arithmetic and the vi offset

At tt every period of the chosen design stays inside 25 to 50 clocks for a vi input-referred offset from -27.5 to +34.5 mV, with the comparators and mirrors ideal. A 3-sigma design asks for a vi offset sigma of at most 9 mV. The 5 mV target leaves 5.5 sigma, and the 13 mV of the landed vi leaves 2.1 sigma on the long side (1.3 V), about 2 % of parts outside the window. The 30-sample runs, with comparator and mirror errors included, kept every sample inside at both 5 and 13 mV.

## What the map leaves out

- Candidate currents are the landed lin bench's, scaled by finger ratios. The mirrors at 13/8 and 18/11 were not simulated. Nor was the junction capacitance that the larger output devices add to the node during their ramp, estimated at 10 to 20 fF (under 0.4 % of C_eff).
- t_L is the comparator's latency at 5 mV of overdrive plus the latch. A turn that falls just before its edge decides later, which the map does not model.
- The wake ramp runs at the settled current. The release phase, swept over the whole clock, stands in for the wake's current settling.
- The map has no noise and no jitter.
- No whole-circuit bench was run for this choice. The periods, span, whole and sequence benches follow once the cells carry these constants.

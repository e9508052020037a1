Design review
=============

Three reviews found faults in Masvif, each shown by a failing case: the review of the plan (F1 to F12), a second
round on the plan and the specification (S1), the review of the first cut (R1 to R7), the review of the next
steps (B1 to B5), and the third round: the landed design (M1 to M4), the next steps (N1 to N5), the chopped
ratio and the hold node (C1 to C5) and the drawn core (L1 to L4). Each row gives the failing case, its severity, the fix or the reason for none, and the bench or
run that covers it. A bench is one of ``signoff/masvif.toml`` unless another configuration is named; the runs are
named in the README's results table. "Open" means the fix is not complete and the item stands in
``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 35 20

   * - Id
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Covered by
   * - F1
     - Turns land on clock edges; with I_d/I_u = p/q every bottom turn returns to the same voltage and the
       64-period count stops averaging (13 distinct codes over 41 inputs at r = 1).
     - Major
     - The low threshold is dithered over 16 ladder taps 3 mV apart around 0.5 V, chosen once a period by a
       7-bit XNOR LFSR; I_d/I_u = 144/143. Chosen on the clocked-turn map (doc/turn-map.md).
     - ``taps`` bench (row dither_sequence); ``model`` bench, row monotonic (model.min_step_counts)
   * - F2
     - T13 = 2 T15 - B leaves the 1.5 V period less than a clock of room in 25 to 50 clocks.
     - Major
     - Dead time D = 5 clocks in rslatch, mirror ratios 13/8 and 18/11, chosen with the dither on the map.
     - ``periods`` bench, rows period_1v3_typ and period_1v5_typ
   * - F3
     - A parked StrongARM evaluates with its clock low, so S and R overlap and the latch sticks.
     - Critical
     - cmp resets with clk high; rslatch steers the comparator clocks with OR gates parked high and changes
       the steering only while clk_h is high; pd_h parks both.
     - ``whole`` bench, row no_overlap; ``steer`` bench of ``signoff/rslatch.toml`` once drawn
   * - F4
     - A comparator's kick moves a high-impedance tap: 10 to 20 mV of threshold shift.
     - Major
     - vh decoupled by 10 pF, twice the vint node's 5 pF, which halves vh's kick ripple at the deciding edge
       (5 pF left -2.11 mV at ff, 3.6 V, -40 C); each dither tap has 2 pF ahead of a 0.5 kohm selector. The bench reads vint at the deciding clock edge (see R3).
     - ``cmp`` bench, rows vth_hi_shift and vth_lo_shift (hi at 1.0 V, lo at the two end taps)
   * - F5
     - cint's 5 pF plus 60 to 100 fF of node parasitics and the kick ripple swamp a 1 % agreement.
     - Major
     - C_eff of the whole vint node is taken from a block run (model/ceff.sp: 5.079 pF at tt, schematic);
       the model is compared with transistors on the interpolated 1.4 V up ramp. The ``model`` bench now takes
       C_eff from its own ramp run at each corner (5.076 pF at tt, extracted core) and samples vint at fixed clock phases.
     - ``model`` bench, row model_agreement (model.ramp_err_pct)
   * - F6
     - sg13g2_lgcp_1 toggles internally in power-down: about 1 uA at fast with the clock running.
     - Major
     - clk meets sg13g2_nor2_1 with pd first, then the clock gate.
     - ``pd`` bench at fast, avdd and dvdd printed apart
   * - F7
     - Slewing vg from avdd takes 1.6 us at 2 MHz UGF, so the wake misses 2 us at slow.
     - Major
     - Degenerated OTA pair (gm1 about 5 uS), Cc 0.6 pF, vg parked near avdd.
     - ``wake`` bench at every corner, slew and settling printed apart
   * - F8
     - With dvdd absent a cross-coupled pd shifter may wake and run the macro unclocked.
     - Critical
     - lsup_fs: a dvdd detector forces pd_h = 1; NMOS cross-coupling holds every shifter's state.
     - ``whole`` bench, which starts with the supply sequence: rows seq_current, seq_hold and seq_wake;
       ``lsup`` bench prints pd_fail_safe
   * - F9
     - At avdd 3.6 V with dvdd 1.08 V, ss or sf cold, the 1.08 V pull-down loses to the 3.6 V PMOS.
     - Major
     - Thin-oxide inputs under thick-oxide cascodes and weak latch PMOS in lsup.
     - crossing run (``make crossings``, ss_split and sf_split, doc/crossings.md): clock shifter delay 1.87 ns
       at worst, duty 56 %, the whole circuit wakes and runs
   * - F10
     - A 12-bit count wraps at slow; no pulse leaves done low for ever.
     - Major
     - 13-bit saturating count with an overflow flag and a 256-clock time-out, in the control logic.
     - logic bench (pending: the control logic is not built yet)
   * - F11
     - 30 mismatch samples of a slow ramp would dominate CI time.
     - Minor
     - Offsets by a 12-step binary search (28 clocks a sample); block benches without the clock for wake,
       start-up, stability and linearity.
     - CPU time printed by ``.ci/run`` for each configuration
   * - F12
     - The turn overhead bends 64 fclk/count against vin by 1 to 4 % of span.
     - Minor
     - The datasheet gives the transfer with its overhead term; the model reports the code linearity
       (4.4 to 5.9 % of span with the five-clock dead time, whose overhead is about 13 clocks).
     - ``model`` bench, model.code_inl_pct (stretch row, printed); doc/datasheet.md
   * - S1
     - The dither tap stepped on the top turn, while the lo comparator is in use, so vl is still settling
       when lo decides.
     - Major
     - pulsegen steps the LFSR on the synchronised bottom turn; pulse stays on the top turn; each tap is
       decoupled ahead of the selector, so vl follows a new tap within nanoseconds.
     - ``whole`` bench, whole.vl_drift_mv (vl between a top turn and the next bottom turn)
   * - R1
     - The 1.5 V period sits at 25 clocks at tt, and vi's 13 mV offset sigma moves it 0.7 clock a sigma.
     - Major
     - Window re-centred on the turn map (model: periods 40 to 46 and 26 to 30 over 16 release phases at tt), vi's offset
       lowered to 2.71 mV sigma (vi_offset row, CI run of 41e4c0e, schematic); the map prints the fraction of 30 mismatch samples in the window.
     - ``periods`` bench; ``vi`` bench, row vi_offset; ``python3 -m model.choose`` (mismatch column)
   * - R2
     - Four periodic taps leave flat and backward steps in the 41-point count at every release phase.
     - Major
     - 16 levels, 7-bit XNOR LFSR, code = state bits 5 to 2, restarted at each wake; chosen on the map among
       17 recorded candidates (doc/turn-map.md).
     - ``taps`` bench; model.min_step_counts (pending)
   * - R3
     - The lo comparator kicks vl by about 40 mV each evaluate; the cmp bench read vint while it carried its
       own kick, so part of the 4.6 mV lo shift was the bench's.
     - Major
     - Cause: each comparator lifts vint by about 5 mV while it evaluates and returns the charge in reset.
       Read against vint's level at the deciding edge, the lo shift was -0.7 mV (cmp bench, tt, schematic,
       four-tap ladder);
       the real part is the tap's ripple under the kick, cut by 10 pF on vh and 2 pF on each dither tap.
     - ``cmp`` bench: vth_*_mv (charge state), vth_*_kick_mv and v*_ripple_mv printed beside them
   * - R4
     - The down ramp overshoots about 57 mV a clock; with the dither vint reaches well below 0.46 V.
     - Major
     - The mirrors keep their current over vint 0.35 to 1.10 V.
     - ``whole`` bench prints vint_min_v and vint_max_v; ``headroom`` bench prints shift_pct (locked row of
       ``signoff/intcore.toml``, extracted) and range_pct over 0.35 to 1.10 V
   * - R5
     - CI took 41 minutes on 8 cores; a 2-core machine and the work still to come exceed 120 minutes.
     - Major
     - periods as two processes side by side ending at period 10, the supply sequence folded into the whole
       run, every whole-circuit bench trimmed, the configurations run side by side, CPU time printed per
       configuration. The clean-clone run of 0a02b6a took 40.8 minutes and 167.8 CPU-minutes on 8 cores, and
       that of 85ee7ce 91.9 minutes pinned to 2 cores. The 30-minute aim stays out of reach (the 1.3 V
       periods run alone takes 37 minutes on one thread; signoff/pending, ci_budget).
     - ``.ci/run`` output; CPU budgets in the README
   * - R6
     - The power-down operating point converges only with rshunt: nodes between two off devices float.
     - Minor
     - vi, the mirror and intcore hold every such node in power-down (small switches on pd_h and pdb_h), so
       the whole circuit's power-down operating point converges at tt, slow and fast and rshunt is gone
       from every configuration; the pd bench starts in power-down.
     - ``pd`` and ``wake`` benches, without rshunt
   * - R7
     - Two documentation folders; the review table was not in this file.
     - Minor
     - One doc/ folder; this table.
     - this file
   * - B1
     - Once the dither decorrelates the turns, the 128 turn waits add like random errors and monotonicity
       becomes a matter of chance.
     - Major
     - Chosen on the turn map (model, ``python3 -m model.choose``): smallest step 6, 10 and 4 counts at tt, slow and fast (16 phases) against a residue
       of about 5 counts rms. The smallest smooth step is 2.4 times the neighbour residue, short of the
       review's 3: monotonic on the map, but without that margin (88 % of 147 stress cases).
     - ``model`` bench, row monotonic (model.min_step_counts, 16 phases, with model.residue_rms_counts) at
       each corner; doc/turn-map.md, doc/model.md. Calibrated from the extracted core the smallest step is 2, 6
       and 4 counts at tt, slow and fast against about 4 counts rms of residue: met, but by chance, as this
       finding foresaw
   * - B2
     - The dither moves each period's window; 25 to 50 and the slow span conflict.
     - Major
     - 45 mV of dither, the smallest that clears the lock; D = 5; span at slow 0.563 MHz on the map.
     - ``periods`` bench; ``span`` bench at slow; doc/turn-map.md
   * - B3
     - An XOR LFSR on reset flops wakes at zero and sticks; every row would still pass.
     - Major
     - XNOR feedback, so the all-zero reset is a legal state; a short bench checks the code at each bottom
       turn against the designed sequence; the XOR slip is planted as a fault.
     - ``taps`` bench, row dither_sequence; fault tests/faults/lfsr_xor_feedback.patch
   * - B4
     - CI would need 190 to 290 CPU-minutes with everything in.
     - Major
     - As R5; faults aimed at tt-only or short rows (lin, taps).
     - ``.ci/run`` CPU figures
   * - B5
     - A model-moving fault is absorbed by calibration.
     - Major
     - Project rows at tt compare the calibrated constants with their design values: I_d/I_u (model_ratio),
       the window (model_window), C_eff (model_ceff), with their tolerances and reasons in signoff/masvif.toml.
     - ``model`` bench, rows model_ratio (and one a swap state), model_slope, model_window, model_ceff; fault
       tests/faults/mirror_branch_length.patch (the fixed branch 3u long for 30u; aimed at model_ratio)
   * - M1
     - Mismatch, not the finger count, sets the slope ratio: 30 samples gave 1.74 % sigma at 1.5 V (2.24 % at 1.3
       V) against a 0.7 % margin, and the map fed with them gave a flat or backward step for 9 of 30.
     - Critical
     - The ratio is chopped: 1:1 PMOS and NMOS pairs in intcore swap roles once a period in the dead time (chop
       from a flop in pulsegen through a shifter, reset to state 0 in power-down); a fixed 2u/30u branch in the
       mirror sets the mean. The mean was moved from 1.007 of current to slopes of 0.996, since the drawn core's
       down node is 0.85 % larger (doc/turn-map.md). All 30 samples at tt keep a step of 2 to 8 counts (CI run of f02150b).
     - locked row monotonic_mismatch (``mono_mc`` bench, 30 samples at tt); rows ratio_sigma_* print the sigma per
       state and for the pair; fault tests/faults/chop_toggle_tied_off.patch
   * - M2
     - The reference pin's load is misstated: the ladder draws 4.6 uA from vref also in power-down, and vref pushes
       12.3 uA into an unpowered avdd at the first operating point.
     - Major
     - Port tables give vref's current both ways and forbid driving vref without avdd. Open: i(vref) in the pd
       bench.
     - none yet
   * - M3
     - 1 to 2 MHz holds at tt only: single periods run 48 to 52 clocks at slow, 1.3 V and 24 to 26 at fast, 1.5 V.
     - Major
     - The band is stated at typical; the datasheet's Transfer section gives the corners' single periods (model).
     - ``python3 -m model.convert`` at slow and fast
   * - M4
     - Power-down moves the thresholds for tens of microseconds: the hold lifts every tap by up to 74 mV, and the
       control hides it with a 1024-clock rest.
     - Major
     - Open: later work (vint held on a node of its own; a rest of at most 100 clocks).
     - row hold_rest today
   * - N1
     - The first plan's directions for M1 cannot work: a fixed delay or a dither rotates the turn phase only while
       r holds, and degeneration sets the mean, not the spread.
     - Major
     - Chopped pairs, as M1. The map with the calibrated node shows the lock from 0.999 to 1.001 of the slopes and
       bands that work from 0.995 to 0.998 and 1.004 to 1.006; every candidate, failures too, is in doc/turn-
       map.md.
     - ``mono_mc`` at three corners; ``python3 -m model.chop_study``
   * - N2
     - The CI budget was not priced: whole-circuit runs a sample would take CI to 290 to 395 CPU-minutes.
     - Major
     - mono_mc takes DC and short block runs a sample (about 17 CPU-seconds), no whole-circuit run; each bench's
       CPU budget is priced in the README from the clean-clone run of 72c1ae2. The span, power and pd benches and
       ``make``'s runs start awake from an operating point (vint on 0.5 V, the logic held in reset) and span stops
       at its second crossing; simulator settings were tried one at a time and none kept (design notes). Open:
       the 140 CPU-minute and 75-minute 2-core budget is still missed (signoff/pending, ``ci_cpu_budget``).
     - ``.ci/run`` CPU figures of the clean-clone runs of 72c1ae2 on 2 and 6 cores; README bench table
   * - N3
     - Some planned rows of the drawn blocks pass broken blocks (the mirror's linearity, a mean window, twice the
       bias current, shifters at no corner).
     - Major
     - Open: later work, when those blocks are drawn.
     - none yet
   * - N4
     - 250 uW cannot come from gating: the DC floor is about 199 uW and the latch's switching 80 uW.
     - Major
     - The power bench prints each block's share from one run (each block on a supply source of its own). Three
       attempts on the switching: the dead-time chain clocked only in its window (-21 uW, drawn and signed off,
       held back since its shorter latency reshuffled a mismatch sample of the locked count row), a clock shifter
       sized for its load (-21 uW, kept), the pulse generator's idle flops behind a clock gate (under 2 uW, not
       applied). Open: 370.8 uW against the 320 uW target (signoff/pending, ``power_target``); no DC cut made.
     - ``power`` bench in the clean-clone CI run of 72c1ae2; design notes
   * - N5
     - The macro cannot be judged in kind models: no DRC, LVS or extraction there.
     - Major
     - Open: later work (a macro configuration of kind analog once every leaf is drawn).
     - none yet
   * - C1
     - Chopped, the count over mismatch still fails at fast, where no row looked.
     - Major
     - mono_mc runs at slow and fast as project rows. In the clean-clone CI run of f02150b one sample of 30
       fails at slow (-5 counts; all 30 held at 3982781, before the pull-downs moved the slopes by 0.07 %) and
       one at fast (0 counts; a 2.8-sigma pair, its ratio alternating by 5 %). Both rows stand in signoff/pending
       after 1 of 3 recorded attempts, with twice the pairs' area as the next.
     - rows monotonic_mismatch_slow and monotonic_mismatch_fast
   * - C2
     - The count's spread is jitter, not a quarter of a count: 5.5 to 6 counts rms at tt on the map with 0.42 ns a
       crossing.
     - Major
     - The datasheet's quarter-count claim is withdrawn. Open: jitter on every crossing in the model, the count's
       rms per corner.
     - none yet
   * - C3
     - A 100-clock rest after reset would release before the ladder settles.
     - Major
     - Open: with the hold node (M4); the long rest after reset stays meanwhile.
     - logic bench
   * - C4
     - The hold divider nearly doubles vref's load in power-down.
     - Major
     - Open: with the hold node (M4) and the pin's load (M2).
     - none yet
   * - C5
     - The chop adds about 20 uW of DC, since the mirror branch now carries the pair's current.
     - Minor
     - The shares show it: intcore takes 145.7 uW and the mirror cell 0.2 uW at tt, 1.5 V. The active power row
       (<= 450 uW) is met at 370.8 uW; the 320 uW target is open (signoff/pending, ``power_target``).
     - ``power`` bench in the clean-clone CI run of 72c1ae2
   * - L1
     - The slope ratio rests on matching between two cells that no layout relates, and the up and down paths'
       wiring differed (xu 3.67 against xd 5.15 fF).
     - Major
     - Both pairs and their cascodes are drawn in intcore as common-centroid rows of interleaved halves with equal
       orientation mixes and identical dummies; a and b straps run alike between rail shields; xu and xd are 0.47
       and 0.34 fF. The 0.45 % comes from the mirror's branch, which does not swap.
     - ``signoff/intcore.toml`` (DRC, LVS, headroom in both states); ratio bench, r per state from the extracted
       core
   * - L2
     - The comparator's clock runs on the op side, moving both thresholds outward by 2 to 4 mV.
     - Major
     - Open: later work (the comparator's clock strap on its centre line).
     - cmp offset mean (not yet a row)
   * - L3
     - The vhold strap ran 0.36 um beside the xd strap (0.691 fF).
     - Minor
     - vhold drawn on the far side of the steering row; extracted coupling to xd 0 fF.
     - the redrawn intcore's extraction (design notes)
   * - L4
     - The up output row was not symmetric in itself (7 and 6, dummies tied differently).
     - Minor
     - Both halves of each pair have the same orientation mix (7 and 6 of 13, 9 and 9 of 18); every end dummy is
       tied to its rail.
     - the redrawn intcore (``matched()`` in layout/core.py)

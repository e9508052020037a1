Design review
=============

Three reviews found faults in Masvif, each shown by a failing case: the review of the plan (F1 to F12), a second
round on the plan and the specification (S1), the review of the first cut (R1 to R7) and the review of the next
steps (B1 to B5). Each row gives the failing case, its severity, the fix or the reason for none, and the bench or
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
     - ``model`` bench, rows model_ratio, model_window, model_ceff; fault tests/faults/mirror_input_fingers.patch
       (12 mirror input fingers for 11: ratio 0.923, caught by model_ratio)

# Review table

The findings of the plan's design review (F1 to F12) and what shows each handled in the current design. "Bench" names a bench of `signoff/masvif.toml`; the run that gives the figures is the CI run named in the README's results table. Everything here is from the schematic; no block is drawn yet.

| id | finding | fix in the design | shown by | state |
|---|---|---|---|---|
| F1 | Turn phase locks on clock edges | Low threshold dithered over 4 ladder taps 12 mV apart around 0.5 V, stepped in bit-reversed order by pulsegen; I_d/I_u = 10/7 : 9/8 = 1.27 | whole bench runs with the dither active; model.min_step_counts not built | open: the model's monotonicity row and a run showing the turn phase move are missing |
| F2 | No margin in 25 to 50 clocks | Dead time D = 2 clocks in rslatch (a chain of two falling-edge latch pairs after E) | periods bench, rows period_1v3_typ and period_1v5_typ | handled at tt; margin is small (see README) |
| F3 | Parked clock evaluates | cmp resets with clk high; rslatch steers with OR gates parked high and changes E only while clk_h is high; pd_h parks both clocks | whole.overlaps (row no_overlap) at every corner; rslatch block bench prints glitches = 0 | handled |
| F4 | Kickback moves the window | Taps decoupled with 2 pF ahead of a low-resistance selector | cmp bench, rows vth_hi_shift and vth_lo_shift | hi handled; lo open at about 4.5 mV (design notes) |
| F5 | Agreement swamped by vint parasitics | Estimated vint wire load in intcore; the model is not built | model.ramp_err_pct | open: model not built |
| F6 | Clock gate leaks in power-down | clk meets sg13g2_nor2_1 with pd first, then sg13g2_lgcp_1 | pd bench at fast with the clock running, avdd and dvdd printed apart | handled |
| F7 | Wake slew | Degenerated OTA pair (gm1 about 5 uS), Cc 0.6 pF, vg parked at avdd | wake bench at every corner, slew and settling printed apart | handled |
| F8 | dvdd absent | lsup_fs: a dvdd detector forces pd_h = 1; NMOS cross-coupling holds every shifter's state | seq bench: rows seq_current, seq_hold, seq_wake | handled where the seq rows pass |
| F9 | Shifter at the ranges' crossing | Thin-oxide inputs under thick-oxide cascodes, weak latch PMOS | one-off lsup runs at ss, avdd 3.6 V, dvdd 1.08 V, -40 C: rise 0.76 ns, fall 1.44 ns | partly: the crossing run of the whole-circuit wake is not done |
| F10 | Counter wraps or waits | 13-bit saturating count with time-out, in the control logic | logic bench | open: control logic not built |
| F11 | CI time | Offset by a 12-step binary search (28 clocks a sample); wake, start-up, stability and linearity on block benches without the clock | CI time printed at the end of .ci/run | open: the 20 us periods run sets the CI time, 2446 s (41 minutes) in the CI run of commit fdf95c8 |
| F12 | Turn overhead bends the transfer | Datasheet and model to give the transfer with its overhead term | model.code_inl_pct | open: model and datasheet not built |

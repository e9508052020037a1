Masvif span: one period at vin 1.3 V and one at 1.5 V, each from vint = 0.5 V
* Each run starts awake from an operating point: pd is low from t = 0, so the bias and the V-to-I
* are settled at t = 0 and no wake is simulated (a wake left the first up ramp 13 % slow at 0.75 V
* at tt, 0.72 us after the release). The operating point holds vint at 0.5 V and the logic in its
* reset state (.ic below), so the first ramp starts up from 0.5 V at t = 0, in swap state 0 with tap
* code 0, as after a wake. The period is timed between the first two rising crossings of 0.75 V.

.include $ROOT/cells/masvif.spice
Vdd avdd 0 {vdd}
Vdv dvdd 0 {dvdd}
Vclk clk_g 0 pulse(0 {dvdd} 5n 0.3n 0.3n 9.7n 20n)
Xdrv1 clk_b clk_g dvdd 0 sg13g2_inv_1               ; the sensor chip's clock driver, on dvdd
Xdrv2 clk clk_b dvdd 0 sg13g2_inv_1
Cclk clk 0 20f                              ; estimated clock net from the sensor chip
Vpd pd_s 0 0                               ; awake from t = 0
Rpd pd_s pd 1k
Cpdn pd 0 10f                              ; estimated pd net
Vref vref_s 0 1.1
Rref vref_s vref 100
Vin vin_s 0 1.3
Rin vin_s vin 10k

Xdut vin vref clk pd pulse avdd dvdd 0 masvif
Cpulse pulse 0 10f                         ; estimated load of the counter input

* THE OPERATING POINT
* Held only while it is solved, released at t = 0. vint on 0.5 V. Each store that a wake finds
* reset is held in reset: pulsegen's pdb low resets the synchroniser, pulse, LFSR and swap
* flops whatever the clock does; int_gate low in the clock gate (Xicg) is its latch as
* power-down leaves it (gclk high, first falling gclk edge at 15 ns, as at 115 ns after a wake
* at 0.1 us), and low in the LFSR's gate (Xlg), so lclk starts low and has no edge until the
* first bottom turn; in rslatch, pdb low resets the latch1 stages and q low the set-reset pair,
* and the latch0 stages are transparent with clk_h high and follow. Each of these stores is
* bistable at DC when left free.
.ic v(xdut.vint)=0.5 v(xdut.xpg.pdb)=0 v(xdut.xpg.xicg.int_gate)=0 v(xdut.xpg.xlg.int_gate)=0 v(xdut.xrs.pdb)=0 v(xdut.xrs.q)=0

* only the vectors this deck reads: vint, and the turn, tap code and swap state that post.py
* checks for the first period; the whole circuit's every node would take about 1 GB
.save v(xdut.vint) v(xdut.dir_h) v(xdut.sel0_h) v(xdut.sel1_h) v(xdut.sel2_h) v(xdut.sel3_h) v(xdut.chop_h)

.control
set num_threads=1
* Each run stops once vint is 20 mV past its second rising crossing of 0.75 V: the simulator
* pauses on vint itself (up past 0.77 V, down below 0.7 V, up past 0.77 V again), so no margin
* is simulated beyond the period. tstop only bounds a run that never turns; the second crossing
* comes at 1.07 and 0.64 us at tt and at 1.22 and 0.73 us at slow, the latest.
stop when v(xdut.vint) > 0.77
tran 1n 1.6u
delete all
stop when v(xdut.vint) < 0.7
resume
delete all
stop when v(xdut.vint) > 0.77
resume
delete all
wrdata span13.dat v(xdut.vint) v(xdut.dir_h) v(xdut.sel0_h) v(xdut.sel1_h) v(xdut.sel2_h) v(xdut.sel3_h) v(xdut.chop_h)
alter Vin dc = 1.5
stop when v(xdut.vint) > 0.77
tran 1n 1.1u
delete all
stop when v(xdut.vint) < 0.7
resume
delete all
stop when v(xdut.vint) > 0.77
resume
delete all
wrdata span15.dat v(xdut.vint) v(xdut.dir_h) v(xdut.sel0_h) v(xdut.sel1_h) v(xdut.sel2_h) v(xdut.sel3_h) v(xdut.chop_h)
.endc
.end

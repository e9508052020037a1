Masvif hold after power-down: vint from the top of its swing onto the vhold tap, and the lift of the dither taps
* In power-down the hold switch ties vint to vhold, which sits between dither taps t7 and t8 with
* a few hundred ohms to each. vint's charge spreads over the 16 tap capacitors (2 pF each), vhold's
* 1 pF and cint's 5 pF within about 0.1 us, then drains to vref through the string's 60 kohm. While
* it does, every lo threshold sits high, so the control sleeps REST = 1024 clocks (20.48 us,
* rtl/control.sv) before the next release; rest_lift_mv is the lift left then.
* The taps are read against their level at 60 us, over 20 time constants later.

Vdd avdd 0 {vdd}
Vref vref 0 1.1
* tap select: all low picks t0; the hold does not go through the selector
Vs sel_h 0 0
Vsb selb_h 0 {vdd}
Xlad vref 0 vh vhold vl sel_h selb_h sel_h selb_h sel_h selb_h sel_h selb_h ladder
Xcint vint 0 cint
* the hold switch as intcore draws it (XSh), closed 10 ns in by pd_h at avdd
XSh vint pdh vhold 0 sg13_hv_nmos w=1u l=0.45u
Vpdh pdh 0 pwl(0 0 10n 0 10.3n {vdd})
* vint at 1.1 V, the top of the plan's range and above the largest swing (1.09 V at fast, turn map)
.ic v(vint)=1.1

.control
set num_threads=1
tran 1n 60u 0 10n
meas tran t0_end find v(xlad.t0) at=60u > /dev/null
meas tran hold_end find v(vhold) at=60u > /dev/null
let lift = (v(xlad.t0) - t0_end) * 1000
let hold_err = (v(vint) - hold_end) * 1000
meas tran tap_lift_mv max lift > /dev/null
meas tran lift5 find lift at=5.01u > /dev/null
meas tran lift10 find lift at=10.01u > /dev/null
meas tran rest_lift_mv find lift at=20.49u > /dev/null
meas tran vint_2us_mv find hold_err at=2.01u > /dev/null
let tau_us = 5 / ln(lift5 / lift10)
echo "tap_lift_mv = $&tap_lift_mv"
echo "rest_lift_mv = $&rest_lift_mv"
echo "tau_us = $&tau_us"
echo "vint_2us_mv = $&vint_2us_mv"
.endc
.end

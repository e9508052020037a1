Masvif comparator thresholds in place: real ladder taps, clocked at 50 MHz
* vint moves 0.2 mV a clock through each threshold; the shift is read against the tap's own voltage
* Each comparator kicks vint up by about 5 mV while it evaluates and takes the charge back in
* reset, so vint is read at the falling clock edge that starts the deciding evaluation: that is
* the level of the undisturbed ramp at which the converter turns. The reading at the output edge,
* kick included, is printed as well.

Vdd avdd 0 {vdd}
Vref vref_s 0 1.1
Rref vref_s vref 100
Vclk clk_s 0 pulse({vdd} 0 5n 0.8n 0.8n 9.2n 20n)
Rclk clk_s clk 100
* tap select: all low picks t0, all high t15
Vs sel_h 0 0
Vsb selb_h 0 {vdd}

Xlad vref 0 vh vhold vl sel_h selb_h sel_h selb_h sel_h selb_h sel_h selb_h ladder
Xchi avdd 0 clk vint vh hip hin cmp
Xclo avdd 0 clk vl vint lop lon cmp
Xcint vint 0 cint
Vramp ramp 0 pwl(0 0.985 4u 1.025)
Rramp ramp vint 100k                       ; vint is a high-impedance node in the converter
Chip hip 0 10f                             ; estimated latch input and wire
Clop lop 0 10f

.control
set num_threads=1
op
let vh0 = v(vh)
let vl0 = v(vl)
let half = v(avdd) / 2
set vh0v = "$&vh0"
set vl0v = "$&vl0"
set halfv = "$&half"

* HI THRESHOLD
tran 0.2n 4u
meas tran t_hi when v(hip)=$halfv rise=1 td=100n > /dev/null
meas tran v_hi find v(vint) at=$&t_hi > /dev/null
let t_dec = 5e-9 + floor((t_hi - 5.4e-9) / 20e-9) * 20e-9
meas tran v_hi_r find v(vint) at=$&t_dec > /dev/null
meas tran vh_r find v(vh) at=$&t_dec > /dev/null
let vth_hi_mv = (v_hi_r - $vh0v) * 1000
let vth_hi_kick_mv = (v_hi - $vh0v) * 1000
let vh_ripple_mv = (vh_r - $vh0v) * 1000
echo "vth_hi_mv = $&vth_hi_mv"
echo "vth_hi_kick_mv = $&vth_hi_kick_mv"
echo "vh_ripple_mv = $&vh_ripple_mv"

* LO THRESHOLD AT THE END TAPS
let vdd_v = v(avdd)[0]
set vddv = "$&vdd_v"
foreach code 0 15
  if $code = 0
    alter Vs dc = 0
    alter Vsb dc = $vddv
    alter Vramp pwl = [ 0 0.50 4u 0.46 ]
  else
    alter Vs dc = $vddv
    alter Vsb dc = 0
    alter Vramp pwl = [ 0 0.545 4u 0.505 ]
  end
  op
  let vl0 = v(vl)
  set vl0v = "$&vl0"
  tran 0.2n 4u
  meas tran t_lo when v(lop)=$halfv rise=1 td=100n > /dev/null
  meas tran v_lo find v(vint) at=$&t_lo > /dev/null
  let t_dec = 5e-9 + floor((t_lo - 5.4e-9) / 20e-9) * 20e-9
  meas tran v_lo_r find v(vint) at=$&t_dec > /dev/null
  meas tran vl_r find v(vl) at=$&t_dec > /dev/null
  let vth_lo_mv = (v_lo_r - $vl0v) * 1000
  let vth_lo_kick_mv = (v_lo - $vl0v) * 1000
  let vl_ripple_mv = (vl_r - $vl0v) * 1000
  echo "vth_lo_mv = $&vth_lo_mv"
  echo "vth_lo_kick_mv = $&vth_lo_kick_mv"
  echo "vl_ripple_mv = $&vl_ripple_mv"
end
.endc
.end

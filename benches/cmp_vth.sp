Masvif comparator thresholds in place: real ladder taps, clocked at 50 MHz
* vint moves 0.2 mV a clock through each threshold; the shift is read against the tap's own voltage

Vdd avdd 0 {vdd}
Vref vref_s 0 1.1
Rref vref_s vref 100
Vclk clk_s 0 pulse({vdd} 0 5n 0.8n 0.8n 9.2n 20n)
Rclk clk_s clk 100
Vs0 sel0_h 0 0
Vs0b sel0b_h 0 {vdd}
Vs1 sel1_h 0 0
Vs1b sel1b_h 0 {vdd}

Xlad vref 0 vh vhold vl sel0_h sel0b_h sel1_h sel1b_h ladder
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
tran 0.2n 4u
meas tran t_hi when v(hip)=$halfv rise=1 td=100n > /dev/null
meas tran v_hi find v(vint) at=$&t_hi > /dev/null
let vth_hi_mv = (v_hi - $vh0v) * 1000
echo "vth_hi_mv = $&vth_hi_mv"
alter Vramp pwl = [ 0 0.50 4u 0.46 ]
tran 0.2n 4u
meas tran t_lo when v(lop)=$halfv rise=1 td=100n > /dev/null
meas tran v_lo find v(vint) at=$&t_lo > /dev/null
let vth_lo_mv = (v_lo - $vl0v) * 1000
echo "vth_lo_mv = $&vth_lo_mv"
.endc
.end

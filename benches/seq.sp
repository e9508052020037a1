Masvif supply sequence: dvdd absent with avdd up, then ramped, then a normal wake
* pd is driven from the dvdd domain, so it follows dvdd up and is released at 5.5 us
* the dvdd-absent state has settled within 1 us of the avdd ramp; the current is read from 2 to 3.5 us

.include $ROOT/cells/masvif.spice
Vdd avdd 0 pwl(0 0 1u {vdd})
Vdv dvdd 0 pwl(0 0 4u 0 4.5u {dvdd})
Vclk clk_g 0 pulse(0 {dvdd} 5n 0.3n 0.3n 9.7n 20n)
Xdrv1 clk_b clk_g dvdd 0 sg13g2_inv_1               ; the sensor chip's clock driver, on dvdd
Xdrv2 clk clk_b dvdd 0 sg13g2_inv_1
Cclk clk 0 20f                              ; estimated clock net from the sensor chip
Vpd pd_s 0 pwl(0 0 4u 0 4.5u {dvdd} 5.5u {dvdd} 5.5003u 0)
Rpd pd_s pd 1k
Cpdn pd 0 10f                              ; estimated pd net
Vref vref_s 0 1.1
Rref vref_s vref 100
Vin vin_s 0 1.5
Rin vin_s vin 10k

Xdut vin vref clk pd pulse avdd dvdd 0 masvif
Cpulse pulse 0 10f                         ; estimated load of the counter input

.control
set num_threads=1
tran 1n 7.8u
let ia = -i(Vdd)
meas tran i_off avg ia from=2u to=3.5u > /dev/null
meas tran i_late avg ia from=3u to=3.5u > /dev/null
meas tran v_off find v(xdut.vint) at=3.5u > /dev/null
let i_avdd_ua = i_off * 1e6
let i_late_ua = i_late * 1e6
let vint_err_mv = abs(v_off - 0.5) * 1000
echo "i_avdd_ua = $&i_avdd_ua"
echo "i_late_ua = $&i_late_ua"
echo "vint_err_mv = $&vint_err_mv"
wrdata seq.dat v(pulse)
.endc
.end

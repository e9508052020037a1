Masvif supply sequence: dvdd absent for 20 us with avdd up, then ramped, then a normal wake
* pd is driven from the dvdd domain, so it follows dvdd up and is released at 24 us

.include $ROOT/cells/masvif.spice
Vdd avdd 0 pwl(0 0 1u {vdd})
Vdv dvdd 0 pwl(0 0 20u 0 21u {dvdd})
Vclk clk_s 0 pulse(0 {dvdd} 5n 0.3n 0.3n 9.7n 20n)
Rclk clk_s clk_g 1k
Xdrv1 clk_b clk_g dvdd 0 sg13g2_inv_1               ; the sensor chip's clock driver, on dvdd
Xdrv2 clk clk_b dvdd 0 sg13g2_inv_1
Cclk clk 0 20f                              ; estimated clock net from the sensor chip
Vpd pd_s 0 pwl(0 0 20u 0 21u {dvdd} 24u {dvdd} 24.0003u 0)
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
tran 1n 26.5u
let ia = -i(Vdd)
meas tran i_off avg ia from=5u to=19u > /dev/null
meas tran v_off find v(xdut.vint) at=19u > /dev/null
let i_avdd_ua = i_off * 1e6
let vint_err_mv = abs(v_off - 0.5) * 1000
echo "i_avdd_ua = $&i_avdd_ua"
echo "vint_err_mv = $&vint_err_mv"
wrdata seq.dat v(pulse)
.endc
.end

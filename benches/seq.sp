Masvif supply sequence: dvdd absent with avdd up, then ramped, then a normal wake
* pd is driven from the dvdd domain, so it follows dvdd up and is released at 6.5 us
* vint creeps onto the hold tap with dvdd absent (-12.8 mV at 4 us, -8.9 mV at 5 us at slow);
* the state is read from 4 to 5 us

.include $ROOT/cells/masvif.spice
Vdd avdd 0 pwl(0 0 1u {vdd})
Vdv dvdd 0 pwl(0 0 5.5u 0 6u {dvdd})
Vclk clk_g 0 pulse(0 {dvdd} 6.005u 0.3n 0.3n 9.7n 20n)           ; the sensor chip's clock runs once dvdd is up
Xdrv1 clk_b clk_g dvdd 0 sg13g2_inv_1               ; the sensor chip's clock driver, on dvdd
Xdrv2 clk clk_b dvdd 0 sg13g2_inv_1
Cclk clk 0 20f                              ; estimated clock net from the sensor chip
Vpd pd_s 0 pwl(0 0 5.5u 0 6u {dvdd} 6.5u {dvdd} 6.5003u 0)
Rpd pd_s pd 1k
Cpdn pd 0 10f                              ; estimated pd net
Vref vref_s 0 1.1
Rref vref_s vref 100
Vin vin_s 0 1.5
Rin vin_s vin 10k

Xdut vin vref clk pd pulse avdd dvdd 0 masvif
Cpulse pulse 0 10f                         ; estimated load of the counter input

* only the vectors this deck reads: the whole circuit's every node would take about 1 GB
.save v(pulse) v(xdut.vint) i(Vdd)

.control
set num_threads=1
tran 1n 8.05u
let ia = -i(Vdd)
meas tran i_off avg ia from=4u to=5u > /dev/null
meas tran i_late avg ia from=4.5u to=5u > /dev/null
meas tran v_off find v(xdut.vint) at=5u > /dev/null
let i_avdd_ua = i_off * 1e6
let i_late_ua = i_late * 1e6
let vint_err_mv = abs(v_off - 0.5) * 1000
echo "i_avdd_ua = $&i_avdd_ua"
echo "i_late_ua = $&i_late_ua"
echo "vint_err_mv = $&vint_err_mv"
wrdata seq.dat v(pulse)
.endc
.end

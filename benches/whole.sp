Masvif whole circuit: supply sequence with dvdd absent, then a wake at vin 1.5 V from a 10 kohm source, and a run
* avdd ramps up in 1 us while dvdd is absent; the avdd current and vint on its hold tap are read
* from 4 to 5 us (vint creeps onto the tap: -12.8 mV at 4 us and -8.9 mV at 5 us at slow).
* dvdd ramps up from 5.5 to 6 us, the sensor chip's clock starts at 6 us, and pd, driven from the
* dvdd domain, follows dvdd up and is released at 6.5 us. The run stops 1.65 us after the release,
* after the second pulse (1.39 us after the release at slow): one whole period, two top turns and
* a bottom turn. One run serves the supply-sequence rows (F8) and the wake-and-run rows.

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
.save v(pulse) v(xdut.hip) v(xdut.lop) v(xdut.vint) v(avdd) v(xdut.vl) v(xdut.dir_h) i(Vdd)

.control
set num_threads=1
tran 1n 8.15u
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
wrdata whole.dat v(pulse) v(xdut.hip) v(xdut.lop) v(xdut.vint) v(avdd) v(xdut.vl) v(xdut.dir_h)
.endc
.end

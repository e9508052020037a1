Masvif whole circuit: wake at vin 1.5 V from a 10 kohm source, then run
* pd released at 0.2 us; clk comes from a 1.2 V driver, pd through its source resistance
* stops after the second pulse (1.59 us at slow): one whole period, two top turns, a bottom turn

.include $ROOT/cells/masvif.spice
Vdd avdd 0 {vdd}
Vdv dvdd 0 {dvdd}
Vclk clk_g 0 pulse(0 {dvdd} 5n 0.3n 0.3n 9.7n 20n)
Xdrv1 clk_b clk_g dvdd 0 sg13g2_inv_1               ; the sensor chip's clock driver, on dvdd
Xdrv2 clk clk_b dvdd 0 sg13g2_inv_1
Cclk clk 0 20f                              ; estimated clock net from the sensor chip
Vpd pd_s 0 pwl(0 {dvdd} 0.2u {dvdd} 0.2003u 0)
Rpd pd_s pd 1k
Cpdn pd 0 10f                              ; estimated pd net
Vref vref_s 0 1.1
Rref vref_s vref 100
Vin vin_s 0 1.5
Rin vin_s vin 10k

Xdut vin vref clk pd pulse avdd dvdd 0 masvif
Cpulse pulse 0 10f                         ; estimated load of the counter input

* only the vectors this deck reads: the whole circuit's every node would take about 1 GB
.save v(pulse) v(xdut.hip) v(xdut.lop) v(xdut.vint) v(avdd) v(xdut.vl) v(xdut.dir_h)

.control
set num_threads=1
tran 1n 1.85u
wrdata whole.dat v(pulse) v(xdut.hip) v(xdut.lop) v(xdut.vint) v(avdd) v(xdut.vl) v(xdut.dir_h)
.endc
.end

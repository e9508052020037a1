Masvif active power at vin 1.5 V over whole output periods
* avdd plus dvdd, averaged over the two periods that follow the first pulse after the release
* (0.79, 1.39 and about 1.99 us at tt: the whole bench's pulses in the CI run of b11ed66, then a
* period of 0.6 us); the wake bench finds the integrator
* current within 1 % of settled 0.51 us after the release, before the first pulse

.include $ROOT/cells/masvif.spice
Vdd avdd 0 {vdd}
Vdv dvdd 0 {dvdd}
Vclk clk_g 0 pulse(0 {dvdd} 5n 0.3n 0.3n 9.7n 20n)
Vdrv vdrv 0 {dvdd}                                  ; the driver's own supply, kept out of the macro's current
Xdrv1 clk_b clk_g vdrv 0 sg13g2_inv_1               ; the sensor chip's clock driver
Xdrv2 clk clk_b vdrv 0 sg13g2_inv_1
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
.save v(pulse) v(avdd) v(dvdd) i(Vdd) i(Vdv)

.control
set num_threads=1
tran 1n 2.2u
let pa = -v(avdd) * i(Vdd)
let pdv = -v(dvdd) * i(Vdv)
wrdata power.dat v(pulse) pa pdv
.endc
.end

Masvif span: one period at vin 1.3 V and one at 1.5 V, each from vint = 0.5 V
* the macro wakes with vint held at 0.5 V; the first period is timed between the first two
* rising crossings of 0.75 V by vint, after the wake has settled (wake bench)
* each run stops soon after its second crossing: at 1.85 and 1.34 us at slow, the latest

.include $ROOT/cells/masvif.spice
Vdd avdd 0 {vdd}
Vdv dvdd 0 {dvdd}
Vclk clk_g 0 pulse(0 {dvdd} 5n 0.3n 0.3n 9.7n 20n)
Xdrv1 clk_b clk_g dvdd 0 sg13g2_inv_1               ; the sensor chip's clock driver, on dvdd
Xdrv2 clk clk_b dvdd 0 sg13g2_inv_1
Cclk clk 0 20f                              ; estimated clock net from the sensor chip
Vpd pd_s 0 pwl(0 {dvdd} 0.1u {dvdd} 0.1003u 0)
Rpd pd_s pd 1k
Cpdn pd 0 10f                              ; estimated pd net
Vref vref_s 0 1.1
Rref vref_s vref 100
Vin vin_s 0 1.3
Rin vin_s vin 10k

Xdut vin vref clk pd pulse avdd dvdd 0 masvif
Cpulse pulse 0 10f                         ; estimated load of the counter input

* only the vectors this deck reads: the whole circuit's every node would take about 1 GB
.save v(xdut.vint)

.control
set num_threads=1
tran 1n 2.05u
wrdata span13.dat v(xdut.vint)
alter Vin dc = 1.5
tran 1n 1.5u
wrdata span15.dat v(xdut.vint)
.endc
.end

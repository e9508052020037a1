Masvif output periods 3 to 10 after wake, vin 1.3 V and 1.5 V
* periods are read on pulse, the 1.2 V output, in whole 50 MHz clocks

.include $ROOT/cells/masvif.spice
Vdd avdd 0 {vdd}
Vdv dvdd 0 {dvdd}
Vclk clk_s 0 pulse(0 {dvdd} 5n 0.3n 0.3n 9.7n 20n)
Rclk clk_s clk_g 1k
Xdrv1 clk_b clk_g dvdd 0 sg13g2_inv_1               ; the sensor chip's clock driver, on dvdd
Xdrv2 clk clk_b dvdd 0 sg13g2_inv_1
Cclk clk 0 20f                              ; estimated clock net from the sensor chip
Vpd pd_s 0 pwl(0 {dvdd} 0.5u {dvdd} 0.5003u 0)
Rpd pd_s pd 1k
Cpdn pd 0 10f                              ; estimated pd net
Vref vref_s 0 1.1
Rref vref_s vref 100
Vin vin_s 0 1.3
Rin vin_s vin 10k

Xdut vin vref clk pd pulse avdd dvdd 0 masvif
Cpulse pulse 0 10f                         ; estimated load of the counter input

.control
set num_threads=1
tran 1n 12.5u
wrdata periods13.dat v(pulse)
alter Vin dc = 1.5
tran 1n 7.5u
wrdata periods15.dat v(pulse)
.endc
.end

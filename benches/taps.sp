Masvif dither sequence: the tap code at each bottom turn against the designed sequence
* pulsegen with its shifters and the ladder; dir_h turns 3 ns after a falling clock edge,
* 2 clocks up and 2 clocks down, so 24 bottom turns fit in 2 us (the converter's ramps are
* 5 clocks or more: the dead time alone is 5)

Vdd avdd 0 {vdd}
Vdv dvdd 0 {dvdd}
Vclk clk_g 0 pulse(0 {dvdd} 5n 0.3n 0.3n 9.7n 20n)
Xdrv1 clk_b clk_g dvdd 0 sg13g2_inv_1               ; the sensor chip's clock driver, on dvdd
Xdrv2 clk clk_b dvdd 0 sg13g2_inv_1
Cclk clk 0 20f                                      ; estimated clock net from the sensor chip
Vpd pd_s 0 pwl(0 {dvdd} 0.1u {dvdd} 0.1003u 0)
Rpd pd_s pd 1k
Cpdn pd 0 10f                                       ; estimated pd net
Vref vref 0 1.1

* TURN DIRECTION
* an hv inverter, as rslatch drives dir_h
Vdir dirb 0 pulse({vdd} 0 318n 0.3n 0.3n 39.7n 80n)
XMdn dir_h dirb 0 0 sg13_hv_nmos w=0.3u l=0.45u
XMdp dir_h dirb avdd avdd sg13_hv_pmos w=0.6u l=0.4u

Xlpd avdd dvdd 0 pd pd_h pdb_h lsup_fs
Xlck avdd dvdd 0 gclk clk_h lsup_ck
Xls0 avdd dvdd 0 sel0 sel0_h sel0b_h lsup
Xls1 avdd dvdd 0 sel1 sel1_h sel1b_h lsup
Xls2 avdd dvdd 0 sel2 sel2_h sel2b_h lsup
Xls3 avdd dvdd 0 sel3 sel3_h sel3b_h lsup
Xlsc avdd dvdd 0 chop chop_h chopb_h lsup
Xpg dvdd 0 dir_h clk pd pulse gclk sel0 sel1 sel2 sel3 chop pulsegen
Cchop chop_h 0 20f                                   ; swap switch gates in intcore and wire
Cchopb chopb_h 0 20f
Xlad vref 0 vh vhold vl sel0_h sel0b_h sel1_h sel1b_h sel2_h sel2b_h sel3_h sel3b_h ladder
Cpulse pulse 0 10f                                  ; estimated load of the counter input
Cclkh clk_h 0 15f                                   ; rslatch clock input and wire

* only the vectors this deck reads: the whole circuit's every node would take about 1 GB
.save v(dir_h) v(sel0_h) v(sel1_h) v(sel2_h) v(sel3_h) v(chop_h)

.control
set num_threads=1
tran 1n 2.3u
wrdata taps.dat v(dir_h) v(sel0_h) v(sel1_h) v(sel2_h) v(sel3_h) v(chop_h)
.endc
.end

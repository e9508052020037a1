Level shifters: the clock shifter at 50 MHz, and the pd shifter with dvdd absent

Vdd avdd 0 {vdd}
Vdv dvdd 0 {dvdd}
Vclk clk_g 0 pulse(0 {dvdd} 5n 0.3n 0.3n 9.7n 20n)
Xdrv1 clk_b clk_g dvdd 0 sg13g2_inv_1               ; driven as in the macro, by a standard cell
Xdrv2 clk clk_b dvdd 0 sg13g2_inv_1

* CLOCK SHIFTER
Xck avdd dvdd 0 clk clk_h clk_hb lsup
Cck clk_h 0 15f                                     ; rslatch clock inverter and wire
Cckb clk_hb 0 5f

* PD SHIFTER, DVDD ABSENT
Vdz dvdd0 0 0
Vpd0 pd0 0 0
Xfs avdd dvdd0 0 pd0 pd_h0 pdb_h0 lsup_fs
Cfs pd_h0 0 20f

.option method=gear reltol=1e-4
.control
set num_threads=1
tran 0.05n 100n
let half_lv = v(dvdd)[0] / 2
let half_hv = v(avdd)[0] / 2
meas tran t_rise trig v(clk) val=$&half_lv rise=3 targ v(clk_h) val=$&half_hv rise=3 > /dev/null
meas tran t_fall trig v(clk) val=$&half_lv fall=3 targ v(clk_h) val=$&half_hv fall=3 > /dev/null
meas tran t_hi trig v(clk_h) val=$&half_hv rise=3 targ v(clk_h) val=$&half_hv fall=3 > /dev/null
meas tran v_pdh min v(pd_h0) from=50n to=100n > /dev/null
let delay_ns = 1e9 * max(t_rise, t_fall)
let duty_pct = 100 * t_hi / 20e-9
let pd_fail_safe_v = v_pdh / v(avdd)[0]
echo "delay_ns = $&delay_ns"
echo "duty_pct = $&duty_pct"
echo "pd_fail_safe = $&pd_fail_safe_v"
.endc
.end

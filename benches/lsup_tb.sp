Level shifters: the clock shifter at its load and 50 MHz, a select shifter, and the pd shifter with dvdd absent

Vdd avdd 0 {vdd}
Vdv dvdd 0 {dvdd}
Vclk clk_g 0 pulse(0 {dvdd} 5n 0.3n 0.3n 9.7n 20n)
Vdr vdr 0 {dvdd}                                   ; the driver's own supply, kept out of the shifter's current
Xdrv1 clk_b clk_g vdr 0 sg13g2_inv_1               ; driven as in the macro, by a standard cell
Xdrv2 clk clk_b vdr 0 sg13g2_inv_1

* CLOCK SHIFTER
* its own avdd source, so the run gives its current; the load is rslatch's clk_h pin, 11.0 fF
* at tt into the extracted rslatch (charge of one edge from an ideal 0.5 ns ramp), plus 4 fF
* for the route between the two cells
Vck avdd_ck 0 {vdd}
Xck avdd_ck dvdd 0 clk clk_h lsup_ck
Cck clk_h 0 15f

* SELECT SHIFTER, CLOCKED AS HARD
* the select and swap shifters toggle once a period; run here at the clock to show margin
Xsel avdd dvdd 0 clk sel_h sel_hb lsup
Csel sel_h 0 20f                                    ; the swap switch gates, the heaviest lsup load
Cselb sel_hb 0 20f

* CLOCK SHIFTER, DVDD ABSENT
* static: nothing of avdd may flow with its input side unpowered
Vzk avdd_z 0 {vdd}
Xz avdd_z 0 0 0 clk_z lsup_ck
Cz clk_z 0 15f

* PD SHIFTER, DVDD ABSENT
Vdz dvdd0 0 0
Vpd0 pd0 0 0
Xfs avdd dvdd0 0 pd0 pd_h0 pdb_h0 lsup_fs
Cfs pd_h0 0 20f

.option method=gear reltol=1e-4
.save v(clk) v(clk_h) v(sel_h) v(pd_h0) v(avdd) v(dvdd) i(Vck) i(Vzk)
.control
set num_threads=1
* the corner's own supplies, then avdd 3.0 V and 3.6 V; the last with dvdd at its 1.08 V minimum,
* the case where the latch PMOS is strongest against the thin-oxide pull-downs, which no corner holds
foreach run 0 1 2
  if $run = 1
    alterparam vdd = 3.0
    reset
  end
  if $run = 2
    alterparam vdd = 3.6
    alterparam dvdd = 1.08
    reset
  end
  tran 0.05n 105n
  let half_lv = v(dvdd)[0] / 2
  let half_hv = v(avdd)[0] / 2
  let lo_hv = 0.1 * v(avdd)[0]
  let hi_hv = 0.9 * v(avdd)[0]
  meas tran t_rise trig v(clk) val=$&half_lv rise=3 targ v(clk_h) val=$&half_hv rise=3 > /dev/null
  meas tran t_fall trig v(clk) val=$&half_lv fall=3 targ v(clk_h) val=$&half_hv fall=3 > /dev/null
  meas tran t_hi trig v(clk_h) val=$&half_hv rise=3 targ v(clk_h) val=$&half_hv fall=3 > /dev/null
  meas tran e_rise trig v(clk_h) val=$&lo_hv rise=3 targ v(clk_h) val=$&hi_hv rise=3 > /dev/null
  meas tran e_fall trig v(clk_h) val=$&hi_hv fall=3 targ v(clk_h) val=$&lo_hv fall=3 > /dev/null
  meas tran i_ck avg i(Vck) from=45n to=105n > /dev/null
  meas tran s_rise trig v(clk) val=$&half_lv rise=3 targ v(sel_h) val=$&half_hv rise=3 > /dev/null
  meas tran s_fall trig v(clk) val=$&half_lv fall=3 targ v(sel_h) val=$&half_hv fall=3 > /dev/null
  meas tran i_off avg i(Vzk) from=45n to=105n > /dev/null
  meas tran v_pdh min v(pd_h0) from=50n to=100n > /dev/null
  let delay = 1e9 * max(t_rise, t_fall)
  let rise = 1e9 * t_rise
  let fall = 1e9 * t_fall
  let edge_r = 1e9 * e_rise
  let edge_f = 1e9 * e_fall
  let duty = 100 * t_hi / 20e-9
  let p_ck = -1e6 * i_ck * v(avdd)[0]
  let sel_delay = 1e9 * max(s_rise, s_fall)
  let off = -1e9 * i_off
  let fs = v_pdh / v(avdd)[0]
  if $run = 0
    echo "delay_ns = $&delay"
    echo "rise_delay_ns = $&rise"
    echo "fall_delay_ns = $&fall"
    echo "edge_rise_ns = $&edge_r"
    echo "edge_fall_ns = $&edge_f"
    echo "duty_pct = $&duty"
    echo "p_ck_uw = $&p_ck"
    echo "sel_delay_ns = $&sel_delay"
    echo "i_off_na = $&off"
    echo "pd_fail_safe = $&fs"
  end
  if $run = 1
    echo "delay_3v0_ns = $&delay"
    echo "edge_rise_3v0_ns = $&edge_r"
    echo "edge_fall_3v0_ns = $&edge_f"
    echo "duty_3v0_pct = $&duty"
    echo "p_ck_3v0_uw = $&p_ck"
    echo "sel_delay_3v0_ns = $&sel_delay"
  end
  if $run = 2
    echo "delay_3v6_ns = $&delay"
    echo "edge_rise_3v6_ns = $&edge_r"
    echo "edge_fall_3v6_ns = $&edge_f"
    echo "duty_3v6_pct = $&duty"
    echo "p_ck_3v6_uw = $&p_ck"
    echo "sel_delay_3v6_ns = $&sel_delay"
    echo "i_off_3v6_na = $&off"
  end
end
.endc
.end

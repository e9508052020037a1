rslatch: turns, dead time, clock steering and supply current at 50 MHz

* SUPPLY
Vavdd avdd 0 {vdd}

* CLOCK
* 50 MHz from 60 ns, 16 low phases, then parked high. Vund pulls clk_h to 0.4 vdd from
* 10 to 30 ns while pd_h is high, to show that pd_h alone parks both comparator clocks.
Vclk ck0 0 PULSE({vdd} 0 60n 0.5n 0.5n 9.5n 20n 16)
Vund ck1 ck0 PWL(0 0 10n 0 10.5n {-0.6*vdd} 30n {-0.6*vdd} 30.5n 0)
Rclk ck1 clk_h 100

* POWER-DOWN
Vpd pd0 0 PWL(0 {vdd} 50n {vdd} 50.5n 0 385n 0 385.5n {vdd})
Rpd pd0 pd_h 100

* COMPARATOR OUTPUTS
* Each pulse starts 3 ns into an evaluate phase and ends just after the clock rises:
* hip in the phase from 120 ns, lop in the phase from 260 ns, hip again from 360 ns.
Vhip hip0 0 PWL(0 0 123n 0 123.3n {vdd} 130.5n {vdd} 130.8n 0 363n 0 363.3n {vdd} 370.5n {vdd} 370.8n 0)
Rhip hip0 hip 200
Vlop lop0 0 PWL(0 0 263n 0 263.3n {vdd} 270.5n {vdd} 270.8n 0)
Rlop lop0 lop 200

* DEVICE UNDER TEST
Xdut avdd 0 hip lop clk_h pd_h up upb dn dnb dir_h clk_hi clk_lo rslatch

* LOADS
* Estimates: switch gates and wire 20 fF, comparator clock inputs 40 fF, down-shifter 10 fF
Cup up 0 20f
Cupb upb 0 20f
Cdn dn 0 20f
Cdnb dnb 0 20f
Chi clk_hi 0 40f
Clo clk_lo 0 40f
Cdir dir_h 0 10f

.option method=gear reltol=1e-4

.control
set num_threads=1
save i(vclk) v(avdd) v(clk_h) v(hip) v(lop) v(pd_h) v(up) v(dn) v(clk_hi) v(clk_lo) v(xdut.q) i(vavdd)
tran 0.1n 420n

let vmid = 0.5*v(avdd)[0]
let vlo = 0.1*v(avdd)[0]
let vhi = 0.9*v(avdd)[0]
let tclk = 20e-9

* latch delay
meas tran tq trig v(hip) val=$&vmid rise=1 targ v(xdut.q) val=$&vmid rise=1 > /dev/null
meas tran tqr trig v(lop) val=$&vmid rise=1 targ v(xdut.q) val=$&vmid fall=1 > /dev/null
meas tran tup trig v(hip) val=$&vmid rise=1 targ v(up) val=$&vmid fall=1 > /dev/null
let t_q_ns = tq*1e9
let t_qr_ns = tqr*1e9
let t_up_off_ns = tup*1e9

* dead time
meas tran tupf when v(up)=$&vmid fall=1 > /dev/null
meas tran tdnr when v(dn)=$&vmid rise=1 > /dev/null
meas tran tdnf when v(dn)=$&vmid fall=1 > /dev/null
meas tran tupr when v(up)=$&vmid rise=1 > /dev/null
meas tran tdec when v(clk_h)=$&vmid fall=1 td=110n > /dev/null
let dead_top_clk = (tdnr - tupf)/tclk
let dead_bot_clk = (tupr - tdnf)/tclk
let d_from_edge_clk = (tdnr - tdec)/tclk

* switch edges, 10 to 90 %
meas tran eupf trig v(up) val=$&vhi fall=1 targ v(up) val=$&vlo fall=1 > /dev/null
meas tran eupr trig v(up) val=$&vlo rise=1 targ v(up) val=$&vhi rise=1 > /dev/null
meas tran ednr trig v(dn) val=$&vlo rise=1 targ v(dn) val=$&vhi rise=1 > /dev/null
meas tran ednf trig v(dn) val=$&vhi fall=1 targ v(dn) val=$&vlo fall=1 > /dev/null
let edge_sw_ns = 1e9*max(max(eupf, eupr), max(ednr, ednf))

* comparator clock delay and edge
meas tran tck trig v(clk_h) val=$&vmid fall=1 td=130n targ v(clk_lo) val=$&vmid fall=1 > /dev/null
meas tran eck trig v(clk_lo) val=$&vhi fall=1 targ v(clk_lo) val=$&vlo fall=1 > /dev/null
let t_clk_ns = tck*1e9
let edge_clk_ns = eck*1e9

* parked clocks
meas tran pk1 min v(clk_hi) from=12n to=48n > /dev/null
meas tran pk2 min v(clk_lo) from=12n to=48n > /dev/null
meas tran pk3 min v(clk_lo) from=75n to=125n > /dev/null
meas tran pk4 min v(clk_hi) from=135n to=265n > /dev/null
meas tran pk5 min v(clk_lo) from=275n to=375n > /dev/null
meas tran pk6 min v(clk_hi) from=390n to=420n > /dev/null
meas tran pk7 min v(clk_lo) from=390n to=420n > /dev/null
let park_pd_min_v = min(min(pk1, pk2), min(pk6, pk7))
let park_min_v = min(pk3, min(pk4, pk5))
meas tran qpd max v(xdut.q) from=390n to=420n > /dev/null
let q_pd_v = qpd

* supply current: clocking only, all turns, power-down
meas tran iclk avg i(vavdd) from=180.25n to=260.25n > /dev/null
meas tran irun avg i(vavdd) from=60.25n to=380.25n > /dev/null
meas tran ipd avg i(vavdd) from=40n to=50n > /dev/null
meas tran qck integ i(vclk) from=69.5n to=73n > /dev/null
let i_avg_ua = -1e6*iclk
let i_run_ua = -1e6*irun
let i_clkload_ua = 1e6*40e-15*v(avdd)[0]/tclk
let i_core_ua = i_avg_ua - i_clkload_ua
let i_pd_na = -1e9*ipd
let c_clk_ff = 1e15*abs(qck)/v(avdd)[0]

echo t_q_ns = $&t_q_ns
echo t_qr_ns = $&t_qr_ns
echo t_up_off_ns = $&t_up_off_ns
echo dead_top_clk = $&dead_top_clk
echo dead_bot_clk = $&dead_bot_clk
echo d_from_edge_clk = $&d_from_edge_clk
echo edge_sw_ns = $&edge_sw_ns
echo t_clk_ns = $&t_clk_ns
echo edge_clk_ns = $&edge_clk_ns
echo park_pd_min_v = $&park_pd_min_v
echo park_min_v = $&park_min_v
echo q_pd_v = $&q_pd_v
echo i_avg_ua = $&i_avg_ua
echo i_core_ua = $&i_core_ua
echo i_run_ua = $&i_run_ua
echo i_pd_na = $&i_pd_na
echo c_clk_ff = $&c_clk_ff

* glitches: clock pulses narrower than 8 ns
linearize v(clk_hi) v(clk_lo)
let vmid = 0.5*v(clk_hi)[0]
let glitches = 0
let n = length(time)
foreach s clk_hi clk_lo
  let d = v($s) gt vmid
  let last = -1
  let i = 1
  while i < n
    if d[i] ne d[i-1]
      if last ge 0
        if (time[i] - last) lt 8e-9
          let glitches = glitches + 1
        end
      end
      let last = time[i]
    end
    let i = i + 1
  end
end
echo glitches = $&glitches
.endc
.end

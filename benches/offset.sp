Comparator input offset, lo at 0.5 V and hi at 1.0 V, binary search on clocked decisions

* SUPPLIES
Vavdd_lo avdd_lo 0 {vdd}
Vavdd_hi avdd_hi 0 {vdd}

* CLOCK
* 50 MHz, high (reset) for the first half period, 0.2 ns edges, 100 ohm source
Vclk clk_src 0 pulse({vdd} 0 10n 0.2n 0.2n 9.8n 20n)
Rclk_lo clk_src clk_lo 100
Rclk_hi clk_src clk_hi 100

* INPUTS
* Both inputs of each comparator see the same 1 kohm, 2 pF source, so the kickback is common
* mode and the search finds the offset of the comparator itself. The threshold with the real
* ladder taps and the vint node is the threshold bench's job.
Vtap_lo tap_lo 0 0.5
Vint_lo int_lo 0 0.5
Rtap_lo tap_lo inp_lo 1k
Rint_lo int_lo inn_lo 1k
Ctap_lo inp_lo 0 2p
Cint_lo inn_lo 0 2p

Vint_hi int_hi 0 1.0
Vtap_hi tap_hi 0 1.0
Rint_hi int_hi inp_hi 1k
Rtap_hi tap_hi inn_hi 1k
Cint_hi inp_hi 0 2p
Ctap_hi inn_hi 0 2p

* COMPARATORS
Xlo avdd_lo 0 clk_lo inp_lo inn_lo outp_lo outn_lo cmp
Xhi avdd_hi 0 clk_hi inp_hi inn_hi outp_hi outn_hi cmp

* LATCH INPUT LOAD
* estimated gate and wire load of the RS latch inputs
Cload_plo outp_lo 0 10f
Cload_nlo outn_lo 0 10f
Cload_phi outp_hi 0 10f
Cload_nhi outn_hi 0 10f

.option method=gear reltol=1e-4
.save v(outp_lo) v(outn_lo) v(outp_hi) v(outn_hi) v(clk_lo) i(vavdd_lo) i(vavdd_hi) i(vtap_lo) i(vtap_hi)

.control
set num_threads=1

* RESULTS
* Defined before the first run so that they live in the constant plot and survive later runs.
let vos_lo_mv = 0
let vos_hi_mv = 0
let tl_ns = 0
let iavg_ua = 0
let qkick_lo_fc = 0
let qkick_hi_fc = 0
let sign = 1
let vd_lo = 0
let vd_hi = 0
let step = 0.032
let n = 0

* BINARY SEARCH
* Steps up to 0.1 ns between edges: a 20 ps cap cost four times the CPU for a threshold
* within 0.3 mV of it (cmp.toml, sample 1 at tt: 0.33, 0.42 and 0.58 mV at 20 ps, 0.2 and 0.1 ns).
* Each step is a fresh two-clock run; the decision is read at the end of the second evaluate phase.
* vd is v(inp) - v(inn); a high outp means the threshold lies below vd.
while n < 12
  alter vint_lo dc = 0.5 - vd_lo
  alter vint_hi dc = 1.0 + vd_hi
  tran 20p 39n 0 0.1n
  let last = length(time) - 1
  let dec_lo = v(outp_lo)[last] - v(outn_lo)[last]
  let dec_hi = v(outp_hi)[last] - v(outn_hi)[last]
  if dec_lo > 0
    let vd_lo = vd_lo - step
  else
    let vd_lo = vd_lo + step
  end
  if dec_hi > 0
    let vd_hi = vd_hi - step
  else
    let vd_hi = vd_hi + step
  end
  let step = step / 2
  let n = n + 1
end
let vos_lo_mv = vd_lo * 1000
let vos_hi_mv = vd_hi * 1000

* LATENCY AT 5 MV OVERDRIVE
* Second clock, 50 % of the falling clock to 50 % of the rising output; each direction once.
* The kickback is the charge that the ladder-side input pushes into its source while evaluating;
* the same charge returns in reset.
while sign > -2
  alter vint_lo dc = 0.5 - vd_lo - 0.005 * sign
  alter vint_hi dc = 1.0 + vd_hi + 0.005 * sign
  tran 20p 40n 0 0.1n
  meas tran vclk find v(clk_lo) at=5n
  let vmid = vclk / 2
  set vm = "$&vmid"
  if sign > 0
    meas tran qk_lo integ i(vtap_lo) from=30.1n to=40n
    meas tran qk_hi integ i(vtap_hi) from=30.1n to=40n
    let qkick_lo_fc = 1e15 * qk_lo
    let qkick_hi_fc = 1e15 * qk_hi
    meas tran tl_lo trig v(clk_lo) val=$vm fall=2 targ v(outp_lo) val=$vm rise=1 td=25n
    meas tran tl_hi trig v(clk_lo) val=$vm fall=2 targ v(outp_hi) val=$vm rise=1 td=25n
  else
    meas tran tl_lo trig v(clk_lo) val=$vm fall=2 targ v(outn_lo) val=$vm rise=1 td=25n
    meas tran tl_hi trig v(clk_lo) val=$vm fall=2 targ v(outn_hi) val=$vm rise=1 td=25n
  end
  meas tran i_lo avg i(vavdd_lo) from=20n to=40n
  meas tran i_hi avg i(vavdd_hi) from=20n to=40n
  if 1e9 * tl_lo > tl_ns
    let tl_ns = 1e9 * tl_lo
  end
  if 1e9 * tl_hi > tl_ns
    let tl_ns = 1e9 * tl_hi
  end
  if -1e6 * i_lo > iavg_ua
    let iavg_ua = -1e6 * i_lo
  end
  if -1e6 * i_hi > iavg_ua
    let iavg_ua = -1e6 * i_hi
  end
  let sign = sign - 2
end

* FIGURES
echo "vos_lo_mv = $&vos_lo_mv"
echo "vos_hi_mv = $&vos_hi_mv"
echo "tl_ns = $&tl_ns"
echo "iavg_ua = $&iavg_ua"
echo "qkick_lo_fc = $&qkick_lo_fc"
echo "qkick_hi_fc = $&qkick_hi_fc"
.endc
.end

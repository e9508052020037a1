Drawn comparator input offset at 0.5 V common mode, binary search on clocked decisions
.include $ROOT/cells/rslatch.spice

* SUPPLY
Vavdd avdd 0 {vdd}

* CLOCK
* 50 MHz, high (reset) for the first half period, 0.2 ns edges, 100 ohm source
Vclk clk_src 0 pulse({vdd} 0 10n 0.2n 0.2n 9.8n 20n)
Rclk clk_src clk 100

* INPUTS
* Equal 1 kohm, 2 pF sources on both inputs keep the kickback common mode, so the
* search reads the comparator's own offset.
Vtap tap 0 0.5
Vint int 0 0.5
Rtap tap inp 1k
Rint int inn 1k
Ctap inp 0 2p
Cint inn 0 2p

* COMPARATOR
Xdut avdd 0 clk inp inn outp outn cmp

* LOAD
* As the lo comparator in the converter: outp drives the reset input of the RS latch's
* NOR3 (other inputs low, as while the latch is set), plus an estimated 5 fF of wire.
* outn is left open there too.
Xnor 0 outp 0 q avdd 0 rslatch_nor3
Cq q 0 6f                                  ; the latch output's own gates, estimated
Cwire outp 0 5f

.option method=gear reltol=1e-4
.save v(outp) v(outn) v(clk) i(vavdd)

.control
set num_threads=1

* RESULTS
* Defined before the first run so that they live in the constant plot and survive later runs.
let vos_mv = 0
let tl_ns = 0
let iavg_ua = 0
let sign = 1
let vd = 0
let step = 0.032
let n = 0

* BINARY SEARCH
* Steps up to 0.1 ns between edges: a 20 ps cap cost four times the CPU for a threshold
* within 0.3 mV of it (cmp.toml, sample 1 at tt: 0.33, 0.42 and 0.58 mV at 20 ps, 0.2 and 0.1 ns).
* Each step is a fresh two-clock run; the decision is read at the end of the second evaluate phase.
* vd is v(inp) - v(inn); a high outp means the threshold lies below vd.
while n < 12
  alter vint dc = 0.5 - vd
  tran 20p 39n 0 0.1n
  let last = length(time) - 1
  let decision = v(outp)[last] - v(outn)[last]
  if decision > 0
    let vd = vd - step
  else
    let vd = vd + step
  end
  let step = step / 2
  let n = n + 1
end
let vos_mv = vd * 1000

* LATENCY AT 5 MV OVERDRIVE
* Second clock, 50 % of the falling clock to 50 % of the rising output, each direction once.
while sign > -2
  alter vint dc = 0.5 - vd - 0.005 * sign
  tran 20p 40n 0 0.1n
  meas tran vclk find v(clk) at=5n > /dev/null
  let vmid = vclk / 2
  set vm = "$&vmid"
  if sign > 0
    meas tran tl trig v(clk) val=$vm fall=2 targ v(outp) val=$vm rise=1 td=25n > /dev/null
  else
    meas tran tl trig v(clk) val=$vm fall=2 targ v(outn) val=$vm rise=1 td=25n > /dev/null
  end
  meas tran iavg avg i(vavdd) from=20n to=40n > /dev/null
  if 1e9 * tl > tl_ns
    let tl_ns = 1e9 * tl
  end
  if -1e6 * iavg > iavg_ua
    let iavg_ua = -1e6 * iavg
  end
  let sign = sign - 2
end

* FIGURES
echo "vos_mv = $&vos_mv"
echo "tl_ns = $&tl_ns"
echo "iavg_ua = $&iavg_ua"
.endc
.end

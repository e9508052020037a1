RS latch at 50 MHz with its real loads: turns, dead time, comparator clock steering, power-down
.include $ROOT/cells/cmp.spice
.include $ROOT/cells/intcore.spice

* SUPPLIES
* The latch has its own avdd source so that its current is read apart from the loads.
Vrs avdd_rs 0 {vdd}
Vavdd avdd 0 {vdd}
Vdvdd dvdd 0 {dvdd}

* CLOCK
* Falling edges (evaluate) at 20 ns + k 20 ns, 1 ns edges as from the clock shifter, through
* 100 ohm; 41 cycles, then parked high while the macro is powered down.
Vclk ck0 0 PULSE({vdd} 0 20n 1n 1n 9n 20n 41)
Rclk ck0 clk_h 100

* POWER-DOWN
* Released and entered during a high (reset) phase of the clock, as the clock entry does.
* Entered at 795 ns, in the dead time after the fifth turn, before the down switch comes on.
Vpd pd0 0 PWL(0 {vdd} 75n {vdd} 75.5n 0 795n 0 795.5n {vdd})
Rpd pd0 pd_h 100
Vpdb pdb0 0 PWL(0 0 75n 0 75.5n {vdd} 795n {vdd} 795.5n 0)
Rpdb pdb0 pdb_h 100

* INTEGRATOR NODE
* vint is the bench's, so each crossing lies 6 to 14 ns ahead of the clock edge that must
* decide it: top turns at 160, 480 and 760 ns, bottom turns at 320 and 620 ns.
Vint int0 0 PWL(0 0.6 146n 0.6 154n 1.1 306n 1.1 314n 0.4 466n 0.4 474n 1.1 606n 1.1 614n 0.4
+ 746n 0.4 754n 1.1)
Rint int0 vint 100

* THRESHOLDS
* Ladder taps through 1 kohm with their decoupling
Vvh vh0 0 1.0
Rvh vh0 vh 1k
Cvh vh 0 2p
Vvl vl0 0 0.5
Rvl vl0 vl 1k
Cvl vl 0 2p
Vhold vhold 0 0.5

* DEVICE UNDER TEST
Xdut avdd_rs 0 hip lop clk_h pd_h up upb dn dnb dir_h clk_hi clk_lo rslatch

* LOADS
* Both comparators on their clocks, with outputs into the latch as in the converter
Xchi avdd 0 clk_hi vint vh hip hin cmp
Xclo avdd 0 clk_lo vl vint lop lon cmp

* The integrator's steering switches on up, upb, dn and dnb, with the mirror output pair
* biased near its operating point so that xu and xd sit where they do in the converter.
Vvg vg 0 {vdd - 1.0}
Vpcas pcas 0 {vdd - 1.8}
Vngd ngd 0 0.9
Vncas ncas 0 1.6
Xcore avdd 0 vg pcas ngd ncas vint vhold up upb dn dnb chop_h chopb_h pd_h pdb_h intcore
Vchop chop_h 0 0
Vchopb chopb_h 0 {vdd}

* The pulse generator's down-shifter input stage on dir_h (thick oxide on dvdd)
XPds dirn dir_h dvdd dvdd sg13_hv_pmos w=2u l=0.4u
XNds dirn dir_h 0 0 sg13_hv_nmos w=1u l=0.45u

.option method=gear reltol=1e-4

.control
set num_threads=1
save time v(clk_h) v(pd_h) v(hip) v(lop) v(up) v(dn) v(dir_h) v(clk_hi) v(clk_lo) i(vrs) v(upb) v(dnb) v(xcore.xu) v(xcore.xd)
tran 0.05n 900n
linearize v(clk_h) v(hip) v(lop) v(up) v(dn) v(dir_h) v(clk_hi) v(clk_lo) i(vrs) v(upb) v(dnb) v(xcore.xu) v(xcore.xd)

let vdd_v = v(clk_h)[0]
let vmid = 0.5*vdd_v
let v10 = 0.1*vdd_v
let v90 = 0.9*vdd_v
let tclk = 20e-9

* FIGURES OF THE FIRST TURNS
meas tran tck1 when v(clk_h)=$&vmid fall=8 > /dev/null
meas tran thip when v(hip)=$&vmid rise=1 > /dev/null
meas tran tupf when v(up)=$&vmid fall=1 > /dev/null
meas tran tdnr when v(dn)=$&vmid rise=1 > /dev/null
meas tran tck2 when v(clk_h)=$&vmid fall=16 > /dev/null
meas tran tdnf when v(dn)=$&vmid fall=1 > /dev/null
meas tran tupr when v(up)=$&vmid rise=1 > /dev/null
let t_latch_ns = 1e9*(tupf - thip)
let t_turn_ns = 1e9*(tupf - tck1)
let t_turn_bottom_ns = 1e9*(tdnf - tck2)
let dead_top_clk = (tdnr - tck1)/tclk
let dead_bottom_clk = (tupr - tck2)/tclk

* STEERING OVERLAP
* At a ramp's end the switch to vint opens before the dump closes (break before make) when
* these are positive; the output pair's drain then jumps while vint is already cut off.
meas tran tupbr when v(upb)=$&vmid rise=1 > /dev/null
meas tran tdnbr when v(dnb)=$&vmid rise=1 > /dev/null
let break_up_ns = 1e9*(tupf - tupbr)
let break_dn_ns = 1e9*(tdnbr - tdnf)
let ta = tupf - 2e-9
let tb = tupf + 30e-9
meas tran xu_a find v(xcore.xu) at=$&ta > /dev/null
meas tran xu_b find v(xcore.xu) at=$&tb > /dev/null
meas tran xu_pk max v(xcore.xu) from=$&ta to=$&tb > /dev/null
let ta = tdnf - 2e-9
let tb = tdnf + 30e-9
meas tran xd_a find v(xcore.xd) at=$&ta > /dev/null
meas tran xd_b find v(xcore.xd) at=$&tb > /dev/null
meas tran xd_lo min v(xcore.xd) from=$&ta to=$&tb > /dev/null
let xu_jump_v = xu_pk - max(xu_a, xu_b)
let xd_jump_v = min(xd_a, xd_b) - xd_lo

* SUPPLY CURRENT OF THE LATCH
* Running: 20 clocks from 340 ns, with a top and a bottom turn and both dead times in them.
meas tran irun avg i(vrs) from=340.5n to=740.5n > /dev/null
meas tran ipd avg i(vrs) from=860n to=900n > /dev/null
let i_avg_ua = -1e6*irun
let i_pd_na = -1e9*ipd

* EXPECTED SEQUENCE
* Each event is a 50 % crossing within 10 ns after the clock's falling edge at the time
* listed (ns): signal 1 up, 2 dn, 3 hip, 4 lop, 5 dir_h; edge 1 rising, 0 falling.
* The down switch comes on five clocks after a top turn's deciding edge, the up switch five
* clocks after a bottom turn's; power-down at 795 ns forces up on, dir_h low, and cancels
* the dead time.
compose ev_sig values 1 1 1 1 1 1 2 2 2 2 3 3 3 3 3 3 4 4 4 4 5 5 5 5 5 5
compose ev_dir values 0 0 0 1 1 1 1 1 0 0 1 1 1 0 0 0 1 1 0 0 1 1 1 0 0 0
compose ev_t values 160 480 760 420 720 795 260 580 320 620 160 480 760 170 490 770 320 620 330 630
+ 160 480 760 320 620 795
let ev_t = ev_t*1e-9
let nev = length(ev_t)
let hits = 0*ev_t

* Comparator clocks: every clock edge from first to last (ns) of each range, fall and rise.
* hi is clocked up to each top turn, lo up to each bottom turn and until power-down.
compose range_sig values 6 6 6 7 7 7
compose range_from values 80 340 640 180 500 780
compose range_to values 160 480 760 320 620 780
let range_from = range_from*1e-9
let range_to = range_to*1e-9
let nrange = length(range_from)
let falls = 0*range_from
let rises = 0*range_from

* EDGES AGAINST THE SEQUENCE
let n = length(time)
let errors = 0
let glitches = 0
let code = 0
foreach s up dn hip lop dir_h clk_hi clk_lo
  let code = code + 1
  let dig = v($s) gt vmid
  let below90 = v($s) lt v90
  let below10 = v($s) lt v10
  let d0 = dig[0]
  let last = -1
  let excursion = 0
  let deep = 0
  let i = 1
  while i < n
    let d1 = dig[i]
    if code ge 6
      if below90[i] eq 1
        if excursion eq 0
          let excursion = 1
          let deep = 0
        end
        if below10[i] eq 1
          let deep = 1
        end
      else
        if excursion eq 1
          if deep eq 0
            let glitches = glitches + 1
            echo "runt on $s at $&time[i]"
          end
          let excursion = 0
        end
      end
    end
    if d1 ne d0
      let t = time[i]
      let found = 0
      if code le 5
        let j = 0
        while j < nev
          if ev_sig[j] eq code
            if ev_dir[j] eq d1
              if t ge ev_t[j]
                if t lt ev_t[j] + 10e-9
                  let hits[j] = hits[j] + 1
                  let found = 1
                end
              end
            end
          end
          let j = j + 1
        end
      else
        if last ge 0
          if t - last lt 8e-9
            let glitches = glitches + 1
            echo "narrow pulse on $s at $&t"
          end
        end
        let last = t
        let r = 0
        while r < nrange
          if range_sig[r] eq code
            let phase = (t - range_from[r])*1e9 - 10*d1
            let k = floor(phase/20)
            if phase ge 0
              if k le (range_to[r] - range_from[r])*1e9/20 + 0.5
                if phase - 20*k lt 5
                  if d1 eq 1
                    let rises[r] = rises[r] + 1
                  else
                    let falls[r] = falls[r] + 1
                  end
                  let found = 1
                end
              end
            end
          end
          let r = r + 1
        end
      end
      if found eq 0
        let errors = errors + 1
        echo "unexpected edge on $s at $&t"
      end
      let d0 = d1
    end
    let i = i + 1
  end
end

* MISSING EVENTS
let j = 0
while j < nev
  if hits[j] ne 1
    let errors = errors + abs(hits[j] - 1)
    let event_signal = ev_sig[j]
    let event_time = ev_t[j]
    let event_hits = hits[j]
    echo "event $&j (signal $&event_signal at $&event_time) seen $&event_hits times"
  end
  let j = j + 1
end
let r = 0
while r < nrange
  let expected = floor((range_to[r] - range_from[r])*1e9/20 + 1.5)
  let seen_falls = falls[r]
  let seen_rises = rises[r]
  if falls[r] ne expected
    let errors = errors + abs(falls[r] - expected)
    echo "clock range $&r: $&seen_falls evaluate phases, $&expected expected"
  end
  if rises[r] ne expected
    let errors = errors + abs(rises[r] - expected)
    echo "clock range $&r: $&seen_rises resets, $&expected expected"
  end
  let r = r + 1
end

* POWER-DOWN STATE
* Before release and after entry: both comparator clocks parked high, up on, dn off, dir_h low.
let pd_errors = 0
meas tran m1 min v(clk_hi) from=0n to=74n > /dev/null
meas tran m2 min v(clk_lo) from=0n to=74n > /dev/null
meas tran m3 min v(up) from=0n to=74n > /dev/null
meas tran m4 max v(dn) from=0n to=74n > /dev/null
meas tran m5 max v(dir_h) from=0n to=74n > /dev/null
let pd_errors = pd_errors + (m1 lt v90) + (m2 lt v90) + (m3 lt v90) + (m4 gt v10) + (m5 gt v10)
meas tran m1 min v(clk_hi) from=800n to=900n > /dev/null
meas tran m2 min v(clk_lo) from=800n to=900n > /dev/null
meas tran m3 min v(up) from=800n to=900n > /dev/null
meas tran m4 max v(dn) from=800n to=900n > /dev/null
meas tran m5 max v(dir_h) from=800n to=900n > /dev/null
let pd_errors = pd_errors + (m1 lt v90) + (m2 lt v90) + (m3 lt v90) + (m4 gt v10) + (m5 gt v10)
let errors = errors + glitches + pd_errors

echo errors = $&errors
echo glitches = $&glitches
echo pd_errors = $&pd_errors
echo dead_top_clk = $&dead_top_clk
echo dead_bottom_clk = $&dead_bottom_clk
echo t_latch_ns = $&t_latch_ns
echo t_turn_ns = $&t_turn_ns
echo t_turn_bottom_ns = $&t_turn_bottom_ns
echo i_avg_ua = $&i_avg_ua
echo i_pd_na = $&i_pd_na
echo break_up_ns = $&break_up_ns
echo break_dn_ns = $&break_dn_ns
echo xu_jump_v = $&xu_jump_v
echo xd_jump_v = $&xd_jump_v
.endc
.end

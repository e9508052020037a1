Masvif integrator outputs against vint: headroom of the up and down currents
* the V-to-I path from bias to intcore; vint forced, the steering picks up or down
* The neighbours are read here for the drawn core's configuration, which lists intcore alone;
* where they are listed cells, signoff simulates its own copies instead.
.include $ROOT/cells/lsup_fs.spice
.include $ROOT/cells/bias.spice
.include $ROOT/cells/vi.spice
.include $ROOT/cells/mirror.spice

Vdd avdd 0 {vdd}
Vdv dvdd 0 {dvdd}
Vpd pd 0 0
Vref vref_s 0 1.1
Rref vref_s vref 100
Vin vin_s 0 1.3
Rin vin_s vin 10k

Xlpd avdd dvdd 0 pd pd_h pdb_h lsup_fs
Xbias avdd 0 pd_h pdb_h nbias pcas ncas bias
Xvi avdd 0 vin vref vg vr vr nbias pcas ncas pd_h pdb_h vi
Xmir avdd 0 vg pcas ngd pd_h pdb_h mirror
Xcore avdd 0 vg pcas ngd ncas vint vhold up upb dn dnb chop_h chopb_h pd_h pdb_h intcore
Vint vint 0 0.75
Vhold vhold 0 0.5

Vup up 0 0
Vupb upb 0 {vdd}
Vdn dn 0 0
Vdnb dnb 0 {vdd}
Vchop chop_h 0 0
Vchopb chopb_h 0 {vdd}

.control
set num_threads=1
* vint 0.46 V and 1.04 V against 0.75 V (the row), and the largest change over 0.35 to 1.10 V
* made before the first analysis, so they live in the constant plot
let shift_pct = 0
let range_pct = 0
op
let va = v(avdd)
set vav = "$&va"
* both swap states: each pair half works as up or down output and as mirror input
foreach state 0 1
let vc = $state * $vav
set vcv = "$&vc"
let vcb = (1 - $state) * $vav
set vcbv = "$&vcb"
alter Vchop dc = $vcv
alter Vchopb dc = $vcbv
foreach vin 1.3 1.5
  alter Vin dc = $vin

  * UP
  alter Vup dc = $vav
  alter Vupb dc = 0
  alter Vdn dc = 0
  alter Vdnb dc = $vav
  dc Vint 0.30 1.15 0.01
  let iup = i(Vint)
  let i0 = iup[45]
  let d = 100 * abs((iup[16] - i0) / i0)
  let d2 = 100 * abs((iup[74] - i0) / i0)
  let dr = 100 * vecmax(abs(iup[5,80] - i0)) / i0
  if d > shift_pct
    let shift_pct = d
  end
  if d2 > shift_pct
    let shift_pct = d2
  end
  if dr > range_pct
    let range_pct = dr
  end
  let iup0_ua = i0 * 1e6
  echo "i_up_ua = $&iup0_ua"

  * DOWN
  alter Vup dc = 0
  alter Vupb dc = $vav
  alter Vdn dc = $vav
  alter Vdnb dc = 0
  dc Vint 0.30 1.15 0.01
  let idn = -i(Vint)
  let i0 = idn[45]
  let d = 100 * abs((idn[16] - i0) / i0)
  let d2 = 100 * abs((idn[74] - i0) / i0)
  let dr = 100 * vecmax(abs(idn[5,80] - i0)) / i0
  if d > shift_pct
    let shift_pct = d
  end
  if d2 > shift_pct
    let shift_pct = d2
  end
  if dr > range_pct
    let range_pct = dr
  end
  let idn0_ua = i0 * 1e6
  echo "i_dn_ua = $&idn0_ua"
end
end
echo "shift_pct = $&shift_pct"
echo "range_pct = $&range_pct"
.endc
.end

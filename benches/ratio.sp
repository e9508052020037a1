Masvif slope ratio I_d/I_u at 1.3 V and 1.5 V in both swap states, vint held at 0.75 V
* the V-to-I path from bias to the integrator outputs; operating points only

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

Vup up 0 {vdd}
Vupb upb 0 0
Vdn dn 0 0
Vdnb dnb 0 {vdd}
Vchop chop_h 0 0
Vchopb chopb_h 0 {vdd}

* r13_0, r13_1: ratio at 1.3 V with chop_h low and high; r13 their mean over two periods
.control
set num_threads=1
op
let va = v(avdd)
set vav = "$&va"
foreach tag 13 15
  let vinv = $tag / 10
  set vin = "$&vinv"
  alter Vin dc = $vin
  set rsum = "0"
  foreach state 0 1
    let vc = $state * $vav
    set vcv = "$&vc"
    let vcb = (1 - $state) * $vav
    set vcbv = "$&vcb"
    alter Vchop dc = $vcv
    alter Vchopb dc = $vcbv
    alter Vup dc = $vav
    alter Vupb dc = 0
    alter Vdn dc = 0
    alter Vdnb dc = $vav
    op
    let iup = i(Vint)
    set iupv = "$&iup"
    alter Vup dc = 0
    alter Vupb dc = $vav
    alter Vdn dc = $vav
    alter Vdnb dc = 0
    op
    let idn = -i(Vint)
    let ratio = idn / $iupv
    set rv = "$&ratio"
    echo "r{$tag}_$state = $rv"
    let rs = $rsum + $rv
    set rsum = "$&rs"
  end
  let rmean = $rsum / 2
  echo "r$tag = $&rmean"
end
.endc
.end

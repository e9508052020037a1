Masvif up and down current linearity, nine inputs, vint held at 0.75 V
* the V-to-I path from bias to the integrator outputs; the steering inputs pick up or down

Vdd avdd 0 {vdd}
Vdv dvdd 0 {dvdd}
Vpd pd 0 0
Vref vref_s 0 1.1
Rref vref_s vref 100
Vin vin_s 0 1.4
Rin vin_s vin 10k

Xlpd avdd dvdd 0 pd pd_h pdb_h lsup_fs
Xbias avdd 0 pd_h pdb_h nbias pcas ncas bias
Xvi avdd 0 vin vref vg vr vr nbias pcas ncas pd_h pdb_h vi
Xmir avdd 0 vg pcas ngd pd_h pdb_h mirror
Xcore avdd 0 vg pcas ngd ncas vint vhold up upb dn dnb chop_h chopb_h pd_h pdb_h intcore
Vint vint 0 0.75
Vhold vhold 0 0.5

* steering: up first
Vup up 0 {vdd}
Vupb upb 0 0
Vdn dn 0 0
Vdnb dnb 0 {vdd}

* swap state 0, then 1
Vchop chop_h 0 0
Vchopb chopb_h 0 {vdd}

.control
set num_threads=1
op
let va = v(avdd)
set vav = "$&va"
foreach state 0 1
  if $state = 1
    alter Vchop dc = $vav
    alter Vchopb dc = 0
  end
  alter Vup dc = $vav
  alter Vupb dc = 0
  alter Vdn dc = 0
  alter Vdnb dc = $vav
  dc Vin 1.3 1.5 0.025
  let iup = i(Vint)
  wrdata lin_up{$state}.dat iup
  alter Vup dc = 0
  alter Vupb dc = $vav
  alter Vdn dc = $vav
  alter Vdnb dc = 0
  dc Vin 1.3 1.5 0.025
  let idn = -i(Vint)
  wrdata lin_dn{$state}.dat idn
end
.endc
.end

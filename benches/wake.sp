Masvif wake: integrator current after power-down release at vin 1.5 V
* pd released at 1 us through the real shifter; vint held at 0.75 V reads the current; up, then down

Vdd avdd 0 {vdd}
Vdv dvdd 0 {dvdd}
Vpd pd_s 0 pwl(0 {dvdd} 1u {dvdd} 1.0003u 0)
Rpd pd_s pd 1k
Vref vref_s 0 1.1
Rref vref_s vref 100
Vin vin_s 0 1.5
Rin vin_s vin 10k

Xlpd avdd dvdd 0 pd pd_h pdb_h lsup_fs
Xbias avdd 0 pd_h pdb_h nbias pcas ncas bias
Xvi avdd 0 vin vref vg vr vr nbias pcas ncas pd_h pdb_h vi
Xmir avdd 0 vg pcas ngd pd_h pdb_h mirror
Xcore avdd 0 vg pcas ngd ncas vint vhold up upb dn dnb chop_h chopb_h pd_h pdb_h intcore
Vchop chop_h 0 0                                           ; the swap state a wake starts in
Vchopb chopb_h 0 {vdd}
Vint vint 0 0.75
Vhold vhold 0 0.5

Vup up 0 {vdd}
Vupb upb 0 0
Vdn dn 0 0
Vdnb dnb 0 {vdd}

.control
set num_threads=1
tran 2n 5u
let iup = i(Vint)
wrdata wake_up.dat iup v(pcas) v(ncas)
let va = v(avdd)[0]
alter Vup dc = 0
alter Vupb dc = $&va
alter Vdn dc = $&va
alter Vdnb dc = 0
tran 2n 5u
let idn = -i(Vint)
wrdata wake_dn.dat idn
.endc
.end

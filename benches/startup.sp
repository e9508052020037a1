Masvif bias start-up after power-down release and after a supply ramp
* the bias with every block it feeds; a 2u/2u copy on nbias reads the branch current
* the ramp case counts from the start of a 1 us ramp of avdd, so it includes the ramp

Vdd avdd 0 pwl(0 {vdd} 5u {vdd} 5.001u 0 6u 0 7u {vdd})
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
Xcore avdd 0 vg pcas ngd ncas vint vhold avdd 0 0 avdd 0 avdd pd_h pdb_h intcore
Vint vint 0 0.75
Vhold vhold 0 0.5

* current probe
XNp probe nbias 0 0 sg13_hv_nmos w=2u l=2u
Vp probe 0 1

.option method=gear reltol=1e-4
.control
set num_threads=1
tran 2n 12u
let ibias = -i(Vp)
wrdata startup.dat ibias v(avdd)
.endc
.end

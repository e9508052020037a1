Masvif vint node capacitance on the up and the down ramp, vin 1.5 V
* The analog path as in the lin bench, cint, and both comparators on the node as in masvif.
* vint is held by a bench switch, then let ramp; C_eff is the held current over the fitted slope.

.include cells.spice
Vdd avdd 0 {vdd}
Vdv dvdd 0 {dvdd}
Vpd pd 0 0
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
Xcint vint 0 cint
Vhold vhold 0 0.5

* COMPARATORS
* only the comparator being approached is clocked, the other is parked high (reset)
Vh vh 0 1.0
Vl vl 0 0.5
Xchi avdd 0 clk_hi vint vh hip hin cmp
Xclo avdd 0 clk_lo vl vint lop lon cmp
Chip hip 0 10f                                             ; estimated latch input load
Chin hin 0 10f
Clop lop 0 10f
Clon lon 0 10f
.param up_on = 1
Vchi clk_hi_s 0 pulse({vdd} {vdd*(1-up_on)} 10n 0.2n 0.2n 9.8n 20n)
Vclo clk_lo_s 0 pulse({vdd} {vdd*up_on} 10n 0.2n 0.2n 9.8n 20n)
Rchi clk_hi_s clk_hi 100
Rclo clk_lo_s clk_lo 100

* HOLD, RELEASED AT 1 US
Vforce vforce 0 {0.9 - 0.3*up_on}
Sforce vint vforce hold 0 hold_switch
.model hold_switch sw vt=0.5 vh=0.1 ron=10 roff=1e14
Vhctl hold 0 pwl(0 1 1u 1 1.0001u 0)

* STEERING
* up_on = 1: up current into vint, held at 0.6 V; up_on = 0: down current, held at 0.9 V
Vup up 0 {vdd*up_on}
Vupb upb 0 {vdd*(1-up_on)}
Vdn dn 0 {vdd*(1-up_on)}
Vdnb dnb 0 {vdd*up_on}

.option method=gear reltol=1e-4
.save v(vint) i(vforce)

.control
set num_threads=1
tran 0.1n 1.2u
wrdata ramp_up.dat v(vint) i(vforce)
alterparam up_on = 0
reset
tran 0.1n 1.2u
wrdata ramp_dn.dat v(vint) i(vforce)
.endc
.end

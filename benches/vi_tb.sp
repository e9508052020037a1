V-to-I converter: transfer, linearity, supply current, power-down and wake

* SUPPLY AND MODE
* avdd feeds the cell alone; the bench biases and the vg load have their own supplies.
vavdd avdd 0 {vdd}
vbias avb 0 {vdd}
vloadsup avl 0 {vdd}
vpd pd_h 0 pwl(0 {vdd} 100n {vdd} 102n 0)
vpdb pdb_h 0 pwl(0 0 100n 0 102n {vdd})

* INPUT AND REFERENCE
vsrc src 0 1.5
rsrc src vin 10k
vrefsrc refsrc 0 1.1
rref refsrc vref 100

* BIASES
inb avb nbias 1u
xnb nbias nbias 0 0 sg13_hv_nmos w=2u l=2u
ipc pcas 0 1u
xpc pcas pcas avb avb sg13_hv_pmos w=1u l=10u
inc avb ncas 1u
xnc ncas ncas 0 0 sg13_hv_nmos w=1u l=10u
* power-down switches as in the bias cell
xnbpd nbias pd_h 0 0 sg13_hv_nmos w=1u l=0.5u
xpcpd pcas pdb_h avb avb sg13_hv_pmos w=0.5u l=0.5u
xncpd ncas pd_h 0 0 sg13_hv_nmos w=0.5u l=0.5u

* VG LOAD
xload dload vg avl avl sg13_hv_pmos w=34u l=2u ng=17
vdload dload 0 1

xdut avdd 0 vin vref vg vr vr nbias pcas ncas pd_h pdb_h vi

.option method=gear reltol=1e-4

.control
set num_threads=1
save vg vr vin avdd src pdb_h i(vavdd) i(vrefsrc) i(vdload)

* POWER-DOWN
op
let ipd = -i(vavdd)*1e6
let vgpark = v(vg)
let vddv = v(avdd)
set vddval = $&vddv
echo i_pd_ua = $&ipd
echo vg_park_v = $&vgpark

* AWAKE TRANSFER
alter vpd dc = 0
alter vpdb dc = $vddval
dc vsrc 1.3 1.5 0.025
let ir = i(vrefsrc)
let iload = i(vdload)
let iota = -i(vavdd) - ir
let ir13 = ir[0]*1e6
let ir14 = ir[4]*1e6
let ir15 = ir[8]*1e6
let iota15 = iota[8]*1e6
let iota13 = iota[0]*1e6
echo i_r_1v3_ua = $&ir13
echo i_r_1v4_ua = $&ir14
echo i_r_1v5_ua = $&ir15
echo i_ota_1v3_ua = $&iota13
echo i_ota_1v5_ua = $&iota15

* input-referred offset
let vos = (v(vr) - v(vin))*1000
let vos15 = vos[8]
let vos13 = vos[0]
echo vos_mv = $&vos15
echo vos_1v3_mv = $&vos13

* best-fit lines over the nine inputs
let x = v(src)
let n = length(x)
let sx = n*mean(x)
let sxx = n*mean(x*x)
let sy = n*mean(ir)
let sxy = n*mean(x*ir)
let slope = (n*sxy - sx*sy)/(n*sxx - sx*sx)
let icept = (sy - slope*sx)/n
let err = abs(ir - (slope*x + icept))
let lin_r = 100*vecmax(err)/(ir[8] - ir[0])
let sy = n*mean(iload)
let sxy = n*mean(x*iload)
let slope = (n*sxy - sx*sy)/(n*sxx - sx*sx)
let icept = (sy - slope*sx)/n
let err = abs(iload - (slope*x + icept))
let lin_load = 100*vecmax(err)/(iload[8] - iload[0])
echo lin_ir_pct = $&lin_r
echo lin_load_pct = $&lin_load

* WAKE AT 1.5 V
alter vpd dc = $vddval
alter vpdb dc = 0
tran 1n 3.1u
let il = i(vdload)
let ifinal = il[length(il) - 1]
let dev = abs(il/ifinal - 1)
let npts = length(dev)
let k = npts - 1
let last = 0
while k > 0
  if last = 0
    if dev[k] > 0.01
      let last = k
    end
  end
  let k = k - 1
end
let twake = (time[last] - 100n)*1e6
echo t_wake_us = $&twake
let vgfinal = v(vg)[length(il) - 1]
echo vg_awake_v = $&vgfinal
wrdata wake.txt il v(vg) v(vr)
.endc
.end

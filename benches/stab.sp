V-to-I loop gain, broken at the vfb gate

* SUPPLY AND MODE
vavdd avdd 0 {vdd}
vpdb pdb_h 0 {vdd}
vpd pd_h 0 0

* INPUT AND REFERENCE
vsrc src 0 1.3
rsrc src vin 10k
vrefsrc refsrc 0 1.1
rref refsrc vref 100

* BIASES
inb avdd nbias 1u
xnb nbias nbias 0 0 sg13_hv_nmos w=2u l=2u
ipc pcas 0 1u
xpc pcas pcas avdd avdd sg13_hv_pmos w=1u l=10u
inc avdd ncas 1u
xnc ncas ncas 0 0 sg13_hv_nmos w=1u l=10u

* VG LOAD
* Integrator up device (9 fingers) and down-path mirror copy (8 fingers).
xload dload vg avdd avdd sg13_hv_pmos w=34u l=2u ng=17
vdload dload 0 1

* LOOP BREAK
* Series source at the vfb gate: DC loop stays closed, T = -v(vr)/v(vfb).
vbreak vfb vr dc 0 ac 1

xdut avdd 0 vin vref vg vr vfb nbias pcas ncas pd_h pdb_h vi

.option method=gear reltol=1e-4

.control
set num_threads=1
foreach vin 1.3 1.5
  alter vsrc dc = $vin
  ac dec 40 1k 1g
  let tloop = -v(vr)/v(vfb)
  let tdb = db(tloop)
  let tph = 180/pi*cph(tloop)
  let npts = length(tdb)
  let k = 1
  let found = 0
  while k < npts
    if found = 0
      if tdb[k] <= 0
        let found = k
      end
    end
    let k = k + 1
  end
  if found > 0
    let a = found - 1
    let b = found
    let frac = tdb[a]/(tdb[a] - tdb[b])
    let lf = log10(real(frequency[a])) + frac*(log10(real(frequency[b])) - log10(real(frequency[a])))
    let ph = tph[a] + frac*(tph[b] - tph[a])
    let pm = 180 + ph
    let ugf = 10^lf/1e6
    echo pm_deg = $&pm
    echo ugf_mhz = $&ugf
  else
    echo no unity-gain crossing at vin = $vin
  end
end
.endc
.end

Masvif power-down current with the clock running
* starts awake from an operating point, as the span bench does (vint held on 0.5 V and the logic
* in reset while it is solved), and powers down at 0.7 us, after its first top and bottom turns
* (about 0.17 and 0.45 us at tt); avdd and dvdd are read apart from 2.2 to 3.2 us, 1.5 us into the
* power-down, as before from a wake at 0.1 us and a power-down at 1 us. The operating point of
* the powered-down macro converged only by luck of the matrix order (design notes).

.include $ROOT/cells/masvif.spice
Vdd avdd 0 {vdd}
Vdv dvdd 0 {dvdd}
Vclk clk_g 0 pulse(0 {dvdd} 5n 0.3n 0.3n 9.7n 20n)
Vdrv vdrv 0 {dvdd}                                  ; the driver's own supply, kept out of the macro's current
Xdrv1 clk_b clk_g vdrv 0 sg13g2_inv_1               ; the sensor chip's clock driver
Xdrv2 clk clk_b vdrv 0 sg13g2_inv_1
Cclk clk 0 20f                              ; estimated clock net from the sensor chip
Vpd pd_s 0 pwl(0 0 0.7u 0 0.7003u {dvdd})
Rpd pd_s pd 1k
Cpdn pd 0 10f                              ; estimated pd net
Vref vref_s 0 1.1
Rref vref_s vref 100
Vin vin_s 0 1.5
Rin vin_s vin 10k

Xdut vin vref clk pd pulse avdd dvdd 0 masvif
Cpulse pulse 0 10f                         ; estimated load of the counter input

* held only while the operating point is solved (benches/post.py, HELD)
.ic v(xdut.vint)=0.5 v(xdut.xpg.pdb)=0 v(xdut.xpg.xicg.int_gate)=0 v(xdut.xpg.xlg.int_gate)=0 v(xdut.xrs.pdb)=0 v(xdut.xrs.q)=0

* only the vectors this deck reads: the whole circuit's every node would take about 1 GB
.save v(xdut.vint) i(Vdd) i(Vdv)

.control
set num_threads=1
tran 1n 3.2u
let ia = -i(Vdd)
let idv = -i(Vdv)
meas tran i_avdd avg ia from=2.2u to=3.2u
meas tran i_dvdd avg idv from=2.2u to=3.2u
* vint 2 us into the power-down, printed for the datasheet; the hold's tail is the hold bench's
meas tran v_hold find v(xdut.vint) at=2.7u
let i_pd = (i_avdd + i_dvdd) * 1e6
let i_avdd_ua = i_avdd * 1e6
let i_dvdd_ua = i_dvdd * 1e6
echo "i_pd_ua = $&i_pd"
echo "i_avdd_ua = $&i_avdd_ua"
echo "i_dvdd_ua = $&i_dvdd_ua"
let hold_err_mv = abs(v_hold - 0.5) * 1000
echo "hold_err_mv = $&hold_err_mv"
.endc
.end

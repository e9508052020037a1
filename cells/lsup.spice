.subckt lsup avdd dvdd vss a y yb

* INPUT INVERTER, DVDD
XPi ab a dvdd dvdd sg13_lv_pmos w=0.6u l=0.13u
XNi ab a vss vss sg13_lv_nmos w=0.4u l=0.13u

* PULL-DOWNS
* thin-oxide inputs drive hard at 1.08 V; the thick-oxide cascode at dvdd keeps their drains below dvdd (F9)
XI1 xl a vss vss sg13_lv_nmos w=2u l=0.13u
XC1 nl dvdd xl vss sg13_hv_nmos w=3u l=0.45u
XI2 xr ab vss vss sg13_lv_nmos w=2u l=0.13u
XC2 nr dvdd xr vss sg13_hv_nmos w=3u l=0.45u

* LATCH
* weak PMOS so the 1.08 V side wins at avdd 3.6 V; the NMOS pair makes it static with dvdd absent
XP1 nl nr avdd avdd sg13_hv_pmos w=0.3u l=0.8u
XP2 nr nl avdd avdd sg13_hv_pmos w=0.3u l=0.8u
XN1 nl nr vss vss sg13_hv_nmos w=0.3u l=0.45u
XN2 nr nl vss vss sg13_hv_nmos w=0.3u l=0.45u

* OUTPUTS
XPy y nl avdd avdd sg13_hv_pmos w=2u l=0.4u
XNy y nl vss vss sg13_hv_nmos w=1u l=0.45u
XPyb yb nr avdd avdd sg13_hv_pmos w=2u l=0.4u
XNyb yb nr vss vss sg13_hv_nmos w=1u l=0.45u
.ends lsup

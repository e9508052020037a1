.subckt lsup_ck avdd dvdd vss a y

* The clock shifter: lsup's input stage and latch, one output for rslatch's clk_h. Its load is
* about 15 fF: 11.0 fF measured into the extracted rslatch's clk_h pin at tt (the clock phase
* inverter, both steering NORs and their wiring), plus the route between the two cells.
* No output on nr: the latch nodes carry only the latch and one small inverter, so they rise
* sooner and the pull-downs fight the latch PMOS for less time each edge.

* INPUT INVERTER, DVDD
XPi ab a dvdd dvdd sg13_lv_pmos w=0.6u l=0.13u
XNi ab a vss vss sg13_lv_nmos w=0.4u l=0.13u

* PULL-DOWNS
* thin-oxide inputs drive hard at 1.08 V; the thick-oxide cascode at dvdd keeps their drains below dvdd (F9)
* as in lsup: halving them (1u, 1.5u) made the fight longer and drew more at slow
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

* OUTPUT
* y = a; sized for the 15 fF: 10-90 % edges of 0.28 ns rising, 0.37 ns falling at tt (lsup
* bench), where lsup's 2u/1u pair on both nodes gave 0.20 and 0.33 ns for 1.8 times the power
XPy y nl avdd avdd sg13_hv_pmos w=1u l=0.4u
XNy y nl vss vss sg13_hv_nmos w=0.5u l=0.45u
.ends lsup_ck

.subckt mirror avdd vss vg pcas ncas ngd pd_h pdb_h

* COPY OF MP0
* I_m = I_R: the same eight 2u/2u fingers as MP0 on the same gate
XPm ym vg avdd avdd sg13_hv_pmos w=16u l=2u ng=8
XPmc ngd pcas ym avdd sg13_hv_pmos w=16u l=0.5u ng=8

* NMOS INPUT, HIGH-SWING CASCODE
* eleven 2u/2u fingers; the down device in intcore has eighteen, so I_d = 18/11 I_R
XNmc ngd ncas xm vss sg13_hv_nmos w=22u l=0.5u ng=11     ; one 2u/0.5u finger a main finger, as in intcore
XNm xm ngd vss vss sg13_hv_nmos w=22u l=2u ng=11

* POWER-DOWN
XNpd ngd pd_h vss vss sg13_hv_nmos w=1u l=0.5u              ; ties the down gates off
XPpdy ym pdb_h avdd avdd sg13_hv_pmos w=0.5u l=0.5u          ; levels between two off devices
XNpdx xm pd_h vss vss sg13_hv_nmos w=0.5u l=0.5u
.ends mirror

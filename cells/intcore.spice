.subckt intcore avdd vss vg pcas ngd ncas vint vhold up upb dn dnb pd_h pdb_h

* UP OUTPUT
* nine fingers of MP0's unit: I_u = 9/8 I_R
XPu yu vg avdd avdd sg13_hv_pmos w=18u l=2u ng=9
XPuc xu pcas yu avdd sg13_hv_pmos w=18u l=0.5u ng=9

* DOWN OUTPUT
* ten fingers of the mirror's seven: I_d = 10/7 I_R, so I_d/I_u = 1.27
XNd yd ngd vss vss sg13_hv_nmos w=20u l=2u ng=10
XNdc xd ncas yd vss sg13_hv_nmos w=20u l=0.5u ng=10

* STEERING
* small switches: their junctions at xu and xd share charge with vint at each turn
XSu vint upb xu avdd sg13_hv_pmos w=1u l=0.45u
XSud vss up xu avdd sg13_hv_pmos w=1u l=0.45u              ; dump: xu sits near |Vtp| above vss
XSd vint dn xd vss sg13_hv_nmos w=1u l=0.45u
XSdd avdd dnb xd vss sg13_hv_nmos w=1u l=0.45u             ; dump: xd sits a Vtn below avdd

* HOLD
XSh vint pd_h vhold vss sg13_hv_nmos w=1u l=0.45u
Cw vint vss 40f                                            ; estimated wire load of the vint net
.ends intcore

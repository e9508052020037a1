.subckt intcore avdd vss vg pcas ngd ncas vint vhold up upb dn dnb pd_h pdb_h

* UP OUTPUT
* thirteen fingers of MP0's unit: I_u = 13/8 I_R (turn map: ramps, window and span at slow)
XPu yu vg avdd avdd sg13_hv_pmos w=26u l=2u ng=13
XPuc xu pcas yu avdd sg13_hv_pmos w=26u l=0.5u ng=13

* DOWN OUTPUT
* eighteen fingers of the mirror's eleven: I_d = 18/11 I_R, so I_d/I_u = 144/143
* Slopes 0.7 % apart with the 16-level dither kept the count monotonic on the turn map;
* a ratio far from 1 behaves as random turn waits.
XNd yd ngd vss vss sg13_hv_nmos w=36u l=2u ng=18
XNdc xd ncas yd vss sg13_hv_nmos w=36u l=0.5u ng=18

* STEERING
* small switches: their junctions at xu and xd share charge with vint at each turn
XSu vint upb xu avdd sg13_hv_pmos w=1u l=0.45u
XSud vss up xu avdd sg13_hv_pmos w=1u l=0.45u              ; dump: xu sits near |Vtp| above vss
XSd vint dn xd vss sg13_hv_nmos w=1u l=0.45u
XSdd avdd dnb xd vss sg13_hv_nmos w=1u l=0.45u             ; dump: xd sits a Vtn below avdd

* HOLD
XSh vint pd_h vhold vss sg13_hv_nmos w=1u l=0.45u

* POWER-DOWN LEVELS
* Kept small, since their junctions load yu and yd, which carry the output current.
XPpdu yu pdb_h avdd avdd sg13_hv_pmos w=0.5u l=0.5u        ; yu floats between XPu and XPuc when off
XNpdd yd pd_h vss vss sg13_hv_nmos w=0.5u l=0.5u           ; yd floats between XNd and XNdc when off
.ends intcore

.subckt intcore avdd vss vg pcas ngd ncas vint vhold up upb dn dnb chop_h chopb_h pd_h pdb_h

* PMOS PAIR
* two matched halves of thirteen 2u/2u fingers of MP0's unit: I = 13/8 I_R each. One feeds the
* up output, the other the NMOS mirror input; chop_h swaps them once a period, so the pair's
* mismatch enters I_d/I_u with alternating sign and cancels over two periods
XPa ya vg avdd avdd sg13_hv_pmos w=26u l=2u ng=13
XPac pa pcas ya avdd sg13_hv_pmos w=26u l=0.5u ng=13
XPb yb vg avdd avdd sg13_hv_pmos w=26u l=2u ng=13
XPbc pb pcas yb avdd sg13_hv_pmos w=26u l=0.5u ng=13

* NMOS PAIR
* two matched halves of eighteen 2u/2u fingers on ngd: one is the diode of the mirror, the
* other the down output, swapped with the PMOS pair
XNa na ngd vss vss sg13_hv_nmos w=36u l=2u ng=18
XNac nac ncas na vss sg13_hv_nmos w=36u l=0.5u ng=18
XNb nb ngd vss vss sg13_hv_nmos w=36u l=2u ng=18
XNbc nbc ncas nb vss sg13_hv_nmos w=36u l=0.5u ng=18

* SWAP
* chop_h low: PMOS a up, PMOS b into ngd, NMOS a the diode, NMOS b down; high: the other way.
* The switches sit on the cascodes' drains, where their resistance costs no accuracy. PMOS
* switches on the PMOS side: an NMOS there needs a Vgs above xu, which reaches 1.8 V at slow,
* and pushes the cascode out of saturation.
XKpau xu chop_h pa avdd sg13_hv_pmos w=2u l=0.45u
XKpam ngd chopb_h pa avdd sg13_hv_pmos w=2u l=0.45u
XKpbu xu chopb_h pb avdd sg13_hv_pmos w=2u l=0.45u
XKpbm ngd chop_h pb avdd sg13_hv_pmos w=2u l=0.45u
XKnam nac chopb_h ngd vss sg13_hv_nmos w=1u l=0.45u
XKnad nac chop_h xd vss sg13_hv_nmos w=1u l=0.45u
XKnbm nbc chop_h ngd vss sg13_hv_nmos w=1u l=0.45u
XKnbd nbc chopb_h xd vss sg13_hv_nmos w=1u l=0.45u

* STEERING
* small switches: their junctions at xu and xd share charge with vint at each turn
XSu vint upb xu avdd sg13_hv_pmos w=1u l=0.45u
XSud vss up xu avdd sg13_hv_pmos w=1u l=0.45u              ; dump: xu sits near |Vtp| above vss
XSd vint dn xd vss sg13_hv_nmos w=1u l=0.45u
XSdd avdd dnb xd vss sg13_hv_nmos w=1u l=0.45u             ; dump: xd sits a Vtn below avdd

* HOLD
XSh vint pd_h vhold vss sg13_hv_nmos w=1u l=0.45u

* POWER-DOWN LEVELS
* Kept small, since their junctions load the pairs' drains, which carry the output current.
XPpda ya pdb_h avdd avdd sg13_hv_pmos w=0.5u l=0.5u
XPpdb yb pdb_h avdd avdd sg13_hv_pmos w=0.5u l=0.5u
XNpda na pd_h vss vss sg13_hv_nmos w=0.5u l=0.5u
XNpdb nb pd_h vss vss sg13_hv_nmos w=0.5u l=0.5u
* pa and pb sit between an off cascode and PMOS swap switches that an operating point near vss
* leaves off too: without a level the whole circuit's operating point failed. PMOS pull-downs,
* drawn in the PMOS well, take them to about |Vtp| in power-down and draw no current there.
XPpdpa vss pdb_h pa avdd sg13_hv_pmos w=0.5u l=0.5u
XPpdpb vss pdb_h pb avdd sg13_hv_pmos w=0.5u l=0.5u
.ends intcore

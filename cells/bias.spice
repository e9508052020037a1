.subckt bias avdd vss pd_h pdb_h nbias pcas ncas

* BETA MULTIPLIER
* 1 uA a branch at tt; I = 2/(k' W/L R^2) (1 - 1/sqrt(K))^2 with K = 4
XP1 nbias pb avdd avdd sg13_hv_pmos w=4u l=4u ng=2      ; long PMOS mirror for supply rejection
XP2 pb pb avdd avdd sg13_hv_pmos w=4u l=4u ng=2
XN1 nbias nbias vss vss sg13_hv_nmos w=2u l=2u          ; the nbias unit: 2u/2u carries 1 uA
XN2 pb nbias rs vss sg13_hv_nmos w=8u l=2u ng=4         ; K = 4 units
XR1 rs vss vss rppd w=0.5u l=40u b=3                    ; 83 kohm sets 1 uA at tt

* START-UP
* su is high only while nbias is below threshold; Nst then pulls pb down
XPs1 su1 vss avdd avdd sg13_hv_pmos w=0.3u l=40u        ; about 0.3 uA pull-up, only while awake
XPs2 su pd_h su1 avdd sg13_hv_pmos w=0.3u l=0.5u
* XNs sinks up to 2 uA once biased, so su falls and stays low. With one 1 uA unit the
* pull-up, stronger at 3.6 V and -40 C, lifted su back to XNst's threshold every 1.5 us.
XNs su nbias vss vss sg13_hv_nmos w=4u l=2u ng=2
XNst pb su vss vss sg13_hv_nmos w=1u l=0.5u

* CASCODE LEVELS
* pcas about avdd - 1.5 V: weak PMOS diode on a 1 uA sink
XNc1 pcas nbias vss vss sg13_hv_nmos w=2u l=2u
XPc1 pcas pcas avdd avdd sg13_hv_pmos w=0.5u l=6u
* ncas about 1.0 V: weak NMOS diode on a 1 uA source
XPc2 ncas pb avdd avdd sg13_hv_pmos w=4u l=4u ng=2
XNc2 ncas ncas vss vss sg13_hv_nmos w=0.5u l=3.5u

* POWER-DOWN
XNpd1 nbias pd_h vss vss sg13_hv_nmos w=1u l=0.5u
XNpd2 su pd_h vss vss sg13_hv_nmos w=0.5u l=0.5u
XPpd1 pb pdb_h avdd avdd sg13_hv_pmos w=1u l=0.5u
XPpd2 pcas pdb_h avdd avdd sg13_hv_pmos w=0.5u l=0.5u
XNpd3 ncas pd_h vss vss sg13_hv_nmos w=0.5u l=0.5u
.ends bias

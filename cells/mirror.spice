.subckt mirror avdd vss vg pcas ngd pd_h pdb_h

* NO FIXED BRANCH
* The slope ratio that keeps the turn phase moving comes from the node, not from a branch here:
* the swapped 1:1 pairs in intcore give I_d/I_u = 1 on paper, and the down ramp's node carries
* the NMOS cascode's drain and switch junctions at xd, 0.4 to 0.5 % more than the PMOS side at xu
* (calibrated C_dn/C_up), so the slopes' ratio is about 0.995. On the turn map with the pairs'
* measured mismatch, slope ratios of 0.9945 to 0.9955 leave no sample with a flat step at tt,
* where the 1/130 branch first drawn here (slopes 1.003) left 12 % of them (doc/turn-map.md).

* POWER-DOWN
XNpd ngd pd_h vss vss sg13_hv_nmos w=1u l=0.5u              ; ties the down gates off
.ends mirror

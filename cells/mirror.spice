.subckt mirror avdd vss vg pcas ngd pd_h pdb_h

* FIXED BRANCH OF THE RATIO
* The swapped 1:1 pairs in intcore give I_d/I_u = 1 whichever way they stand; the slopes' ratio
* that keeps the turn phase moving is set here. The down ramp's node is larger: the extracted
* core gives C_dn/C_up = 1.0085 at every corner (NMOS cascode drains and switches at xd), so
* equal currents give slopes of 0.9917, where the turn map with the pairs' mismatch fails one
* draw in four. One 2u finger of MP0's unit at fifteen times its length adds I/195 on paper,
* about 0.45 % with the long device's lower current, to the mirror input: slopes 0.996, in the
* band (0.995 to 0.998) where the map fails no more than 3 draws in 200 at tt (doc/turn-map.md).
* It does not swap, and its own mismatch moves the ratio by hundredths of a percent.
XPf yf vg avdd avdd sg13_hv_pmos w=2u l=30u
XPfc ngd pcas yf avdd sg13_hv_pmos w=2u l=0.5u

* POWER-DOWN
XNpd ngd pd_h vss vss sg13_hv_nmos w=1u l=0.5u              ; ties the down gates off
XPpdf yf pdb_h avdd avdd sg13_hv_pmos w=0.5u l=0.5u          ; level between two off devices
.ends mirror

.subckt mirror avdd vss vg pcas ngd pd_h pdb_h

* FIXED BRANCH OF THE RATIO
* one 2u finger of MP0's unit at ten times its length adds about I_R/80 to the mirror input,
* so I_d/I_u = 1 + 1/130 on paper whichever way the pairs stand; the long device carries about
* a tenth less, 1.0064 to 1.0072 over the corners (ratio bench). It does not swap, and its own
* mismatch moves the ratio by hundredths of a percent.
XPf yf vg avdd avdd sg13_hv_pmos w=2u l=20u
XPfc ngd pcas yf avdd sg13_hv_pmos w=2u l=0.5u

* POWER-DOWN
XNpd ngd pd_h vss vss sg13_hv_nmos w=1u l=0.5u              ; ties the down gates off
XPpdf yf pdb_h avdd avdd sg13_hv_pmos w=0.5u l=0.5u          ; level between two off devices
.ends mirror

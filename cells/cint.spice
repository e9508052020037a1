.subckt cint vint vss

* 5 pF IN FOUR PLATES
* 29.0u x 28.75u each at 1.5 fF/um2 plus edge; plates of one size for matching in the array
XC1 vint vss cap_cmim w=29u l=28.75u
XC2 vint vss cap_cmim w=29u l=28.75u
XC3 vint vss cap_cmim w=29u l=28.75u
XC4 vint vss cap_cmim w=29u l=28.75u
.ends cint

.subckt cmp avdd vss clk inp inn outp outn

* TAIL
* A weak tail on purpose: it keeps the input pair near moderate inversion while xp and xn
* integrate, so the latch mismatch is divided by a gain of about 4 at 0.5 V and 10 at 1.0 V.
* A strong tail switch gave a gain near 1 and 17 mV offset sigma at 0.5 V.
XMT tail clk avdd avdd sg13_hv_pmos w=0.3u l=1u             ; current-limited switch

* INPUT PAIR
* sigma(Vos) = 4.5 mV um / sqrt(4 um2) = 2.25 mV a device, 3.2 mV for the pair. The 3 nm
* sigma of L adds about 1.2 mV a device at l = 0.8u (2.1 mV at 0.5u), so L is not at minimum.
* Bulk on avdd: the body effect raises |Vth| and so cuts the channel charge kicked back.
* Four fingers of 1.25u each, as drawn: the common-centroid row gives xn and xp two inner
* drains each, so both integrating nodes carry the same junction.
XM1 xn inp tail avdd sg13_hv_pmos w=5u l=0.8u ng=4          ; wide for gm/I
XM2 xp inn tail avdd sg13_hv_pmos w=5u l=0.8u ng=4

* CROSS-COUPLED LATCH
XM3 on op xn avdd sg13_hv_pmos w=2u l=0.5u                  ; 4.5 mV a device, 1 mV at the input
XM4 op on xp avdd sg13_hv_pmos w=2u l=0.5u
XM5 on op vss vss sg13_hv_nmos w=0.6u l=0.6u                ; 12 mV a device, 1 mV at the input
XM6 op on vss vss sg13_hv_nmos w=0.6u l=0.6u

* RESET SWITCHES
XR1 xn clk vss vss sg13_hv_nmos w=0.3u l=0.45u
XR2 xp clk vss vss sg13_hv_nmos w=0.3u l=0.45u
XR3 on clk vss vss sg13_hv_nmos w=0.3u l=0.45u
XR4 op clk vss vss sg13_hv_nmos w=0.3u l=0.45u

* OUTPUT BUFFERS
* Equal first stages load op and on alike.
XB1P opb op avdd avdd sg13_hv_pmos w=0.6u l=0.4u
XB1N opb op vss vss sg13_hv_nmos w=0.3u l=0.45u
XB2P outp opb avdd avdd sg13_hv_pmos w=2u l=0.4u            ; drives about 10 fF
XB2N outp opb vss vss sg13_hv_nmos w=1u l=0.45u
XB3P onb on avdd avdd sg13_hv_pmos w=0.6u l=0.4u
XB3N onb on vss vss sg13_hv_nmos w=0.3u l=0.45u
XB4P outn onb avdd avdd sg13_hv_pmos w=2u l=0.4u
XB4N outn onb vss vss sg13_hv_nmos w=1u l=0.45u
.ends cmp

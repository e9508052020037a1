.subckt ladder vref vss vh vhold vl sel0_h sel0b_h sel1_h sel1b_h

* RPPD STRING, 240 KOHM, 4.6 UA FROM VREF
* w = 1u everywhere; R = 258 ohm/um of effective length + 70 ohm of heads
* leff = (b+1) l + 1.27u b, the model's bend rule
XRa vref vh vss rppd w=1u l=20.1u b=3                      ; 21.8 kohm: vh = 1.000 V
XRb vh t3 vss rppd w=1u l=39.54u b=9                       ; 105.2 kohm
XRc t3 t2 vss rppd w=1u l=9.86u                            ; 2.62 kohm: 12 mV tap step
XRd t2 vhold vss rppd w=1u l=4.8u                          ; 1.31 kohm: taps sit 6 mV either side of 0.5 V
XRe vhold t1 vss rppd w=1u l=4.8u
XRf t1 t0 vss rppd w=1u l=9.86u
XRg t0 vss vss rppd w=1u l=39.54u b=9

* DECOUPLING
* ahead of the selector, so a tap step only recharges the small vl node
* 2 pF a tap; 5 pF on the dither taps did not lower the in-place threshold shift (see design notes)
XCh vh vss cap_cmim w=57.5u l=57.5u                     ; 5 pF, as vint: the kick is then common mode
XC0 t0 vss cap_cmim w=36.5u l=36.5u
XC1 t1 vss cap_cmim w=36.5u l=36.5u
XC2 t2 vss cap_cmim w=36.5u l=36.5u
XC3 t3 vss cap_cmim w=36.5u l=36.5u
XCx vhold vss cap_cmim w=25.8u l=25.8u                     ; 1 pF, the hold target

* TAP SELECT, 2-LEVEL NMOS TREE
* sel = 2 sel1 + sel0 picks t0 to t3; 0.5 V passes well with a 3 V gate
* wide, about 0.5 kohm in all: at 0.5u the kick spiked vl by 60 mV in the evaluate
XS0 m01 sel0b_h t0 vss sg13_hv_nmos w=10u l=0.45u
XS1 m01 sel0_h t1 vss sg13_hv_nmos w=10u l=0.45u
XS2 m23 sel0b_h t2 vss sg13_hv_nmos w=10u l=0.45u
XS3 m23 sel0_h t3 vss sg13_hv_nmos w=10u l=0.45u
XS4 vl sel1b_h m01 vss sg13_hv_nmos w=10u l=0.45u
XS5 vl sel1_h m23 vss sg13_hv_nmos w=10u l=0.45u
Cw vl vss 20f                                              ; estimated wire load of the vl net
.ends ladder

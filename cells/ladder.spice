.subckt ladder vref vss vh vhold vl sel0_h sel0b_h sel1_h sel1b_h sel2_h sel2b_h sel3_h sel3b_h

* RPPD STRING, 240 KOHM, 4.6 UA FROM VREF
* w = 1u everywhere; R = 258 ohm/um of effective length + 70 ohm of heads
* leff = (b+1) l + 1.27u b, the model's bend rule
* taps t0 to t15 at 0.4775 V + 3 mV code; vhold splits the step between t7 and t8
XRa vref vh vss rppd w=1u l=20.1u b=3                      ; 21.8 kohm: vh = 1.000 V
XRb vh t15 vss rppd w=1u l=39.22u b=9                      ; 104.2 kohm
XR15 t15 t14 vss rppd w=1u l=2.27u                          ; 655 ohm: 3 mV a step
XR14 t14 t13 vss rppd w=1u l=2.27u
XR13 t13 t12 vss rppd w=1u l=2.27u
XR12 t12 t11 vss rppd w=1u l=2.27u
XR11 t11 t10 vss rppd w=1u l=2.27u
XR10 t10 t9 vss rppd w=1u l=2.27u
XR9 t9 t8 vss rppd w=1u l=2.27u
XR8a t8 vhold vss rppd w=1u l=1.0u                         ; half a step either side of 0.5 V
XR8b vhold t7 vss rppd w=1u l=1.0u
XR7 t7 t6 vss rppd w=1u l=2.27u
XR6 t6 t5 vss rppd w=1u l=2.27u
XR5 t5 t4 vss rppd w=1u l=2.27u
XR4 t4 t3 vss rppd w=1u l=2.27u
XR3 t3 t2 vss rppd w=1u l=2.27u
XR2 t2 t1 vss rppd w=1u l=2.27u
XR1 t1 t0 vss rppd w=1u l=2.27u
XRg t0 vss vss rppd w=1u l=39.22u b=9

* DECOUPLING
* vh carries twice the vint node's 5 pF: with 5 pF the kick still left vh 1.7 mV low at the deciding
* edge at ff, 3.6 V, -40 C (hi threshold -2.11 mV); 10 pF halves that ripple (design notes).
* Every dither tap has its own 2 pF ahead of the selector: a single cap at vl, behind the taps'
* 59 kohm, left 3.9 mV of kick ripple and did not settle between a tap step and the next lo
* decision at 1.5 V (design notes).
XCh vh vss cap_cmim w=81.5u l=81.5u                        ; 10 pF
XCx vhold vss cap_cmim w=25.8u l=25.8u                     ; 1 pF, the hold target
XCt0 t0 vss cap_cmim w=36.5u l=36.5u                       ; 2 pF a tap
XCt1 t1 vss cap_cmim w=36.5u l=36.5u
XCt2 t2 vss cap_cmim w=36.5u l=36.5u
XCt3 t3 vss cap_cmim w=36.5u l=36.5u
XCt4 t4 vss cap_cmim w=36.5u l=36.5u
XCt5 t5 vss cap_cmim w=36.5u l=36.5u
XCt6 t6 vss cap_cmim w=36.5u l=36.5u
XCt7 t7 vss cap_cmim w=36.5u l=36.5u
XCt8 t8 vss cap_cmim w=36.5u l=36.5u
XCt9 t9 vss cap_cmim w=36.5u l=36.5u
XCt10 t10 vss cap_cmim w=36.5u l=36.5u
XCt11 t11 vss cap_cmim w=36.5u l=36.5u
XCt12 t12 vss cap_cmim w=36.5u l=36.5u
XCt13 t13 vss cap_cmim w=36.5u l=36.5u
XCt14 t14 vss cap_cmim w=36.5u l=36.5u
XCt15 t15 vss cap_cmim w=36.5u l=36.5u

* TAP SELECT, 4-LEVEL NMOS TREE
* code = 8 sel3 + 4 sel2 + 2 sel1 + sel0 picks t0 to t15; 0.5 V passes well with a 3 V gate
* 10u switches, about 0.5 kohm through four levels: the kick returns from the tap's cap, not the string
XS0_0 a0 sel0b_h t0 vss sg13_hv_nmos w=10u l=0.45u
XS0_1 a0 sel0_h t1 vss sg13_hv_nmos w=10u l=0.45u
XS0_2 a1 sel0b_h t2 vss sg13_hv_nmos w=10u l=0.45u
XS0_3 a1 sel0_h t3 vss sg13_hv_nmos w=10u l=0.45u
XS0_4 a2 sel0b_h t4 vss sg13_hv_nmos w=10u l=0.45u
XS0_5 a2 sel0_h t5 vss sg13_hv_nmos w=10u l=0.45u
XS0_6 a3 sel0b_h t6 vss sg13_hv_nmos w=10u l=0.45u
XS0_7 a3 sel0_h t7 vss sg13_hv_nmos w=10u l=0.45u
XS0_8 a4 sel0b_h t8 vss sg13_hv_nmos w=10u l=0.45u
XS0_9 a4 sel0_h t9 vss sg13_hv_nmos w=10u l=0.45u
XS0_10 a5 sel0b_h t10 vss sg13_hv_nmos w=10u l=0.45u
XS0_11 a5 sel0_h t11 vss sg13_hv_nmos w=10u l=0.45u
XS0_12 a6 sel0b_h t12 vss sg13_hv_nmos w=10u l=0.45u
XS0_13 a6 sel0_h t13 vss sg13_hv_nmos w=10u l=0.45u
XS0_14 a7 sel0b_h t14 vss sg13_hv_nmos w=10u l=0.45u
XS0_15 a7 sel0_h t15 vss sg13_hv_nmos w=10u l=0.45u
XS1_0 b0 sel1b_h a0 vss sg13_hv_nmos w=10u l=0.45u
XS1_1 b0 sel1_h a1 vss sg13_hv_nmos w=10u l=0.45u
XS1_2 b1 sel1b_h a2 vss sg13_hv_nmos w=10u l=0.45u
XS1_3 b1 sel1_h a3 vss sg13_hv_nmos w=10u l=0.45u
XS1_4 b2 sel1b_h a4 vss sg13_hv_nmos w=10u l=0.45u
XS1_5 b2 sel1_h a5 vss sg13_hv_nmos w=10u l=0.45u
XS1_6 b3 sel1b_h a6 vss sg13_hv_nmos w=10u l=0.45u
XS1_7 b3 sel1_h a7 vss sg13_hv_nmos w=10u l=0.45u
XS2_0 c0 sel2b_h b0 vss sg13_hv_nmos w=10u l=0.45u
XS2_1 c0 sel2_h b1 vss sg13_hv_nmos w=10u l=0.45u
XS2_2 c1 sel2b_h b2 vss sg13_hv_nmos w=10u l=0.45u
XS2_3 c1 sel2_h b3 vss sg13_hv_nmos w=10u l=0.45u
XS3_0 vl sel3b_h c0 vss sg13_hv_nmos w=10u l=0.45u
XS3_1 vl sel3_h c1 vss sg13_hv_nmos w=10u l=0.45u
Cw vl vss 20f                                              ; estimated wire load of the vl net
.ends ladder

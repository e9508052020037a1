.subckt pulsegen dvdd vss dir_h clk pd pulse gclk sel0 sel1 sel2 sel3 chop

* DOWN-SHIFTER
* thick-oxide inverter on dvdd: its gate takes the full avdd swing of dir_h
XPds dirn dir_h dvdd dvdd sg13_hv_pmos w=2u l=0.4u
XNds dirn dir_h vss vss sg13_hv_nmos w=1u l=0.45u
Xdir dir dirn dvdd vss sg13g2_inv_1

* CLOCK ENTRY
* the static gate comes first, so in power-down only its clk input toggles (F6)
Xpdb pdb pd dvdd vss sg13g2_inv_1
Xnck nclk clk pd dvdd vss sg13g2_nor2_1
Xicg gn nclk pdb dvdd vss sg13g2_lgcp_1
Xgck gclk gn dvdd vss sg13g2_inv_1                   ; copy of clk while awake, held high in power-down

* SYNCHRONISER AND EDGE DETECT
Xs1 s1 s1n gclk dir pdb dvdd vss sg13g2_dfrbp_1
Xs2 s2 s2n gclk s1 pdb dvdd vss sg13g2_dfrbp_1
Xs3 s3 s3n gclk s2 pdb dvdd vss sg13g2_dfrbp_1
Xtop top s2 s3n dvdd vss sg13g2_and2_1               ; top turn: dir rose
Xbot bot s2n s3 dvdd vss sg13g2_and2_1               ; bottom turn: dir fell
Xpf pulse pulsen gclk top pdb dvdd vss sg13g2_dfrbp_1

* DITHER SEQUENCE
* 7-bit LFSR, x^7 + x^6 + 1, shifted once a bottom turn while the lo comparator is parked.
* XNOR feedback makes the all-zero reset state legal (all ones is the stuck one), so every
* wake restarts the same sequence. The tap code is state bits 5 to 2.
Xlg lclk gclk bot dvdd vss sg13g2_lgcp_1              ; one clock edge a bottom turn
Xfb fb q6 q5 dvdd vss sg13g2_xnor2_1
Xq0 q0 lclk fb pdb dvdd vss sg13g2_dfrbpq_1
Xq1 q1 lclk q0 pdb dvdd vss sg13g2_dfrbpq_1
Xq2 sel0 lclk q1 pdb dvdd vss sg13g2_dfrbpq_1
Xq3 sel1 lclk sel0 pdb dvdd vss sg13g2_dfrbpq_1
Xq4 sel2 lclk sel1 pdb dvdd vss sg13g2_dfrbpq_1
Xq5 q5 lclk sel2 pdb dvdd vss sg13g2_dfrbpq_1
Xq6 q6 lclk q5 pdb dvdd vss sg13g2_dfrbpq_1
Xsl3 sel3 q5 dvdd vss sg13g2_buf_1                    ; keeps the shifter's load off the feedback

* SWAP OF THE MIRROR PAIRS
* toggles with the dither step, once a bottom turn, in the dead time; reset at wake so every
* conversion starts in the same state and 64 periods hold 32 of each
Xchop chop chopn lclk chopn pdb dvdd vss sg13g2_dfrbp_1
.ends pulsegen

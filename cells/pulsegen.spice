.subckt pulsegen dvdd vss dir_h clk pd pulse gclk sel0 sel1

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
* a 2-bit count stepped on the bottom turn, while the lo comparator is parked; taps taken bit-reversed
Xx0 d0 c0 bot dvdd vss sg13g2_xor2_1
Xc0 c0 c0n gclk d0 pdb dvdd vss sg13g2_dfrbp_1
Xa1 b1 bot c0 dvdd vss sg13g2_and2_1
Xx1 d1 c1 b1 dvdd vss sg13g2_xor2_1
Xc1 c1 c1n gclk d1 pdb dvdd vss sg13g2_dfrbp_1
Xsl0 sel0 c1 dvdd vss sg13g2_buf_1
Xsl1 sel1 c0 dvdd vss sg13g2_buf_1
.ends pulsegen

.subckt masvif vin vref clk pd pulse avdd dvdd vss

* BIAS AND V-TO-I
Xbias avdd vss pd_h pdb_h nbias pcas ncas bias
Xvi avdd vss vin vref vg vr vr nbias pcas ncas pd_h pdb_h vi
Xmir avdd vss vg pcas ngd pd_h pdb_h mirror

* INTEGRATOR
Xcore avdd vss vg pcas ngd ncas vint vhold up upb dn dnb chop_h chopb_h pd_h pdb_h intcore
Xcint vint vss cint
Cwint vint vss 30f                          ; estimated wire of vint between core, cint and comparators

* WINDOW
Xlad vref vss vh vhold vl sel0_h sel0b_h sel1_h sel1b_h sel2_h sel2b_h sel3_h sel3b_h ladder
Xchi avdd vss clk_hi vint vh hip hin cmp
Xclo avdd vss clk_lo vl vint lop lon cmp
Xrs avdd vss hip lop clk_h pd_h up upb dn dnb dir_h clk_hi clk_lo rslatch

* LEVEL SHIFTERS
Xlpd avdd dvdd vss pd pd_h pdb_h lsup_fs
Xlck avdd dvdd vss gclk clk_h lsup_ck                 ; one output, sized for rslatch's clk_h
Xls0 avdd dvdd vss sel0 sel0_h sel0b_h lsup
Xls1 avdd dvdd vss sel1 sel1_h sel1b_h lsup
Xls2 avdd dvdd vss sel2 sel2_h sel2b_h lsup
Xls3 avdd dvdd vss sel3 sel3_h sel3b_h lsup
Xlsc avdd dvdd vss chop chop_h chopb_h lsup

* 1.2 V SIDE
Xpg dvdd vss dir_h clk pd pulse gclk sel0 sel1 sel2 sel3 chop pulsegen
.ends masvif

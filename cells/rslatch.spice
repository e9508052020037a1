.subckt rslatch avdd vss hip lop clk_h pd_h up upb dn dnb dir_h clk_hi clk_lo

* POWER-DOWN INVERSE
Xipd pd_h pdb avdd vss rslatch_inv

* SET-RESET LATCH
* Reset wins: pd_h forces q low whatever hip does.
Xsr1 hip q qb avdd vss rslatch_nor2
Xsr2 qb lop pd_h q avdd vss rslatch_nor3

* LOCAL CLOCK PHASES
* The latches take these sharp local phases, never the 1 ns edges of clk_h, so the
* C2MOS chain only sees 1-1 overlap at the falling edge and 0-0 at the rising edge.
Xck1 clk_h ckb avdd vss rslatch_invc
Xck2 ckb ck avdd vss rslatch_invc

* TURN REGISTER E
* e = q at the rising edge; x1 = !q, x2 = q.
Xl1 q ckb ck pdb x1 o1 avdd vss rslatch_latch1
Xl2 x1 ck ckb pd_h e eb avdd vss rslatch_latch0

* DEAD TIME D = 5 CLOCKS
* After each turn both currents go to the dumps for D whole clocks counted from the
* deciding falling edge; D = 5 sets the overhead that centres the 25 to 50 clock window
* on the turn map. F1 = e at the next falling edge, each Fk = F(k-1) one falling edge
* later; one more clock of dead time is one more pair of latches like Xl4 and Xl5.
Xl3 e ckb ck pdb f1b f1 avdd vss rslatch_latch1
Xl4 f1b ck ckb pd_h x4 o4 avdd vss rslatch_latch0
Xl5 x4 ckb ck pdb f2b f2 avdd vss rslatch_latch1
Xl6 f2b ck ckb pd_h x6 o6 avdd vss rslatch_latch0
Xl7 x6 ckb ck pdb f3b f3 avdd vss rslatch_latch1
Xl8 f3b ck ckb pd_h x8 o8 avdd vss rslatch_latch0
Xl9 x8 ckb ck pdb f4b f4 avdd vss rslatch_latch1
Xl10 f4b ck ckb pd_h x10 o10 avdd vss rslatch_latch0
Xl11 x10 ckb ck pdb f5b f5 avdd vss rslatch_latch1

* SWITCH DRIVERS
* up = !q & !F5, dn = q & F5. upb is taken from qb, one gate ahead of q, so up stops
* two gates after hip.
Xup1 qb f5b upb avdd vss rslatch_nand2d
Xup2 upb up avdd vss rslatch_drv
Xdn0 q f5 ndn avdd vss rslatch_nand2
Xdn1 ndn dn avdd vss rslatch_drv
Xdn2 dn dnb avdd vss rslatch_drv

* DIRECTION OUTPUT
Xdir qb dir_h avdd vss rslatch_inv

* COMPARATOR CLOCK STEERING
* OR-type and parked high. clk_h enters the NOR directly, ahead of the local phases,
* so e and eb always change after clk_h has risen and neither output can glitch.
Xst1 clk_h e pd_h nhi avdd vss rslatch_nor3c
Xst2 nhi clk_hi avdd vss rslatch_drvc
Xst3 clk_h eb pd_h nlo avdd vss rslatch_nor3c
Xst4 nlo clk_lo avdd vss rslatch_drvc
.ends rslatch

* GATES
* Minimum hv lengths (0.45 um NMOS, 0.40 um PMOS) and contacted minimum widths keep
* the gate charge low: the budget allows about 18 fF switched each clock at 3.3 V.
.subckt rslatch_inv a y avdd vss
XMn y a vss vss sg13_hv_nmos w=0.3u l=0.45u
XMp y a avdd avdd sg13_hv_pmos w=0.6u l=0.4u
.ends rslatch_inv

.subckt rslatch_invc a y avdd vss
XMn y a vss vss sg13_hv_nmos w=0.3u l=0.45u
XMp y a avdd avdd sg13_hv_pmos w=0.3u l=0.4u          ; 5 fF of clock phase still rises in 0.2 ns
.ends rslatch_invc

.subckt rslatch_drv a y avdd vss
XMn y a vss vss sg13_hv_nmos w=0.45u l=0.45u          ; 20 fF switch gate falls in 0.35 ns
XMp y a avdd avdd sg13_hv_pmos w=1.2u l=0.4u
.ends rslatch_drv

* Sized for a 0.8 ns edge on 40 fF, no faster: the driver's own charge each clock is
* most of what this block draws beyond the load.
.subckt rslatch_drvc a y avdd vss
XMn y a vss vss sg13_hv_nmos w=0.3u l=0.45u
XMp y a avdd avdd sg13_hv_pmos w=0.9u l=0.4u
.ends rslatch_drvc

.subckt rslatch_nor2 a b y avdd vss
XMna y a vss vss sg13_hv_nmos w=0.3u l=0.45u
XMnb y b vss vss sg13_hv_nmos w=0.3u l=0.45u
XMpb pm b avdd avdd sg13_hv_pmos w=0.6u l=0.4u
XMpa y a pm avdd sg13_hv_pmos w=0.6u l=0.4u
.ends rslatch_nor2

* Input a switches most often: its PMOS sits next to the output, so the inner stack
* nodes keep their charge while b or c holds the gate off.
.subckt rslatch_nor3 a b c y avdd vss
XMna y a vss vss sg13_hv_nmos w=0.3u l=0.45u
XMnb y b vss vss sg13_hv_nmos w=0.3u l=0.45u
XMnc y c vss vss sg13_hv_nmos w=0.3u l=0.45u
XMpc pm2 c avdd avdd sg13_hv_pmos w=1u l=0.4u         ; three in series still charge 6 fF in 0.15 ns
XMpb pm1 b pm2 avdd sg13_hv_pmos w=1u l=0.4u
XMpa y a pm1 avdd sg13_hv_pmos w=1u l=0.4u
.ends rslatch_nor3

* steering NOR, same stack order
.subckt rslatch_nor3c a b c y avdd vss
XMna y a vss vss sg13_hv_nmos w=0.3u l=0.45u
XMnb y b vss vss sg13_hv_nmos w=0.3u l=0.45u
XMnc y c vss vss sg13_hv_nmos w=0.3u l=0.45u
XMpc pm2 c avdd avdd sg13_hv_pmos w=0.6u l=0.4u
XMpb pm1 b pm2 avdd sg13_hv_pmos w=0.6u l=0.4u
XMpa y a pm1 avdd sg13_hv_pmos w=0.6u l=0.4u
.ends rslatch_nor3c

.subckt rslatch_nand2d a b y avdd vss
XMnb nm b vss vss sg13_hv_nmos w=0.9u l=0.45u         ; series pair as strong as the driver NMOS
XMna y a nm vss sg13_hv_nmos w=0.9u l=0.45u
XMpa y a avdd avdd sg13_hv_pmos w=1.2u l=0.4u
XMpb y b avdd avdd sg13_hv_pmos w=1.2u l=0.4u
.ends rslatch_nand2d

.subckt rslatch_nand2 a b y avdd vss
XMnb nm b vss vss sg13_hv_nmos w=0.6u l=0.45u
XMna y a nm vss sg13_hv_nmos w=0.6u l=0.45u
XMpa y a avdd avdd sg13_hv_pmos w=0.6u l=0.4u
XMpb y b avdd avdd sg13_hv_pmos w=0.6u l=0.4u
.ends rslatch_nand2

* LATCHES
* C2MOS input stage into x, transparent while en is high; o = !x feeds a weak keeper back
* to x. Only the two inner input devices are clocked, which halves the clock charge of
* a clocked keeper. Adjacent latches connect x to d directly, with no inversion between,
* so a race-through would need a clocked PMOS and NMOS on together.
* latch0 resets x to 0 (rst = pd_h), latch1 resets x to 1 (rst = pdb). The reset values
* along the chain all agree with q = 0, so the reset device never fights an input stage.
.subckt rslatch_latch0 d en enb rst x o avdd vss
XMpd pm d avdd avdd sg13_hv_pmos w=0.6u l=0.4u        ; wider data PMOS lifts the weak stack over the keeper
XMpc x enb pm avdd sg13_hv_pmos w=0.3u l=0.4u
XMnc x en nm vss sg13_hv_nmos w=0.3u l=0.45u
XMnd nm d vss vss sg13_hv_nmos w=0.3u l=0.45u
XMno o x vss vss sg13_hv_nmos w=0.3u l=0.45u
XMpo o x avdd avdd sg13_hv_pmos w=0.6u l=0.4u
XMnk x o vss vss sg13_hv_nmos w=0.3u l=6u            ; keeper a quarter of the input stack at ss
XMpk x o avdd avdd sg13_hv_pmos w=0.3u l=1.5u
XMr x rst vss vss sg13_hv_nmos w=0.3u l=0.45u
.ends rslatch_latch0

.subckt rslatch_latch1 d en enb rst x o avdd vss
XMpd pm d avdd avdd sg13_hv_pmos w=0.6u l=0.4u
XMpc x enb pm avdd sg13_hv_pmos w=0.3u l=0.4u
XMnc x en nm vss sg13_hv_nmos w=0.3u l=0.45u
XMnd nm d vss vss sg13_hv_nmos w=0.3u l=0.45u
XMno o x vss vss sg13_hv_nmos w=0.3u l=0.45u
XMpo o x avdd avdd sg13_hv_pmos w=0.6u l=0.4u
XMnk x o vss vss sg13_hv_nmos w=0.3u l=6u
XMpk x o avdd avdd sg13_hv_pmos w=0.3u l=1.5u
XMr x rst avdd avdd sg13_hv_pmos w=0.6u l=0.4u
.ends rslatch_latch1

* pf_evaltime: completion tree, matched delay, EVAL latch and PRE pulse

.subckt pf_evaltime_inv A Y VDD VSS wp=0.6u wn=0.3u l=0.13u
XMp Y A VDD VDD sg13_lv_pmos w={wp} l={l} $ 2x the NMOS for equal edges, width set by the instance
XMn Y A VSS VSS sg13_lv_nmos w={wn} l={l} $ as XMp
.ends

.subckt pf_evaltime_nand2 A B Y VDD VSS
XMp1 Y A VDD VDD sg13_lv_pmos w=0.6u l=0.13u $ 58 uA at ss_hot into one gate input
XMp2 Y B VDD VDD sg13_lv_pmos w=0.6u l=0.13u $ as XMp1
XMn1 Y A m VSS sg13_lv_nmos w=0.6u l=0.13u $ 2-stack at the pull-up's strength, A next to the output
XMn2 m B VSS VSS sg13_lv_nmos w=0.6u l=0.13u $ as XMn1
.ends

.subckt pf_evaltime_nand4 A B C D Y VDD VSS
XMp1 Y A VDD VDD sg13_lv_pmos w=0.5u l=0.13u $ parallel pull-ups, only the last DONE's edge is timed and it is the NMOS's
XMp2 Y B VDD VDD sg13_lv_pmos w=0.5u l=0.13u $ as XMp1
XMp3 Y C VDD VDD sg13_lv_pmos w=0.5u l=0.13u $ as XMp1
XMp4 Y D VDD VDD sg13_lv_pmos w=0.5u l=0.13u $ as XMp1
XMn1 Y A m1 VSS sg13_lv_nmos w=1.2u l=0.13u $ 4-stack pull-down, 1.2u each gives 55 uA at ss_hot, a NAND2's current
XMn2 m1 B m2 VSS sg13_lv_nmos w=1.2u l=0.13u $ as XMn1
XMn3 m2 C m3 VSS sg13_lv_nmos w=1.2u l=0.13u $ as XMn1
XMn4 m3 D VSS VSS sg13_lv_nmos w=1.2u l=0.13u $ as XMn1
.ends

.subckt pf_evaltime_nor2 A B Y VDD VSS wp=1.2u wn=0.3u
XMp1 Y A m VDD sg13_lv_pmos w={wp} l=0.13u $ 2-stack pull-up at 4x the NMOS, the rising output is the timed edge
XMp2 m B VDD VDD sg13_lv_pmos w={wp} l=0.13u $ as XMp1
XMn1 Y A VSS VSS sg13_lv_nmos w={wn} l=0.13u $ width set by the instance
XMn2 Y B VSS VSS sg13_lv_nmos w={wn} l=0.13u $ as XMn1
.ends

* five inverters, the SR latch's delay and the time a comparator takes to reset
.subckt pf_evaltime_delay5 A Y VDD VSS
X1 A d1 VDD VSS pf_evaltime_inv
X2 d1 d2 VDD VSS pf_evaltime_inv
X3 d2 d3 VDD VSS pf_evaltime_inv
X4 d3 d4 VDD VSS pf_evaltime_inv
X5 d4 Y VDD VSS pf_evaltime_inv
.ends

* rising-edge pulse about five slow inverters wide, active low
.subckt pf_evaltime_longedge A YB VDD VSS
X1 A d1 VDD VSS pf_evaltime_inv l=0.26u $ L 0.26u halves ID/W, five set the PRE width
X2 d1 d2 VDD VSS pf_evaltime_inv l=0.26u $ L 0.26u halves ID/W, five set the PRE width
X3 d2 d3 VDD VSS pf_evaltime_inv l=0.26u $ L 0.26u halves ID/W, five set the PRE width
X4 d3 d4 VDD VSS pf_evaltime_inv l=0.26u $ L 0.26u halves ID/W, five set the PRE width
X5 d4 d5 VDD VSS pf_evaltime_inv l=0.26u $ L 0.26u halves ID/W, five set the PRE width
X6 A d5 YB VDD VSS pf_evaltime_nand2
.ends

.subckt pf_evaltime DONE1 DONE2 DONE3 DONE4 DONE5 DONE6 DONE7 DONE8 DONE9 DONE10 DONE11 DONE12 DONE13 DONE14 DONE15 DONE16 DONE17 DONE18 DONE19 DONE20 DONE21 DONE22 DONE23 DONE24 DONE25 DONE26 DONE27 DONE28 DONE29 DONE30 DONE31 CK EVAL PRE VDD VSS

* completion tree, ALLB low once every comparator is done
XA0 DONE1 DONE2 DONE3 DONE4 g0 VDD VSS pf_evaltime_nand4
XA1 DONE5 DONE6 DONE7 DONE8 g1 VDD VSS pf_evaltime_nand4
XA2 DONE9 DONE10 DONE11 DONE12 g2 VDD VSS pf_evaltime_nand4
XA3 DONE13 DONE14 DONE15 DONE16 g3 VDD VSS pf_evaltime_nand4
XA4 DONE17 DONE18 DONE19 DONE20 g4 VDD VSS pf_evaltime_nand4
XA5 DONE21 DONE22 DONE23 DONE24 g5 VDD VSS pf_evaltime_nand4
XA6 DONE25 DONE26 DONE27 DONE28 g6 VDD VSS pf_evaltime_nand4
XA7 DONE29 DONE30 DONE31 VDD g7 VDD VSS pf_evaltime_nand4
XB0 g0 g1 h0 VDD VSS pf_evaltime_nor2
XB1 g2 g3 h1 VDD VSS pf_evaltime_nor2
XB2 g4 g5 h2 VDD VSS pf_evaltime_nor2
XB3 g6 g7 h3 VDD VSS pf_evaltime_nor2
XC0 h0 h1 h2 h3 ALLB VDD VSS pf_evaltime_nand4

* backstop
* CK falling starts a replica of one comparator's completion: five inverters stand in for the
* SR latch, then the three tree stages. A decision made just before CK falls can still flip
* its latch while the comparator resets, so the replica's latch stage is two inverters longer
* than the latch (three left 12 ps of margin on such a Z at ff_hot).
XK0 CK CKB VDD VSS pf_evaltime_delay5
XK1 CKB VDD VDD VDD CKG VDD VSS pf_evaltime_nand4
XK2 CKG VSS CKH VDD VSS pf_evaltime_nor2
XK3 CKH VDD VDD VDD CKALLB VDD VSS pf_evaltime_nand4

* set on levels
* Both set inputs are back high shortly after CK rises (the comparators reset at CK falling),
* so SET is low again before PRE ends and EVAL stays cleared.
XS0 ALLB CKALLB SET VDD VSS pf_evaltime_nand2

* EVAL latch, cleared by PRE
* EVAL is the latch's own reset-dominant NOR, so PRE clears it in one stage.
XL0 PRE EVB EVAL VDD VSS pf_evaltime_nor2 wp=4.8u wn=1.0u $ 2-stack of 4.8u, 230 uA at ss_hot into five 1.2u feet and 15 fF of wire
XL1 SET EVAL EVB VDD VSS pf_evaltime_nor2 wn=1.0u $ fast fall of EVB into the 9.6u of XL0 gates

* PRE pulse after the register's hold
XP0 CK CK1 VDD VSS pf_evaltime_inv
XP1 CK1 CK2 VDD VSS pf_evaltime_inv
XP2 CK2 PREB VDD VSS pf_evaltime_longedge
XP3 PREB PRE VDD VSS pf_evaltime_inv wp=1.2u wn=0.6u $ ROM precharge driver and the latch
.ends

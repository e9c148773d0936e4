* pf_evaltime: completion tree, matched delay, EVAL latch and PRE pulse

.subckt pf_evaltime_inv A Y VDD VSS wp=0.6u wn=0.3u l=0.13u
XMp Y A VDD VDD sg13_lv_pmos w={wp} l={l}
XMn Y A VSS VSS sg13_lv_nmos w={wn} l={l}
.ends

.subckt pf_evaltime_nand2 A B Y VDD VSS
XMp1 Y A VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XMp2 Y B VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XMn1 Y A m VSS sg13_lv_nmos w=0.6u l=0.13u
XMn2 m B VSS VSS sg13_lv_nmos w=0.6u l=0.13u
.ends

.subckt pf_evaltime_nand4 A B C D Y VDD VSS
* 4-stack pull-down at 1.6x the pull-ups
XMp1 Y A VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XMp2 Y B VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XMp3 Y C VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XMp4 Y D VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XMn1 Y A m1 VSS sg13_lv_nmos w=0.8u l=0.13u
XMn2 m1 B m2 VSS sg13_lv_nmos w=0.8u l=0.13u
XMn3 m2 C m3 VSS sg13_lv_nmos w=0.8u l=0.13u
XMn4 m3 D VSS VSS sg13_lv_nmos w=0.8u l=0.13u
.ends

.subckt pf_evaltime_nor2 A B Y VDD VSS
XMp1 Y A m VDD sg13_lv_pmos w=1.2u l=0.13u
XMp2 m B VDD VDD sg13_lv_pmos w=1.2u l=0.13u
XMn1 Y A VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMn2 Y B VSS VSS sg13_lv_nmos w=0.3u l=0.13u
.ends

* matched delay
* The tree, edge detector and latch already take most of the latch, correction and a.b-bar
* time, so only two inverters are added to keep a 30% margin on Z.
.subckt pf_evaltime_delay A Y VDD VSS
X1 A d1 VDD VSS pf_evaltime_inv
X2 d1 Y VDD VSS pf_evaltime_inv
.ends

* rising-edge pulse, about three slow inverters wide, active low
.subckt pf_evaltime_edge A YB VDD VSS
X1 A d1 VDD VSS pf_evaltime_inv l=0.26u
X2 d1 d2 VDD VSS pf_evaltime_inv l=0.26u
X3 d2 d3 VDD VSS pf_evaltime_inv l=0.26u
X4 A d3 YB VDD VSS pf_evaltime_nand2
.ends

* rising-edge pulse about five slow inverters wide, active low
.subckt pf_evaltime_longedge A YB VDD VSS
X1 A d1 VDD VSS pf_evaltime_inv l=0.26u
X2 d1 d2 VDD VSS pf_evaltime_inv l=0.26u
X3 d2 d3 VDD VSS pf_evaltime_inv l=0.26u
X4 d3 d4 VDD VSS pf_evaltime_inv l=0.26u
X5 d4 d5 VDD VSS pf_evaltime_inv l=0.26u
X6 A d5 YB VDD VSS pf_evaltime_nand2
.ends

.subckt pf_evaltime DONE1 DONE2 DONE3 DONE4 DONE5 DONE6 DONE7 DONE8 DONE9 DONE10 DONE11 DONE12 DONE13 DONE14 DONE15 DONE16 DONE17 DONE18 DONE19 DONE20 DONE21 DONE22 DONE23 DONE24 DONE25 DONE26 DONE27 DONE28 DONE29 DONE30 DONE31 CK EVAL PRE VDD VSS

* completion tree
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
XC0 h0 h1 k0 VDD VSS pf_evaltime_nand2
XC1 h2 h3 k1 VDD VSS pf_evaltime_nand2
XC2 k0 k1 ALL VDD VSS pf_evaltime_nor2

* backstop from CK falling, through the same delay
XK0 CK CKB VDD VSS pf_evaltime_inv
XD0 ALL ALLD VDD VSS pf_evaltime_delay
XD1 CKB CKBD VDD VSS pf_evaltime_delay

* set on edges only
* A level set would still be high from the backstop when PRE clears EVAL after CK rises,
* and EVAL would come back during precharge.
XE0 ALLD SAB VDD VSS pf_evaltime_edge
XE1 CKBD SCB VDD VSS pf_evaltime_edge
XE2 SAB SCB SET VDD VSS pf_evaltime_nand2

* EVAL latch, cleared by PRE
XL0 PRE EVB EV VDD VSS pf_evaltime_nor2
XL1 SET EV EVB VDD VSS pf_evaltime_nor2
XL2 EV EVI VDD VSS pf_evaltime_inv wp=1.2u wn=0.6u
XL3 EVI EVAL VDD VSS pf_evaltime_inv wp=2.4u wn=1.2u $ five ROM feet and the EVAL wire

* PRE pulse after the register's hold
XP0 CK CK1 VDD VSS pf_evaltime_inv
XP1 CK1 CK2 VDD VSS pf_evaltime_inv
XP2 CK2 PREB VDD VSS pf_evaltime_longedge
XP3 PREB PRE VDD VSS pf_evaltime_inv wp=1.2u wn=0.6u $ ROM precharge driver and the latch
.ends

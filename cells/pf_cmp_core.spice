* pf_cmp_core: sampled double-tail dynamic comparator with mirrored MIM offset trim, without its ballast
.subckt pf_cmp_core INP INN SMP SMPB CLK CLKB OUTP OUTN TR3 TR2 TR1 TR0 DIP DIN VDD VSS

* input sampling
* Both inputs are held on their own capacitors before CLK rises, so the pair's kick lands on
* the two hold nodes alike (common mode at the threshold) and never on VIN or the tap.
xsnp INP SMP HP VSS sg13_lv_nmos w=3u l=0.13u ng=1 $ carries the low taps at tt and ff (2.8 kohm at 0.65 V, tt); off above about 0.56 V at ss_cold
xspp INP SMPB HP VDD sg13_lv_pmos w=2u l=0.13u ng=1 $ 1.2 kohm at 1.05 V, tt; at 2 um its channel charge lands alike on both hold nodes (8 um left 37 mV at tap 31)
xsnn INN SMP HN VSS sg13_lv_nmos w=3u l=0.13u ng=1 $ as xsnp
xspn INN SMPB HN VDD sg13_lv_pmos w=2u l=0.13u ng=1 $ as xspp
xchp HP VSS cap_cmim w=5.2u l=5.2u $ about 40 fF, over 3x the pair's gate; kT/C 0.5 mV at 110 C
xchn HN VSS cap_cmim w=5.2u l=5.2u $ as xchp

* first stage
xtail TAIL CLK VSS VSS sg13_lv_nmos w=3u l=0.13u ng=3 $ triode foot, 224 A/m at 1.1 V ss_cold; 3 um holds tap 1 at 60 mV of tail (tt), which lifts its trim step to 4.1 mV
xinp DIP HP TAIL VSS sg13_lv_nmos w=8u l=0.13u ng=4 $ 1.5 fF/um of gate (fT 8.5 GHz at gm/ID 15, tt), 12 fF against 40 fF of hold
xinn DIN HN TAIL VSS sg13_lv_nmos w=8u l=0.13u ng=4 $ as xinp
xrstp DIP CLK VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 $ 113 A/m at 1.1 V ss_cold, 0.11 mA recharges 50 fF in 0.5 ns of the 2 ns reset half
xrstn DIN CLK VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 $ as xrstp

* latch
* The hold-downs are sized to outpull the latch's PMOS branch until DIP and DIN are close to
* their threshold. The first stage has then gained several times more before the latch starts,
* which is what keeps the latch's mismatch small at the input. With 0.5 um hold-downs it was
* released early and the latch set most of the slice's offset (10 to 16 mV sigma at tt).
xltail LAT CLKB VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 $ 109 A/m at 1.1 V ss_hot, latch current
xlpp OUTP OUTN LAT VDD sg13_lv_pmos w=2u l=0.26u ng=2 $ 6.7 A/m at 0.6 V ss_hot, 1.4x the current of 1u x 0.13u on 4x the area, for half the mismatch
xlpn OUTN OUTP LAT VDD sg13_lv_pmos w=2u l=0.26u ng=2 $ as xlpp
xlnp OUTP OUTN VSS VSS sg13_lv_nmos w=1u l=0.26u ng=1 $ 25.7 A/m at 0.6 V ss_hot, long for the same reason as xlpp
xlnn OUTN OUTP VSS VSS sg13_lv_nmos w=1u l=0.26u ng=1 $ as xlnp
xhp OUTP DIP VSS VSS sg13_lv_nmos w=2u l=0.13u ng=2 $ holds OUTP low in reset, 208 A/m at 1.1 V ss_hot; wide, as noted above
xhn OUTN DIN VSS VSS sg13_lv_nmos w=2u l=0.13u ng=2 $ as xhp

* trim complements, static, so the smallest devices
xibp0 TRB0 TR0 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
xibn0 TRB0 TR0 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
xibp1 TRB1 TR1 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
xibn1 TRB1 TR1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
xibp2 TRB2 TR2 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
xibn2 TRB2 TR2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
xibp3 TRB3 TR3 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
xibn3 TRB3 TR3 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1

* trim units
* Each unit is the smallest legal MIM, 1.14 x 1.15 um (about 2.15 fF), kept as its own
* instance. The units of a bit share their bottom plate and one switch with a finger a unit.
* Bits 1 to 3 carry one unit to VSS on the plate for every two on the first-stage node, so an
* off unit still loads its node with part of a unit rather than a junction. That sets the step
* with little ballast (ballast alone would need about 60 fF a node).
* The drawn plates add wiring, 2.9 fF on bit 0's one unit and 11.2 fF on bit 3's eight (pf_cmp_t1,
* extracted), so a small bit's plate carries far more of it a unit, which grounds the plate as
* units to VSS would. So bit 0 has no unit to VSS and bit 1 has wider units, and the extracted
* steps stay within 3.6 to 5.3 mV at tt. On this schematic, which has no plate wiring, bits 0
* and 1 step by more than their share.
* A unit to VSS for every unit on the node slowed the decision at tap 1, ss_cold, from 1.17 to
* 1.34 ns on the extraction, so the ratio is kept at one for two.
* Bit 0 keeps two 0.15 um fingers, so every bit has the same drain area a unit.

xcp3_0 DIP Bp3 cap_cmim w=1.14u l=1.15u
xcp3_1 DIP Bp3 cap_cmim w=1.14u l=1.15u
xcp3_2 DIP Bp3 cap_cmim w=1.14u l=1.15u
xcp3_3 DIP Bp3 cap_cmim w=1.14u l=1.15u
xcp3_4 DIP Bp3 cap_cmim w=1.14u l=1.15u
xcp3_5 DIP Bp3 cap_cmim w=1.14u l=1.15u
xcp3_6 DIP Bp3 cap_cmim w=1.14u l=1.15u
xcp3_7 DIP Bp3 cap_cmim w=1.14u l=1.15u
xgp3_0 Bp3 VSS cap_cmim w=1.14u l=1.15u
xgp3_1 Bp3 VSS cap_cmim w=1.14u l=1.15u
xgp3_2 Bp3 VSS cap_cmim w=1.14u l=1.15u
xgp3_3 Bp3 VSS cap_cmim w=1.14u l=1.15u
xsp3 Bp3 TR3 VSS VSS sg13_lv_nmos w=2.4u l=0.13u ng=8 $ 8 fingers of 0.3 um, one a unit; 224 A/m at 1.1 V ss_cold, 9 kohm a finger, 30 ps with its unit and a half

xcp2_0 DIP Bp2 cap_cmim w=1.14u l=1.15u
xcp2_1 DIP Bp2 cap_cmim w=1.14u l=1.15u
xcp2_2 DIP Bp2 cap_cmim w=1.14u l=1.15u
xcp2_3 DIP Bp2 cap_cmim w=1.14u l=1.15u
xgp2_0 Bp2 VSS cap_cmim w=1.14u l=1.15u
xgp2_1 Bp2 VSS cap_cmim w=1.14u l=1.15u
xsp2 Bp2 TR2 VSS VSS sg13_lv_nmos w=1.2u l=0.13u ng=4 $ 4 fingers of 0.3 um, one a unit, as the bit 3 switch

xcp1_0 DIP Bp1 cap_cmim w=1.3u l=1.15u $ 1.3 um, so that with its plate wiring it steps by two units on the extraction
xcp1_1 DIP Bp1 cap_cmim w=1.3u l=1.15u
xgp1_0 Bp1 VSS cap_cmim w=1.14u l=1.15u
xsp1 Bp1 TR1 VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=2 $ 2 fingers of 0.3 um, one a unit, as the bit 3 switch

xcp0_0 DIP Bp0 cap_cmim w=1.14u l=1.15u $ no unit to VSS, its plate wiring stands in for one
xsp0 Bp0 TR0 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=2 $ 2 fingers of 0.15 um: same on-resistance, and one shared drain like the other bits

xcn3_0 DIN Bn3 cap_cmim w=1.14u l=1.15u
xcn3_1 DIN Bn3 cap_cmim w=1.14u l=1.15u
xcn3_2 DIN Bn3 cap_cmim w=1.14u l=1.15u
xcn3_3 DIN Bn3 cap_cmim w=1.14u l=1.15u
xcn3_4 DIN Bn3 cap_cmim w=1.14u l=1.15u
xcn3_5 DIN Bn3 cap_cmim w=1.14u l=1.15u
xcn3_6 DIN Bn3 cap_cmim w=1.14u l=1.15u
xcn3_7 DIN Bn3 cap_cmim w=1.14u l=1.15u
xgn3_0 Bn3 VSS cap_cmim w=1.14u l=1.15u
xgn3_1 Bn3 VSS cap_cmim w=1.14u l=1.15u
xgn3_2 Bn3 VSS cap_cmim w=1.14u l=1.15u
xgn3_3 Bn3 VSS cap_cmim w=1.14u l=1.15u
xsn3 Bn3 TRB3 VSS VSS sg13_lv_nmos w=2.4u l=0.13u ng=8 $ as xsp3

xcn2_0 DIN Bn2 cap_cmim w=1.14u l=1.15u
xcn2_1 DIN Bn2 cap_cmim w=1.14u l=1.15u
xcn2_2 DIN Bn2 cap_cmim w=1.14u l=1.15u
xcn2_3 DIN Bn2 cap_cmim w=1.14u l=1.15u
xgn2_0 Bn2 VSS cap_cmim w=1.14u l=1.15u
xgn2_1 Bn2 VSS cap_cmim w=1.14u l=1.15u
xsn2 Bn2 TRB2 VSS VSS sg13_lv_nmos w=1.2u l=0.13u ng=4 $ as xsp2

xcn1_0 DIN Bn1 cap_cmim w=1.3u l=1.15u $ as xcp1_0
xcn1_1 DIN Bn1 cap_cmim w=1.3u l=1.15u
xgn1_0 Bn1 VSS cap_cmim w=1.14u l=1.15u
xsn1 Bn1 TRB1 VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=2 $ as xsp1

xcn0_0 DIN Bn0 cap_cmim w=1.14u l=1.15u $ as xcp0_0
xsn0 Bn0 TRB0 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=2 $ as xsp0

* centring unit
* At code 1000 DIP carries one unit on and one off more than DIN, which puts the threshold half
* a step above the tap. A fixed off unit on DIN balances that, so the reach is alike both ways.
xcnc DIN Bnc cap_cmim w=1.14u l=1.15u
xgnc Bnc VSS cap_cmim w=1.14u l=1.15u
xsnc Bnc VSS VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=2 $ held off, as bit 0's switch, so the unit loads DIN as an off trim unit does

.ends pf_cmp_core

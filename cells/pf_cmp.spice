* pf_cmp: double-tail dynamic comparator with mirrored MIM offset trim
.subckt pf_cmp INP INN CLK CLKB OUTP OUTN TR3 TR2 TR1 TR0 VDD VSS ballast=4

* first stage
xtail TAIL CLK VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 $ triode foot, 224 A/m at 1.1 V ss_cold; evens the current along the ladder
xinp DIP INP TAIL VSS sg13_lv_nmos w=32u l=0.26u ng=8 $ gm/ID 21.5 at VGS 0.45 ss_cold L 0.26 (tap 1, tail near 0.21 V), 2.1 A/m
xinn DIN INNI TAIL VSS sg13_lv_nmos w=32u l=0.26u ng=8 $ as xinp

* reference isolation
* The tap reaches its gate through 31 x 100 ohm, the share of VIN's source that each slice
* sees, so the pair's kick lands alike on both inputs. With the tap wired straight to the gate,
* the whole-converter run read up to 11 LSB low.
xriso INN INNI VSS rppd w=0.5u l=5.7u $ 2964 ohm body at 260 ohm/sq and 2 x 70 ohm contacts, 3.1 kohm
cwi INNI VSS 2f
xrstp DIP CLK VDD VDD sg13_lv_pmos w=2u l=0.13u ng=2 $ 113 A/m at 1.1 V ss_cold, 0.23 mA to recharge the node in the reset half
xrstn DIN CLK VDD VDD sg13_lv_pmos w=2u l=0.13u ng=2 $ as xrstp

* latch
xltail LAT CLKB VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 $ 109 A/m at 1.1 V ss_hot, latch current
xlpp OUTP OUTN LAT VDD sg13_lv_pmos w=1u l=0.13u ng=1 $ fT 10.9 GHz at 0.6 V ss_hot, twice the NMOS width for equal drive
xlpn OUTN OUTP LAT VDD sg13_lv_pmos w=1u l=0.13u ng=1 $ as xlpp
xlnp OUTP OUTN VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 $ fT 16 GHz at 0.6 V ss_hot, 15.4 A/m
xlnn OUTN OUTP VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 $ as xlnp
xhp OUTP DIP VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 $ holds OUTP low in reset, 208 A/m at 1.1 V ss_hot; small load on DIP
xhn OUTN DIN VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 $ as xhp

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
* An off unit still loads its node through the switch's drain junction, so every bit gets the
* same drain area a unit (half a shared drain). A lone 0.3 um finger has twice that, which makes
* the bit 0 steps about 10% smaller than the others.

xcp3_0 DIP Bp3 cap_cmim w=1.14u l=1.15u
xcp3_1 DIP Bp3 cap_cmim w=1.14u l=1.15u
xcp3_2 DIP Bp3 cap_cmim w=1.14u l=1.15u
xcp3_3 DIP Bp3 cap_cmim w=1.14u l=1.15u
xcp3_4 DIP Bp3 cap_cmim w=1.14u l=1.15u
xcp3_5 DIP Bp3 cap_cmim w=1.14u l=1.15u
xcp3_6 DIP Bp3 cap_cmim w=1.14u l=1.15u
xcp3_7 DIP Bp3 cap_cmim w=1.14u l=1.15u
xsp3 Bp3 TR3 VSS VSS sg13_lv_nmos w=2.4u l=0.13u ng=8 $ 8 fingers of 0.3 um, one a unit; 224 A/m at 1.1 V ss_cold, 9 kohm a finger, 20 ps with its unit

xcp2_0 DIP Bp2 cap_cmim w=1.14u l=1.15u
xcp2_1 DIP Bp2 cap_cmim w=1.14u l=1.15u
xcp2_2 DIP Bp2 cap_cmim w=1.14u l=1.15u
xcp2_3 DIP Bp2 cap_cmim w=1.14u l=1.15u
xsp2 Bp2 TR2 VSS VSS sg13_lv_nmos w=1.2u l=0.13u ng=4 $ 4 fingers of 0.3 um, one a unit, as the bit 3 switch

xcp1_0 DIP Bp1 cap_cmim w=1.14u l=1.15u
xcp1_1 DIP Bp1 cap_cmim w=1.14u l=1.15u
xsp1 Bp1 TR1 VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=2 $ 2 fingers of 0.3 um, one a unit, as the bit 3 switch

xcp0_0 DIP Bp0 cap_cmim w=1.14u l=1.15u
xsp0 Bp0 TR0 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=2 $ 2 fingers of 0.15 um: same on-resistance, and one shared drain like the other bits

xcn3_0 DIN Bn3 cap_cmim w=1.14u l=1.15u
xcn3_1 DIN Bn3 cap_cmim w=1.14u l=1.15u
xcn3_2 DIN Bn3 cap_cmim w=1.14u l=1.15u
xcn3_3 DIN Bn3 cap_cmim w=1.14u l=1.15u
xcn3_4 DIN Bn3 cap_cmim w=1.14u l=1.15u
xcn3_5 DIN Bn3 cap_cmim w=1.14u l=1.15u
xcn3_6 DIN Bn3 cap_cmim w=1.14u l=1.15u
xcn3_7 DIN Bn3 cap_cmim w=1.14u l=1.15u
xsn3 Bn3 TRB3 VSS VSS sg13_lv_nmos w=2.4u l=0.13u ng=8 $ as xsp3

xcn2_0 DIN Bn2 cap_cmim w=1.14u l=1.15u
xcn2_1 DIN Bn2 cap_cmim w=1.14u l=1.15u
xcn2_2 DIN Bn2 cap_cmim w=1.14u l=1.15u
xcn2_3 DIN Bn2 cap_cmim w=1.14u l=1.15u
xsn2 Bn2 TRB2 VSS VSS sg13_lv_nmos w=1.2u l=0.13u ng=4 $ as xsp2

xcn1_0 DIN Bn1 cap_cmim w=1.14u l=1.15u
xcn1_1 DIN Bn1 cap_cmim w=1.14u l=1.15u
xsn1 Bn1 TRB1 VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=2 $ as xsp1

xcn0_0 DIN Bn0 cap_cmim w=1.14u l=1.15u
xsn0 Bn0 TRB0 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=2 $ as xsp0

* ballast, graded by tap group (netlist/gen_levels.py) for a 3.5 to 5 mV step at tt
xbp DIP VSS cap_cmim w={sqrt(ballast)*1u} l={sqrt(ballast)*1u}
xbn DIN VSS cap_cmim w={sqrt(ballast)*1u} l={sqrt(ballast)*1u}

* wire loads, first-stage routes until the slice is drawn
cwp DIP VSS 3f
cwn DIN VSS 3f
.ends pf_cmp

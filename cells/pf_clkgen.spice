* pf_clkgen: comparator and sampling clock spine drivers, register clock
.subckt pf_clkgen CLK CLKC CLKCB SMP SMPB CK VDD VSS

* input delay
* Each slice's hold node lags VIN by the source share and switch (about 0.3 ns at tt), so
* without this delay the converter's effective sampling instant fell before the CLK pin's edge.
* Every clock below starts here, so their timing against each other is unchanged.
xdl1n D1 CLK VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 $ inv_1 class, the only load on the CLK pin
xdl1p D1 CLK VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 $ P/N 2
xdl2n D2 D1 VSS VSS sg13_lv_nmos w=1u l=0.5u ng=1 $ L 0.5 um, about a quarter of the ID/W at 0.13 um, so two stages give most of the delay
xdl2p D2 D1 VDD VDD sg13_lv_pmos w=2u l=0.5u ng=1 $ as xdl2n
xdl3n D3 D2 VSS VSS sg13_lv_nmos w=1u l=0.5u ng=1 $ as xdl2n
xdl3p D3 D2 VDD VDD sg13_lv_pmos w=2u l=0.5u ng=1 $ as xdl2n
xdl4n CLKD D3 VSS VSS sg13_lv_nmos w=3u l=0.13u ng=1 $ restores the edge into 15 um of gate, about 25 fF
xdl4p CLKD D3 VDD VDD sg13_lv_pmos w=6u l=0.13u ng=2 $ P/N 2

* input stage
xinn A CLKD VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 $ inv_1 class, light load on CLKD
xinp A CLKD VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 $ P/N 2: ID/W 352 vs 173 A/m at 1.2 V, tt

* splitter, CLKC side
xspn BC A VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 $ as the input stage, FO3 into the pre-driver
xspp BC A VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 $ P/N 2, as above

* splitter, CLKCB side
* The always-on pass gate stands in for the inverter's delay, so both sides leave A together.
xtgn A VDD BCB VSS sg13_lv_nmos w=1u l=0.13u ng=1 $ same W as xspn, so both sides load A alike
xtgp A VSS BCB VDD sg13_lv_pmos w=2u l=0.13u ng=1 $ same W as xspp

* edge alignment
* Weak cross-coupled inverters pull the two split nodes into step.
xkcn BCB BC VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 $ 0.1 mA at 352 A/m, under a third of the 1u side
xkcp BCB BC VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 $ P/N 2, weak as xkcn
xkbn BC BCB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 $ as xkcn
xkbp BC BCB VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 $ as xkcp

* pre-drivers, fanout 3 from the splitter
xpcn DC BC VSS VSS sg13_lv_nmos w=3u l=0.13u ng=2 $ FO3 from the splitter, FO4 into the driver
xpcp DC BC VDD VDD sg13_lv_pmos w=6u l=0.13u ng=4 $ P/N 2: 352 vs 173 A/m
xpbn DCB BCB VSS VSS sg13_lv_nmos w=3u l=0.13u ng=2 $ as xpcn
xpbp DCB BCB VDD VDD sg13_lv_pmos w=6u l=0.13u ng=4 $ as xpcp

* spine drivers
* Sized for about 0.87 pF on CLKC and 0.55 pF on CLKCB, at about FO5 from the pre-driver;
* larger costs power.
xdcn CLKC DC VSS VSS sg13_lv_nmos w=14u l=0.13u ng=7 $ 4.9 mA at 352 A/m slews 0.87 pF by 1.2 V in about 0.2 ns
xdcp CLKC DC VDD VDD sg13_lv_pmos w=28u l=0.13u ng=14 $ 4.8 mA at 173 A/m, equal edges
xdbn CLKCB DCB VSS VSS sg13_lv_nmos w=9u l=0.13u ng=6 $ CLKCB carries 0.55 pF against 0.87 pF, so about 2/3 of xdcn for equal edges
xdbp CLKCB DCB VDD VDD sg13_lv_pmos w=18u l=0.13u ng=12 $ about 2/3 of xdcp, as xdbn

* sampling input
* The sampling clocks take CLKD through their own inverter, so that the comparator chain
* keeps its timing. SMPB's pull-up and SMP's pull-down are gated apart from their tracking
* devices, and each chain drives only the edge it times.
xsan SA CLKD VSS VSS sg13_lv_nmos w=5u l=0.13u ng=2 $ the timed edge, 1.8 mA at 352 A/m into the splitter
xsap SA CLKD VDD VDD sg13_lv_pmos w=2.5u l=0.13u ng=1 $ untimed, done within a stage of CLK falling

* sampling splitter
* As on the comparator clocks, a pass gate stands in for the inverter, so SMP and SMPB switch
* together (doc/notes_clkgen.rst, Sampling clocks).
xsrn SR SA VSS VSS sg13_lv_nmos w=3u l=0.13u ng=1 $ untimed edge
xsrp SR SA VDD VDD sg13_lv_pmos w=6u l=0.13u ng=2 $ the timed edge, 1.0 mA at 173 A/m into GUP's pre-driver and TRK's stack
xsfn SA VDD SF VSS sg13_lv_nmos w=2u l=0.13u ng=1 $ set against the inverter side: SMP and SMPB cross 50% within 5 ps of each other at every corner
xsfp SA VSS SF VDD sg13_lv_pmos w=4u l=0.13u ng=2 $ as xsfn
xskn SF SR VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 $ weak cross-coupled pair, 0.1 mA at 352 A/m
xskp SF SR VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 $ P/N 2, as xskn
xsjn SR SF VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 $ as xskn
xsjp SR SF VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 $ as xskp

* sampling pre-drivers
xgun GUP SR VSS VSS sg13_lv_nmos w=16u l=0.13u ng=4 $ 3.4 mA at 210 A/m (1.08 V, ss_cold) pulls xsbp's 0.12 pF of gate to half in about 20 ps
xgup GUP SR VDD VDD sg13_lv_pmos w=8u l=0.13u ng=2 $ releases xsbp after CLK falls, well before TRK rises
xgdp GDN SF VDD VDD sg13_lv_pmos w=24u l=0.13u ng=6 $ 2.6 mA at 107 A/m (1.08 V, ss_cold) lifts xsmn's 68 fF of gate to half in about 15 ps
xgdn GDN SF VSS VSS sg13_lv_nmos w=5u l=0.13u ng=1 $ releases xsmn after CLK falls

* tracking
* TRK is the NOR of CLKD and CLKC, so tracking follows CLKC's own fall through an NMOS
* threshold, as the comparators' feet do, and a driver stage later the far switches turn on.
* TRKB follows TRK, but SA lifts it early so that SMP's pull-up is off before its pull-down
* turns on.
xtkp1 TKM SR VDD VDD sg13_lv_pmos w=8u l=0.13u ng=2 $ 2-stack at 173 A/m gives 0.7 mA into xsbn's gate
xtkp2 TRK CLKC TKM VDD sg13_lv_pmos w=8u l=0.13u ng=2 $ as xtkp1, last to switch so next to the output
xtkn1 TRK CLKD VSS VSS sg13_lv_nmos w=3u l=0.13u ng=1 $ turns xsbn off one stage after CLKD, ahead of GUP
xtkn2 TRK CLKC VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 $ small, so TRK rises early in CLKC's fall; the far switches still turn on after the feet are off
xtbn1 TRKB TRK TBM VSS sg13_lv_nmos w=5u l=0.13u ng=1 $ 2-stack at 352 A/m gives 0.9 mA into xsmp's gate
xtbn2 TBM SA VSS VSS sg13_lv_nmos w=5u l=0.13u ng=1 $ as xtbn1
xtbp1 TRKB SA VDD VDD sg13_lv_pmos w=6u l=0.13u ng=1 $ lifts TRKB one stage after the pin, ahead of GDN
xtbp2 TRKB TRK VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 $ holds TRKB while SA is high and TRK low

* sampling spine drivers
* SMP carries 62 NMOS switches of 3 um and its wire (about 0.28 pF, from the charge it draws), SMPB 62 PMOS
* switches of 2 um and its wire (about 0.22 pF).
xsbp SMPB GUP VDD VDD sg13_lv_pmos w=72u l=0.13u ng=18 $ the timed edge: 7.7 mA at 107 A/m (1.08 V, ss_cold) gives 47 ps 10-90% there, under 50 ps
xsbn SMPB TRK VSS VSS sg13_lv_nmos w=10u l=0.13u ng=2 $ starts tracking, 3.5 mA at 352 A/m
xsmn SMP GDN VSS VSS sg13_lv_nmos w=40u l=0.13u ng=10 $ the timed edge: 8.4 mA at 210 A/m (1.08 V, ss_cold), the same edge as SMPB
xsmp SMP TRKB VDD VDD sg13_lv_pmos w=18u l=0.13u ng=4 $ tracking edge, 3.1 mA at 173 A/m
* The lines float between the drivers' turns after CLK falls, so a weak cross-coupled pair
* holds them.
xlkn SMPB SMP VSS VSS sg13_lv_nmos w=0.4u l=0.13u ng=1 $ 0.14 mA at 352 A/m, under 1/20 of the drivers
xlkp SMPB SMP VDD VDD sg13_lv_pmos w=0.8u l=0.13u ng=1 $ P/N 2, as xlkn
xljn SMP SMPB VSS VSS sg13_lv_nmos w=0.4u l=0.13u ng=1 $ as xlkn
xljp SMP SMPB VDD VDD sg13_lv_pmos w=0.8u l=0.13u ng=1 $ as xlkp

* register clock, about 30 fF
xckan CKB CLKD VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 $ small, it adds to the load on CLKD
xckap CKB CLKD VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 $ P/N 2
xckbn CK CKB VSS VSS sg13_lv_nmos w=2u l=0.13u ng=2 $ 0.7 mA at 352 A/m, 30 fF in about 50 ps
xckbp CK CKB VDD VDD sg13_lv_pmos w=4u l=0.13u ng=2 $ P/N 2
.ends pf_clkgen

* pf_clkgen: comparator clock spine drivers with balanced splitter, register clock
.subckt pf_clkgen CLK CLKC CLKCB CK VDD VSS

* input stage
* P/N = 2 matches id/W 352 vs 173 A/m at full drive, L=0.13u (sizing/gmid_*_tt.txt)
xinn A CLK VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
xinp A CLK VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1

* splitter, CLKC side
xspn BC A VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
xspp BC A VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1

* splitter, CLKCB side
* The always-on pass gate stands in for the inverter's delay, so both sides leave A together.
xtgn A VDD BCB VSS sg13_lv_nmos w=1u l=0.13u ng=1
xtgp A VSS BCB VDD sg13_lv_pmos w=2u l=0.13u ng=1

* edge alignment
* Weak cross-coupled inverters pull the two split nodes into step.
xkcn BCB BC VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
xkcp BCB BC VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
xkbn BC BCB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
xkbp BC BCB VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1

* pre-drivers, fanout 3 from the splitter
xpcn DC BC VSS VSS sg13_lv_nmos w=3u l=0.13u ng=2
xpcp DC BC VDD VDD sg13_lv_pmos w=6u l=0.13u ng=4
xpbn DCB BCB VSS VSS sg13_lv_nmos w=3u l=0.13u ng=2
xpbp DCB BCB VDD VDD sg13_lv_pmos w=6u l=0.13u ng=4

* spine drivers
* Sized for about 0.7 pF a line with FO4 from the pre-driver; larger costs power in the 0.5 mW budget.
xdcn CLKC DC VSS VSS sg13_lv_nmos w=12u l=0.13u ng=6
xdcp CLKC DC VDD VDD sg13_lv_pmos w=24u l=0.13u ng=12
xdbn CLKCB DCB VSS VSS sg13_lv_nmos w=12u l=0.13u ng=6
xdbp CLKCB DCB VDD VDD sg13_lv_pmos w=24u l=0.13u ng=12

* register clock, about 30 fF
xckan CKB CLK VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xckap CKB CLK VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
xckbn CK CKB VSS VSS sg13_lv_nmos w=2u l=0.13u ng=2
xckbp CK CKB VDD VDD sg13_lv_pmos w=4u l=0.13u ng=2
.ends pf_clkgen

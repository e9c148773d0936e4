* pf_clkgen: comparator clock spine drivers with balanced splitter, register clock
.subckt pf_clkgen CLK CLKC CLKCB CK VDD VSS

* input stage
xinn A CLK VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 $ inv_1 class, light load on the CLK pin
xinp A CLK VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 $ P/N 2: ID/W 352 vs 173 A/m at 1.2 V, tt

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
* Sized for about 0.7 pF a line with FO4 from the pre-driver; larger costs power in the 0.5 mW budget.
xdcn CLKC DC VSS VSS sg13_lv_nmos w=12u l=0.13u ng=6 $ 4.2 mA at 352 A/m slews 0.7 pF by 1.2 V in 0.2 ns
xdcp CLKC DC VDD VDD sg13_lv_pmos w=24u l=0.13u ng=12 $ 4.2 mA at 173 A/m, equal edges
xdbn CLKCB DCB VSS VSS sg13_lv_nmos w=9u l=0.13u ng=6 $ CLKCB carries 0.55 pF against 0.75 pF, so 3/4 of xdcn for equal edges
xdbp CLKCB DCB VDD VDD sg13_lv_pmos w=18u l=0.13u ng=12 $ 3/4 of xdcp, as xdbn

* register clock, about 30 fF
xckan CKB CLK VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 $ small, it adds to the CLK pin load
xckap CKB CLK VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 $ P/N 2
xckbn CK CKB VSS VSS sg13_lv_nmos w=2u l=0.13u ng=2 $ 0.7 mA at 352 A/m, 30 fF in about 50 ps
xckbp CK CKB VDD VDD sg13_lv_pmos w=4u l=0.13u ng=2 $ P/N 2
.ends pf_clkgen

* pf_cmp: double-tail dynamic comparator with mirrored MIM offset trim
.subckt pf_cmp INP INN CLK CLKB OUTP OUTN TR3 TR2 TR1 TR0 VDD VSS ballast=4

* first stage
xtail TAIL CLK VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
xinp DIP INP TAIL VSS sg13_lv_nmos w=32u l=0.26u ng=8
xinn DIN INN TAIL VSS sg13_lv_nmos w=32u l=0.26u ng=8
xrstp DIP CLK VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
xrstn DIN CLK VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1

* latch
xltail LAT CLKB VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
xlpp OUTP OUTN LAT VDD sg13_lv_pmos w=1u l=0.13u ng=1
xlpn OUTN OUTP LAT VDD sg13_lv_pmos w=1u l=0.13u ng=1
xlnp OUTP OUTN VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xlnn OUTN OUTP VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xhp OUTP DIP VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xhn OUTN DIN VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1

* trim complements
xibp0 TRB0 TR0 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
xibn0 TRB0 TR0 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
xibp1 TRB1 TR1 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
xibn1 TRB1 TR1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
xibp2 TRB2 TR2 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
xibn2 TRB2 TR2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
xibp3 TRB3 TR3 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
xibn3 TRB3 TR3 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1

* trim units
xcp3_0 DIP Bp3_0 cap_cmim w=1.14u l=1.15u
xsp3_0 Bp3_0 TR3 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
xcp3_1 DIP Bp3_1 cap_cmim w=1.14u l=1.15u
xsp3_1 Bp3_1 TR3 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
xcp3_2 DIP Bp3_2 cap_cmim w=1.14u l=1.15u
xsp3_2 Bp3_2 TR3 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
xcp3_3 DIP Bp3_3 cap_cmim w=1.14u l=1.15u
xsp3_3 Bp3_3 TR3 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
xcp3_4 DIP Bp3_4 cap_cmim w=1.14u l=1.15u
xsp3_4 Bp3_4 TR3 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
xcp3_5 DIP Bp3_5 cap_cmim w=1.14u l=1.15u
xsp3_5 Bp3_5 TR3 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
xcp3_6 DIP Bp3_6 cap_cmim w=1.14u l=1.15u
xsp3_6 Bp3_6 TR3 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
xcp3_7 DIP Bp3_7 cap_cmim w=1.14u l=1.15u
xsp3_7 Bp3_7 TR3 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
xcp2_0 DIP Bp2_0 cap_cmim w=1.14u l=1.15u
xsp2_0 Bp2_0 TR2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
xcp2_1 DIP Bp2_1 cap_cmim w=1.14u l=1.15u
xsp2_1 Bp2_1 TR2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
xcp2_2 DIP Bp2_2 cap_cmim w=1.14u l=1.15u
xsp2_2 Bp2_2 TR2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
xcp2_3 DIP Bp2_3 cap_cmim w=1.14u l=1.15u
xsp2_3 Bp2_3 TR2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
xcp1_0 DIP Bp1_0 cap_cmim w=1.14u l=1.15u
xsp1_0 Bp1_0 TR1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
xcp1_1 DIP Bp1_1 cap_cmim w=1.14u l=1.15u
xsp1_1 Bp1_1 TR1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
xcp0_0 DIP Bp0_0 cap_cmim w=1.14u l=1.15u
xsp0_0 Bp0_0 TR0 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
xcn3_0 DIN Bn3_0 cap_cmim w=1.14u l=1.15u
xsn3_0 Bn3_0 TRB3 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
xcn3_1 DIN Bn3_1 cap_cmim w=1.14u l=1.15u
xsn3_1 Bn3_1 TRB3 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
xcn3_2 DIN Bn3_2 cap_cmim w=1.14u l=1.15u
xsn3_2 Bn3_2 TRB3 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
xcn3_3 DIN Bn3_3 cap_cmim w=1.14u l=1.15u
xsn3_3 Bn3_3 TRB3 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
xcn3_4 DIN Bn3_4 cap_cmim w=1.14u l=1.15u
xsn3_4 Bn3_4 TRB3 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
xcn3_5 DIN Bn3_5 cap_cmim w=1.14u l=1.15u
xsn3_5 Bn3_5 TRB3 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
xcn3_6 DIN Bn3_6 cap_cmim w=1.14u l=1.15u
xsn3_6 Bn3_6 TRB3 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
xcn3_7 DIN Bn3_7 cap_cmim w=1.14u l=1.15u
xsn3_7 Bn3_7 TRB3 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
xcn2_0 DIN Bn2_0 cap_cmim w=1.14u l=1.15u
xsn2_0 Bn2_0 TRB2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
xcn2_1 DIN Bn2_1 cap_cmim w=1.14u l=1.15u
xsn2_1 Bn2_1 TRB2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
xcn2_2 DIN Bn2_2 cap_cmim w=1.14u l=1.15u
xsn2_2 Bn2_2 TRB2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
xcn2_3 DIN Bn2_3 cap_cmim w=1.14u l=1.15u
xsn2_3 Bn2_3 TRB2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
xcn1_0 DIN Bn1_0 cap_cmim w=1.14u l=1.15u
xsn1_0 Bn1_0 TRB1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
xcn1_1 DIN Bn1_1 cap_cmim w=1.14u l=1.15u
xsn1_1 Bn1_1 TRB1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
xcn0_0 DIN Bn0_0 cap_cmim w=1.14u l=1.15u
xsn0_0 Bn0_0 TRB0 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1

* ballast
xbp DIP VSS cap_cmim w={sqrt(ballast)*1u} l={sqrt(ballast)*1u}
xbn DIN VSS cap_cmim w={sqrt(ballast)*1u} l={sqrt(ballast)*1u}
.ends pf_cmp

* pf_corr: even-bit correction, Y = X1.X3 + X4.(X1 + X5) + DIR.(X1 xor X4)
.subckt pf_corr X1 X3 X4 X5 DIR Y VDD VSS

* input complements
XMi1 X1B X1 VDD VDD sg13_lv_pmos w=0.3u l=0.13u $ min inverter, one TG side
XMi2 X1B X1 VSS VSS sg13_lv_nmos w=0.15u l=0.13u $ as XMi1
XMi3 X4B X4 VDD VDD sg13_lv_pmos w=0.3u l=0.13u $ min inverter, TG gates
XMi4 X4B X4 VSS VSS sg13_lv_nmos w=0.15u l=0.13u $ as XMi3

* pass-transistor XOR, X1 when X4 is low, X1B when X4 is high
XMx1 XR X4B X1 VSS sg13_lv_nmos w=0.3u l=0.13u $ transmission gate, twice the minimum
XMx2 XR X4 X1 VDD sg13_lv_pmos w=0.3u l=0.13u $ as XMx1
XMx3 XR X4 X1B VSS sg13_lv_nmos w=0.3u l=0.13u $ as XMx1
XMx4 XR X4B X1B VDD sg13_lv_pmos w=0.3u l=0.13u $ as XMx1

* complex gate pull-down
XMn1 YB X1 n1 VSS sg13_lv_nmos w=0.4u l=0.13u $ 2-stack pull-down
XMn2 n1 X3 VSS VSS sg13_lv_nmos w=0.4u l=0.13u $ 2-stack pull-down
XMn3 YB X4 n2 VSS sg13_lv_nmos w=0.4u l=0.13u $ 2-stack pull-down
XMn4 n2 X1 VSS VSS sg13_lv_nmos w=0.4u l=0.13u $ 2-stack pull-down
XMn5 n2 X5 VSS VSS sg13_lv_nmos w=0.4u l=0.13u $ 2-stack pull-down
XMn6 YB DIR n3 VSS sg13_lv_nmos w=0.4u l=0.13u $ 2-stack pull-down
XMn7 n3 XR VSS VSS sg13_lv_nmos w=0.4u l=0.13u $ 2-stack pull-down

* complex gate pull-up, up to four in series
XMp1 p1 X1 VDD VDD sg13_lv_pmos w=1.2u l=0.13u $ up to 4-stack pull-up, 3x the pull-down
XMp2 p1 X3 VDD VDD sg13_lv_pmos w=1.2u l=0.13u $ up to 4-stack pull-up, 3x the pull-down
XMp3 p2 X4 p1 VDD sg13_lv_pmos w=1.2u l=0.13u $ up to 4-stack pull-up, 3x the pull-down
XMp4 p3 X1 p1 VDD sg13_lv_pmos w=1.2u l=0.13u $ up to 4-stack pull-up, 3x the pull-down
XMp5 p2 X5 p3 VDD sg13_lv_pmos w=1.2u l=0.13u $ up to 4-stack pull-up, 3x the pull-down
XMp6 YB DIR p2 VDD sg13_lv_pmos w=1.2u l=0.13u $ up to 4-stack pull-up, 3x the pull-down
XMp7 YB XR p2 VDD sg13_lv_pmos w=1.2u l=0.13u $ up to 4-stack pull-up, 3x the pull-down

* output
XMo1 Y YB VDD VDD sg13_lv_pmos w=0.6u l=0.13u $ drives two a.b-bar inputs
XMo2 Y YB VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ as XMo1
.ends

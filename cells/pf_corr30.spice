* pf_corr30: correction of bit 30, Y = X1.(X3 + X4) + DIR.(X1 xor X4)
.subckt pf_corr30 X1 X3 X4 DIR Y VDD VSS

* input complements
XMi1 X1B X1 VDD VDD sg13_lv_pmos w=0.3u l=0.13u $ min inverter, one TG side
XMi2 X1B X1 VSS VSS sg13_lv_nmos w=0.15u l=0.13u $ as XMi1
XMi3 X4B X4 VDD VDD sg13_lv_pmos w=0.3u l=0.13u $ min inverter, TG gates
XMi4 X4B X4 VSS VSS sg13_lv_nmos w=0.15u l=0.13u $ as XMi3

* pass-transistor XOR
XMx1 XR X4B X1 VSS sg13_lv_nmos w=0.3u l=0.13u $ transmission gate, twice the minimum
XMx2 XR X4 X1 VDD sg13_lv_pmos w=0.3u l=0.13u $ as XMx1
XMx3 XR X4 X1B VSS sg13_lv_nmos w=0.3u l=0.13u $ as XMx1
XMx4 XR X4B X1B VDD sg13_lv_pmos w=0.3u l=0.13u $ as XMx1

* complex gate pull-down
XMn1 YB X1 n1 VSS sg13_lv_nmos w=0.4u l=0.13u $ 2-stack pull-down
XMn2 n1 X3 VSS VSS sg13_lv_nmos w=0.4u l=0.13u $ 2-stack pull-down
XMn3 n1 X4 VSS VSS sg13_lv_nmos w=0.4u l=0.13u $ 2-stack pull-down
XMn4 YB DIR n3 VSS sg13_lv_nmos w=0.4u l=0.13u $ 2-stack pull-down
XMn5 n3 XR VSS VSS sg13_lv_nmos w=0.4u l=0.13u $ 2-stack pull-down

* complex gate pull-up
XMp1 p1 X1 VDD VDD sg13_lv_pmos w=0.9u l=0.13u $ 2-stack pull-up, 2.2x the pull-down
XMp2 p2 X3 VDD VDD sg13_lv_pmos w=0.9u l=0.13u $ 2-stack pull-up, 2.2x the pull-down
XMp3 p1 X4 p2 VDD sg13_lv_pmos w=0.9u l=0.13u $ 2-stack pull-up, 2.2x the pull-down
XMp4 YB DIR p1 VDD sg13_lv_pmos w=0.9u l=0.13u $ 2-stack pull-up, 2.2x the pull-down
XMp5 YB XR p1 VDD sg13_lv_pmos w=0.9u l=0.13u $ 2-stack pull-up, 2.2x the pull-down

* output
XMo1 Y YB VDD VDD sg13_lv_pmos w=0.6u l=0.13u $ drives two a.b-bar inputs
XMo2 Y YB VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ as XMo1
.ends

* pf_corr30: correction of bit 30, Y = X1.(X3 + X4) + DIR.(X1 xor X4)
.subckt pf_corr30 X1 X3 X4 DIR Y VDD VSS

* input complements
XMi1 X1B X1 VDD VDD sg13_lv_pmos w=0.3u l=0.13u $ min inverter, one TG side
XMi2 X1B X1 VSS VSS sg13_lv_nmos w=0.15u l=0.13u $ as XMi1
XMi3 X4B X4 VDD VDD sg13_lv_pmos w=0.3u l=0.13u $ min inverter, TG gates
XMi4 X4B X4 VSS VSS sg13_lv_nmos w=0.15u l=0.13u $ as XMi3

* pass-transistor XOR
XMx1 XR X4B X1 VSS sg13_lv_nmos w=0.3u l=0.13u $ 2x min, drives one NAND2 input pair only
XMx2 XR X4 X1 VDD sg13_lv_pmos w=0.3u l=0.13u $ as XMx1
XMx3 XR X4 X1B VSS sg13_lv_nmos w=0.3u l=0.13u $ as XMx1
XMx4 XR X4B X1B VDD sg13_lv_pmos w=0.3u l=0.13u $ as XMx1

* first level, active low: A = not(X1.(X3 + X4)), C = not(DIR.XR)
XMa1 A X1 VDD VDD sg13_lv_pmos w=0.6u l=0.13u $ as XMc1
XMa2 A X3 a1 VDD sg13_lv_pmos w=1.2u l=0.13u $ 2-stack, twice XMa1
XMa3 a1 X4 VDD VDD sg13_lv_pmos w=1.2u l=0.13u $ as XMa2
XMa4 A X1 a2 VSS sg13_lv_nmos w=0.6u l=0.13u $ as XMc3
XMa5 a2 X3 VSS VSS sg13_lv_nmos w=0.6u l=0.13u $ as XMc3
XMa6 a2 X4 VSS VSS sg13_lv_nmos w=0.6u l=0.13u $ as XMc3
XMc1 C DIR VDD VDD sg13_lv_pmos w=0.6u l=0.13u $ NAND2 pull-up, 58 uA at ss_hot into one Y input
XMc2 C XR VDD VDD sg13_lv_pmos w=0.6u l=0.13u $ as XMc1
XMc3 C XR c1 VSS sg13_lv_nmos w=0.6u l=0.13u $ 2-stack pull-down at the pull-up's strength, XR next to the output as the late input
XMc4 c1 DIR VSS VSS sg13_lv_nmos w=0.6u l=0.13u $ as XMc3

* output, Y = nand(A, C), loads as in pf_corr
XMy1 Y A VDD VDD sg13_lv_pmos w=1.0u l=0.13u $ 96 uA at ss_hot, about 60 ps into 12 fF
XMy2 Y C VDD VDD sg13_lv_pmos w=1.0u l=0.13u $ as XMy1
XMy3 Y C y1 VSS sg13_lv_nmos w=1.0u l=0.13u $ 2-stack pull-down at the PMOS's strength
XMy4 y1 A VSS VSS sg13_lv_nmos w=1.0u l=0.13u $ as XMy3
.ends

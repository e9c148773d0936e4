* pf_corr: even-bit correction, Y = X1.X3 + X4.(X1 + X5) + DIR.(X1 xor X4)
.subckt pf_corr X1 X3 X4 X5 DIR Y VDD VSS

* input complements
XMi1 X1B X1 VDD VDD sg13_lv_pmos w=0.3u l=0.13u $ min inverter, one TG side
XMi2 X1B X1 VSS VSS sg13_lv_nmos w=0.15u l=0.13u $ as XMi1
XMi3 X4B X4 VDD VDD sg13_lv_pmos w=0.3u l=0.13u $ min inverter, TG gates
XMi4 X4B X4 VSS VSS sg13_lv_nmos w=0.15u l=0.13u $ as XMi3

* pass-transistor XOR, X1 when X4 is low, X1B when X4 is high
XMx1 XR X4B X1 VSS sg13_lv_nmos w=0.3u l=0.13u $ 2x min, drives one NAND2 input pair only
XMx2 XR X4 X1 VDD sg13_lv_pmos w=0.3u l=0.13u $ as XMx1
XMx3 XR X4 X1B VSS sg13_lv_nmos w=0.3u l=0.13u $ as XMx1
XMx4 XR X4B X1B VDD sg13_lv_pmos w=0.3u l=0.13u $ as XMx1

* first level, active low: A = not(X1.X3), B = not(X4.(X1 + X5)), C = not(DIR.XR)
XMa1 A X1 VDD VDD sg13_lv_pmos w=0.6u l=0.13u $ NAND2 pull-up, 58 uA at ss_hot into one Y input
XMa2 A X3 VDD VDD sg13_lv_pmos w=0.6u l=0.13u $ as XMa1
XMa3 A X1 a1 VSS sg13_lv_nmos w=0.6u l=0.13u $ 2-stack pull-down at the pull-up's strength
XMa4 a1 X3 VSS VSS sg13_lv_nmos w=0.6u l=0.13u $ as XMa3
XMb1 B X4 VDD VDD sg13_lv_pmos w=0.6u l=0.13u $ as XMa1
XMb2 B X1 b1 VDD sg13_lv_pmos w=1.2u l=0.13u $ 2-stack, twice XMb1
XMb3 b1 X5 VDD VDD sg13_lv_pmos w=1.2u l=0.13u $ as XMb2
XMb4 B X4 b2 VSS sg13_lv_nmos w=0.6u l=0.13u $ as XMa3
XMb5 b2 X1 VSS VSS sg13_lv_nmos w=0.6u l=0.13u $ as XMa3
XMb6 b2 X5 VSS VSS sg13_lv_nmos w=0.6u l=0.13u $ as XMa3
XMc1 C DIR VDD VDD sg13_lv_pmos w=0.6u l=0.13u $ as XMa1
XMc2 C XR VDD VDD sg13_lv_pmos w=0.6u l=0.13u $ as XMa1
XMc3 C XR c1 VSS sg13_lv_nmos w=0.6u l=0.13u $ XR arrives last, so it sits next to the output
XMc4 c1 DIR VSS VSS sg13_lv_nmos w=0.6u l=0.13u $ as XMa3

* output, Y = nand(A, B, C)
* Y drives an a.b-bar input, the TG and Z wire of its own a.b-bar gate, and a 2 fF wire.
XMy1 Y A VDD VDD sg13_lv_pmos w=1.0u l=0.13u $ 96 uA at ss_hot, about 60 ps into 12 fF
XMy2 Y B VDD VDD sg13_lv_pmos w=1.0u l=0.13u $ as XMy1
XMy3 Y C VDD VDD sg13_lv_pmos w=1.0u l=0.13u $ as XMy1
XMy4 Y C y1 VSS sg13_lv_nmos w=1.2u l=0.13u $ 3-stack pull-down, 2x the single PMOS, C next to the output as the late input
XMy5 y1 A y2 VSS sg13_lv_nmos w=1.2u l=0.13u $ as XMy4
XMy6 y2 B VSS VSS sg13_lv_nmos w=1.2u l=0.13u $ as XMy4
.ends

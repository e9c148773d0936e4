* pf_abgate: Z = A and not B
.subckt pf_abgate A B Z VDD VSS
XMp1 AB A VDD VDD sg13_lv_pmos w=0.3u l=0.13u $ small, one NOR input
XMn1 AB A VSS VSS sg13_lv_nmos w=0.15u l=0.13u $ as XMp1

* NOR of AB and B
XMp2 m AB VDD VDD sg13_lv_pmos w=1.2u l=0.13u $ 2-stack pull-up, 4x the pull-down
XMp3 Z B m VDD sg13_lv_pmos w=1.2u l=0.13u $ as XMp2
XMn2 Z AB VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ drives the ROM gate and Z wire
XMn3 Z B VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ as XMn2
.ends

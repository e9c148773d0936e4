* pf_oddbuf: odd thermometer bit, two inverters
.subckt pf_oddbuf A Y VDD VSS
XMp1 m A VDD VDD sg13_lv_pmos w=0.3u l=0.26u $ L 0.26u halves ID/W (51 against 96 A/m at ss_hot), slowed towards the correction delay
XMn1 m A VSS VSS sg13_lv_nmos w=0.15u l=0.26u $ as XMp1
XMp2 Y m VDD VDD sg13_lv_pmos w=1.0u l=0.13u $ drives Z through the a.b-bar TG as the correction cell's output does
XMn2 Y m VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ as XMp2
.ends

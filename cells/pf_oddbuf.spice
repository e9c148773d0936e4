* pf_oddbuf: odd thermometer bit, two inverters
.subckt pf_oddbuf A Y VDD VSS
* long first stage to match the correction cell
XMp1 m A VDD VDD sg13_lv_pmos w=0.3u l=0.26u $ L 0.26u, slowed towards the correction delay
XMn1 m A VSS VSS sg13_lv_nmos w=0.15u l=0.26u $ as XMp1
XMp2 Y m VDD VDD sg13_lv_pmos w=0.6u l=0.13u $ drives two a.b-bar inputs
XMn2 Y m VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ as XMp2
.ends

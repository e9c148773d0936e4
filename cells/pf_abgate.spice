* pf_abgate: Z = A and not B
.subckt pf_abgate A B Z VDD VSS

* A passes to Z while B is low, and B high grounds Z. A reaches the ROM through one
* transmission gate, so the gate costs no stage on the A path and one on the B path.
XMi1 BB B VDD VDD sg13_lv_pmos w=0.3u l=0.13u $ min inverter, drives one TG gate
XMi2 BB B VSS VSS sg13_lv_nmos w=0.15u l=0.13u $ as XMi1
XMtn Z BB A VSS sg13_lv_nmos w=1.0u l=0.13u $ TG, 1.0u each side: 0.6u left Z15 0.21 ns behind Y16 at ss_hot
XMtp Z B A VDD sg13_lv_pmos w=1.0u l=0.13u $ as XMtn, carries the rising Z as B falls
XMpd Z B VSS VSS sg13_lv_nmos w=0.6u l=0.13u $ grounds Z, 109 uA at ss_hot, as strong as the TG
.ends

* pf_srlatch: mutual-exclusion filter, NAND SR latch and completion
.subckt pf_srlatch OUTP OUTN T TB DONE VDD VSS

* exclusion filter
* Each set input is an inverter whose NMOS source is the other comparator output, so it falls
* only once OUTP and OUTN are a threshold apart. A pair rising together or hanging near
* mid-rail leaves both high and the latch holds.
XMfp SPB OUTP VDD VDD sg13_lv_pmos w=0.15u l=0.13u $ min width, only restores SPB at reset and keeps OUTP's load low
XMsp SPB OUTP OUTN VSS sg13_lv_nmos w=1.2u l=0.13u $ 182 A/m at 1.05 V ss_hot, 218 uA into 1.6 um of gate; wider gave no gain in the delay table
XMfn SNB OUTN VDD VDD sg13_lv_pmos w=0.15u l=0.13u $ as XMfp
XMsn SNB OUTN OUTP VSS sg13_lv_nmos w=1.2u l=0.13u $ as XMsp

* NAND latch, T side
XMt1 T SPB VDD VDD sg13_lv_pmos w=1.2u l=0.13u $ set path, 96 A/m at ss_hot gives 115 uA into T's gate loads and wire
XMt2 T TB VDD VDD sg13_lv_pmos w=0.15u l=0.26u $ hold only, 51 A/m at L 0.26u, so XMrt wins by 14x
XMt3 T SPB t1 VSS sg13_lv_nmos w=0.3u l=0.13u $ hold-low stack, not on a timed edge
XMt4 t1 TB VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ as XMt3

* NAND latch, TB side
XMb1 TB SNB VDD VDD sg13_lv_pmos w=1.2u l=0.13u $ as XMt1
XMb2 TB T VDD VDD sg13_lv_pmos w=0.15u l=0.26u $ as XMt2
XMb3 TB SNB b1 VSS sg13_lv_nmos w=0.3u l=0.13u $ as XMt3
XMb4 b1 T VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ as XMt3

* direct reset
* OUTN winning pulls T straight into OUTP, one stage instead of three through TB. Its source
* is OUTP, so at mid-rail (gate and source together) it stays off.
XMrt T OUTN OUTP VSS sg13_lv_nmos w=0.6u l=0.13u $ 109 uA at ss_hot against 8 uA of XMt2; 0.9u cut the fall 10 ps and cost the rise 13 ps
XMrb TB OUTP OUTN VSS sg13_lv_nmos w=0.6u l=0.13u $ as XMrt

* completion, DONE = SPB nand SNB
XMc1 DONE SPB VDD VDD sg13_lv_pmos w=0.3u l=0.13u $ one NAND4 input and 4 fF of wire, 2x min
XMc2 DONE SNB VDD VDD sg13_lv_pmos w=0.3u l=0.13u $ as XMc1
XMc3 DONE SPB c1 VSS sg13_lv_nmos w=0.15u l=0.13u $ min, clears DONE at reset, not timed
XMc4 c1 SNB VSS VSS sg13_lv_nmos w=0.15u l=0.13u $ as XMc3
.ends

* pf_srlatch: mutual-exclusion filter, NOR SR latch and completion
.subckt pf_srlatch OUTP OUTN T TB DONE VDD VSS

* exclusion filter
* Each side passes its input only when the other sits a PMOS threshold below it, so a pair
* rising together or hanging near mid-rail gives two low outputs and the latch holds.
XMfp SP OUTN OUTP VDD sg13_lv_pmos w=1.0u l=0.13u $ passes OUTP once OUTN is a |Vtp| below it
XMdp SP OUTN VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ clears SP while OUTN is up
XMkp SP VDD VSS VSS sg13_lv_nmos w=0.15u l=1.0u $ weak hold-low, L 1u so XMfp wins
XMfn SN OUTP OUTN VDD sg13_lv_pmos w=1.0u l=0.13u $ as XMfp
XMdn SN OUTP VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ as XMdp
XMkn SN VDD VSS VSS sg13_lv_nmos w=0.15u l=1.0u $ as XMkp

* NOR latch, T side
XMt1 t1 SN VDD VDD sg13_lv_pmos w=1.2u l=0.13u $ 2-stack pull-up, 2.4x the pull-down
XMt2 T TB t1 VDD sg13_lv_pmos w=1.2u l=0.13u $ 2-stack pull-up
XMt3 T SN VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ min-delay pull-down into four gate loads
XMt4 T TB VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ as XMt3

* NOR latch, TB side
XMb1 b1 SP VDD VDD sg13_lv_pmos w=1.2u l=0.13u $ as XMt1
XMb2 TB T b1 VDD sg13_lv_pmos w=1.2u l=0.13u $ as XMt2
XMb3 TB SP VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ as XMt3
XMb4 TB T VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ as XMt4

* completion
XMc1 c1 SP VDD VDD sg13_lv_pmos w=0.6u l=0.13u $ NOR, drives only the inverter
XMc2 DONEB SN c1 VDD sg13_lv_pmos w=0.6u l=0.13u $ as XMc1
XMc3 DONEB SP VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ NOR pull-down
XMc4 DONEB SN VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ as XMc3
XMc5 DONE DONEB VDD VDD sg13_lv_pmos w=0.6u l=0.13u $ DONE into one NAND4 input and wire
XMc6 DONE DONEB VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ as XMc5
.ends

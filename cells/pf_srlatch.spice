* pf_srlatch: mutual-exclusion filter, set-reset latch and completion
.subckt pf_srlatch OUTP OUTN T TB DONE VDD VSS

* The comparator outputs reach only gates and the sources of the filter and pass devices. Every
* drain behind them (SPB, SNB, SP, SN) is restored to the same level at each reset, so OUTP and
* OUTN see the same load whichever state T holds.

* exclusion filter
* Each set input is an inverter whose NMOS source is the other comparator output, so it falls
* only once OUTP and OUTN are a threshold apart. A pair rising together or hanging near
* mid-rail leaves both high and the latch holds.
XMfp SPB OUTP VDD VDD sg13_lv_pmos w=0.15u l=0.13u $ min width, only restores SPB at reset and keeps OUTP's load low
XMsp SPB OUTP OUTN VSS sg13_lv_nmos w=0.7u l=0.13u $ 190 A/m at 1.05 V ss_cold, 133 uA into 1.1 um of PMOS gate; 1.2u loaded OUTN and slowed the reset edge
XMfn SNB OUTN VDD VDD sg13_lv_pmos w=0.15u l=0.13u $ as XMfp
XMsn SNB OUTN OUTP VSS sg13_lv_nmos w=0.7u l=0.13u $ as XMsp

* exclusive pass
* SP follows OUTP once OUTP is a PMOS threshold above OUTN, so each side gets an active-high
* set in one stage. The drain is held low through every reset, never at the latch's state.
XMap SP OUTN OUTP VDD sg13_lv_pmos w=0.8u l=0.13u $ 97 A/m at 1.05 V ss_cold, 78 uA into 0.8 um of gate; 1.0u slowed OUTP's own edge more than it sped SP
XMzp SP SPB VSS VSS sg13_lv_nmos w=0.15u l=0.13u $ min, clears SP at reset and is off once SPB falls
XMan SN OUTP OUTN VDD sg13_lv_pmos w=0.8u l=0.13u $ as XMap
XMzn SN SNB VSS VSS sg13_lv_nmos w=0.15u l=0.13u $ as XMzp

* drivers
XMtu T SPB VDD VDD sg13_lv_pmos w=1.1u l=0.13u $ set, 97 A/m at ss_cold gives 107 uA into T's gate loads and wire
XMtd T SN VSS VSS sg13_lv_nmos w=0.8u l=0.13u $ reset, 190 A/m, 152 uA; 1.0u loaded SN and was slower
XMbu TB SNB VDD VDD sg13_lv_pmos w=1.1u l=0.13u $ as XMtu
XMbd TB SP VSS VSS sg13_lv_nmos w=0.8u l=0.13u $ as XMtd

* keeper
* Holds T through reset, while every driver is off. Each driver outpulls it by 3.5x or more.
XMkp1 T TB VDD VDD sg13_lv_pmos w=0.15u l=0.26u $ 59 A/m at ss_cold, 9 uA against 152 uA of XMtd
XMkn1 T TB VSS VSS sg13_lv_nmos w=0.15u l=0.26u $ 192 A/m, 29 uA against 107 uA of XMtu
XMkp2 TB T VDD VDD sg13_lv_pmos w=0.15u l=0.26u $ as XMkp1
XMkn2 TB T VSS VSS sg13_lv_nmos w=0.15u l=0.26u $ as XMkn1

* completion, DONE = SPB nand SNB
XMc1 DONE SPB VDD VDD sg13_lv_pmos w=0.3u l=0.13u $ one NAND4 input and 4 fF of wire, 2x min
XMc2 DONE SNB VDD VDD sg13_lv_pmos w=0.3u l=0.13u $ as XMc1
XMc3 DONE SPB c1 VSS sg13_lv_nmos w=0.15u l=0.13u $ min, clears DONE at reset, not timed
XMc4 c1 SNB VSS VSS sg13_lv_nmos w=0.15u l=0.13u $ as XMc3
.ends

* pf_rom: five precharged NOR bit lines with EVAL foot, keeper and output inverter
.subckt pf_rom Z1 Z2 Z3 Z4 Z5 Z6 Z7 Z8 Z9 Z10 Z11 Z12 Z13 Z14 Z15 Z16 Z17 Z18 Z19 Z20 Z21 Z22 Z23 Z24 Z25 Z26 Z27 Z28 Z29 Z30 Z31 EVAL PRE B0 B1 B2 B3 B4 VDD VSS

* precharge drive
XMq1 PREB PRE VDD VDD sg13_lv_pmos w=1.2u l=0.13u $ drives five 0.8u precharge gates, 2x the NMOS
XMq2 PREB PRE VSS VSS sg13_lv_nmos w=0.6u l=0.13u $ turns the precharge off at the end of PRE, 0.6u

* bit line 0
XMpc0 L0 PREB VDD VDD sg13_lv_pmos w=0.8u l=0.13u $ 77 uA at ss_hot recharges a 16-device line inside the PRE pulse
XMkp0 L0 B0 VDD VDD sg13_lv_pmos w=0.15u l=0.5u $ keeper, L 0.5u gives 9 uA at ff against 250 uA of one Z device and the foot
XMft0 F0 EVAL VSS VSS sg13_lv_nmos w=1.2u l=0.13u $ foot, 218 uA at ss_hot, twice one Z device
XMop0 B0 L0 VDD VDD sg13_lv_pmos w=1.6u l=0.13u $ skewed high, 4x the NMOS, so B rises early in the line fall; B falls only at precharge
XMon0 B0 L0 VSS VSS sg13_lv_nmos w=0.4u l=0.13u $ clears B at precharge, untimed
XMz1 L0 Z1 F0 VSS sg13_lv_nmos w=0.6u l=0.13u $ one per Z, 109 uA at ss_hot, half the foot so the foot never limits one device
XMz3 L0 Z3 F0 VSS sg13_lv_nmos w=0.6u l=0.13u $ as XMz1
XMz5 L0 Z5 F0 VSS sg13_lv_nmos w=0.6u l=0.13u $ as XMz1
XMz7 L0 Z7 F0 VSS sg13_lv_nmos w=0.6u l=0.13u $ as XMz1
XMz9 L0 Z9 F0 VSS sg13_lv_nmos w=0.6u l=0.13u $ as XMz1
XMz11 L0 Z11 F0 VSS sg13_lv_nmos w=0.6u l=0.13u $ as XMz1
XMz13 L0 Z13 F0 VSS sg13_lv_nmos w=0.6u l=0.13u $ as XMz1
XMz15 L0 Z15 F0 VSS sg13_lv_nmos w=0.6u l=0.13u $ as XMz1
XMz17 L0 Z17 F0 VSS sg13_lv_nmos w=0.6u l=0.13u $ as XMz1
XMz19 L0 Z19 F0 VSS sg13_lv_nmos w=0.6u l=0.13u $ as XMz1
XMz21 L0 Z21 F0 VSS sg13_lv_nmos w=0.6u l=0.13u $ as XMz1
XMz23 L0 Z23 F0 VSS sg13_lv_nmos w=0.6u l=0.13u $ as XMz1
XMz25 L0 Z25 F0 VSS sg13_lv_nmos w=0.6u l=0.13u $ as XMz1
XMz27 L0 Z27 F0 VSS sg13_lv_nmos w=0.6u l=0.13u $ as XMz1
XMz29 L0 Z29 F0 VSS sg13_lv_nmos w=0.6u l=0.13u $ as XMz1
XMz31 L0 Z31 F0 VSS sg13_lv_nmos w=0.6u l=0.13u $ as XMz1

* bit line 1
XMpc1 L1 PREB VDD VDD sg13_lv_pmos w=0.8u l=0.13u $ 77 uA at ss_hot recharges a 16-device line inside the PRE pulse
XMkp1 L1 B1 VDD VDD sg13_lv_pmos w=0.15u l=0.5u $ keeper, L 0.5u gives 9 uA at ff against 250 uA of one Z device and the foot
XMft1 F1 EVAL VSS VSS sg13_lv_nmos w=1.2u l=0.13u $ foot, 218 uA at ss_hot, twice one Z device
XMop1 B1 L1 VDD VDD sg13_lv_pmos w=1.6u l=0.13u $ skewed high, 4x the NMOS, so B rises early in the line fall; B falls only at precharge
XMon1 B1 L1 VSS VSS sg13_lv_nmos w=0.4u l=0.13u $ clears B at precharge, untimed
XMz2 L1 Z2 F1 VSS sg13_lv_nmos w=0.6u l=0.13u $ one per Z, 109 uA at ss_hot, half the foot so the foot never limits one device
XMz6 L1 Z6 F1 VSS sg13_lv_nmos w=0.6u l=0.13u $ as XMz2
XMz10 L1 Z10 F1 VSS sg13_lv_nmos w=0.6u l=0.13u $ as XMz2
XMz14 L1 Z14 F1 VSS sg13_lv_nmos w=0.6u l=0.13u $ as XMz2
XMz18 L1 Z18 F1 VSS sg13_lv_nmos w=0.6u l=0.13u $ as XMz2
XMz22 L1 Z22 F1 VSS sg13_lv_nmos w=0.6u l=0.13u $ as XMz2
XMz26 L1 Z26 F1 VSS sg13_lv_nmos w=0.6u l=0.13u $ as XMz2
XMz30 L1 Z30 F1 VSS sg13_lv_nmos w=0.6u l=0.13u $ as XMz2

* bit line 2
XMpc2 L2 PREB VDD VDD sg13_lv_pmos w=0.8u l=0.13u $ 77 uA at ss_hot recharges a 16-device line inside the PRE pulse
XMkp2 L2 B2 VDD VDD sg13_lv_pmos w=0.15u l=0.5u $ keeper, L 0.5u gives 9 uA at ff against 250 uA of one Z device and the foot
XMft2 F2 EVAL VSS VSS sg13_lv_nmos w=1.2u l=0.13u $ foot, 218 uA at ss_hot, twice one Z device
XMop2 B2 L2 VDD VDD sg13_lv_pmos w=1.6u l=0.13u $ skewed high, 4x the NMOS, so B rises early in the line fall; B falls only at precharge
XMon2 B2 L2 VSS VSS sg13_lv_nmos w=0.4u l=0.13u $ clears B at precharge, untimed
XMz4 L2 Z4 F2 VSS sg13_lv_nmos w=0.6u l=0.13u $ one per Z, 109 uA at ss_hot, half the foot so the foot never limits one device
XMz12 L2 Z12 F2 VSS sg13_lv_nmos w=0.6u l=0.13u $ as XMz4
XMz20 L2 Z20 F2 VSS sg13_lv_nmos w=0.6u l=0.13u $ as XMz4
XMz28 L2 Z28 F2 VSS sg13_lv_nmos w=0.6u l=0.13u $ as XMz4

* bit line 3
XMpc3 L3 PREB VDD VDD sg13_lv_pmos w=0.8u l=0.13u $ 77 uA at ss_hot recharges a 16-device line inside the PRE pulse
XMkp3 L3 B3 VDD VDD sg13_lv_pmos w=0.15u l=0.5u $ keeper, L 0.5u gives 9 uA at ff against 250 uA of one Z device and the foot
XMft3 F3 EVAL VSS VSS sg13_lv_nmos w=1.2u l=0.13u $ foot, 218 uA at ss_hot, twice one Z device
XMop3 B3 L3 VDD VDD sg13_lv_pmos w=1.6u l=0.13u $ skewed high, 4x the NMOS, so B rises early in the line fall; B falls only at precharge
XMon3 B3 L3 VSS VSS sg13_lv_nmos w=0.4u l=0.13u $ clears B at precharge, untimed
XMz8 L3 Z8 F3 VSS sg13_lv_nmos w=0.6u l=0.13u $ one per Z, 109 uA at ss_hot, half the foot so the foot never limits one device
XMz24 L3 Z24 F3 VSS sg13_lv_nmos w=0.6u l=0.13u $ as XMz8

* bit line 4
XMpc4 L4 PREB VDD VDD sg13_lv_pmos w=0.8u l=0.13u $ 77 uA at ss_hot recharges a 16-device line inside the PRE pulse
XMkp4 L4 B4 VDD VDD sg13_lv_pmos w=0.15u l=0.5u $ keeper, L 0.5u gives 9 uA at ff against 250 uA of one Z device and the foot
XMft4 F4 EVAL VSS VSS sg13_lv_nmos w=1.2u l=0.13u $ foot, 218 uA at ss_hot, twice one Z device
XMop4 B4 L4 VDD VDD sg13_lv_pmos w=1.6u l=0.13u $ skewed high, 4x the NMOS, so B rises early in the line fall; B falls only at precharge
XMon4 B4 L4 VSS VSS sg13_lv_nmos w=0.4u l=0.13u $ clears B at precharge, untimed
XMz16 L4 Z16 F4 VSS sg13_lv_nmos w=0.6u l=0.13u $ one per Z, 109 uA at ss_hot, half the foot so the foot never limits one device
.ends

* pf_cmp_t17: comparator slice for taps 17 to 24, with its ballast
.subckt pf_cmp_t17 INP INN SMP SMPB CLK CLKB OUTP OUTN TR3 TR2 TR1 TR0 VDD VSS
xcore INP INN SMP SMPB CLK CLKB OUTP OUTN TR3 TR2 TR1 TR0 DIP DIN VDD VSS pf_cmp_core
xbp DIP VSS cap_cmim w=2.4u l=2.4u $ 5.76 um2, set on the schematic's load for a 3.5 to 5 mV step at tt
xbn DIN VSS cap_cmim w=2.4u l=2.4u $ as xbp
.ends pf_cmp_t17

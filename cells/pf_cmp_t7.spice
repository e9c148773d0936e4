* pf_cmp_t7: comparator slice for taps 7 to 16, with its ballast
.subckt pf_cmp_t7 INP INN SMP SMPB CLK CLKB OUTP OUTN TR3 TR2 TR1 TR0 VDD VSS
xcore INP INN SMP SMPB CLK CLKB OUTP OUTN TR3 TR2 TR1 TR0 DIP DIN VDD VSS pf_cmp_core
xbp DIP VSS cap_cmim w=2.4u l=2.4u $ 5.76 um2, set on the drawn slice's load for a step of about 4.5 mV at tt
xbn DIN VSS cap_cmim w=2.4u l=2.4u $ as xbp
.ends pf_cmp_t7

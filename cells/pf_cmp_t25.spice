* pf_cmp_t25: comparator slice for taps 25 to 31, with its ballast
.subckt pf_cmp_t25 INP INN SMP SMPB CLK CLKB OUTP OUTN TR3 TR2 TR1 TR0 VDD VSS
xcore INP INN SMP SMPB CLK CLKB OUTP OUTN TR3 TR2 TR1 TR0 DIP DIN VDD VSS pf_cmp_core
xbp DIP VSS cap_cmim w=3u l=3u $ 9 um2, set on the drawn slice's load for a step of about 4.5 mV at tt
xbn DIN VSS cap_cmim w=3u l=3u $ as xbp
.ends pf_cmp_t25

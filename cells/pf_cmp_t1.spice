* pf_cmp_t1: comparator slice for taps 1 to 6, without ballast
.subckt pf_cmp_t1 INP INN SMP SMPB CLK CLKB OUTP OUTN TR3 TR2 TR1 TR0 VDD VSS
* no ballast: tap 1 steps by 3.4 to 4.8 mV at tt on the drawn slice, and decides slowest at ss_cold
xcore INP INN SMP SMPB CLK CLKB OUTP OUTN TR3 TR2 TR1 TR0 DIP DIN VDD VSS pf_cmp_core
.ends pf_cmp_t1

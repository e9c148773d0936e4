* pf_slicebed: the converter's clock generator for the slice benches, loaded as in the converter
.subckt pf_slicebed PIN CLK CLKB SMP SMPB VDD VSS absent=29

xclkbuf CLKPIN PIN VDD VSS sg13g2_buf_4
xclock CLKPIN CLK CLKB SMP SMPB CK VDD VSS pf_clkgen

* spine wires, as in pf_frontend
cclk CLK VSS 500f
cclkb CLKB VSS 500f
csmp SMP VSS 64f
csmpb SMPB VSS 64f
cck CK VSS 30f

* clock inputs of the slices that the bench leaves out
* Gate loads at about 1.7 fF/um (sizing tables, tt): foot and two reset devices on CLK, the
* latch tail on CLKB, two 3 um NMOS switches on SMP and two 2 um PMOS switches on SMPB.
cgclk CLK VSS {absent*8.5f}
cgclkb CLKB VSS {absent*1.7f}
cgsmp SMP VSS {absent*10f}
cgsmpb SMPB VSS {absent*6f}
.ends

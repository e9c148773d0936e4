Trim and clock benches that could not run
=========================================

Three bench faults stopped early runs before any figure came out.

The trim bench's netlist held only pf_cmp, because its configuration named that one cell, and
ngspice stopped on the unknown pf_ladder. The bench now lists every block its deck uses
(pf_cmp, pf_ladder, pf_clkgen, pf_srlatch and the kit buffer).

One trim sample stopped because slice 9 had not split its outputs 1.6 ns after CLK rose
(0.603 and 0.564 V). A comparator left that close to its threshold resolves, but late. A slice
still undecided at 1.6 ns was then run again to 3.2 ns and then to 6.4 ns, and only one still
undecided after that failed the bench. The bench now halts one transient at 2.0 ns and resumes it
to 2.4, 3.2 and 6.4 ns instead of running it again (Trim search and reference ladder, Run time).

The clock generator bench used ``.param vdd`` inside its ``.control`` block, where ngspice cannot
see it, so every measure failed, and at a 2 ps step over 21 ns it ran out of time. It now reads
the supply from ``v(vdd)`` and measures the second cycle at a 5 ps step (68 s).

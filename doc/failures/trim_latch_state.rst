Trim thresholds that follow the SR latch's starting state
==========================================================

In the trim bench a slice's decision at a fixed code and input can change from one round to the
next when only the other slices' inputs change. In sample 4 of the last CI run, slices 11, 23 and
26 had finished their searches and were held at one code and input, 2.0 to 2.7 mV above their
measured thresholds. They decided high in one round and low in the next, in which 21 other slices
had moved by 1 to 2 mV. Sample 6 of that run shows the same on five finished slices, and sample
10 on one.

Both rounds were replayed with the same seed (schematic, tt). The held input difference of each of
the three slices agreed within 1 uV between the rounds, and the first stage's differential at
1.2 ns within 0.05 mV. The operating point did not agree. It had put their pf_srlatch outputs in
different states (t11 and t23 at 1.2 V in one round and at 0 V in the other, t26 at 1.2 V and then
0.53 V), and each decision followed its latch's starting state. At the first round of sample 1 the
operating point left five of the 17 latches that were printed at 0.52 to 0.56 V, between their
stable states.

Cause
-----

The operating point comes from gmin stepping, which lands each SR latch, a bistable circuit with
both inputs low in reset, in a state that depends on the whole deck's inputs. pf_srlatch has the
sources of its set devices (XMsp, XMsn) and reset devices (XMrt, XMrb) on the comparator outputs,
so its state most likely loads OUTP and OUTN unequally while they rise together. That last step is
read from the netlist and was not simulated on its own. The shift it gives reached about 2 mV at
the input in these samples.

In the converter the latch holds the previous decision through reset, so the same shift would
appear as a threshold that depends on the previous code. That has not been measured.

Effect on the bench
-------------------

The trim figures depend on the order of the search's rounds. A search that took one round fewer
for the untrimmed threshold (dropping a halving that only rounding had added, see Trim search and
reference ladder, Run time) put every later request one round earlier. Samples 1, 2, 3, 5, 7 and 9 kept their codes,
steps and residuals within 0.03 mV. Sample 4 moved residuals by up to 1.0 mV and steps by up to
1.6 mV and changed slice 27's code from 1010 to 1001 (residual 1.98 to -3.05 mV, error_after_mv
2.58 to 3.05 mV). Sample 6 changed slice 18 from 0110 to 0101 and sample 8 slice 28 from 1001 to
1010, and sample 10 moved one step by 0.66 mV. The bench therefore keeps the CI run's sequence of
requests.

Fix
---

pf_srlatch no longer has a device with its drain on T or TB and its source on a comparator
output. The outputs now reach only gates and the sources of the filter and of a PMOS pass whose
drain is cleared at every reset, so both outputs carry the same load in either state
(doc/notes_encoder.rst, SR latch). The prevdec bench measures the tap-16 slice's threshold from
both latch states and after both previous decisions. With the previous latch it gave 1.270 mV
between the two latch states at tt (scratch copy, schematic). With the new latch the four
thresholds of the extracted slice lie within 0.05, 0.20, 0.15 and 0 mV at tt, ss_hot, ss_cold and
ff_hot (CI run at 3fba8cf).

In the same CI run the trim bench, with the new latch, gave 2.06 to 2.44 mV after trim and 15.75
to 27.75 mV before it over the ten samples, against 2.06 to 2.69 and 15.25 to 24.25 mV with the
previous latch.

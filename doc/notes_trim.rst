Trim search and reference ladder
================================

Ladder
------

pf_ladder is 32 equal rppd units (w = 4 um, l = 0.5 um, about 50 ohm each) from VREFN to VREFP,
1.6 kohm and 250 uA in all, so tap k sits at VREFN + k x 12.5 mV. Each tap has a 5.5 x 5.5 um
cap_cmim (about 45 fF) to ground. Each slice samples its tap onto a 40 fF hold capacitor, so the
tap gives back part of its charge when tracking starts and must settle again within the sampling
window; 45 fF takes part of that step and lets the tap recover in about 0.4 ns (pf_ladder's
comments). The 10 ohm bench references shift the end taps by about 2.3 mV, which the trim takes
up with the comparator offsets.

Trim search
-----------

benches/trim.py is the trim bench. It runs as a signoff command and builds one deck with the
ladder, the clock input buffer (sg13g2_buf_4), pf_clkgen with the converter's spine and sampling
wire loads (netlist/pf_slicebed.spice, typed out by netlist/gen_levels.py) and all 31 pf_cmp slices, each loaded by its pf_srlatch. Every slice has its own input source of 31 x 100 ohm with a 31st of the VIN wire
load, so that it sees its share of the converter's kick on VIN. All slices are in one deck
because each comparator must draw its own mismatch. One ngspice process stays open, and each
round sets every slice's input and trim code with ``alter``, runs one sample and evaluation from
reset (to 2.0 ns) and reads the final output levels.

Each slice runs its own search (benches/trim_search.py), and the slices move in lockstep, one
request each per round:

1. The untrimmed threshold at code 1000, bisected to 0.125 mV in a 32 mV window.
2. The four bits from the MSB on the comparator's decision at the ideal threshold.
3. The thresholds at the code found and at the next one, bisected to 0.05 mV, and the nearer of
   the two is kept.

A request already decided is never simulated again. A threshold outside its window is followed
outward in doubling steps (at most four) and then bisected, so a slice beyond the trim's reach
still prints its error. When every code lies on one side of the ideal, the end code that is known
to be out is followed first and its neighbour is searched from there. A comparator that has not
split its outputs at 2.0 ns is run again to 3.2 ns and then 6.4 ns, and one still undecided
fails the bench. So does any ngspice error, a missing or garbled level, or a search that runs
past its bound on rounds.

The bench prints, per slice, sliceN_code, sliceN_step_mv, sliceN_residual_mv and
sliceN_before_mv, and then error_after_mv (the worst residual, row trim_error) and
error_before_mv (the worst untrimmed error, row trim_error_before).

Results
-------

The figures below come from ``signoff sim`` of the trim bench at tt (1.2 V, 27 C) with the ten
mismatch samples that the row names (``--samples 10``, signoff's fixed seeds, five at once on
the 8-core machine beside three converter runs), schematic, with the sampled front end (40 fF
hold capacitors, the 8 um pair, the graded ballast of netlist/gen_levels.py).

=========  ===================  ==================  ======  ==================
Sample     error_before_mv      error_after_mv      Rounds  ngspice time
=========  ===================  ==================  ======  ==================
1          15.44                2.20                29      477 s
2          24.84                2.14                29      555 s
3          13.28                2.20                29      488 s
4          18.72                2.58                29      468 s
5          20.59                2.23                29      518 s
6          25.19                2.14                29      437 s
7          12.84                2.08                29      462 s
8          15.97                2.05                29      552 s
9          19.56                2.11                29      477 s
10         16.09                2.23                29      444 s
=========  ===================  ==================  ======  ==================

The row trim_error (3.75 mV) is met on every sample, worst 2.58 mV. The residuals are set by the
code steps (3.8 to 4.9 mV at tt in trimrange), since the nearer of two codes is kept. Every
untrimmed threshold lies within 25.2 mV of its ideal, inside the 29.3 mV reach at tt.

Earlier designs
---------------

With the first unsampled slice every threshold sat 56 to 144 mV above its ideal, every search
ended on 0000, and error_after_mv was 92.4 and 95.8 mV. With 3.1 kohm of isolation in each slice's
inputs and 150 fF taps it was 15.3 and 20.8 mV (before trim 61.6 and 66.1 mV), and CI's ten
samples read 8.5 to 48.0 mV. Both failed on the comparators' kick, which the next section
measures; the sampled front end took the kick off VIN and the taps (doc/failures/kickback.rst).

Kick on the taps and on VIN (unsampled slice)
---------------------------------------------

All 31 first stages discharge their drains by 1.2 V during each evaluation and recharge them in
reset, and the 32 um input pairs couple both edges into their inputs. We measured it with a
one-off deck (not kept in the project) that runs the trim bench's circuit at 250 MHz, mid-scale
trim, each input at its ideal threshold, at tt, schematic. It reads each input against its ideal
value just before the second evaluation and when that comparator's outputs split:

=====================================  ==========  ===========  ===========
Against the ideal value                Tap 1       Tap 16       Tap 31
=====================================  ==========  ===========  ===========
tap, end of reset                      +9.7 mV     +64.2 mV     +5.2 mV
tap, at the decision                   -12.0 mV    -54.3 mV     -22.1 mV
VIN share (3100 ohm), at the decision  -71.2 mV    -102.5 mV    -104.4 mV
VIN minus tap, at the decision         -59.3 mV    -48.2 mV     -82.3 mV
=====================================  ==========  ===========  ===========

The ladder's budget (0.1 LSB of kick at the decision on every tap) is missed by up to 48 times,
with the taps 12 to 60 mV low at the decision. The ladder does not recover within the 2 ns reset
either, so the taps start each evaluation 5 to 64 mV high. The VIN share is kicked harder still
(71 to 110 mV low), and VIN ends up 43 to 82 mV below its tap at the decision, which moves every
threshold up. That matches the trim bench in sign and size. The trim bench evaluates once from a
settled start, so its ladder carries no kick from a previous cycle, and its thresholds will not
match the converter's exactly while the kick is this large.

A single slice with a stiff tap (50 ohm and 150 fF) and its VIN share of 3100 ohm moves its
threshold by 150 to 200 mV (nominal devices, tt). With the same stiff source on both inputs it
lands 2 to 5 mV above its tap, about the half step by which code 1000 sits off centre.

More tap decoupling alone would make matters worse, since VIN's kick would then stand alone. The
kick has to be cut where it starts, in pf_cmp (for example by isolating the input pair's drains
from the first-stage nodes, or with a much smaller pair), and the ladder's decoupling sized
again afterwards.

The isolation in pf_cmp followed from this, and then the sampled front end, which ended the
kick on VIN and the ladder (doc/failures/kickback.rst).

Not run yet: the trim bench at other corners, and a kick bench in the project.

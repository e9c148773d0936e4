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
reset, halts the transient at 2.0 ns and reads the output levels there.

Each slice runs its own search (benches/trim_search.py), and the slices move in lockstep, one
request each per round:

1. The untrimmed threshold at code 1000, bisected to 0.5 mV within 32 mV of the ideal.
2. The four bits from the MSB on the comparator's decision at the ideal threshold.
3. The thresholds at the code found and at the next one, bisected to 0.125 mV within 8 mV of the
   ideal, and the nearer of the two is kept.

A sample takes 22 rounds: seven halvings for the untrimmed threshold, three new code decisions
(code 1000 at the ideal was the first halving) and six halvings for each trimmed threshold (its
first point, at the ideal, is a code decision). Each threshold is printed as the middle of its
last bracket, so a residual is within 0.0625 mV of the true one and an untrimmed error within
0.25 mV. That is small against a trim step of about 4.5 mV at tt and the 3.75 mV of trim_error.
When the two codes lie within 0.125 mV of the same distance from the ideal, either can be kept,
and the one kept is then at most 0.125 mV further out than the other.

A request already decided is never simulated again. A threshold outside its window is followed
outward in doubling steps (at most four) and then bisected, so a slice beyond the trim's reach
still prints its error. When every code lies on one side of the ideal, the end code that is known
to be out is followed first and its neighbour is searched from there. When a comparator has not
split its outputs at 2.0 ns, the same transient resumes and is read again at 2.4 and 3.2 ns and
at its end, 6.4 ns. One still undecided there fails the bench. So does any ngspice error, a read
that has not reached its check's time, a missing or garbled level, or a search that runs past
its bound on rounds.

The bench prints, per slice, sliceN_code, sliceN_step_mv, sliceN_residual_mv and
sliceN_before_mv, and then error_after_mv (the worst residual, row trim_error) and
error_before_mv (the worst untrimmed error, row trim_error_before).

Results
-------

The figures below come from ``signoff sim signoff/pemroflash.toml trim --corner tt --samples 10
-j 2 --out /tmp/trimfast/final10``, the 22-round search at tt (1.2 V, 27 C) with signoff's fixed
seeds, on the schematic with the sampled front end (40 fF hold capacitors, the 8 um pair, the
graded ballast of netlist/gen_levels.py). The columns marked CI are from the CI run at commit
90f9469 (``.ci/run``), which still used the 29-round search. Times are ngspice's CPU time as the
bench prints it, with other simulations sharing the machine.

======  ===============  ===============  ==============  ==============  =======  =======
Sample  error_before_mv  error_before_mv  error_after_mv  error_after_mv  CPU      CPU
        in CI                             in CI                           in CI
======  ===============  ===============  ==============  ==============  =======  =======
1       15.59            15.75            2.33            2.31            383 s    354 s
2       24.84            24.75            2.48            2.44            364 s    330 s
3       13.28            13.25            2.45            2.44            357 s    307 s
4       18.66            18.75            2.77            2.81            388 s    370 s
5       20.53            20.75            2.42            2.44            354 s    286 s
6       25.44            25.25            2.36            2.31            357 s    267 s
7       12.78            12.75            2.27            2.31            367 s    270 s
8       15.44            15.25            2.23            2.19            365 s    261 s
9       19.56            19.75            2.27            2.31            361 s    298 s
10      16.19            16.25            2.27            2.31            352 s    288 s
======  ===============  ===============  ==============  ==============  =======  =======

The row trim_error (3.75 mV) is met on every sample, worst 2.81 mV (sample 4, slice 13). The
residuals are set by the code steps (3.50 to 6.50 mV in this run), since the nearer of two codes
is kept. Every untrimmed threshold lies within 25.3 mV of its ideal, inside the 29.3 mV reach
that trimrange measured at tt.

Since then the slices are drawn, and the trim bench simulates their extraction with the trim
units set against it (doc/notes_cmp.rst, Trim). In the CI run at commit 9f925be the ten samples
gave, in order:

==============================  ==============================================================
error_after_mv                  2.44, 2.19, 2.69, 2.44, 2.31, 2.31, 2.06, 2.19, 2.56, 2.31
error_before_mv                 18.75, 17.75, 24.25, 21.25, 15.75, 20.75, 17.25, 15.25, 17.75,
                                18.25
==============================  ==============================================================

The row is met on every sample, worst 2.69 mV, and every untrimmed threshold lies within the
31.3 mV reach that trimrange measures at tt on the extraction.

Run time
--------

A round of the search is one operating point and one transient of the whole deck, and both cost
Newton iterations at about 12 ms each, nearly all of it in loading the PSP devices. We profiled
the first round of sample 1 with ngspice's ``rusage`` in an interactive session on the bench's own
deck (schematic, tt, one thread):

=============================================  ===========  =========
Part of the round                              Iterations   Time
=============================================  ===========  =========
operating point, 100 of direct Newton that     341          4.1 s
fails, then dynamic gmin stepping
transient to 2.0 ns, 148 steps kept and 29     649          8.8 s
rejected
=============================================  ===========  =========

A sample in the last CI run took 29 rounds, and 3 to 11 of them ran a second time to 3.2 ns
because a slice had not split at 2.0 ns. Two changes were kept:

- ``noopiter``. Direct Newton never converges on this deck (it still failed after 1000
  iterations), so the operating point now starts with gmin stepping. It takes 240 iterations
  instead of 341 and gives the same node voltages to ten digits.
- One transient per round, halted and resumed. ngspice runs each round's transient towards
  6.4 ns but halts it at 2.0 ns, where the bench reads the outputs. When a slice has not split, the
  same transient resumes and is read again at 2.4 and 3.2 ns and at its end. A late slice now
  costs the added 0.4 ns (1.2 to 1.6 s) instead of a new operating point and 3.2 ns of transient
  (about 16 s). Every late slice in these runs had split by 2.4 ns.

Neither changes a request or a decision, so the search asks the same 29 rounds as before.

These were tried and not kept:

- A larger step limit. With tmax at 100 or 200 ps the first round kept 124 steps but rejected 49,
  for 662 transient iterations against 649, so it gained nothing.
- reltol 1e-3, as in the converter decks. A copy of the bench with it (and noopiter), run outside
  signoff on signoff's header and netlist for sample 1, took 381 s against 462 s, but its untrimmed
  thresholds moved by -0.16 to +0.13 mV (25 of 31 by more than 0.05 mV), the residuals by -0.16 to
  +0.06 mV, and slice 12 changed from code 1000 to 1001 (a near tie, -2.20 against +2.14 mV).
  Sample 1 keeps its figures when its requests are reordered (see below), so this is the
  tolerance's own effect, and it is more than the search's 0.05 mV.
- Reads every 0.1 ns from 1.3 ns. Each resume costs about three short steps (168 steps to 2.0 ns
  against 148), and 17 of the 28 rounds of sample 1 in that run (which also had the round fewer
  below) needed 2.0 ns all the same, so the early reads cost about as many steps as they saved.
- One round fewer. The untrimmed threshold is bisected from a 64 mV window, which should reach
  0.125 mV in nine halvings, but rounding of the window's width adds a tenth. Without it a sample
  takes 28 rounds, and the untrimmed thresholds move by 0.03 mV. It also moves every later request
  one round earlier, and in samples 4, 6, 8 and 10 that changed residuals and steps by up to
  1.6 mV and three codes, because a slice's threshold follows the state in which the operating
  point leaves its SR latch (failure notes, Trim thresholds that follow the SR latch's starting
  state). It was taken out again.
- A narrower window for the trimmed thresholds, from the untrimmed threshold and the steps. From
  the CI run's printed figures (310 slices), the first code's threshold predicted with a 4.3 mV
  step misses by up to 2.3 mV, and the second code's, from the first and that slice's mean step,
  by up to 4.4 mV (standard deviation 0.59 mV). A window that saves a round would then miss on
  some slice in most samples, and its widening costs six or seven rounds, which in lockstep every
  slice waits for. It would also reorder the requests as above. It was not run on the bench.
- Nodesets on the latch outputs (direct Newton still failed, 344 iterations) and gminfactor=100
  (207 iterations instead of 240). The latter changes the gmin path that sets the latch states,
  so it was not taken and not run on the bench.

Times and figures
~~~~~~~~~~~~~~~~~

All runs are of the schematic at tt with signoff's fixed seeds (sample k has seed k), one thread
each, on the 8-core machine while other simulations shared it. ``signoff sim`` takes
``--samples`` of 0 or at least 2, so the single sample before the change ran as the first of two
(``signoff sim signoff/pemroflash.toml trim --corner tt --samples 2 -j 1 --out /tmp/trim_base``,
sample 2 stopped after sample 1 had finished). The ten samples after it ran with
``signoff sim signoff/pemroflash.toml trim --corner tt --samples 10 -j 2 --out /tmp/trim_final10``.
The time is ngspice's CPU time as the bench prints it (ngspice_cpu_s), and wall_s was within 10 s
of it.

======  ==========  ============  =========  ==========  ===============
Sample  CI run (s)  Reruns in CI  After (s)  Late reads  Printed figures
======  ==========  ============  =========  ==========  ===============
1       567.0       5             409.7      5           the same
2       630.2       10            400.1      10          the same
3       539.5       7             382.8      7           the same
4       481.1       3             405.2      3           the same
5       553.1       9             371.3      9           the same
6       480.0       5             367.4      5           the same
7       543.8       4             373.5      4           the same
8       578.4       11            369.6      11          the same
9       495.4       6             374.8      6           the same
10      489.4       5             364.1      5           the same
======  ==========  ============  =========  ==========  ===============

Before the change, sample 1 took 462 s on this machine, 105 s less than in the CI run for the same
requests, so the load alone moves these times by some 20%. For a comparison at one load, the first
round of sample 1 was run both ways side by side in interactive sessions on the bench's deck:

=====================  =============================  ============================
Round 1 of sample 1    Before                         After
=====================  =============================  ============================
to the read at 2.0 ns  990 iterations, 13.9 s         892 iterations, 12.7 s
a late slice           rerun to 3.2 ns, 1170, 16.3 s  resumed to 2.4 ns, 69, 1.0 s
=====================  =============================  ============================

With 29 rounds and five late slices, sample 1 comes to about 34,600 iterations before and 26,200
after (24% fewer), and sample 2, with ten, to about 40,400 and 26,600 (34% fewer). These are
estimates from that one round.

Every printed line of every sample other than the times is the same as in the CI run: codes,
steps, residuals, untrimmed errors, error_after_mv, error_before_mv and rounds. Both changes keep
every request and decision of the search as it was.

A sample still took about 6.5 minutes after these two changes. What was left was 29 rounds of an
operating point and a 2 ns transient, and the coarser brackets below took out seven of them.

Coarser brackets
~~~~~~~~~~~~~~~~

The search bisected the untrimmed threshold to 0.125 mV and the trimmed thresholds to 0.05 mV,
29 rounds a sample. It now stops at 0.5 and 0.125 mV (see Trim search for the reasoning), 22
rounds a sample. The bisection now counts its halvings from the window and the resolution,
because comparing the bracket's width with the resolution in floating point had added a tenth
halving to the untrimmed search (the round that the trial of one round fewer, above, took out).

Samples 1 and 2 ran both ways, one after the other at a similar load, with ``signoff sim
signoff/pemroflash.toml trim --corner tt --samples 2 -j 2`` (run folders /tmp/trimfast/base2
before the change and /tmp/trimfast/after2 after it, schematic):

======  ======  ==========  ===========  ============
Sample  Rounds  Late reads  ngspice CPU  Per round
======  ======  ==========  ===========  ============
1       29      6           403.7 s      13.9 s
1       22      2           286.5 s      13.0 s
2       29      5           383.7 s      13.2 s
2       22      3           268.1 s      12.2 s
======  ======  ==========  ===========  ============

That is 29% and 30% less, about 4.6 minutes a sample instead of 6.6. The per-round figure
includes the deck's set-up (about 6 s) and the late reads, which are fewer, most likely because
fewer requests now sit very close to a threshold. The ten samples of the Results table took 261
to 370 s each, against 352 to 388 s in the CI run with the 29-round search.

The nominal sample (``--samples 0``, no mismatch) ran both ways side by side, the old search from
a clone of commit 90f9469 (run folders /tmp/trimfast/nom_before and /tmp/trimfast/nom_after). It
took 18 rounds and 202.5 s against 22 rounds and 251.3 s, since code 1000 is one of the two
trimmed codes on most slices there and its points are shared. error_after_mv read 2.44 against
2.39 mV. Slice 6 is a tie, with codes 1000 and 0111 at +2.39 and -2.44 mV, and the coarser bracket
keeps 0111. All other codes are the same, the residuals at the same code are within 0.047 mV and
the untrimmed errors within 0.22 mV.

Every request of the new search is also one of the old search, since the windows are the same
and the halvings are a prefix of the old ones. Replaying the decisions that the CI run logged
through the new search therefore predicts the new figures, as long as a slice decides the same
way at the same code and input. Against the CI run, the ten samples give:

- error_after_mv within 0.047 mV on every sample (largest change +0.047 mV, sample 4, 2.77 to
  2.81 mV).
- The same codes on 308 of the 310 slices. Sample 3 slice 29 is a tie. Its codes 1000 and 0111 sit
  at +2.33 and -2.31 mV, 0.016 mV apart in distance, and the coarser bracket keeps 0111. Sample 8
  slice 28 changed from 1001 to 1010, see below.
- Residuals at the same code within 0.08 mV in samples 1, 2, 3, 5, 7, 8 and 9, within 0.20 mV in
  sample 10, and within 1.02 mV in sample 4 (15 slices moved by more than 0.1 mV) and 0.95 mV in
  sample 6 (6 slices).
- Untrimmed errors within 0.22 mV (half the new bracket is 0.25 mV).
- Steps within 0.094 mV, except on the slices whose residuals moved by more.

Samples 1, 2, 3 and 5 came out exactly as the replay predicts (in sample 1 slices 6 and 12 tie
for the worst residual, and the bench names 12 as before). The larger moves come from
decisions that did not repeat: the new run decided at least once on the other side of the CI
run's bracket for the same code, by up to 1.4 mV, on 21 slices in sample 4, 11 in sample 6
and one each in samples 8 and 10. In samples 7 and 9 one slice (27) decided the other way exactly
at the edge of its old bracket, within 0.03 mV of its threshold, which moved that residual by
0.08 mV. Samples 4, 6, 8 and 10 are the ones that moved when the requests were shifted by one round
before (Trim thresholds that follow the SR latch's starting state), and sample 8 slice 28 is the
slice that changed code then. Its step read 2.34 mV in the CI run and 4.00 mV now, so the CI
run's small step was most likely one threshold taken with the latch in the other state.

To check the cause, sample 4 was run both ways once more outside signoff, on signoff's header and
netlist for that sample, with each pf_srlatch's T printed at the start of every round (the
operating point). Both runs printed the same figures as their signoff runs. In the new run, 32
decisions went against the old run's bracket, and in every one of them the latch had started in
a different state from the old decisions it contradicts (T high, low, or left between 0.3 and
0.9 V by the operating point). In the 28 of them where the latch had settled, the slice decided
the way its latch already pointed: above the threshold with T high, below it with T low. The
comparator thus favours the decision that its SR latch holds, by at least 0.9 mV at the input in
sample 4 and most likely 1.4 mV on slice 28 of sample 8, which in the converter would be a
threshold that follows the previous code.

trim_error is met on every sample with the same margin, and every code but these two is kept,
so the change was kept. The figures of samples 4, 6, 8 and 10 will move again with any change to
the order of the requests until the SR latch's starting state is fixed.

Tried or measured and not taken:

- An earlier first check. In samples 4 and 6 (44 rounds, run outside signoff on signoff's header
  and netlist) the last slice of a round split its outputs by 0.48 V between 1.39 and 2.05 ns,
  and only 2 rounds were done by 1.6 ns and 24 by 1.8 ns. A check at 1.8 ns would save 0.2 ns in
  about half of the rounds and cost a resume in the rest.
- Setting the SR latches with ``.ic`` before each round. The operating point then takes 146
  iterations instead of 240 (round 1 of sample 1, interactive), and the transient is unchanged
  (365 and 366 iterations to 0.8 ns). If the latch state is what moves the thresholds, this would
  also make them independent of the order of the requests. But it fixes the state that every
  threshold is measured in, which changes what the bench measures, so it was not run on the
  bench.
- A profile of round 1 of sample 1 shows where the rest goes: 240 iterations for the operating
  point, 365 for the transient to 0.8 ns (the clock edges through the input delay, the sampling
  switches opening and CLK rising, 84 accepted points) and 313 from 0.8 to 2.0 ns.

A sample now takes 4.4 to 6.2 minutes of one core in the ten-sample run, and 4.5 and 4.8 minutes
in the pair run side by side with the old search, short of the 3 minutes that were aimed at.
The search cannot lose many more rounds with bisection in lockstep. Coarser trimmed brackets
(0.25 mV) would save two rounds and let a residual drift by 0.125 mV, and the untrimmed search at
1 mV one more. A larger saving needs a cheaper round. One way is to run the rounds as clock
cycles of one transient, with the inputs set between cycles, so that no round needs its own
operating point and each SR latch starts from its own last decision, as in the converter. That
changes what the bench measures (the latch state and the ladder's recovery from the previous
cycle), so it was not tried here.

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

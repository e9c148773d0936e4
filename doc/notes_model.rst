Behavioural model
=================

The model (model/) converts a sine the way the converter does, one sample at a time, and gives
the SNDR of the specification's sndr row. It is built from parameters that the model bench
simulates at the corner, so a figure of the model is only as good as the blocks it was taken
from. We use it at ss_hot and ss_cold, where the row is judged.

The model
---------

For each sample n at instant t(n) and each slice k (thresholds T(k) at the kept trim codes):

1. Aperture. Slice k samples VIN at t(n) + d(k), where d(k) is the slice's aperture delay on a
   rising or a falling input (the sign of the slope at t(n)) less the mean over the 31 slices.
2. Tracking memory. The hold node keeps a fraction m of what it held before,
   h(k, n) = x + m(x) (h(k, n-1) - x), where x is the level sampled and m(x) is interpolated
   between the four levels at which it was simulated.
3. Comparator. The slice compares h(k, n) with T(k) + s(k) L(k, n-1), where L is the latch's
   last decision and s(k) the threshold's shift when the latch holds 1, plus a Gaussian noise of
   the estimated sigma (seed 1).
4. Metastability. The decision time is t = a(k) - tau(k) ln(v / 1 V) for an overdrive of
   magnitude v. A slice whose time is longer than half the clock period has not decided when
   CLK falls and keeps its last decision, as the pf_srlatch does.
5. Encoder. The 31 decisions go through netlist/enc_logic.py (the correction cells, the a.b-bar
   gates and the ROM) with DIR from the slope tracker's reference, model/slope.py. The code
   encoded in cycle n uses the DIR that the tracker registered from codes n-2 and n-3, because
   D changes just after CLK and the tracker compares it on the next edge.

Thresholds are the ladder's taps (32 units of 1597/32 ohm between two 10 ohm feeds) plus each
slice's offset at code 1000. The trim adds the four bits' steps to that, each bit's step taken
on its own from code 1000 (bit 3 from 0000 to 1000). The trim search of benches/trim_search.py
runs on these thresholds at tt, with the trim bench's windows and resolutions and its
nearest-code choice, and the codes found are kept at the corner, as a part with static trim
must. ``model.thresholds.trim`` does this for any set of untrimmed thresholds and code offsets,
and ``model.thresholds.dnl_inl`` gives DNL (codes 1 to 30) and INL (the 31 thresholds) in LSB
against the ideal thresholds VREFN + k x 12.5 mV.

SNDR, SFDR and ENOB come from a coherent record of 4096 samples with 1637 cycles (0.3997 fs)
at -0.5 dBFS, without a window. The codes are taken as they are, and every bin other than DC
and the tone counts as noise and distortion. An ideal 5-bit quantiser gives 30.9 dB on this
record (6.02 x 5 + 1.76 - 0.5 = 31.4 dB for a full-precision sine).

The model bench
---------------

benches/model_bench.py is a command bench (``model`` in signoff/pemroflash.toml). It writes its
own decks, each including $SIGNOFF_HEADER (or a tt copy of it) and $SIGNOFF_NETLIST, so the
slices are simulated extracted. Only the slices at taps 1, 16, 24 and 31 are simulated, one of
each ballast group (pf_cmp_t1, pf_cmp_t7, pf_cmp_t17 and pf_cmp_t25), each on its own tap of
the loaded ladder, with the clock bed of the trim bench (netlist/pf_slicebed.spice), its
pf_srlatch and its share of the converter's VIN source (3.1 kohm and a 31st of the VIN wire).
Every parameter of the other taps is interpolated linearly in the tap number, also across the
edges of the ballast groups. All devices are nominal.

The trim codes are searched at tt inside the slow-corner run. The bench writes header_tt.spice
into its run folder, a copy of the corner's header with every library section set to its
typical one (mos_tt, res_typ, cap_typ, hbt_typ, dio_tt), .temp 27 and vdd 1.2 V. It stops if
any of these lines is missing.

==========================  =====================================================================
Block run                   What it gives
==========================  =====================================================================
thresholds_tt               thresholds at codes 1000, 0000, 1001, 1010 and 1100 at tt, bisected
                            in lockstep for the four slices (1000 to 0.25 mV, the others to
                            0.125 mV), latches starting at 0
thresholds                  the same at the corner, and every round's decision time
latch_high                  the threshold at code 1000 with the latches starting at 1, so the
                            shift with the previous decision
aperture                    the level at which each slice flips on ramps of +118 and -118 mV/ns
                            (as benches/aperture.sp), so each one's sampling instant after its CLK
memory                      the hold node on VIN's side when SMP falls, after a full-scale step
                            (taps 1 and 16 falling from VREFP, 24 and 31 rising from VREFN), against
                            its settled value, and the first stage's integration time
noise_pair, noise_ladder    .noise of the first stage's input pair with its foot on and both
                            drains at VDD, and of the ladder at tap 16
==========================  =====================================================================

The decision time is fitted over every round at code 1000 with an overdrive of 0.2 to 40 mV.
The overdrive under which a slice is still open when CLK falls (20 to 60 uV) is an
extrapolation of that fit.

The noise is an estimate. ngspice has no periodic noise analysis, and devices are silent in a
transient, so the first stage's noise is the input-referred white noise of its pair from
.noise at the start of the evaluation, over a bandwidth of 1/(2 T), T being the time the
first-stage node takes to fall to half the supply. The hold capacitors add kT/C each, with C
the MIM and the extracted wiring on the node (the pair's gate is left out). The ladder deck
checks that the kit's rppd makes noise: tap 16 must give between half and twice the noise of
its 400 ohm, or the bench fails. Both noise decks run on Sparse, because KLU breaks .noise.

Results
-------

Runs ``signoff sim signoff/pemroflash.toml model --corner ss_hot --out build/model_ss_hot`` and
the same at ss_cold (``make model``, with other simulations running beside them), on the
extracted slices at taps 1, 16, 24 and 31. signoff labels the figure "on the schematic" because
the ladder and the clock bed have no layout.

========================================  ======================  ======================
Figure (model bench)                      ss_hot                  ss_cold
========================================  ======================  ======================
SNDR (row sndr, at least 28 dB)           25.3 dB                 22.8 dB
SFDR                                      26.8 dB                 23.8 dB
ENOB                                      3.91                    3.50
SNDR, trimmed thresholds alone            31.3 dB                 31.5 dB
SNDR, thresholds and aperture             27.5 dB                 25.5 dB
SNDR, thresholds and tracking memory      28.5 dB                 26.4 dB
DNL, INL (31 thresholds)                  0.016, 0.30 LSB         0.022, 0.42 LSB
worst trimmed threshold                   3.73 mV                 5.21 mV
worst trimmed threshold at tt             2.60 mV                 2.60 mV
offset at code 1000, taps 1/16/24/31      3.4/2.1/1.6/1.1 mV      3.1/0.6/-0.4/-1.1 mV
offset at tt, taps 1/16/24/31             4.4/3.4/2.9/2.9 mV      4.4/3.4/2.9/2.9 mV
trim step (bit 3 / 8), taps 1/16/24/31    4.5/4.5/4.5/4.4 mV      3.3/3.8/3.8/3.8 mV
trim code kept, every tap                 0111                    0111
aperture spread (rise or fall)            199 ps                  272 ps
tracking memory, taps 1/16/24/31          6.2/4.0/1.2/0.9%        8.3/3.6/1.6/1.2%
previous-decision shift, 1/16/24/31       -0.4/-1.3/-1.7/-1.9 mV  0.1/0.2/0.2/0.3 mV
decision time tau, taps 1/16/24/31        167/169/167/171 ps      207/196/199/191 ps
noise sigma (estimate)                    0.48 mV                 0.38 mV
ngspice CPU                               204 s                   214 s
========================================  ======================  ======================

The row is not met at either corner (signoff/pending). The front end's aperture spread and its
tracking memory each cost 2.8 to 6.0 dB, and the two together leave 25.3 and 22.8 dB. The shift
with the previous decision, the noise and metastability each cost 0.1 dB or less. The trimmed
thresholds reach 31.3 and 31.5 dB at the slow corners, although codes kept from tt leave slice
31 up to 5.2 mV from its ideal at ss_cold. At tt the search leaves every slice within 2.6 mV,
because the step from 0111 to 1000 is the bits' sum and comes out up to 5.5 mV.

The tracking memory here comes from each slice on its own share of the source. The settle bench,
which runs the whole front end on one VIN, leaves 8.1 and 10.2% of the step at tap 1 (31.4 and
39.7 mV) against the model's 6.2 and 8.3%, so the model is optimistic there.

Not modelled: the tap side's kick residue (the bench prints the hold node on the tap's side,
0.1 to 1.1 mV after the step, but the model leaves it out), the taps' own recovery after each
sample, the latch state's effect on the trim search at tt (all latches start at 0 there),
mismatch, clock jitter and the encoder's and the tracker's timing (DIR is always in time).

Comparing with the transistors
------------------------------

``python3 -m model.converter RUN/params.json`` runs the model from a bench run's parameters on
the transistor sine bench's record (-0.5 dBFS at 51/128 fs, 128 conversions, benches/sine.sp) and
prints its SNDR, SFDR and the worst code error against the ideal code of the level sampled.
``make model`` runs the bench at both slow corners and then this. From the runs above it gives
25.3 dB and a code error of 2 at ss_hot, and 23.0 dB and 3 at ss_cold.

The transistor sine at the same corners comes from ``make -j2 sine-corners`` (the sine bench,
128 conversions on the extracted slices with the ladder, clock generator, latches and encoder as
schematics, DIR still driven from the bench before the slope tracker went into the converter),
and ``make sine-compare`` puts it beside the model. The transistors' SNDR is taken from the last
128 of the 129 codes kept, with the same FFT as the model's, and their worst code error at the
sampling instant fitted by benches/convert.py:

==========================  ===========  ===========
Same 128-point record       ss_hot       ss_cold
==========================  ===========  ===========
SNDR, model                 25.25 dB     23.02 dB
SNDR, transistors           24.33 dB     23.86 dB
worst code error, model     2 LSB        3 LSB
worst code error, trans.    3 LSB        5 LSB
codes present, trans.       28           28
==========================  ===========  ===========

The model is within 1 dB of the transistors at both corners, 0.9 dB high at ss_hot and 0.8 dB
low at ss_cold, and reads a worst code error one or two codes smaller, so it is somewhat
optimistic about the worst single sample. Both miss the function row's 1 LSB at the slow corners for this fast sine, from the same
front-end causes as the sndr row.

Planted fault on the model's path
---------------------------------

tests/faults/ladder_bottom_unit_long.patch draws the ladder's bottom unit at twice its length, a
slip in one of 32 identical lines. signoff plants it for the row cmpdec_sign, which catches it at
both slow corners (the slice at tap 1 takes the wrong side of 6.25 mV in 2 of 10 decisions, and
at ss_hot it also decides in 1.28 ns). The same patch moves the model's figures, because the
model bench measures each simulated slice's threshold against the ladder it holds. The model
bench at ss_hot on a copy with the patch applied (``signoff sim signoff/pemroflash.toml model
--corner ss_hot``) gave:

==========================  ===============  ==============
Model figure, ss_hot        without          with the patch
==========================  ===============  ==============
offset at tap 1, code 1000  3.38 mV          11.63 mV
offset at tap 1, at tt      4.38 mV          12.13 mV
DNL                         0.016 LSB        0.361 LSB
SNDR, thresholds alone      31.29 dB         30.54 dB
SNDR                        25.31 dB         24.44 dB
==========================  ===============  ==============

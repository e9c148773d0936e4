Encoder chain
=============

The encoder turns the 31 comparator output pairs into the 5-bit code. Each pair sets an SR
latch (pf_srlatch), whose output T[k] goes through the even-bit correction cells (pf_corr,
pf_corr30) or the odd-bit buffers (pf_oddbuf), then through the a·b̄ gates (pf_abgate) onto the
precharged ROM (pf_rom). pf_evaltime decides when the ROM may evaluate and when it precharges.
netlist/gen_encoder.py writes the chain as netlist/pf_encoder.spice, and netlist/enc_logic.py
is the same logic in Python.

.. list-table::
   :header-rows: 1
   :widths: 18 82

   * - Cell
     - Function
   * - pf_srlatch
     - OUTP OUTN in, T TB DONE out. Filter, exclusive pass, driven latch with keeper, DONE = a decision was made
   * - pf_corr
     - Y[K] = X1·X3 + X4·(X1 + X5) + D·(X1 xor X4), K = 2 to 28
   * - pf_corr30
     - Y[30] = X1·(X3 + X4) + D·(X1 xor X4)
   * - pf_oddbuf
     - Y[K] = T[K] for odd K, two inverters
   * - pf_abgate
     - Z[i] = Y[i]·not Y[i + 2^t]
   * - pf_rom
     - five footed, precharged bit lines with keeper and output inverter
   * - pf_evaltime
     - completion tree, CK backstop, EVAL latch, PRE pulse

SR latch
--------

The comparator outputs reach the latch only through gates and through the sources of its filter
and pass devices. Every drain behind those devices (SPB, SNB, SP, SN) is restored to the same
level at each reset, so OUTP and OUTN carry the same load whatever T holds. The previous latch broke
this with two direct-reset devices whose drains were T and TB, and a slice's threshold followed
the latch's state (doc/failures/trim_latch_state.rst).

Each set input (SPB, SNB) is an inverter whose NMOS source is the other comparator output, so it
pulls low only once OUTP and OUTN are an NMOS threshold apart. Beside it, a PMOS pass from each
output, gated by the other output, drives an active-high set (SP, SN) once the outputs are a
PMOS threshold apart, and a small NMOS clears it at every reset. T is pulled up by SPB and down
by SN, TB the other way round, so both edges of T are two stages from the comparator. A weak
cross-coupled keeper holds T and TB through reset, when every driver is off. A pair that rises
together or hangs near mid-rail leaves all four set nodes idle and the latch keeps the previous
T. DONE is the NAND of SPB and SNB.

The latch's own delay comes from the latch deck of sizing/sweep.py (inputs from inv_1, an inv_1
on T, TB and DONE), run on the schematic from a scratch copy. sizing/delay.txt still holds the
previous latch's 117 and 109 ps until make sizing is run again.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Delay (ps)
     - tt
     - ss_hot
     - ss_cold
     - ff_hot
   * - OUTP rising to T rising
     - 71.7
     - 112.7
     - 113.4
     - 52.1
   * - OUTN rising to T falling
     - 72.8
     - 114.0
     - 115.4
     - 52.0

Both edges miss the 100 ps budget at ss by up to 15 ps (doc/failures/srlatch_delay.rst). The
encoder rows still hold with it. The bubble bench gives 60 of 60 cases and z_moves_after_eval =
0 at every corner, with z_eval_margin_ns of 0.2336, 0.396, 0.4174 and 0.1346 and
pre_eval_gap_ns of 0.4402, 0.3752, 0.4143 and 0.4109 at tt, ss_hot, ss_cold and ff_hot (runs
latch_bubble_tt, latch_bubble_ss_hot, latch_bubble_ss_cold, latch_bubble_ff_hot). At ss_hot
encdelay gives delay_ns = 1.0348, delay_first_ns = 1.0484, z_eval_margin_ns = 0.2232,
union_codes = 0 and wrong_codes = 0 (run latch_encdelay), and at ff_hot delay_ns = 0.4916,
z_eval_margin_ns = 0.0412 and union_codes = 0 (run latch_encdelay_ff_hot). The encoder figures
in Results below come from the previous latch, and encdelay at tt and ss_cold was not rerun.

The prevdec bench measures the tap-16 slice's threshold with its latch behind it, in four
copies that share the clocks and each have their own ladder and input. The second sample after
the start is measured in every copy. In the first sample a bench switch holds the losing output
of copies 1 and 2 at VSS, so they decide high and low at the same input. Copies 3 and 4 have
both outputs held, which makes the first-stage kick without a decision, and their latches start
high and low from .ic. The input level is the same in both samples, so the tracking memory of a
different previous input stays out of the figure. Each threshold comes from 11 steps of
bisection over 50 mV either side of the tap, so it is known to 0.05 mV. The deck prints the four
thresholds, the spread, and the difference of VIN and of the tap between copies 1 and 2 at the
sampling instant, which is the kick residue on the shared nodes.

.. list-table::
   :header-rows: 1
   :widths: 36 16 16 16 16

   * - prevdec (extracted, mV from tap 16)
     - tt
     - ss_hot
     - ss_cold
     - ff_hot
   * - previous decision high
     - 1.733
     - -1.489
     - 0.220
     - 3.882
   * - previous decision low
     - 1.782
     - -1.294
     - 0.366
     - 3.882
   * - no decision, latch high
     - 1.782
     - -1.343
     - 0.366
     - 3.882
   * - no decision, latch low
     - 1.782
     - -1.343
     - 0.366
     - 3.882
   * - spread_mv (limit 1.25)
     - 0.049
     - 0.195
     - 0.146
     - 0.000
   * - tap_residue_mv
     - -0.008
     - -0.026
     - -0.023
     - -0.002
   * - input_residue_mv
     - 0.009
     - 0.047
     - 0.039
     - 0.004

These come from the clean-clone CI run at commit 3fba8cf, with the extracted tap-16 slice and its
CMOS input switches. The kick residue on the shared nodes is under 0.05 mV at every corner, so it
does not set the spread. An earlier run of the same bench with the previous latch in a scratch
copy gave 1.270 mV at tt, all of it between the two latch states (-0.952 mV with the latch high,
0.317 mV with it low), so the bench sees the effect that the previous latch had.

Correction and a·b̄ gates
------------------------

The correction cell is a NAND-NAND form of its equation: three first-level gates (X1·X3, the
OAI X4·(X1 + X5), and DIR·XR) into a NAND3. XR is the pass-transistor XOR of X1 and X4. For a
single bubble (T[K] = 1, T[K-1] = 0) the XOR marks bit K at the 1-0 transition, where DIR
decides, and X5 tells a deeper zero apart from one just below the top. As an example, top 20
with a zero at 19 reads 20 when DIR = 1 and 18 when DIR = 0.

The a·b̄ gate passes Y[i] to Z[i] through a transmission gate while Y[i + 2^t] is low, and a
high Y[i + 2^t] grounds Z[i]. The A path costs no gate stage. The five gates with i + 2^t = 32
have their B input tied to VSS.

Evaluation timing
-----------------

ALLB goes low when all 31 DONE are high (NAND4, NOR2, NAND4). CK falling starts a replica of
one comparator's completion (five inverters for the latch, then the same three tree stages),
so a comparator that has not decided when CK falls costs its previous T, and a latch that flips
while its comparator resets still settles its Z before EVAL. The replica's latch stage is two
inverters longer than the latch because such a late flip comes up to 0.1 ns after CK falls.
SET is the NAND of the two, EVAL is the output of a reset-dominant NOR latch, and PRE (a pulse
from CK rising, after the register's hold) clears it in one stage. Both set inputs are high
again soon after CK rises, before PRE ends.

Results
-------

All figures come from ``signoff sim`` runs of the bubble and encdelay benches (decks written by
netlist/gen_encoder.py, read by benches/bubble.py and benches/encdelay.py) on the schematic,
with the estimated wire loads of netlist/gen_encoder.py. The bubble bench runs the 60 single bubbles
(tops 31 down to 2, DIR both ways), one conversion each.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Figure
     - tt
     - ss_hot
     - ss_cold
     - ff_hot
   * - bubble.correct_cases (of 60)
     - 60
     - 60
     - 60
     - 60
   * - bubble.z_moves_after_eval
     - 0
     - 0
     - 0
     - 0
   * - bubble.z_eval_margin_ns
     - 0.1648
     - 0.3167
     - 0.3469
     - 0.0898
   * - bubble.pre_eval_gap_ns
     - 0.4541
     - 0.3504
     - 0.3316
     - 0.3975

The encdelay bench at ss_hot gives delay_ns = 1.0535 from the last latch edge (limit 1.2 ns;
the 0.8 ns stretch is missed), delay_first_ns = 1.0668, z_eval_margin_ns = 0.1862,
union_codes = 0 and wrong_codes = 0. The late cases on taps 8, 16 and 24 (released at 1.6, 1.8
and 1.95 ns) and the tap-16 pair still undecided when CK falls all read k or k-1. At ss_hot the
1.95 ns releases leave T unchanged, because the bench's comparator outputs reset from 2.0 ns,
and the backstop raises EVAL at about 2.9 ns, later than the 2.55 ns of the timing plan but
with B settled well before the register captures at 4 ns. At ss_cold the same bench gives
delay_ns = 1.0724 and z_eval_margin_ns = 0.1654, and at ff_hot delay_ns = 0.4794 and
z_eval_margin_ns = 0.0353, both with union_codes = 0. The smallest margin there is a latch
released at 1.95 ns that flips while its comparator resets.

In the encdelay run at ss_hot the correction and a·b̄ gates take up to 0.53 ns from T to the
last Z, over their 0.4 ns budget. The SR latch's own delay is given in its section above.

With the planted fault tests/faults/corr_x3_x4_swapped.patch applied to a copy of the project,
the bubble bench at tt reads 47 of 60, all misses odd tops with DIR = 1 read one code high. The
logic reference with the same swap also gives 47.

Not run: encdelay at tt, a separate check that a precharged line holds for 3.8 ns at ff_hot
(the keeper is on for the whole hold), and a bench of the odd buffer against pf_corr.

Failures met
------------

The first cut missed encoder_delay at ss_hot (1.537 ns). Its correction cell had a pull-up
stack four devices deep and its a·b̄ gate an extra inverter, so Z settled 0.5 to 0.74 ns after
T, and pf_evaltime added edge detectors, a two-inverter delay and two output buffers, so EVAL
came 1.2 ns after DONE. The fix was the NAND-NAND correction cell, the transmission-gate a·b̄
gate, a level-set EVAL latch whose own NOR drives EVAL, and a CK backstop that copies the
completion path.

With a three-inverter latch stage in the backstop replica, a latch released at 1.95 ns at
ff_hot flipped while its comparator reset and its Z settled only 12 ps before EVAL. Two more
inverters raised that margin to 35 ps.

The first SR latch took 335 ps at ss_hot, because the set path went through a PMOS pass device
that needs a full threshold of split and then through both NOR gates. The second had
differential set inputs into a NAND latch and a direct NMOS reset of each output, whose state
loaded the comparator outputs (doc/failures/trim_latch_state.rst). The latch described above
replaced it.

Design review
=============

The plan was reviewed before any circuit was built, by working concrete cases through it and
recomputing its budgets. A second review of the plan and the specification added the cases
R1 to R5 below, a review of the first whole converter added DR10 to DR13, which replaced its
input network with sampled inputs, and a review of the drawn slice added DR14 to DR23. Each row gives the failing case, how much it matters, the fix that is now in the
design, the test or run that covers it and where it stands. Figures name the run that made them
and come from the schematic; the drawn slice's figures are in doc/notes_layout.rst.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 22 10 22 22 18

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - DR1
     - A trim search that sets each bit on the decision's sign alone ends on the code below the
       ideal threshold, so up to a whole step is left (4.49 mV worst at a 4.5 mV step).
     - breaks trim_error
     - After the four steps the thresholds at the code found and at the next code are measured
       and the nearer is kept. The step is held at or below 5 mV at tt.
     - tests/test_trim_search.py (a comparator 0.9 step past a boundary picks the upper code),
       the trim bench's per-slice code, step and residual.
     - Met. tests/test_trim_search.py passes, and the trim bench at tt prints every slice's
       code, step and residual. On the extracted slices (CI run at 9f925be) the untrimmed
       thresholds lie within 15.25 to 24.25 mV of ideal, inside the reach, and the worst
       residual was 2.06 to 2.69 mV over the row's ten samples.
   * - DR2
     - Trim units on one node only give 5.8 mid-scale steps of reach and leave 2 to 4 mV of
       offset at mid-scale.
     - breaks trim_range
     - Mirror array: units 1, 2, 4 and 8 on each first-stage node, bit and complement, switched
       at the grounded bottom plates, with the ballast on both nodes.
     - trimrange prints the reach up and down and every step at taps 1, 16 and 31.
     - Met on the extracted slices. trimrange, smaller direction at taps 1, 16 and 31: 31.3 mV
       (tt), 30.4 mV (ss_hot), 24.7 mV (ss_cold), 33.7 mV (ff_hot). Units to VSS on the bottom
       plates and a fixed off unit on DIN, which centres code 1000, were added to the mirror
       array, and the trim switches sit under their columns, since the plates' wiring along the
       trim channel had cut the reach to 16.75 mV at ss_cold (doc/notes_cmp.rst,
       doc/failures/layout_trim_step.rst).
   * - DR3
     - The step follows ID/gm, which changes two to three times along the ladder and 1.5 times
       over temperature, so one sizing misses either the reach at tap 1 or the step at tap 31.
     - breaks trim_range or trim_error
     - Ballast graded by tap group, input pair at L of 0.26 um or more and out of weak
       inversion at tap 1.
     - trimrange at taps 1, 16 and 31 at every corner, trim prints all 31 steps at tt.
     - Partly met, on the extracted slices. The ballast was graded again for the drawn slice
       (none at taps 1 to 6, 5.76, 7.84 and 9 um2 at 7 to 16, 17 to 24 and 25 to 31):
       trimrange at tt steps by 3.62 to 5.31 mV on taps 1, 16 and 31, over 5 mV at three code
       transitions by up to 0.31 mV. The group edges were not run again on the extraction (on
       the schematic, before the slice was drawn, taps 6 to 9, 17, 24 and 25 stepped by 4.09 to
       4.89 mV). The pair is now 8 um at L = 0.13 um for the offset budget (DR10), so the
       L bound of this fix no longer holds.
   * - DR4
     - A late decision moves Z after the ROM has started, so codes k and k-1 OR together
       (15 and 16 give 31).
     - risks sndr, defeats the monitor
     - Self-timed EVAL from the comparators' completion through a matched delay, with CLK
       falling as the backstop and a PRE pulse after capture. An undecided comparator keeps its
       previous T.
     - encdelay releases latch 8, 16 or 24 at 1.6, 1.8 and 1.95 ns and counts union codes.
     - Met on the schematic. encdelay at ss_hot and ss_cold: union_codes 0 and wrong_codes 0.
   * - DR5
     - The encoder delay was budgeted as two separate sums, which the self-timed evaluation
       does not follow.
     - breaks encoder_delay as worded
     - One interval, from the last SR latch output edge to the last bit of B within 10% of its
       rail, also printed from the first edge, with the Z-to-EVAL margin.
     - encdelay at ss_hot.
     - Met on the schematic. encdelay at ss_hot: 1.054 ns from the last latch edge, 1.067 ns
       from the first, Z-to-EVAL margin 0.186 ns. The 0.8 ns stretch row is missed.
   * - DR6
     - A reference taken at the CLK pin is 0.2 to 0.35 ns off the real sampling instant, the
       ramp's end gives an unclipped ideal code of 33 and the first register value is no
       conversion.
     - risks function_typical, function_corners, ramp_codes
     - The sampling delay that best fits the record is searched over 0 to 0.6 ns and fails at
       the window's edge. The ideal code is clipped, codes are aligned by one cycle and the
       first two are dropped.
     - tests/test_conversion.py.
     - Met in code: tests/test_conversion.py passes. The sine at tt fitted 0.29 ns. A ramp moves
       less than a quarter LSB across the window, so no delay fits it better than another, and
       its error is taken at the window's centre (0.3 ns) instead of failing on the edge.
   * - DR7
     - All 31 first stages kick VIN and the taps at once, which bows the thresholds by 1.7 to
       3.6 LSB where the slice benches see nothing.
     - risks trim_error, ramp_codes, function rows
     - A cap_cmim on every tap, a 1.6 kohm ladder, pair L of 0.26 um or more, and each slice
       of the trim deck fed through 31 x 100 ohm with a 31st of the VIN wire load.
     - The whole-converter ramp at every corner, and a make target comparing the front end
       with a shared VIN against the slices.
     - Superseded by DR10: with sampled inputs the kick no longer reaches VIN or the taps.
       make frontend-check at tt on the sampled front end (1 mV a conversion, mid-scale trim)
       puts all 31 thresholds 0 to +4 mV from ideal, against -11 to +38 mV before; at taps 1,
       16 and 31 it reads +3, +3.5 and 0 mV where trimrange gives +0.6, +1.1 and +1.6 mV.
   * - DR8
     - The sampling instant follows the first stage's integration time, which varies along the
       ladder (188 ps spread costs 3 dB of SNDR).
     - risks sndr
     - Spread held to 100 ps, first-stage current within about 1.6 times along the ladder.
     - benches/aperture.sp (``make aperture``).
     - Superseded by DR11: the sampling instant is now the switches' turn-off, and its spread
       comes from their on-resistance along the ladder. aperture at tt gives 485, 444 and 410 ps
       before the CLK edge at taps 1, 16 and 31, a spread of 79 ps. At ss_hot it gives 729,
       597 and 547 ps (spread 192 ps), at ss_cold 798, 584 and 528 ps (spread 273 ps): over
       the 100 ps held here and the 20 ps of DR11. Open, on the pending list (frontend).
   * - DR9
     - The benches and faults may take over 30 minutes on 8 cores, and a whole-converter run
       10 to 21 minutes.
     - weakens margin
     - Power from 32 conversions, ramp500 from 64, faults at short benches, the first
       converter run timed before its bench's minutes were set.
     - doc/cpu_time.rst.
     - Recorded in doc/cpu_time.rst. A whole-converter run takes 20 to 28 minutes on one core,
       against the 15 minutes planned. The whole CI run took 51 minutes on 8 cores and 230 to
       248 minutes of CPU, over the 200 aimed for and at or over 120 minutes on 2 cores. Open.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 22 10 22 22 18

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - R1
     - With VIN on tap 16, both comparator outputs rise together and hang near mid-rail. A bare
       NOR latch loses its stored T, resolves late after CLK falls and moves Z after the
       backstop EVAL, so 15 and 16 merge into 31. An XOR completion is undefined at mid-rail.
     - risks sndr, defeats the monitor
     - A mutual-exclusion filter in pf_srlatch ahead of the latch and the completion: its
       outputs stay low until the pair has split, so an undecided comparator keeps its T.
     - encdelay case on tap 16 still undecided when CLK falls, counted in union_codes.
     - Met on the schematic. The tap-16 pair still undecided when CLK falls reads 15 or 16, and
       union_codes is 0 at ss_hot and ss_cold.
   * - R2
     - One drawn ballast group, extracted and placed at both ladder ends, misstates the
       decision time and the trim step at the other end.
     - risks comparator_decision, trim_error
     - The layout draws both end groups, and each extracted slice is used at its own tap.
     - Not built yet: the slice is not drawn.
     - Open, on the pending list.
   * - R3
     - No bench runs the slope tracker with the correction cells, so a late or inverted DIR
       passes every row.
     - risks bubble_correction in use
     - A d_cosim bench at every corner with the tracker driving DIR at its routed delay, the
       real pf_evaltime and bubbles after rising and falling codes, checked against the slope
       rule.
     - tracker_cosim (doc/notes_tracker_cosim.rst), row tracker_loop: 24 conversions with the
       tracker's RTL in d_cosim at 0.3 ns from CLK to DIR, 0 failures at every corner.
     - Met on the schematic, with a stand-in delay until the routed one is known.
   * - R4
     - The bubble bench timed EVAL itself, so a slow XOR at ss_cold could let the ROM evaluate
       before Y settles and read 31 for 17.
     - breaks bubble_correction
     - The bubble bench holds the real pf_evaltime at every corner and counts the cases in
       which a Z moves after EVAL rises (its own row, bubble_eval_order, at 0).
     - bubble at every corner.
     - Met on the schematic. bubble holds pf_evaltime at every corner: 60 of 60 and no Z moving
       after EVAL at tt, ss_hot, ss_cold and ff_hot, Z-to-EVAL margin 0.09 to 0.35 ns.
   * - R5
     - The model trims again at each corner, which a part with static trim cannot do.
     - risks sndr
     - The model searches the trim codes once at a stated production condition and keeps them
       at ss_hot and ss_cold.
     - Not built yet: the model is not written.
     - Open, on the pending list.

Found in simulation
-------------------

The first whole-converter runs found a fault that neither review had shown. It changed the
input network of every slice, so it is kept here with the review's cases.

.. list-table::
   :header-rows: 1
   :widths: 6 22 10 22 22 18

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - S1
     - The first stages' kick moves VIN through its 100 ohm source by 80 to 250 mV, while the
       150 fF taps move less and recover through the ladder ends in about 1 ns. The converter
       read 5 to 11 LSB low, far beyond the 1.7 to 3.6 LSB estimated for DR7.
     - breaks function_typical, ramp_codes, trim_error
     - Each slice reaches its tap through 3.1 kohm (31 x 100 ohm, VIN's share), and the tap
       capacitors are cut to 45 fF, so the kick lands alike on both inputs. The slice benches
       drive INP through the same share. doc/failures/kickback.rst lists the attempts.
     - A four-conversion probe of DC steps at tt, then sine and ramp.
     - Superseded by DR10. The 3.1 kohm resistor is gone and the taps keep 45 fF.

Review of the first landing
---------------------------

The first whole converter and a revision of its front end were read against the plan. Each slice
now samples both inputs, which changed the architecture, so these cases are kept with the review's.

.. list-table::
   :header-rows: 1
   :widths: 6 22 10 22 22 18

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - DR10
     - Each large pair returned its channel charge to VIN and to its tap through different
       networks, so the thresholds moved with the code and with VIN's source (50 or 200 ohm
       moved every threshold by 70 to 124 mV).
     - breaks function_typical, function_corners, ramp_codes, trim_error
     - Sampled inputs in every slice: a CMOS switch and a 40 fF hold capacitor on each input,
       opened before the comparators' CLK rises, so the kick stays on the slice's own hold
       nodes. No series resistor. The pair is 8 um x 0.13 um.
     - sine and ramp at tt, the trim bench, the slices' DC thresholds (aperture deck), the
       front end with a shared VIN at every corner, the 50 to 200 ohm runs and a settled-node
       bench in CI.
     - Met on the extracted slices (CI run at 9f925be): sine at tt within 1 LSB, ramp 32 codes
       within 1 LSB at every corner, trim residual 2.06 to 2.69 mV on ten samples at tt. On the
       schematic, before the slice was drawn, the thresholds at code 1000 lay 0.6 to 1.6 mV
       above taps 1, 16 and 31. The first switch sizes moved the thresholds by up to 37 mV
       (doc/failures/switch_injection.rst). The front end with a shared VIN (``make
       frontend-check``) puts all 31 thresholds 0 to +4.0 mV from ideal at tt, -2.0 to +4.0 mV
       at ss_hot, -4.0 to +3.0 mV at ss_cold and +3.5 to +6.5 mV at ff_hot. Against the slice
       benches' untrimmed thresholds (trim bench, nominal devices) the worst tap is 2.31,
       3.19, 2.56 and 1.22 mV off at tt, ss_hot, ss_cold and ff_hot, so ss_hot misses 3.125 mV
       by less than the bench's 0.5 mV resolution (doc/failures/frontend_agreement.rst).
       With VIN through 50, 100 and 200 ohm at tt (``make frontend-source`` and the tt run of
       ``make frontend-check``, at 90f9469) the worst threshold spread over the three sources is
       2.0 mV at taps 2 and 7 against 1.25 mV, so the source budget is missed; the other 29 taps
       spread 0 to 1 mV, one or two of the bench's 1 mV steps (doc/notes_frontend.rst).
       The settle bench (row frontend_settled) misses at every corner, 9.35, 31.4, 39.7 and
       1.53 mV at tt, ss_hot, ss_cold and ff_hot against 1.25 mV on the extracted slices (CI
       run at 9f925be; 3.98, 15.4, 22.6 and 1.34 mV on the schematic,
       doc/failures/frontend_settling.rst), and the offset sigma is 7.7 to 9.0 mV against
       6.5 mV. Open, on the pending list (frontend, frontend_settled).
   * - DR11
     - At ss_cold a small PMOS switch alone carries the low taps, so tracking is slow there and
       the aperture spreads along the ladder.
     - breaks sndr at ss_cold, the tracking and aperture budgets
     - Switch at most 2 kohm over 0.65 to 1.05 V at ss_cold.
     - The switch's on-resistance at ss_cold, aperture at both slow corners, a full-scale
       falling step at ss_cold.
     - Not met. The PMOS is 2 um, because a wider one moved the thresholds apart, so the switch
       is 11.6 kohm at 0.65 V at ss_cold (4.27, 2.44, 1.71 and 1.34 kohm at 0.75, 0.85, 0.95
       and 1.05 V, ``make switchres``). aperture spreads 79 ps at tt, 192 ps at ss_hot and
       273 ps at ss_cold (``make aperture``), worst at tap 1, where the switch is
       weakest. After the full-scale step the hold nodes are 39.7 mV from settled at ss_cold
       (settle, extracted; 22.6 mV on the schematic). A 12 um PMOS with dummies reached 1.94 kohm but spread the thresholds along
       the ladder by 6.9 to 16.5 mV (doc/failures/frontend_settling.rst). Open, on the pending
       list (frontend, frontend_settled).
   * - DR12
     - The sampling edge was budgeted against CLK's midpoint, not against the switches' and the
       foot's own thresholds, so at ff_hot the feet could start while the switches conduct.
     - breaks the source and agreement budgets at ff_hot
     - The far slice's last switch off at least 20 ps before CLK reaches the foot's threshold
       at every corner. SMPB has its own chain with edges of at most 51 ps.
     - The clkgen bench at all four corners prints both crossings at slices 1 and 31.
     - Met on the schematic (``make clkgen``, every corner, run again with the same result):
       the far slice's last switch is off 130, 221, 230 and 87 ps before its foot turns on at
       tt, ss_hot, ss_cold and ff_hot (slice 1: 144, 243, 252 and 97 ps), SMPB edges of 29 to
       51 ps. frontend_check ran at ff_hot too (DR10).
   * - DR13
     - ``make`` on a clean machine runs the 131-cycle sine with no progress, and its plot needs
       packages that only .ci/run installs.
     - defeats a new user
     - requirements.txt, which ``make`` and .ci/run both install. ``make`` runs 20 conversions
       of the embedded sine at tt (benches/quick.sp through benches/quickstart.py) with a line
       a clock cycle, prints codes against input and writes build/quick_tt.png. A missing
       ngspice or signoff stops it with a message naming the tool. ``make sine`` keeps the
       full sine.
     - ``make`` on a clean clone with an empty HOME.
     - Met. ``make`` on a clean clone with an empty HOME wrote its PNG after 344 s on the 8-core
       build machine with seven other simulations running, codes within 1 LSB of the input
       (schematic). With ngspice left off PATH, ``make`` stopped with "missing tool: ngspice".


Review of the drawn slice
-------------------------

The landing with the drawn slice was read as netlists, layout and runs, and the revised front end
was worked through by arithmetic against the whole plan. DR14 to DR20 and DR22 change the front
end and the slice, which are redesigned after the model, the tracker and the datasheet, so they
are open here and their rows stand on the pending list.

.. list-table::
   :header-rows: 1
   :widths: 6 22 10 22 22 18

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - DR14
     - The CMOS input switch is 11.6 kohm at 0.65 V at ss_cold, so after a full-scale step the
       extracted hold nodes are 9.4, 31 and 40 mV from settled when SMP falls (tt, ss_hot,
       ss_cold), and the sampling instant moves by 79, 192 and 273 ps from tap 1 to tap 31.
     - breaks sndr and the function at the slow corners for fast inputs
     - An NMOS switch on each input with its gate bootstrapped to its input plus VDD (pf_boot).
     - frontend_settled at every corner for steps both ways, the aperture spread as a CI row,
       the switch's resistance at every corner, the transistor sine at ss_hot and ss_cold
       against the model.
     - Open. frontend_settled now reads steps both ways, and the aperture spread is the CI row
       aperture_spread (taps 1, 16 and 31), both on the pending list with the CMOS switch's
       figures. A bootstrapped switch (pf_boot) meets 2 kohm at every corner on the schematic, and
       drawn at a 15 um pitch its extracted slice meets the offset and decision budgets and
       spreads the sampling instant by 18.6 and 22.3 ps at the slow corners. It is not yet in
       the converter: there a 16-conversion ramp reads 2 to 6 LSB worst, because the 31 slices
       kick the ladder together at the sampling edge (taps 10 to 42 mV low when SMP falls),
       which the three-slice benches do not show (pending row frontend).
   * - DR15
     - A bootstrapped NMOS on VIN's side against a CMOS switch on the tap's side leaves about
       1.1 fC more on VIN's hold node, so thresholds rise 15 to 23 mV.
     - breaks function_corners and trim_error
     - The same switch and bootstrap on both inputs.
     - A CI row on the untrimmed thresholds of taps 1, 16 and 31 with nominal devices (within
       6 mV).
     - Open, with the front end. The row offset_midscale runs on the aperture bench at every
       corner; with the CMOS switches on both inputs it is met at 4.02, 2.51, 1.35 and 5.17 mV
       (tt, ss_hot, ss_cold, ff_hot, CI run at 3fba8cf).
   * - DR16
     - The tap side restores its hold node after the kick through the same weak switch, so the
       kick residue follows the previous decision by 3.2 to 5.3 mV at ss.
     - breaks the previous-decision budget
     - The symmetric switch of DR15, and the ladder's slowest mode inside the shared-nodes
       budget.
     - A CI row on a slice's threshold after a high and a low previous decision (1.25 mV).
     - The row prevdec (benches/prevdec.sp) is met with the CMOS switches and the new
       pf_srlatch: 0.05, 0.20, 0.15 and 0 mV at tt, ss_hot, ss_cold and ff_hot on the extracted
       tap-16 slice. The tap and VIN residues of the kick differ by under 0.003 mV between the
       two previous decisions.
   * - DR17
     - 31 bootstraps lifting from VIN draw about 0.2 pC at the start of every track half.
     - breaks the source-impedance budget at ss_hot
     - Each gate node precharged to VDD before the lift.
     - ``make frontend-source`` at tt and ss_hot.
     - Open, with the front end.
   * - DR18
     - A boosted node cannot come out of a DC operating point, and the trim deck starts each
       round from one.
     - voids the trim at the converter's thresholds
     - One pf_boot on each input of each slice, and every bench that holds a slice starts in
       the hold half and runs a whole track half before its first sample.
     - The trim deck's thresholds against ``make frontend-check`` within 0.25 LSB.
     - Open, with the front end.
   * - DR19
     - The drawn slice makes a 1.39 mm column against the 320 um that the wire loads assume.
     - breaks the aperture and skew budgets
     - A slice pitch of at most 15 um, and every net along the column as 31 R-C segments fed
       at the middle.
     - The aperture bench reads the middle slice as well as the ends.
     - Open. The aperture bench reads tap 16 as well as the ends. The column written as 31 R-C
       segments at the present drawing's 44.9 um pitch took the typical sine from 1 to 2 LSB
       (doc/failures/column_loads_sine.rst), so the converter keeps the lumped loads until the
       15 um slice, drawn with the bootstrapped switches, is in the netlists.
   * - DR20
     - pf_srlatch's direct-reset devices have their sources on the comparator outputs, so a
       threshold follows the latch's starting state by 2.0 to 2.7 mV.
     - breaks the previous-decision budget
     - No device of pf_srlatch with a source or drain on a comparator output.
     - The previous-decision row of DR16, from both latch states.
     - Fixed. pf_srlatch has no device with a source or drain on a comparator output but the
       kept exclusion filter and a PMOS pass whose drains are restored at every reset, and the
       row prevdec is met at every corner. The latch takes 113 to 115 ps at ss against 100 ps
       (doc/failures/srlatch_delay.rst).
   * - DR21
     - The pending row trim_label called signoff's "on the schematic" label on the trim figures
       a fault of the tool, but the trim bench holds the ladder, the clock generator and the
       latches as schematics, so the label is true.
     - a false exception
     - The row is dropped, and the README says which cells each figure simulates extracted.
     - None.
     - Done. signoff/pending no longer holds trim_label.
   * - DR22
     - The extracted decision at 6.25 mV is 1.154 ns at ss_cold against 1.2 ns, and the new
       switches and a compact redraw both change the first-stage nodes.
     - thin margin on a binding row
     - Hold it at or below 1.0 ns on the extraction through the redesign.
     - The slice configuration's cmpdec at ss_hot and ss_cold.
     - Open, with the redrawn slice.
   * - DR23
     - CI took 454 core-minutes and 84.8 minutes on 8 cores with the extraction, near the
       120 minutes on a machine 1.4 times slower, before the model, the agreement, the d_cosim
       runs and their faults.
     - stops a landing
     - Every new bench at most 10 minutes a corner, CI under 100 minutes on 8 cores, and the
       extraction's cost per conversion measured.
     - doc/cpu_time.rst bench by bench, and .ci/run's printed wall time.
     - Met on 8 cores: the clean-clone CI run at 6334ee9 took 74.8 minutes and 364 CPU-minutes,
       with every new bench under 10 minutes a corner or sample (doc/cpu_time.rst). The
       extraction's cost was measured as counts: 70 MOS instances a slice against 33 in the
       schematic, since every finger is its own device, and 74 dummy capacitors. No cut that
       keeps the drawn netlist was found. A 2-core machine would still need about 180 minutes.

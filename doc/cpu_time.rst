Run times
=========

The whole converter holds more than 2500 PSP devices, and ngspice spends
nearly all of its time evaluating them. A 4 ns cycle takes about 120 accepted time points, so a
conversion costs 10 to 13 s of one core. All times below are wall-clock times of one ngspice
process (one thread) on the 8-core build machine, with five to seven other simulations running
beside it, as in CI. All runs are of the schematic; the converter decks and the trim search
use the trapezoidal rule with KLU (``.options method=trap ... klu``).

Whole converter
---------------

The sine was the first whole-converter run, and its time set the benches' minutes (45 for the
131-cycle decks, 30 for ramp500, 20 for power). Times of the sampled front end:

.. list-table::
   :header-rows: 1
   :widths: 34 16 16 34

   * - Run
     - Corner
     - Time
     - Note
   * - sine, 131 cycles
     - tt
     - 28.1 min
     - ``signoff sim ... sine --corner tt``, beside the trim search
   * - ramp, 131 cycles
     - tt
     - 24.9 min
     - beside the sine and the trim search
   * - ramp, 131 cycles
     - ss_hot, ss_cold, ff_hot
     - 22.9, 24.1, 26.8 min
     - run together with ramp500 at tt, two aperture runs and frontend_check
   * - ramp500, 67 cycles of 2 ns
     - tt
     - 11.1 min
     - beside the same runs (its rows' corners are ss_hot and ss_cold)
   * - power, 35 cycles
     - tt
     - 8.3 min
     -

History: before the front end was sampled, the sine at tt took 28.1 min (the first run of
all, as the design first stood) and 27.9 min after the kick fix, the ramp 22.1 to 24.5 min at
the four corners and the power 6.9 min, later about 10 min.

Two settings in benches/gen_converter_benches.py halve the time. A five-conversion probe of the
power deck at tt took 210 s with Sparse at reltol 1e-4, 101 s at reltol 1e-3 and 87 s with KLU
at reltol 1e-3, while the power it printed moved by less than 0.5%. The decks also end their
``.control`` block with ``quit``, since ngspice otherwise runs the transient a second time
(doc/failures/converter_deck_ran_twice.rst).

Block benches
-------------

.. list-table::
   :header-rows: 1
   :widths: 34 16 16 34

   * - Run
     - Corner
     - Time
     - Note
   * - bubble
     - each corner
     - 5 to 6.5 min
     - 60 conversions with the real pf_evaltime
   * - model
     - ss_hot, ss_cold
     - 205, 215 s
     - 93 search rounds on four slices at tt and at the corner, the hold-node run and two
       .noise runs, 204 and 214 s of ngspice CPU (``make model``, beside other runs)
   * - trim, one mismatch sample
     - tt
     - 261 to 371 s
     - 22 search rounds on the slice bed, ten samples two at a time beside two to six other
       simulations (``--samples 10 -j 2``), 50.5 core-minutes in all (Trim search and reference
       ladder, Run time)
   * - trimrange
     - ss_cold
     - 1.3 min
     -
   * - cmpdec
     - ss_hot
     - 14 s
     -
   * - settle
     - tt, ss_hot, ss_cold
     - 110, 86, 92 s
     - whole front end, 3.5 conversions at 10 ps steps, beside three other front end runs
   * - aperture
     - ss_hot, ss_cold
     - about 40 s each
     - a make target, not in CI
   * - clkgen
     - tt
     - 68 s
     - a make target, not in CI
   * - frontend_check, 440 cycles
     - tt
     - 48.5 min
     - a make target, not in CI, beside a whole CI run (26 min alone before the front end was
       sampled)
   * - frontend_check, 440 cycles
     - tt, ss_hot, ss_cold, ff_hot
     - 83, 76, 83, 82 min
     - the four corners side by side on a loaded machine; the bench's time-out is now 170 min

The trim bench keeps the trapezoidal rule: a probe of the power deck took 134 s with trap and
196 s with gear, and gear was not run on the trim bench itself (benches/trim.py).

The whole of CI
---------------

``.ci/run`` on a clean clone at the commit that records the corner ramps, with an empty HOME,
ended SIGNOFF OPEN after 51.5 minutes on the 8-core machine and took 230 minutes of CPU (user
13774 s, system 26 s, read by ``/usr/bin/time -v``), with one frontend_check run beside it. The
times of its runs, from each run folder's first and last file:

.. list-table::
   :header-rows: 1
   :widths: 34 40 26

   * - Bench
     - Corners or samples
     - Time each
   * - ramp
     - tt, ss_hot, ss_cold, ff_hot
     - 22.9, 19.8, 21.0, 23.4 min
   * - sine
     - tt
     - 24.2 min
   * - trim
     - ten samples at tt
     - 362 to 437 s (65 min in all)
   * - bubble
     - four corners
     - 312 to 334 s
   * - bubble under the planted fault
     - as the faults group runs it
     - 256 s for the group
   * - ramp500
     - ss_hot, ss_cold
     - 352, 374 s
   * - power
     - tt
     - 385 s
   * - encdelay
     - ss_hot
     - 247 s
   * - trimrange
     - four corners
     - 198 to 227 s
   * - cmpdec
     - ss_hot, ss_cold
     - 15 s

The sum is about 235 minutes, against the 200 core-minutes aimed for. A second clean-clone run,
two commits later (changes to the docs, the pending list and the frontend_check deck, which CI
does not run) and with nothing beside it, ended SIGNOFF OPEN after 51.3 minutes and took 248
minutes of CPU (user 14848 s, system 29 s); the spec group took 2791 s and the faults 280 s. The sine started about 23
minutes into the run, after the ramps and the trim samples had taken the cores, and ended the
spec group. On a 2-core machine the same work would need at least 115 to 124 minutes, at or
over the 120 allowed; cutting it is open (the ramps and the trim samples are two thirds of it).

A clean-clone run on a slower machine (8 cores of an AMD EPYC at 2.0 GHz), at the commit that
copies the slice's locked limits and before the bench minutes were raised, ended SIGNOFF FAIL
after 70.2 minutes and 365 minutes of CPU (user 21869 s, system 42 s): all four trimrange runs
reached their 5-minute time-out, so trim_range gave no figure. Every other row gave the same
verdict as before. Its run times, from each run folder's first and last file, were about 1.4
times those above:

.. list-table::
   :header-rows: 1
   :widths: 34 40 26

   * - Bench
     - Corners or samples
     - Time each
   * - ramp
     - tt, ss_hot, ss_cold, ff_hot
     - 30.2, 27.1, 34.7, 35.7 min
   * - sine
     - tt
     - 29.6 min
   * - trim
     - ten samples at tt
     - 484 to 678 s (95 min in all)
   * - bubble
     - four corners
     - 424 to 525 s
   * - ramp500
     - ss_hot, ss_cold
     - 512, 531 s
   * - power
     - tt
     - 563 s
   * - encdelay
     - ss_hot
     - 341 s
   * - trimrange
     - four corners
     - over 300 s (time-out)
   * - cmpdec
     - ss_hot, ss_cold
     - 31, 26 s

The benches' minutes in signoff/pemroflash.toml were then set at about twice the longest of
these runs: bubble 20, encdelay 15, trimrange 12, trim 25 a sample, ramp and sine 75, with
power (20), ramp500 (30) and cmpdec (3) left as they were. The minutes are time-outs that end a
run which hangs; no limit of the specification moved with them.

With those minutes, a clean-clone run on the same slower machine, at the commit that set them,
ended SIGNOFF OPEN after 67.3 minutes and 361 minutes of CPU (user 21627 s, system 39 s); the
spec group took 3680 s and the faults 354 s, and every figure matched the runs above (trim_range
22.5 mV worst, at ss_cold). Its runs took: ramp 30.4 to 33.2 min, sine 27.5 min, trim 476 to
715 s a sample (100 min in all), bubble 434 to 511 s, power 510 s, ramp500 466 and 501 s,
encdelay 326 s, trimrange 315 to 362 s, cmpdec 26 and 31 s. At this machine's speed the same
work on 2 cores would take about 180 minutes, over the 120 allowed; the cut is still open.

A third clean-clone run on that machine, at the commit that types out the slice benches' clock
bed, ended SIGNOFF OPEN after 64.8 minutes and 335 minutes of CPU (user 20048 s, system 36 s);
the spec group took 3532 s and the faults 350 s, with the same figures.

Runs added since
----------------

.. list-table::
   :header-rows: 1
   :widths: 34 40 26

   * - Run
     - Where
     - Time
   * - trim, one sample, after the rounds halt and resume for late slices
     - ten samples at tt, two at a time beside three other simulations
     - 364 to 410 s of ngspice CPU a sample, against 480 to 630 s in the CI run above
       (doc/notes_trim.rst)
   * - power on the drawn slices' first cut, extracted
     - tt, beside seven other simulations
     - 766 s (3.99 mW, against 3.10 mW on the schematic); not in CI
   * - ``make`` (20-conversion sine with its plot)
     - tt, clean clone, empty HOME, beside seven other simulations
     - 344 s
   * - crossings, five benches at six conditions
     - ``make -k -j2 crossings``
     - about 22 minutes of one core a condition, 130 in all

A clean-clone run of ``.ci/run`` at commit 90f9469, with an empty HOME and nothing beside it on
the 8-core build machine, passed after 61.0 minutes and 303 minutes of CPU (user 18170 s, system
32 s), with the converter on the slices' schematics and the drawn slices signed off on their own.
Its runs took, from each run folder's first and last file:

.. list-table::
   :header-rows: 1
   :widths: 34 40 26

   * - Bench
     - Corners or samples
     - Time each
   * - ramp
     - tt, ss_hot, ss_cold, ff_hot
     - 27.4, 23.8, 25.5, 29.0 min
   * - sine
     - tt
     - 29.5 min
   * - trim
     - ten samples at tt
     - 356 to 392 s (61 min in all)
   * - bubble
     - four corners
     - 368 to 393 s
   * - bubble under the planted fault
     - as the faults group runs it
     - 381 s
   * - ramp500
     - ss_hot, ss_cold
     - 483, 512 s
   * - power
     - tt
     - 506 s
   * - encdelay
     - ss_hot
     - 302 s
   * - trimrange
     - four corners
     - 287 to 322 s
   * - settle
     - four corners
     - 87 to 94 s
   * - cmpdec
     - ss_hot, ss_cold (and on the extracted slices)
     - 18, 19 s (30, 30 s)

Since commit 9f925be every bench that holds a comparator slice simulates the four drawn slices'
extraction. A clean-clone run of ``.ci/run`` at that commit, with an empty HOME and nothing
beside it on the 8-core build machine, passed after 84.8 minutes and 454 minutes of CPU (user
27176 s, system 48 s). Its runs took:

.. list-table::
   :header-rows: 1
   :widths: 34 40 26

   * - Bench
     - Corners or samples
     - Time each
   * - ramp
     - tt, ss_hot, ss_cold, ff_hot
     - 44.4, 38.3, 41.0, 46.1 min
   * - sine
     - tt
     - 41.0 min, started 38 minutes into the run
   * - trim
     - ten samples at tt
     - 549 to 644 s (101 min in all)
   * - bubble
     - four corners
     - 411 to 430 s
   * - bubble under the planted fault
     - as the faults group runs it
     - 349 s
   * - power
     - tt
     - 800 s
   * - ramp500
     - ss_hot, ss_cold
     - 696, 723 s
   * - trimrange
     - four corners
     - 512 to 562 s
   * - encdelay
     - ss_hot
     - 338 s
   * - settle
     - four corners
     - 160 to 182 s
   * - cmpdec
     - ss_hot, ss_cold (and in the slice's own configuration)
     - 31, 43 s (23, 23 s)

The extraction made the benches that hold slices 1.4 to 1.9 times slower than in the run at
90f9469 (sine 1.4, ramps and power 1.6, trim 1.5 to 1.65, trimrange 1.7 to 1.8, settle 1.8 to
1.9), and the bubble and encdelay benches, which hold no slice, about 1.1 times. The whole run
grew from 303 to 454 core-minutes. The sine started 38 minutes into the run, once the ramps and
the trim samples had freed cores, so it set the end of the spec group, and the faults group and
the slice's configuration took about 7 minutes after it.

The cut to about 200 core-minutes is missed by more than twice. The four corner ramps (128
conversions each, as the ramp_codes row is written) and the sine take 211 of the 454 minutes, the
ten trim samples 101 and the bubble bench with its planted fault 34. On 2 cores the run would take
at least 227 minutes, over the 120 allowed. What would cut it is a cheaper conversion (fewer time
points in each 4 ns cycle, or fewer PSP devices in the converter's slices), which has not been
tried on the extraction.


Where the extraction's time goes
--------------------------------

The extracted slice holds more devices than its schematic, not only more capacitors. Read from
the cells.spice that signoff wrote for the agreement bench (pf_cmp_t1, extracted by Magic):

.. list-table::
   :header-rows: 1
   :widths: 40 20 20

   * - Element of one slice
     - Schematic
     - Extraction
   * - MOS instances (PSP evaluations)
     - 33 (ng up to 8)
     - 70 (one a finger)
   * - cap_cmim instances
     - 48
     - 122, of which 74 are the array's dummies with both plates on VSS
   * - wiring capacitors
     - none
     - 226, of which 91 are under 0.1 fF

Magic writes every finger of a multi-finger device as a device of its own, so the slices cost
2.1 times the PSP evaluations of their schematic, and the 31 slices of the converter go from
about 1000 to about 2200 MOS instances beside the encoder's. We take this to be most of the 1.4
to 1.9 times longer runs, since a capacitor costs ngspice a matrix stamp and no model evaluation,
but no run has yet split the two causes. Each cap_cmim also brings its kit subcircuit's 55 mohm series resistor
and one internal node, so the dummies add about 2300 nodes to the converter that carry no
signal. Neither cost can be cut from the project's side without changing what is simulated: the
extraction is signoff's own, and merging the fingers or dropping the dummies would simulate a
netlist other than the drawn one. The lever that remains is fewer time points a conversion,
which has not been tried, and the compact redraw of the slice, which will change both counts.

The landing with the model, the agreement bench and the slope tracker
---------------------------------------------------------------------

A clean-clone run of ``.ci/run`` at commit 6334ee9, with an empty HOME and nothing beside it on
the 8-core build machine, passed after 74.8 minutes and 364 minutes of CPU (user 21849 s, system
39 s, which .ci/run now prints from the shell's ``times``). pemroflash's spec group took 3964 s
and its faults group, with three faults, 491 s; pemroflash_slice took under a minute. The
slope tracker runs in d_cosim in every converter deck, whose ``.control`` blocks set
``xtrtol=7`` so that the analog part keeps ngspice's usual truncation-error tolerance, and the
bubble and encdelay decks now end with ``quit`` (doc/failures/converter_deck_ran_twice.rst).
Times of its runs, from each run folder's first and last file:

.. list-table::
   :header-rows: 1
   :widths: 34 40 26

   * - Bench
     - Corners or samples
     - Time each
   * - ramp
     - tt, ss_hot, ss_cold, ff_hot
     - 34.0, 28.3, 30.6, 34.5 min
   * - sine
     - tt
     - 35.1 min, started 31 minutes into the run
   * - trim
     - ten samples at tt
     - 6.8 to 7.6 min (70 min in all)
   * - agreement (new)
     - three samples at tt
     - 7.2 to 7.6 min
   * - model (new)
     - ss_hot, ss_cold
     - 4.1, 3.9 min
   * - tracker_cosim (new)
     - four corners
     - 2.5 to 3.0 min
   * - tracker, tracker_reset, tracker_flow (new)
     - no corner
     - under 0.1, under 0.1, 0.9 min (the flow on two cores)
   * - power
     - tt
     - 10.5 min
   * - ramp500
     - ss_hot, ss_cold
     - 8.7, 9.5 min
   * - bubble
     - four corners
     - 5.1 to 5.4 min
   * - trimrange
     - four corners
     - 5.2 to 5.8 min
   * - encdelay
     - ss_hot
     - 4.1 min
   * - settle
     - four corners
     - 2.0 to 2.2 min
   * - cmpdec
     - ss_hot, ss_cold
     - 0.3 min each

The runs' own times add up to about 360 minutes before the faults. Every new bench stays under 10 minutes
a corner or sample. Against the run at 9f925be the same benches took 0.6 to 0.8 times as long
(ramps 28 to 35 against 38 to 46 minutes, trim samples 7 against 9 to 11, trimrange 5 against
9). Only the bubble and encdelay decks changed in a way that explains part of that; the other
benches hold the same devices and options, so the rest is the machine, which ran nothing else
this time, and we do not count it as a saving. signoff starts the runs in the order of the
locked rows, so the sine, whose row comes late, starts once the ramps, the trim and agreement
samples and the block benches have freed cores, and sets the end of the spec group. On a
machine 1.4 times slower the same run would take about 105 minutes, inside the 120 allowed; on
2 cores it would take at least 180 minutes, which is still open.

A second clean-clone run at commit d7c25f2 (documents and one refactor of the model bench's deck
writer, whose decks came out byte for byte the same) passed after 71.3 minutes and 347 minutes of
CPU (user 20790 s, system 36 s), spec group 3774 s, faults 469 s, with every figure equal to the
run at 6334ee9.

The clean-clone run at commit 3fba8cf (the SR latch without direct-reset devices, and the new
benches prevdec and aperture in CI) passed after 69.7 minutes on 8 cores and 353 minutes of CPU
(user 21170 s, system 31 s): spec group 3699 s, faults 452 s, and pemroflash_slice SIGNOFF PASS.
The blocks' crossings (``make -k -j4 crossings``) ran beside it for its last 25 minutes. Its
runs' own times, from each run folder's first and last file:

.. list-table::
   :header-rows: 1
   :widths: 34 40 26

   * - Bench
     - Corners or samples
     - Time each
   * - ramp
     - tt, ss_hot, ss_cold, ff_hot
     - 31.4, 26.1, 28.0, 31.7 min
   * - sine
     - tt
     - 33.3 min, started about 29 minutes into the run
   * - trim
     - ten samples at tt
     - 5.9 to 7.5 min (65 min in all)
   * - agreement
     - three samples at tt
     - 6.4 to 6.7 min
   * - model
     - ss_hot, ss_cold
     - 3.3, 3.4 min
   * - power
     - tt
     - 9.5 min
   * - ramp500
     - ss_hot, ss_cold
     - 8.2, 8.9 min
   * - trimrange
     - four corners
     - 4.6 to 5.0 min
   * - bubble
     - four corners
     - 4.0 to 4.3 min
   * - encdelay
     - ss_hot
     - 3.0 min
   * - prevdec (new)
     - four corners
     - 2.8 to 3.0 min
   * - settle (steps both ways)
     - four corners
     - 2.5 to 2.9 min
   * - tracker_cosim
     - four corners
     - 2.2 to 2.6 min
   * - aperture (new)
     - four corners
     - 1.6 to 1.8 min
   * - tracker_flow, tracker, tracker_reset
     - no corner
     - 0.8, under 0.1, under 0.1 min
   * - cmpdec
     - ss_hot, ss_cold
     - 0.3 min each

The runs' own times add up to about 355 minutes. The two new benches add about 18 minutes of CPU
and run in the first half, so the sine still sets the end of the spec group. The run before it,
at c8ab111 with the column's nets as R-C segments at the present 44.9 um pitch, ended SIGNOFF
FAIL on function_typical (2 LSB) after 70 minutes and was stopped in its faults
(doc/failures/column_loads_sine.rst).

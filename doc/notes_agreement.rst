Model against transistors
=========================

The agreement bench (benches/agreement.py, row model_agreement) checks the model's trim against
the transistors' own, one mismatch sample a run. It runs the production trim of all 31 slices
exactly as the trim bench does (benches/trim.py, the extracted slices on the loaded ladder), and
takes from each slice its untrimmed threshold at code 1000 and its trim step, which the search
measures between the code it keeps and the next one.

The model then trims the same slices. Each slice's threshold moves by one equal step a code
about its untrimmed threshold (model/agreement.py), which is the first-order form of the mirror
array's (ID/gm)·ln(C_A/C_B), and the model runs the same search code (benches/trim_search.py) on
those thresholds, nearest-code choice and bisection resolutions included. The bench compares the
largest |DNL| of codes 1 to 30 from the model's 31 trimmed thresholds with that from the
transistors' 31 trimmed thresholds.

Where the two differ, the step is not equal from code to code. A slice whose untrimmed threshold
lies several codes from its tap is trimmed by the model to a threshold that assumes the kept
step all the way, while the drawn array's step changes from code to code (3.4 to 4.8 mV at tt at
tap 1, cells/pf_cmp_t1.spice), so the model may keep the neighbouring code.

Results
-------

``signoff sim signoff/pemroflash.toml agreement --corner tt --samples 3 -j 3``, extracted slices
with the ladder, clock generator and latches as schematics, signoff's fixed seeds:

.. list-table::
   :header-rows: 1
   :widths: 12 18 18 14 14 24

   * - Sample
     - Max DNL, transistors
     - Max DNL, model
     - Difference
     - Codes equal
     - Largest threshold difference
   * - 1
     - 0.26 LSB
     - 0.28 LSB
     - 0.02 LSB
     - 27 of 31
     - 3.25 mV (slice 2)
   * - 2
     - 0.29 LSB
     - 0.24 LSB
     - 0.05 LSB
     - 30 of 31
     - 3.38 mV (slice 16)
   * - 3
     - 0.37 LSB
     - 0.36 LSB
     - 0.01 LSB
     - 26 of 31
     - 5.38 mV (slice 27)

The row's limit is 0.15 LSB, so it is met on all three samples. Each sample took 410 to 431 s of
ngspice CPU with seven other simulations on the machine. The figure compares the two maxima, so
a slice that the model trims to the neighbouring code moves it only where that slice holds the
largest DNL; the per-slice differences above show how far apart single thresholds can be.

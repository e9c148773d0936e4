# pemroflash

pemroflash is a 5-bit, 250 MS/s flash ADC hard macro for IHP SG13G2. It watches a processor's
core rail, already scaled into 0.65 to 1.05 V, so that adaptive-clock logic sees a droop one cycle
after it is sampled. Its encoder is a modified ROM whose even-bit correction cells use the
direction of the input slope (DIR) to blame a single bubble on the right comparator: on a rising
input the zero below the 1-0 transition is taken as the error, on a falling input the top one.
The technique follows M. A. Bellavin, D. O. Budanov and A. S. Korotkov, "A Bubble Error
Correction in a Modified ROM Thermometer-to-Binary Encoder" (translated title), Sections III to V.

Every block is a hand-written SPICE subcircuit on the kit's 1.2 V devices, sized from the gm/ID
and delay tables in sizing/. Each comparator slice samples VIN and its ladder tap onto its own hold
capacitors before it evaluates, so the comparators' kick never reaches VIN or the ladder. The
comparator slice is drawn with gdstk (layout/pf_cmp.py, one cell for each ballast group) and
signed off on its own, extracted. The whole converter is still signed off on the slices'
schematics, because the drawn slice's first-stage wiring cuts the trim reach below its row
(signoff/pending, layout).

```
 VIN ─┬───────────┬──── ... ───┐
      │           │            │
    ┌─┴─┐       ┌─┴─┐        ┌─┴─┐   P/N    ┌─────────┐  T   ┌────────┐  Y   ┌─────┐  Z   ┌─────┐  B  ┌─────┐
    │S/H│ ...   │S/H│  ...   │S/H│ ───────► │ SR x31  │ ───► │corr x15│ ───► │ a·b̄ │ ───► │ ROM │ ──► │ reg │ ──► D[4:0]
    │cmp│       │cmp│        │cmp│          │ +filter │      │odd x16 │      │ x31 │      │5 BL │     └─────┘
    └─┬─┘       └─┬─┘        └─┬─┘          └────┬────┘      └───▲────┘      └─────┘      └──▲──┘
  tap1│ rppd ladder│tap k  tap31│                │ DONE         DIR                  EVAL, PRE │
VREFN ┴────────────┴──── ... ───┴ VREFP          └──────────────► pf_evaltime ─────────────────┘
 CLK ──► pf_clkgen ──► SMP/SMPB (sampling) and CLKC/CLKCB (evaluate) to 31 slices, CK to the register and pf_evaltime
 TRIM[123:0] ──► 4 bits per comparator, static
```

## Ports

| Port | Direction | Description |
|---|---|---|
| VDD, VSS | supply | 1.2 V (1.08 to 1.32 V) |
| VIN | input | 0.65 to 1.05 V, from a 100 ohm source |
| VREFP, VREFN | input | ladder references, 1.05 V and 0.65 V |
| CLK | input | 250 MHz, 50% duty |
| DIR | input | slope direction, 1 for a rising input |
| RSTN | input | slope tracker reset, active low (the tracker is not in the netlist yet, so the pin is unconnected) |
| TRIM[4k-1:4k-4] | input | static trim code of comparator k, offset binary, mid-scale 1000 |
| D[4:0] | output | code, registered on CLK rising, one cycle after the sample |

## Results

Each figure names its bench and whether it comes from the schematic or the extracted layout. The
converter's figures are those of the last recorded CI run (whole `signoff run` at commit 9f925be,
SIGNOFF OPEN), in which every bench that holds a comparator slice simulates the four drawn
slices' extraction. The drawn slice's own sign-off (`signoff run signoff/pemroflash_slice.toml`)
ended SIGNOFF PASS in the same run. Rows not yet met are on the pending list, signoff/pending,
with their reasons. Run times are in doc/cpu_time.rst.

| Row | Limit | tt | ss_hot | ss_cold | ff_hot | Bench, netlist | Status |
|---|---|---|---|---|---|---|---|
| bubble_correction | 60 of 60 | 60 | 60 | 60 | 60 | bubble, schematic (no slice in it) | met |
| bubble_eval_order (own) | 0 | 0 | 0 | 0 | 0 | bubble, schematic | met |
| encoder_delay | 1.2 ns | | 1.054 ns | | | encdelay, schematic | met |
| late_decision_union (own) | 0 | | 0 | | | encdelay, schematic | met |
| comparator_decision | 1.2 ns | | 1.136 ns | 1.166 ns | | cmpdec, extracted | met |
| trim_range | 20 mV | 31.3 mV | 30.4 mV | 24.7 mV | 33.7 mV | trimrange, extracted | met |
| power | 4 mW | 3.89 mW | | | | power, extracted | met |
| function_typical | 1 LSB | 1 LSB | | | | sine, extracted | met |
| function_corners | 1 LSB | 1 LSB | 1 LSB | 1 LSB | 1 LSB | ramp, extracted | met |
| ramp_codes | 32 | 32 | 32 | 32 | 32 | ramp, extracted | met |
| trim_error | 3.75 mV | 2.69 mV, worst of 10 samples (2.06 to 2.69) | | | | trim, extracted | met |
| trim_error_before (stretch) | none | 15.25 to 24.25 mV | | | | trim, extracted | printed |
| frontend_settled (own) | 1.25 mV | 9.35 mV | 31.4 mV | 39.7 mV | 1.53 mV | settle, extracted | not met |
| encoder_delay_fast (stretch) | 0.8 ns | | 1.054 ns | | | encdelay, schematic | not met |
| ramp_500 (stretch) | 32 | | 1 | none read | | ramp500, extracted | not met |
| sndr | 28 dB | | 25.3 dB | 22.8 dB | | model, from extracted slices | not met |
| model_agreement | 0.15 LSB | | | | | no agreement bench yet | not built |
| tracker rows | | | | | | no tracker yet | not built |

The sndr figures are the model's, from the model bench run on its own at each slow corner
(`make model`), not from the CI run. Its block simulations hold the extracted slices at taps
1, 16, 24 and 31 with the ladder and the clock bed. The aperture spread and the tracking memory of
the front end are what keep it under 28 dB (doc/notes_model.rst).

The bubble and encdelay benches hold the encoder and the evaluation timing alone, so they have no
slice to extract. The trim bench's run folder holds the netlist it simulates (cells.spice), whose
four slices are headed "extracted by Magic", although signoff's note on trim_error_before calls
the figure measured on the schematic (signoff/pending, trim_label). On the extraction cmpdec decides at tap 1 in 1.136 and 1.166 ns and at tap 31
in 1.108 and 1.104 ns (ss_hot, ss_cold), and trimrange steps by 3.62 to 5.31 mV at tt on taps 1,
16 and 31. The blocks' shortest benches held their rows at six crossings of the supply,
temperature and passive ranges on the schematic, before the slice was drawn (doc/crossings.rst);
they have not been run on the extraction.

The sampled front end meets the specification's rows at every corner, but several of its own
budgets are open (signoff/pending, rows frontend and frontend_settled, doc/notes_frontend.rst).
The input switch is 11.6 kohm at 0.65 V at ss_cold against 2 kohm, because a wider PMOS switch
moved the thresholds apart (doc/failures/switch_injection.rst, doc/failures/frontend_settling.rst),
so the hold nodes are 9.35 to 39.7 mV from settled after a full-scale step (extracted) and the
aperture spread (aperture bench, schematic) is 79 ps at tt, 192 ps at ss_hot and 273 ps at
ss_cold against 20 ps. With a shared VIN the front end puts all 31 thresholds -4.0 to +6.5 mV
from ideal over the four corners (`make frontend-check`, mid-scale trim, schematic), within
2.56 mV of the slice benches except at ss_hot (3.19 mV against 3.125 mV), and VIN through 50,
100 and 200 ohm moves a threshold by up to 2.0 mV against 1.25 mV (`make frontend-source`, tt,
schematic).

## Commands

`make` installs the Python packages in requirements.txt, checks that ngspice and signoff are on
the PATH, regenerates the netlists and runs 20 conversions of the embedded sine (tt, 1.2 V, 27 C)
on transistors, printing a line a clock cycle. It then prints the codes against the sampled input
and writes build/quick_tt.png, in about 6 minutes. `make sine` runs the full 128-conversion sine
as CI does, and `make help` lists every target.

`make test` runs the tests of the measurement code, the trim search and the encoder logic. CI (.ci/run) calls it,
then signs off.

Sign-off needs `signoff`, which is installed on the build machine. `signoff run
signoff/pemroflash.toml` runs every bench at every corner of the specification. Only a last line
of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending
list, signoff/pending, which CI prints. The figures above were made with ngspice-45, gdstk 1.0.3 and
signoff 1.6c on the IHP SG13G2 kit installed under $PDK_ROOT.

Other targets: `make sizing` sweeps the gm/ID and delay tables, `make aperture` runs the aperture
bench at both slow corners, `make clkgen` the clock spines' sampling edge, skew and power at every corner,
`make switchres` the input switch's on-resistance at every corner, `make netlists` types out the
generated netlists and decks. The front end with a shared VIN takes about 80 minutes a run:
`make -j4 frontend-check` runs it at the four corners, `make -j2 frontend-source` at tt with VIN
through 50 and 200 ohm, `make slice-thresholds` the slice benches' untrimmed thresholds with nominal
devices, and `make frontend-compare` compares them (doc/notes_frontend.rst).
`make layout` draws the four comparator slices into build/layout and their picture into
doc/layout_pf_cmp.png, and signoff/pemroflash_slice.toml signs off the drawn slices on their own
(doc/notes_layout.rst). `make model` runs the model bench at ss_hot and ss_cold, then the model
on the transistor sine bench's record from each run's parameters (doc/notes_model.rst).
`make -k -j2 crossings` runs the blocks' shortest benches at the
crossings of the ranges (doc/crossings.rst).

## Layout of the repository

| Folder | Content |
|---|---|
| cells/ | leaf blocks, one subcircuit a file |
| netlist/ | front end, encoder and top level, typed out by the scripts beside them |
| layout/ | the comparator slice's layout script and its picture script |
| benches/ | ngspice decks, the trim search command and the post scripts |
| measure/ | code error of a converter record, front end thresholds against the slice benches |
| model/ | behavioural model of the converter: thresholds and trim, sampling, comparators, encoder |
| sizing/ | gm/ID and delay tables and the script that sweeps them |
| signoff/ | sign-off configuration, the locked limits and the pending list |
| tests/ | tests of the measurement code, cases and planted faults |
| doc/ | design review table, block notes, run times, and design failures with their fixes (doc/failures/) |

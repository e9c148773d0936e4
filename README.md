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
capacitors before it evaluates, so the comparators' kick never reaches VIN or the ladder. Nothing
is drawn yet, so every figure below is from the schematic.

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

Every figure is from the schematic, simulated with `signoff sim` of the named bench at the named
corner, and each was printed again by the whole `signoff run` of CI (SIGNOFF OPEN), except the
ramp500 figure at tt, a corner that CI does not run for that row. Rows not yet met are on the
pending list, signoff/pending, with their reasons. A whole CI run takes 51 to 67 minutes on
8 cores and 230 to 361 minutes of CPU, depending on the machine (doc/cpu_time.rst).

| Row | Limit | Figure | Bench and corner | Status |
|---|---|---|---|---|
| bubble_correction | 60 of 60 | 60 at every corner | bubble, tt, ss_hot, ss_cold, ff_hot | met |
| bubble_eval_order (own) | 0 | 0 at every corner | bubble, all four | met |
| encoder_delay | 1.2 ns | 1.054 ns | encdelay, ss_hot | met |
| late_decision_union (own) | 0 | 0 | encdelay, ss_hot | met |
| frontend_settled (own) | 1.25 mV | 3.98, 15.4, 22.6, 1.34 mV (`signoff sim` only, not yet in a whole CI run) | settle, tt, ss_hot, ss_cold, ff_hot | not met |
| comparator_decision | 1.2 ns | 0.81 ns, 0.83 ns | cmpdec, ss_hot, ss_cold | met |
| trim_range | 20 mV | 22.5 to 32.6 mV | trimrange, all four | met |
| power | 4 mW | 3.10 mW | power, tt | met |
| function_typical | 1 LSB | 1 LSB (fitted delay 0.22 ns) | sine, tt | met |
| function_corners | 1 LSB | 1 LSB at every corner | ramp, all four | met |
| ramp_codes | 32 | 32 at every corner | ramp, all four | met |
| trim_error | 3.75 mV | 2.58 mV worst of 10 samples | trim, tt | met |
| trim_error_before (stretch) | none | 12.8 to 25.2 mV (10 samples) | trim, tt | printed |
| encoder_delay_fast (stretch) | 0.8 ns | 1.054 ns | encdelay, ss_hot | not met |
| ramp_500 (stretch) | 32 | 1 at ss_hot; none read at ss_cold (D0 between levels when read); 32 at tt | ramp500, ss_hot and ss_cold in CI, tt alone | not met |
| sndr, model_agreement | 28 dB, 0.15 LSB | no model yet | | not built |
| tracker rows | | no tracker yet | | not built |

The sampled front end meets the specification's rows at tt, but several of its own budgets are
open (signoff/pending, rows frontend and frontend_settled, doc/notes_frontend.rst). The input
switch is 11.6 kohm at 0.65 V at ss_cold against 2 kohm, because a wider PMOS switch moved the
thresholds apart (doc/failures/switch_injection.rst, doc/failures/frontend_settling.rst), so the
hold nodes are 4.0 to 22.6 mV from settled after a full-scale step and the aperture spread
(aperture bench) is 79 ps at tt, 192 ps at ss_hot and 273 ps at ss_cold against 20 ps. With a
shared VIN the front end puts all 31 thresholds -4.0 to +6.5 mV from ideal over the four corners
(`make frontend-check`, mid-scale trim), within 2.56 mV of the slice benches except at ss_hot
(3.19 mV against 3.125 mV). The
comparator slice is not drawn yet, so no figure comes from an extracted layout.

## Commands

`make` regenerates the netlists, runs a typical conversion of the embedded sine (tt, 1.2 V,
27 C) on transistors, prints the codes against the sampled input and writes
build/conversion_tt.png.

`make test` runs the tests of the measurement code, the trim search and the encoder logic. CI (.ci/run) calls it,
then signs off.

Sign-off needs `signoff`, which is installed on the build machine. `signoff run
signoff/pemroflash.toml` runs every bench at every corner of the specification. Only a last line
of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending
list, signoff/pending, which CI prints. The figures above were made with ngspice-45 and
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
(doc/notes_layout.rst).

## Layout of the repository

| Folder | Content |
|---|---|
| cells/ | leaf blocks, one subcircuit a file |
| netlist/ | front end, encoder and top level, typed out by the scripts beside them |
| layout/ | the comparator slice's layout script and its picture script |
| benches/ | ngspice decks, the trim search command and the post scripts |
| measure/ | code error of a converter record, front end thresholds against the slice benches |
| sizing/ | gm/ID and delay tables and the script that sweeps them |
| signoff/ | sign-off configuration, the locked limits and the pending list |
| tests/ | tests of the measurement code, cases and planted faults |
| doc/ | design review table, block notes, run times, and design failures with their fixes (doc/failures/) |

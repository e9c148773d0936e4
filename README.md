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
converter's figures are those of the last recorded CI run (whole `signoff run`, SIGNOFF OPEN, on
the slices' schematics with 3 fF of wire load on each first-stage node, which the drawn cells no
longer carry). The drawn slice's figures are from `signoff run signoff/pemroflash_slice.toml`.
Rows not yet met are on the pending list, signoff/pending, with their reasons. Run times are in
doc/cpu_time.rst.

| Row | Limit | tt | ss_hot | ss_cold | ff_hot | Bench, netlist | Status |
|---|---|---|---|---|---|---|---|
| bubble_correction | 60 of 60 | 60 | 60 | 60 | 60 | bubble, schematic | met |
| bubble_eval_order (own) | 0 | 0 | 0 | 0 | 0 | bubble, schematic | met |
| encoder_delay | 1.2 ns | | 1.054 ns | | | encdelay, schematic | met |
| late_decision_union (own) | 0 | | 0 | | | encdelay, schematic | met |
| comparator_decision | 1.2 ns | | 0.81 ns | 0.83 ns | | cmpdec, schematic | met |
| comparator_decision, drawn slice | 1.2 ns | | 1.151 ns | 1.180 ns | | cmpdec, extracted | met |
| trim_range | 20 mV | 29.3 mV | 30.0 mV | 22.5 mV | 32.6 mV | trimrange, schematic | met |
| power | 4 mW | 3.10 mW | | | | power, schematic | met |
| function_typical | 1 LSB | 1 LSB | | | | sine, schematic | met |
| function_corners | 1 LSB | 1 LSB | 1 LSB | 1 LSB | 1 LSB | ramp, schematic | met |
| ramp_codes | 32 | 32 | 32 | 32 | 32 | ramp, schematic | met |
| trim_error | 3.75 mV | 2.58 mV, worst of 10 samples | | | | trim, schematic | met |
| trim_error_before (stretch) | none | 12.8 to 25.2 mV | | | | trim, schematic | printed |
| frontend_settled (own) | 1.25 mV | 3.98 mV | 15.4 mV | 22.6 mV | 1.34 mV | settle, schematic | not met |
| encoder_delay_fast (stretch) | 0.8 ns | | 1.054 ns | | | encdelay, schematic | not met |
| ramp_500 (stretch) | 32 | | 1 | none read | | ramp500, schematic | not met |
| sndr, model_agreement | 28 dB, 0.15 LSB | | | | | no model yet | not built |
| tracker rows | | | | | | no tracker yet | not built |

The frontend_settled figures come from `signoff sim` of the settle bench at each corner, before
the slice was split into its drawn cells; the settle bench joined CI with this list. On the drawn
slices' extraction the trim reach is 21.7 mV at tt and 16.75 mV at ss_cold (trimrange,
extracted), short of trim_range at ss_cold, and the power of the first cut's extraction was
3.99 mW at tt (power, extracted). The blocks' shortest benches hold their rows at six crossings of
the supply, temperature and passive ranges (doc/crossings.rst, schematic).

The sampled front end meets the specification's rows at every corner, but several of its own
budgets are open (signoff/pending, rows frontend and frontend_settled, doc/notes_frontend.rst).
The input switch is 11.6 kohm at 0.65 V at ss_cold against 2 kohm, because a wider PMOS switch
moved the thresholds apart (doc/failures/switch_injection.rst, doc/failures/frontend_settling.rst),
so the hold nodes are 4.0 to 22.6 mV from settled after a full-scale step and the aperture spread
(aperture bench) is 79 ps at tt, 192 ps at ss_hot and 273 ps at ss_cold against 20 ps. With a
shared VIN the front end puts all 31 thresholds -4.0 to +6.5 mV from ideal over the four corners
(`make frontend-check`, mid-scale trim), within 2.56 mV of the slice benches except at ss_hot
(3.19 mV against 3.125 mV).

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
(doc/notes_layout.rst). `make -k -j2 crossings` runs the blocks' shortest benches at the
crossings of the ranges (doc/crossings.rst).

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

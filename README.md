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
signed off on its own, extracted. Every converter bench that holds a slice simulates the four
drawn slices' extraction, beside the schematics of the ladder, the clock generator, the latches
and the encoder, which are not drawn yet.

```
 VIN ─┬───────────┬──── ... ───┐
      │           │            │
    ┌─┴─┐       ┌─┴─┐        ┌─┴─┐   P/N    ┌─────────┐  T   ┌────────┐  Y   ┌─────┐  Z   ┌─────┐  B  ┌─────┐
    │S/H│ ...   │S/H│  ...   │S/H│ ───────► │ SR x31  │ ───► │corr x15│ ───► │ a·b̄ │ ───► │ ROM │ ──► │ reg │ ──┬─► D[4:0]
    │cmp│       │cmp│        │cmp│          │ +filter │      │odd x16 │      │ x31 │      │5 BL │     └─────┘   │
    └─┬─┘       └─┬─┘        └─┬─┘          └────┬────┘      └───▲────┘      └─────┘      └──▲──┘               │
  tap1│ rppd ladder│tap k  tap31│                │ DONE         DIR ◄── pf_tracker ◄─────────┼──────────────────┘
VREFN ┴────────────┴──── ... ───┴ VREFP          └──────────────► pf_evaltime ───────────────┘ EVAL, PRE
 CLK ──► pf_clkgen ──► SMP/SMPB (sampling) and CLKC/CLKCB (evaluate) to 31 slices, CK to the register and pf_tracker
 TRIM[123:0] ──► 4 bits per comparator, static        RSTN ──► pf_tracker
```

The slope tracker (rtl/pf_tracker.sv) registers DIR on CK from the last two codes: high when the
code rose, low when it fell, held when they are equal. In every converter bench it runs in
ngspice through d_cosim at its routed CLK-to-DIR delay (doc/notes_tracker_cosim.rst), and it goes
through the kit's OpenROAD flow on its own (doc/notes_tracker.rst). doc/datasheet.md is the
macro's datasheet.

## Ports

| Port | Direction | Description |
|---|---|---|
| VDD, VSS | supply | 1.2 V (1.08 to 1.32 V) |
| VIN | input | 0.65 to 1.05 V, from a 100 ohm source |
| VREFP, VREFN | input | ladder references, 1.05 V and 0.65 V |
| CLK | input | 250 MHz, 50% duty |
| RSTN | input | slope tracker reset, asynchronous, active low |
| TRIM[4k-1:4k-4] | input | static trim code of comparator k, offset binary, mid-scale 1000 |
| D[4:0] | output | code, registered on CLK rising, one cycle after the sample |

## Results

Each figure names its bench and the netlist it simulates. "Extracted" means that the bench's
comparator slices are the four drawn slices' extraction (pf_cmp_t1, t7, t17 and t25), while the
ladder, the clock generator, the SR latches, the encoder and the kit's cells in the same bench
are schematics, so signoff labels such a figure "on the schematic" and names those cells in its
note. "Schematic" means that the bench holds no slice. The model's figures come from its own
block simulations, which hold extracted slices in the same way. The converter's transistor
figures are those of the last recorded CI run, named in the CI column's note below; rows not yet
met are on the pending list, signoff/pending, with their reasons. Run times are in
doc/cpu_time.rst, and the datasheet (doc/datasheet.md) gives the same figures by corner with its
curves.

| Row | Limit | tt | ss_hot | ss_cold | ff_hot | Bench, netlist | Status |
|---|---|---|---|---|---|---|---|
| bubble_correction | 60 of 60 | 60 | 60 | 60 | 60 | bubble, schematic | met |
| bubble_eval_order (own) | 0 | 0 | 0 | 0 | 0 | bubble, schematic | met |
| encoder_delay | 1.2 ns | | 1.035 ns | | | encdelay, schematic | met |
| late_decision_union (own) | 0 | | 0 | | | encdelay, schematic | met |
| comparator_decision | 1.2 ns | | 1.136 ns | 1.166 ns | | cmpdec, extracted | met |
| cmpdec_sign (own) | 0 | | 0 | 0 | | cmpdec, extracted | met |
| trim_range | 20 mV | 31.3 mV | 30.4 mV | 24.7 mV | 33.7 mV | trimrange, extracted | met |
| power | 4 mW | 3.91 mW | | | | power, extracted | met |
| function_typical | 1 LSB | 1 LSB | | | | sine, extracted | met |
| function_corners | 1 LSB | 1 LSB | 1 LSB | 1 LSB | 1 LSB | ramp, extracted | met |
| ramp_codes | 32 | 32 | 32 | 32 | 32 | ramp, extracted | met |
| trim_error | 3.75 mV | 2.44 mV, worst of 10 samples (2.06 to 2.44) | | | | trim, extracted | met |
| trim_error_before (stretch) | none | 15.75 to 27.75 mV | | | | trim, extracted | printed |
| model_agreement | 0.15 LSB | 0.04 LSB, worst of 3 samples (0.01 to 0.04) | | | | agreement, extracted, and the model | met |
| sndr | 28 dB | | 25.4 dB | 23.1 dB | | model bench, extracted slices, and the model | not met |
| tracker_loop (own) | 0 | 0 | 0 | 0 | 0 | tracker_cosim, schematic, tracker in d_cosim | met |
| tracker_bench | 0 | 0 of 330 cycles | | | | tracker, Icarus | met |
| tracker_reset, tracker_reset_value (own) | 0, 0 | 0, 0 | | | | tracker_reset, Icarus | met |
| tracker_route | 0 | 0 | | | | tracker_flow, OpenROAD | met |
| tracker_setup, tracker_hold | 0 ns | 0.0755 ns, 0.045 ns (worst of slow and fast, 5% derate) | | | | tracker_flow, OpenROAD | met |
| prevdec (own) | 1.25 mV | 0.05 mV | 0.20 mV | 0.15 mV | 0.00 mV | prevdec, extracted | met |
| offset_midscale (own) | 6 mV | 4.02 mV | 2.51 mV | 1.35 mV | 5.17 mV | aperture, extracted | met |
| aperture_spread (own) | 20 ps | (80.0 ps) | 197.9 ps | 270.9 ps | (17.6 ps) | aperture, extracted | not met |
| frontend_settled (own), steps both ways | 1.25 mV | 7.91 mV | 22.47 mV | 27.70 mV | 1.18 mV | settle, extracted | not met |
| encoder_delay_fast (stretch) | 0.8 ns | | 1.035 ns | | | encdelay, schematic | not met |
| ramp_500 (stretch) | 32 | | 1 | 1 | | ramp500, extracted | not met |

Every figure in the table comes from the clean-clone CI run at commit 3fba8cf (`.ci/run` with an
empty HOME on 8 cores; doc/cpu_time.rst gives its times): pemroflash ended SIGNOFF OPEN with 22 of
25 spec items passed and the other three on the pending list, and pemroflash_slice ended SIGNOFF
PASS. In that run the slope tracker drove DIR in every converter bench. The figures in
parentheses are printed at corners where the row does not apply.

The sndr row misses at both slow corners because of the front end: the model's SNDR from its
trimmed thresholds alone is 31.3 and 31.5 dB, and the aperture spread (199 and 272 ps from tap 1
to tap 31) and the tracking memory (6.2 and 8.3% of a full-scale step at tap 1) take it to 25.4
and 23.1 dB (doc/notes_model.rst). The transistor sine at the same corners reads 24.3 and 23.9 dB
with a worst code error of 3 and 5 LSB, against the model's 25.3 and 23.0 dB and 2 and 3 LSB on
the same record (`make sine-corners sine-compare`, DIR then still from the bench, run before the
latest SR latch). Bootstrapped input switches are the fix. They are designed and drawn with a
15 um slice but are not yet in the converter, because with them the whole converter reads every
code high (doc/failures/bootstrap_converter_kick.rst, pending row frontend). The agreement row compares the largest DNL of the 31 trimmed thresholds
from the transistors' own trim with the model's prediction from each slice's untrimmed
threshold and step (doc/notes_agreement.rst).

The sampled front end meets the specification's transistor rows at every corner on the ramp and
the typical sine, but several of its own budgets are open (signoff/pending, rows frontend and
frontend_settled, doc/notes_frontend.rst). The input switch is 11.6 kohm at 0.65 V at ss_cold
against 2 kohm, so the hold nodes are 7.91 to 27.70 mV from settled after full-scale steps
both ways at tt and the slow corners and the aperture spread is 80, 198 and 271 ps at tt, ss_hot
and ss_cold (settle and aperture benches, extracted) against 1.25 mV and 20 ps. With a shared VIN the front end puts all 31 thresholds -4.0 to
+6.5 mV from ideal over the four corners (`make frontend-check`, mid-scale trim, schematic),
within 2.56 mV of the slice benches except at ss_hot (3.19 mV against 3.125 mV), and VIN through
50, 100 and 200 ohm moves a threshold by up to 2.0 mV against 1.25 mV (`make frontend-source`,
tt, schematic). The blocks' shortest benches held their rows at six crossings of the supply,
temperature and passive ranges, on the drawn slices' extraction (doc/crossings.rst).

## Commands

`make` installs the Python packages in requirements.txt, checks that ngspice, signoff and Icarus
Verilog are on the PATH, regenerates the netlists, compiles the slope tracker for ngspice's
d_cosim into build/cosim and runs 20 conversions of the embedded sine (tt, 1.2 V, 27 C) on
transistors, printing a line a clock cycle. It then prints the codes against the sampled input
and writes build/quick_tt.png, in about 6 minutes. `make sine` runs the full 128-conversion sine
as CI does, and `make help` lists every target.

`make test` runs the tests of the measurement code, the trim search, the model, the encoder logic
and the tracker's benches. CI (.ci/run) calls it, then signs off.

Sign-off needs `signoff`, which is installed on the build machine. `signoff run
signoff/pemroflash.toml` runs every bench at every corner of the specification. Only a last line
of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending
list, signoff/pending, which CI prints. The tracker's flow needs OpenROAD-flow-scripts under
$FLOW_HOME with OpenROAD and Yosys on the PATH. The figures above were made with ngspice-45,
Icarus Verilog 13.0, gdstk 1.0.3, OpenROAD 26Q2 and signoff 1.6c on the IHP SG13G2 kit installed
under $PDK_ROOT.

Other targets:

| Target | What it runs | Record |
|---|---|---|
| `make model` | the model bench at ss_hot and ss_cold, then the model on the sine bench's record | doc/notes_model.rst |
| `make -j2 sine-corners`, `make sine-compare` | the transistor sine at ss_hot and ss_cold (about 35 minutes each), then against the model | doc/notes_model.rst |
| `make tracker` | the tracker's RTL bench, Icarus reset test and flow | doc/notes_tracker.rst |
| `make decision-curve`, `make power-blocks` | decision time against overdrive at both slow corners, power by block at tt | doc/datasheet.md |
| `make layout` | the four drawn comparator slices into build/layout and doc/layout_pf_cmp.png | doc/notes_layout.rst |
| `make sizing` | the gm/ID and delay tables | sizing/ |
| `make aperture`, `make clkgen`, `make switchres` | aperture at both slow corners, the clock spines at every corner, the input switch's resistance | doc/notes_frontend.rst, doc/notes_clkgen.rst |
| `make -j4 frontend-check`, `make -j2 frontend-source`, `make slice-thresholds`, `make frontend-compare` | the front end with a shared VIN at every corner (about 80 minutes a run), with 50 and 200 ohm sources, against the slice benches | doc/notes_frontend.rst |
| `make -k -j2 crossings` | the blocks' shortest benches at the crossings of the ranges | doc/crossings.rst |
| `make netlists`, `make cosim` | the generated netlists and decks, the tracker's d_cosim image | |

## Layout of the repository

| Folder | Content |
|---|---|
| cells/ | leaf blocks, one subcircuit a file |
| netlist/ | front end, encoder and top level, typed out by the scripts beside them |
| layout/ | the comparator slice's layout script and its picture script |
| benches/ | ngspice decks, the trim, model and agreement commands, the tracker's benches and the post scripts |
| measure/ | code error of a converter record, front end thresholds against the slice benches |
| model/ | behavioural model of the converter: thresholds and trim, sampling, comparators, encoder, slope tracker |
| rtl/ | the slope tracker in SystemVerilog and its d_cosim wrapper |
| flow/ | the tracker's OpenROAD-flow-scripts configuration and constraints |
| sizing/ | gm/ID and delay tables and the script that sweeps them |
| signoff/ | sign-off configuration, the locked limits and the pending list |
| tests/ | tests of the measurement code, cases and planted faults |
| doc/ | design review table, block notes, run times, and design failures with their fixes (doc/failures/) |

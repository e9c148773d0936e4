# pemroflash: 5-bit, 250 MS/s droop-monitor flash ADC for IHP SG13G2

pemroflash converts a processor's core rail, already scaled into 0.65 to 1.05 V, into a 5-bit
code every 4 ns, so that adaptive-clock logic sees a droop one cycle after it is sampled. It is a
hard macro on the kit's 1.2 V devices with one supply. Each of its 31 comparator slices samples
VIN and its own ladder tap onto a pair of hold capacitors before it evaluates, and carries a 4-bit
offset trim set from pins. Its encoder is a modified ROM whose even-bit correction cells use the
direction of the input slope to blame a single bubble on the right comparator: on a rising input
the zero below the 1-0 transition is taken as the error, on a falling input the top one. An
on-macro slope tracker derives that direction from the last two codes.

## Block diagram

```
 VIN ─┬───────────┬──── ... ───┐
      │           │            │
    ┌─┴─┐       ┌─┴─┐        ┌─┴─┐   P/N    ┌─────────┐  T   ┌────────┐  Y   ┌─────┐  Z   ┌─────┐  B  ┌─────┐
    │S/H│ ...   │S/H│  ...   │S/H│ ───────► │ SR x31  │ ───► │corr x15│ ───► │ a·b̄ │ ───► │ ROM │ ──► │ reg │ ──┬─► D[4:0]
    │cmp│       │cmp│        │cmp│          │ +filter │      │odd x16 │      │ x31 │      │5 BL │     └─────┘   │
    └─┬─┘       └─┬─┘        └─┬─┘          └────┬────┘      └───▲────┘      └─────┘      └──▲──┘               │
  tap1│ rppd ladder│tap k  tap31│                │ DONE         DIR ◄── pf_tracker ◄─────────┼──────────────────┘
VREFN ┴────────────┴──── ... ───┴ VREFP          └──────────────► pf_evaltime ───────────────┘ EVAL, PRE
 CLK ──► pf_clkgen ──► SMP/SMPB (sampling), CLKC/CLKCB (evaluate) to 31 slices, CK to the register and the tracker
 TRIM[123:0] ──► 4 bits per comparator, static        RSTN ──► pf_tracker
```

## Pins

| Pin | Direction | Description |
|---|---|---|
| VDD, VSS | supply | 1.2 V (1.08 to 1.32 V), analog and logic alike |
| VIN | input | 0.65 to 1.05 V, sampled by all 31 slices |
| VREFP, VREFN | input | ladder references, 1.05 V and 0.65 V, 250 uA through the ladder |
| CLK | input | 250 MHz, 50% duty, CMOS; the sample is taken shortly after CLK rises |
| RSTN | input | slope tracker reset, asynchronous, active low |
| TRIM[4k-1:4k-4] | input | static trim code of comparator k (k = 1 to 31), offset binary, mid-scale 1000 |
| D[4:0] | output | code, registered on CLK rising, one cycle after the sample |

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| VDD | 1.08 | 1.2 | 1.32 | V |
| Junction temperature | -20 | 27 | 110 | C |
| Sample rate | | 250 | | MS/s |
| VIN | 0.65 | | 1.05 | V |
| VIN source impedance | 50 | 100 | 200 | ohm |
| VREFP, VREFN source impedance | | 10 | | ohm |
| Full-scale range, LSB | | 400, 12.5 | | mV |

The corners used throughout are tt (1.2 V, 27 C), ss_hot (1.08 V, 110 C), ss_cold (1.08 V,
-20 C) and ff_hot (1.32 V, 110 C), with the kit's wcs passives at ss and bcs at ff. Mismatch
samples use the kit's statistical models with signoff's fixed seeds at tt.

## Results

Every figure names the run that made it and the netlist it comes from. "Extracted" means the
four drawn comparator slices' extraction, with the ladder, clock generator, latches and encoder
as schematics beside them; "schematic" means a bench with no slice in it; "model" means the
Python model with parameters from its own block simulations at the corner, which hold extracted
slices. Unless the table names another run, a figure comes from the clean-clone CI run at
commit 3fba8cf, in which the slope tracker drove DIR in every converter bench.

| Parameter | Limit | tt | ss_hot | ss_cold | ff_hot | Run, netlist |
|---|---|---|---|---|---|---|
| Resolution, sample rate | | 5 bits, 250 MS/s | | | | |
| Codes present, 128-conversion ramp | 32 | 32 | 32 | 32 | 32 | ramp, extracted |
| Worst code error, ramp | 1 LSB | 1 | 1 | 1 | 1 | ramp, extracted |
| Worst code error, -0.5 dBFS sine at 99.6 MHz | 1 LSB | 1 | 3 | 5 | | sine, extracted (ss by `make sine-corners` at 6334ee9, DIR from the bench) |
| SNDR, -0.5 dBFS at 99.6 MHz, 128 points | | | 24.3 dB | 23.9 dB | | sine, extracted (`make sine-compare` at 6334ee9, DIR from the bench) |
| SNDR, -0.5 dBFS near 0.4 fs, 4096 points | 28 dB | | 25.4 dB | 23.1 dB | | model, not met |
| SNDR, -0.5 dBFS at 25 MHz, 4096 points | | | 29.4 dB | 28.7 dB | | model |
| Max DNL after trim, 31 thresholds | | 0.29 to 0.32 LSB (3 samples) | | | | agreement, extracted |
| Model against transistors, max DNL | 0.15 LSB | 0.01 to 0.04 LSB | | | | agreement, extracted, and model |
| Threshold error after trim | 3.75 mV | 2.06 to 2.44 mV (10 samples) | | | | trim, extracted |
| Threshold error before trim | | 15.75 to 27.75 mV | | | | trim, extracted |
| Trim reach from 1000, smaller direction | 20 mV | 31.3 mV | 30.4 mV | 24.7 mV | 33.7 mV | trimrange, extracted |
| Comparator decision at 6.25 mV | 1.2 ns | | 1.136 ns | 1.166 ns | | cmpdec, extracted |
| Encoder delay, last latch to code | 1.2 ns | | 1.035 ns | | | encdelay, schematic |
| Threshold shift with the previous decision | 1.25 mV | 0.05 mV | 0.20 mV | 0.15 mV | 0.00 mV | prevdec, extracted |
| Untrimmed threshold from its tap, first decision after an operating point, three slices on the ladder, taps 1, 16, 31 | 6 mV | 4.02 mV | 2.51 mV | 1.35 mV | 5.17 mV | aperture, extracted |
| Untrimmed threshold from ideal in continuous conversion, all 31 slices on a shared VIN, mid-scale trim | | 0 to +4.0 mV | -2.0 to +4.0 mV | -4.0 to +3.0 mV | +3.5 to +6.5 mV | frontend_check (`make frontend-check`, doc/notes_frontend.rst), schematic |
| Single bubbles decoded by the slope rule | 60 of 60 | 60 | 60 | 60 | 60 | bubble, schematic |
| Codes checked with the tracker driving DIR | 24 of 24 | 24 | 24 | 24 | 24 | tracker_cosim, schematic |
| Power at 250 MS/s | 4 mW | 3.91 mW | | | | power, extracted |
| Power of the front end, encoder side, ladder | | 3.31, 0.49, 0.10 mW | | | | power_blocks (`make power-blocks` at 6334ee9), extracted |
| Sampled noise, input-referred (estimate) | | | 0.48 mV | 0.38 mV | | model bench, .noise and kT/C |
| Aperture spread, taps 1, 16 and 31 | 20 ps | 80 ps | 198 ps | 271 ps | 18 ps | aperture, extracted, not met |
| Hold nodes from settled after full-scale steps | 1.25 mV | 7.91 mV | 22.47 mV | 27.70 mV | 1.18 mV | settle, extracted, not met |
| Tracker CLK to DIR (routed, 5% derate) | | | 0.62 ns (slow Liberty) | | 0.24 ns (fast Liberty) | tracker_flow, OpenROAD |

The converter meets every binding transistor row at every corner with ramps and with the
typical sine. It does not yet hold a fast input at the slow corners: the input switches' tracking
and the sampling instant's spread along the ladder cost 6 to 9 dB near 0.4 fs, so the SNDR row
(model, 28 dB) is met only up to about 45 MHz at ss_hot and 30 MHz at ss_cold (curve below), and
the transistor sine at 99.6 MHz reads 3 and 5 LSB of worst code error there. A slow droop, the
macro's purpose, is converted within 1 LSB at every corner (ramp).

## Curves

DNL and INL after the production trim, mismatch sample 1 at tt (trim bench of the CI run at
commit 3fba8cf, extracted):

![DNL and INL after trim](datasheet_thresholds.png)

Ramp transfer at tt, 128 conversions with nominal devices and mid-scale trim, each code against
VIN at the converter's fitted sampling instant (ramp bench of the CI run at commit 3fba8cf,
extracted):

![Ramp transfer](datasheet_transfer.png)

SNDR against input frequency at the slow corners, from the model (`benches/plot_datasheet.py sndr`, 4096-point records, on the parameters of the model bench in the
CI run at commit 3fba8cf, whose block simulations hold extracted slices):

![SNDR against input frequency](datasheet_sndr.png)

Comparator decision time against overdrive at taps 1 and 31, both slow corners, extracted
slices, mid-scale trim (`make decision-curve`). The 1.2 ns line is the specification's limit at
6.25 mV:

![Decision time against overdrive](datasheet_decision.png)

Power by block at tt, 32 conversions of the sine with mid-scale trim (`make power-blocks`, the
power deck with the front end, the encoder side and the ladder's references on supplies of their
own, extracted slices). The front end holds the 31 slices and the clock generator, the encoder
side the SR latches, correction cells, ROM, evaluation timing, output register and the tracker's
DIR buffer. The tracker itself runs in d_cosim and draws no supply current in this deck:

![Power by block](datasheet_power.png)

The drawn comparator slice (pf_cmp_t25, `make layout`):

![Comparator slice layout](layout_pf_cmp.png)

## Integration notes

**Input source.** VIN drives 31 hold capacitors of about 40 fF each through the slices' input
switches while SMP is high, so the source sees about 1.3 pF for the track half of each cycle.
At each sampling edge the input switches' charge pulls VIN down for about 0.1 ns, so a source that
other circuits share sees a short dip once a cycle, deeper with a higher source impedance.
The benches drive VIN through 100 ohm. With 50 and 200 ohm instead, a threshold moved by up to
2.0 mV at tt (schematic, `make frontend-source`), over the 1.25 mV budget, so a source far from
100 ohm costs up to about 0.16 LSB of threshold accuracy until the front end is redesigned.

**References.** VREFP and VREFN carry the ladder's 250 uA. The benches drive them through 10 ohm
each, which shifts the end taps by about 2.3 mV; the trim takes that up with the comparators'
own offsets. The references must be quiet at the sampling instant, since each tap also feeds its
slice's hold capacitor.

**Trim.** Each comparator has a 4-bit offset-binary code on TRIM[4k-1:4k-4], mid-scale 1000,
that moves its threshold by about 3.5 to 5 mV a code at tt and at least 20 mV each way from
mid-scale. The production trim runs once at tt, slice by slice, with the input at the slice's
ideal threshold VREFN + k x 12.5 mV: the four bits are set from the MSB on the comparator's
decision, then the thresholds at the code found and the next one are measured and the nearer is
kept (benches/trim_search.py). The codes are then held at every condition. For example, a slice
whose untrimmed threshold lies 15.9 mV above its tap with 4 mV steps ends at code 0100, -0.1 mV
from its tap.

**Latency and timing.** The sample is taken when SMP falls, shortly after CLK rises. D[4:0] is
registered on the next CLK rising edge, so a code is valid one cycle plus the register's
clock-to-output delay after its sample. Downstream logic should capture D on the falling edge of
CLK or on the next rising edge.

**Slope direction.** The tracker (rtl/pf_tracker.sv) compares each code with the one before it
on CK, the register's clock, and sets DIR high when the code rose and low when it fell, holding
it when they are equal. RSTN resets it to rising and makes the first code after reset only load
its comparison register. DIR settles within 0.62 ns of CK at the slow Liberty corner (0.24 ns at the fast one, routed, with a 5% derate), well before the encoder
evaluates about 1 ns or more after CLK rises. RSTN should be held low for at least one CLK cycle
after power-up.

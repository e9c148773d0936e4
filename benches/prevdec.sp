pf_cmp threshold after each previous decision and from each pf_srlatch state, tap 16
.include $ROOT/netlist/pf_slicebed.spice
.include $ROOT/cells/pf_ladder.spice
.include $ROOT/cells/pf_clkgen.spice

* Four copies of the tap-16 slice, each with its own ladder, input and latch, share the clocks.
*   copy 1  previous decision high (latch starts low, the first sample sets it)
*   copy 2  previous decision low (latch starts high, the first sample clears it)
*   copy 3  no decision since the start, latch set high by .ic
*   copy 4  no decision since the start, latch set low by .ic
* The second sample is the one measured. Its threshold is found by bisection on the input level,
* which is the same for both samples.
*
* Bench switches hold an output at VSS through an evaluation. Both outputs are held in the first
* hold half and, for copies 3 and 4, in the first sample, which then makes the first-stage kick
* without a decision. Copies 1 and 2 hold only the losing output in the first sample, so its
* decision is forced without moving the input. A decision from a different input would add the
* input's own tracking memory to the figure.

.param period=4n
.param runit={1597/32}
.param vtap16={vrefn+(vrefp-vrefn)*(10+16*runit)/(20+32*runit)}
.param window=50m
.csparam vtap={vtap16}
.csparam window={window}

vdd vdd 0 {vdd}

* clocks, starting in the hold half
* The pin falls at 2 ns (first track half) and rises at 4 ns (first sample) and 8 ns (second).
vclock clkin 0 pulse({vdd} 0 {period/2} 50p 50p {period/2-50p} {period})
xclocks clkin clk clkb smp smpb vdd 0 pf_slicebed absent=27

* trim 1000
xhi trhi vdd 0 sg13g2_tiehi
xlo trlo vdd 0 sg13g2_tielo

* output clamps
.model clampsw sw vt={vdd/2} ron=100 roff=1e10
vclampa clampa 0 pwl(0 {vdd} 3.8n {vdd} 3.85n 0)
vclampb clampb 0 pwl(0 {vdd} 7.6n {vdd} 7.65n 0)

.subckt prevdec_copy VDD VSS LEVEL CLAMPP CLAMPN CLK CLKB SMP SMPB TRHI TRLO IN TAP OUTP OUTN T TB
rin LEVEL IN 3100
cin IN VSS 2f
vrefp refpsrc VSS {vrefp}
vrefn refnsrc VSS {vrefn}
rrefp refpsrc refp 10
rrefn refnsrc refn 10
xladder refp refn t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 TAP t17 t18 t19 t20
+ t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 VSS pf_ladder
* the other slices' hold capacitors, which load their taps while tracking
xh1 t1 VSS cap_cmim w=5.2u l=5.2u
xh2 t2 VSS cap_cmim w=5.2u l=5.2u
xh3 t3 VSS cap_cmim w=5.2u l=5.2u
xh4 t4 VSS cap_cmim w=5.2u l=5.2u
xh5 t5 VSS cap_cmim w=5.2u l=5.2u
xh6 t6 VSS cap_cmim w=5.2u l=5.2u
xh7 t7 VSS cap_cmim w=5.2u l=5.2u
xh8 t8 VSS cap_cmim w=5.2u l=5.2u
xh9 t9 VSS cap_cmim w=5.2u l=5.2u
xh10 t10 VSS cap_cmim w=5.2u l=5.2u
xh11 t11 VSS cap_cmim w=5.2u l=5.2u
xh12 t12 VSS cap_cmim w=5.2u l=5.2u
xh13 t13 VSS cap_cmim w=5.2u l=5.2u
xh14 t14 VSS cap_cmim w=5.2u l=5.2u
xh15 t15 VSS cap_cmim w=5.2u l=5.2u
xh17 t17 VSS cap_cmim w=5.2u l=5.2u
xh18 t18 VSS cap_cmim w=5.2u l=5.2u
xh19 t19 VSS cap_cmim w=5.2u l=5.2u
xh20 t20 VSS cap_cmim w=5.2u l=5.2u
xh21 t21 VSS cap_cmim w=5.2u l=5.2u
xh22 t22 VSS cap_cmim w=5.2u l=5.2u
xh23 t23 VSS cap_cmim w=5.2u l=5.2u
xh24 t24 VSS cap_cmim w=5.2u l=5.2u
xh25 t25 VSS cap_cmim w=5.2u l=5.2u
xh26 t26 VSS cap_cmim w=5.2u l=5.2u
xh27 t27 VSS cap_cmim w=5.2u l=5.2u
xh28 t28 VSS cap_cmim w=5.2u l=5.2u
xh29 t29 VSS cap_cmim w=5.2u l=5.2u
xh30 t30 VSS cap_cmim w=5.2u l=5.2u
xh31 t31 VSS cap_cmim w=5.2u l=5.2u
xcmp IN TAP SMP SMPB CLK CLKB OUTP OUTN TRHI TRLO TRLO TRLO VDD VSS pf_cmp_t7
cwp OUTP VSS 2f
cwn OUTN VSS 2f
sclp OUTP VSS CLAMPP VSS clampsw
scln OUTN VSS CLAMPN VSS clampsw
xlatch OUTP OUTN T TB DONE VDD VSS pf_srlatch
xlt t_load T VDD VSS sg13g2_inv_1
xltb tb_load TB VDD VSS sg13g2_inv_1
xld done_load DONE VDD VSS sg13g2_inv_1
.ends prevdec_copy

* input levels, moved by the search
vlev1 lev1 0 dc {vtap16}
vlev2 lev2 0 dc {vtap16}
vlev3 lev3 0 dc {vtap16}
vlev4 lev4 0 dc {vtap16}

xcopy1 vdd 0 lev1 clampa clampb clk clkb smp smpb trhi trlo in1 tap1 outp1 outn1 lt1 ltb1 prevdec_copy
xcopy2 vdd 0 lev2 clampb clampa clk clkb smp smpb trhi trlo in2 tap2 outp2 outn2 lt2 ltb2 prevdec_copy
xcopy3 vdd 0 lev3 clampb clampb clk clkb smp smpb trhi trlo in3 tap3 outp3 outn3 lt3 ltb3 prevdec_copy
xcopy4 vdd 0 lev4 clampb clampb clk clkb smp smpb trhi trlo in4 tap4 outp4 outn4 lt4 ltb4 prevdec_copy

.ic v(lt1)=0 v(ltb1)={vdd} v(lt2)={vdd} v(ltb2)=0 v(lt3)={vdd} v(ltb3)=0 v(lt4)=0 v(ltb4)={vdd}

* The hold nodes float while the switches are open, so the operating point in the hold half
* finds no solution without a path to VSS. 1e12 ohm on every node gives one, and its 1 pA moves
* a 40 fF hold node by well under 0.1 uV in a hold half.
.options method=gear reltol=1e-4 rshunt=1e12
.tran 5p 11.6n

.control
save clk smp in1 in2 in3 in4 tap1 tap2 tap3 tap4
+ outp1 outn1 outp2 outn2 outp3 outn3 outp4 outn4 lt1 lt2 lt3 lt4 vdd

* bisection, 11 steps from 50 mV either side of the tap: 0.05 mV at the end
let lo = vector(4)*0 - window
let hi = vector(4)*0 + window
let undecided = 0
let step = 0
while step < 11
  let mid = (lo + hi)/2
  let level = vtap + mid
  let l1 = level[0]
  let l2 = level[1]
  let l3 = level[2]
  let l4 = level[3]
  alter vlev1 dc = $&l1
  alter vlev2 dc = $&l2
  alter vlev3 dc = $&l3
  alter vlev4 dc = $&l4
  run
  let half = v(vdd)[0]/2

  * second rise of CLK at the slices: the measured sample
  * Within 0.1 mV of the threshold the outputs are still splitting at the read (0.18 V at
  * ss_cold), and the sign is already set. A split under 10 mV is counted as undecided while
  * the bracket is still over 1 mV wide. Inside it the input sits so close to the threshold
  * that a slice can still be metastable at the read (once at ss_cold), and the split's sign
  * is taken, which moves the threshold by less than the bracket.
  meas tran tclk when v(clk)=$&half rise=2
  let read = tclk + 1.7e-9
  meas tran p1 find v(outp1) at=$&read
  meas tran n1 find v(outn1) at=$&read
  meas tran p2 find v(outp2) at=$&read
  meas tran n2 find v(outn2) at=$&read
  meas tran p3 find v(outp3) at=$&read
  meas tran n3 find v(outn3) at=$&read
  meas tran p4 find v(outp4) at=$&read
  meas tran n4 find v(outn4) at=$&read
  let split = vector(4)
  let split[0] = p1 - n1
  let split[1] = p2 - n2
  let split[2] = p3 - n3
  let split[3] = p4 - n4
  let index = 0
  while index < 4
    let bracket = hi[index] - lo[index]
    if abs(split[index]) < 0.01 & bracket > 1m
      let undecided = undecided + 1
    end
    if split[index] > 0
      let hi[index] = mid[index]
    else
      let lo[index] = mid[index]
    end
    let index = index + 1
  end
  let step = step + 1
  if step < 11
    destroy all
  end
end

* latch states when the measured sample starts, from the last run
meas tran s1 find v(lt1) at=$&tclk
meas tran s2 find v(lt2) at=$&tclk
meas tran s3 find v(lt3) at=$&tclk
meas tran s4 find v(lt4) at=$&tclk
let wrong_states = 0
if s1 < half
  let wrong_states = wrong_states + 1
end
if s2 > half
  let wrong_states = wrong_states + 1
end
if s3 < half
  let wrong_states = wrong_states + 1
end
if s4 > half
  let wrong_states = wrong_states + 1
end

* shared nodes at the measured sampling instant, less each copy's own input level
meas tran tsample when v(smp)=$&half fall=2
meas tran vin1 find v(in1) at=$&tsample
meas tran vin2 find v(in2) at=$&tsample
meas tran vin3 find v(in3) at=$&tsample
meas tran vin4 find v(in4) at=$&tsample
meas tran vtap1 find v(tap1) at=$&tsample
meas tran vtap2 find v(tap2) at=$&tsample
meas tran vtap3 find v(tap3) at=$&tsample
meas tran vtap4 find v(tap4) at=$&tsample
let tap_residue_mv = (vtap1 - vtap2)*1e3
let vin_residue_mv = ((vin1 - l1) - (vin2 - l2))*1e3
let input_residue_mv = vin_residue_mv - tap_residue_mv
let tap_nodecision_mv = (vtap1 - vtap3)*1e3

let threshold = (lo + hi)/2*1e3
let high_mv = threshold[0]
let low_mv = threshold[1]
let none_latch_high_mv = threshold[2]
let none_latch_low_mv = threshold[3]
let spread_mv = vecmax(threshold) - vecmin(threshold)
let edges = 0
let index = 0
while index < 4
  if hi[index] >= window
    let edges = edges + 1
  end
  if lo[index] <= -window
    let edges = edges + 1
  end
  let index = index + 1
end

echo "threshold_prev_high_mv = $&high_mv"
echo "threshold_prev_low_mv = $&low_mv"
echo "threshold_none_latch_high_mv = $&none_latch_high_mv"
echo "threshold_none_latch_low_mv = $&none_latch_low_mv"
echo "tap_residue_mv = $&tap_residue_mv"
echo "vin_residue_mv = $&vin_residue_mv"
echo "input_residue_mv = $&input_residue_mv"
echo "tap_after_no_decision_mv = $&tap_nodecision_mv"
echo "undecided_reads = $&undecided"
echo "wrong_latch_states = $&wrong_states"
echo "thresholds_at_window_edge = $&edges"
* A threshold at the window's edge, a latch in the wrong state or an undecided read voids the
* spread, so the row then fails for want of its figure.
if edges + wrong_states + undecided = 0
  echo "spread_mv = $&spread_mv"
else
  echo "prevdec: no spread, the search or the conditions failed"
end
.endc
.end

pf_cmp decision time at 6.25 mV overdrive, taps 1 and 31, mid-scale trim
.include $ROOT/netlist/pf_slicebed.spice
* The ladder and the clock generator, which a configuration that lists them takes from its own
* cells instead. The drawn slice's configuration lists only the slices, so that its decision row
* is judged on their layouts alone.
.include $ROOT/cells/pf_ladder.spice
.include $ROOT/cells/pf_clkgen.spice

.param period=4n overdrive=6.25m
* tap voltages of the 1.597 kohm ladder between the two 10 ohm reference feeds
.param runit={1597/32}
.param vtap1={vrefn+(vrefp-vrefn)*(10+runit)/(20+32*runit)}
.param vtap31={vrefn+(vrefp-vrefn)*(10+31*runit)/(20+32*runit)}

* supplies, one per slice for its energy
vdd vdd 0 {vdd}
vdd1 vdd1 0 {vdd}
vdd31 vdd31 0 {vdd}

* references
vrefp refpsrc 0 {vrefp}
vrefn refnsrc 0 {vrefn}
rrefp refpsrc refp 10
rrefn refnsrc refn 10
xladder refp refn tap1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20
+ t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 tap31 0 pf_ladder

* clocks
vclock clkin 0 pulse(0 {vdd} 1n 50p 50p {period/2-50p} {period})
xclocks clkin clk clkb smp smpb vdd 0 pf_slicebed absent=29

* inputs, sign alternating every cycle, changed while the switches are open
vin1 in1src 0 pwl(0 {vtap1+overdrive}
+ {3.5n+0*period} {vtap1+overdrive} {3.6n+0*period} {vtap1-overdrive}
+ {3.5n+1*period} {vtap1-overdrive} {3.6n+1*period} {vtap1+overdrive}
+ {3.5n+2*period} {vtap1+overdrive} {3.6n+2*period} {vtap1-overdrive}
+ {3.5n+3*period} {vtap1-overdrive} {3.6n+3*period} {vtap1+overdrive}
+ {3.5n+4*period} {vtap1+overdrive} {3.6n+4*period} {vtap1-overdrive})
vin31 in31src 0 pwl(0 {vtap31+overdrive}
+ {3.5n+0*period} {vtap31+overdrive} {3.6n+0*period} {vtap31-overdrive}
+ {3.5n+1*period} {vtap31-overdrive} {3.6n+1*period} {vtap31+overdrive}
+ {3.5n+2*period} {vtap31+overdrive} {3.6n+2*period} {vtap31-overdrive}
+ {3.5n+3*period} {vtap31-overdrive} {3.6n+3*period} {vtap31+overdrive}
+ {3.5n+4*period} {vtap31+overdrive} {3.6n+4*period} {vtap31-overdrive})
* each slice's share of the converter's VIN source, 31 x 100 ohm and a 31st of its 64 fF wire,
* which is what its hold capacitor tracks through
rin1 in1src in1 3100
rin31 in31src in31 3100
cin1 in1 0 2f
cin31 in31 0 2f

* trim 1000
xhi trhi vdd 0 sg13g2_tiehi
xlo trlo vdd 0 sg13g2_tielo

* slices of the taps' ballast groups
xcmp1 in1 tap1 smp smpb clk clkb outp1 outn1 trhi trlo trlo trlo vdd1 0 pf_cmp_t1
xcmp31 in31 tap31 smp smpb clk clkb outp31 outn31 trhi trlo trlo trlo vdd31 0 pf_cmp_t25

* next stage, one NOR input and 2 fF of wire on each output
xloadp1 lp1 outp1 trlo vdd 0 sg13g2_nor2_1
xloadn1 ln1 outn1 trlo vdd 0 sg13g2_nor2_1
xloadp31 lp31 outp31 trlo vdd 0 sg13g2_nor2_1
xloadn31 ln31 outn31 trlo vdd 0 sg13g2_nor2_1
cwp1 outp1 0 2f
cwn1 outn1 0 2f
cwp31 outp31 0 2f
cwn31 outn31 0 2f

.options method=gear reltol=1e-4
.tran 5p {1n+6*period}

.control
run
let split1 = abs(v(outp1)-v(outn1))
let split31 = abs(v(outp31)-v(outn31))
let half = v(vdd1)[0]/2

* cycles 1 to 5; cycle 0 settles the ladder
let wrong = 0
let worst1 = 0
let worst31 = 0
let worst = 0
let sign = 1
foreach cycle 1 2 3 4 5
  let start = 1e-9 + $cycle*4e-9
  * CLK reaches the slices 0.6 to 1.3 ns after the clock source and stays high for half the
  * period, so a decision is looked for until 1.8 ns after the slices' CLK rises and the outputs
  * are read then. A fixed read 2.3 ns into the cycle left only 1.1 ns at ss_hot, under the limit.
  meas tran tclk when v(clk)=$&half rise=1 from=$&start
  let sample = tclk + 1.8e-9
  let stopat = tclk + 1.8e-9
  let t1 = 0
  let t31 = 0
  meas tran t1 when split1=$&half rise=1 from=$&start to=$&stopat
  meas tran t31 when split31=$&half rise=1 from=$&start to=$&stopat
  meas tran p1 find v(outp1) at=$&sample
  meas tran n1 find v(outn1) at=$&sample
  meas tran p31 find v(outp31) at=$&sample
  meas tran n31 find v(outn31) at=$&sample
  let d1 = (t1 - tclk)*1e9
  let d31 = (t31 - tclk)*1e9
  let sign = -sign
  if sign*(p1-n1) <= 0
    let wrong = wrong + 1
  end
  if sign*(p31-n31) <= 0
    let wrong = wrong + 1
  end
  if d1 <= 0
    let d1 = 10
  end
  if d31 <= 0
    let d31 = 10
  end
  if d1 > worst1
    let worst1 = d1
  end
  if d31 > worst31
    let worst31 = d31
  end
end
let worst = worst1
if worst31 > worst
  let worst = worst31
end

* first stage of cycle 1: tail voltage 0.15 ns into evaluation, time for the first-stage
* nodes to fall to VDD/2
let start = 5e-9
meas tran tclk when v(clk)=$&half rise=1 from=$&start
let probe = tclk + 0.15e-9
meas tran tail1 find v(xcmp1.xcore.tail) at=$&probe
meas tran tail31 find v(xcmp31.xcore.tail) at=$&probe
meas tran fall1 when v(xcmp1.dip)=$&half fall=1 from=$&start
meas tran fall31 when v(xcmp31.dip)=$&half fall=1 from=$&start
let integ1 = (fall1 - tclk)*1e12
let integ31 = (fall31 - tclk)*1e12
let integ_ratio = integ1/integ31

* energy per decision over cycles 1 to 5
let from = 1e-9 + 4e-9
let to = 1e-9 + 24e-9
meas tran q1 integ i(vdd1) from=$&from to=$&to
meas tran q31 integ i(vdd31) from=$&from to=$&to
let energy1 = -q1*v(vdd1)[0]/5*1e15
let energy31 = -q31*v(vdd31)[0]/5*1e15

echo "decision_tap1_ns = $&worst1"
echo "decision_tap31_ns = $&worst31"
echo "decision_ns = $&worst"
echo "wrong_decisions = $&wrong"
echo "tail_tap1_v = $&tail1"
echo "tail_tap31_v = $&tail31"
echo "integration_tap1_ps = $&integ1"
echo "integration_tap31_ps = $&integ31"
echo "integration_ratio = $&integ_ratio"
echo "energy_tap1_fj = $&energy1"
echo "energy_tap31_fj = $&energy31"
.endc
.end

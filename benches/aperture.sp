pf_cmp aperture delay on 118 mV/ns ramps, taps 1, 16 and 31 on the loaded ladder
.include $ROOT/netlist/pf_slicebed.spice

.param runit={1597/32}
.param vtap1={vrefn+(vrefp-vrefn)*(10+runit)/(20+32*runit)}
.param vtap16={vrefn+(vrefp-vrefn)*(10+16*runit)/(20+32*runit)}
.param vtap31={vrefn+(vrefp-vrefn)*(10+31*runit)/(20+32*runit)}

vdd vdd 0 {vdd}

* references
vrefp refpsrc 0 {vrefp}
vrefn refnsrc 0 {vrefn}
rrefp refpsrc refp 10
rrefn refnsrc refn 10
xladder refp refn tap1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 tap16 t17 t18 t19 t20
+ t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 tap31 0 pf_ladder

* one evaluation per transient, starting from reset
vclock clkin 0 pulse(0 {vdd} 0.1n 50p 50p 10n 20n)
xclocks clkin clk clkb smp smpb vdd 0 pf_slicebed absent=28

* ramp of 118 mV/ns through zero at 0.2 ns, added to each input times the direction
vramp ramp 0 pwl(0 -23.6m 2.8n 306.8m)
vdirection direction 0 dc 0

* inputs: level plus direction times ramp
vbase1 base1 0 dc {vtap1}
vbase16 base16 0 dc {vtap16}
vbase31 base31 0 dc {vtap31}
bin1 in1src 0 v = v(base1) + v(direction)*v(ramp)
bin16 in16src 0 v = v(base16) + v(direction)*v(ramp)
bin31 in31src 0 v = v(base31) + v(direction)*v(ramp)
* each slice's share of the converter's VIN source, 31 x 100 ohm and a 31st of its 64 fF wire,
* which is what its hold capacitor tracks through
rin1 in1src in1 3100
rin16 in16src in16 3100
rin31 in31src in31 3100
cin1 in1 0 2f
cin16 in16 0 2f
cin31 in31 0 2f

* trim 1000
xhi trhi vdd 0 sg13g2_tiehi
xlo trlo vdd 0 sg13g2_tielo

* slices of the taps' ballast groups
xcmp1 in1 tap1 smp smpb clk clkb outp1 outn1 trhi trlo trlo trlo vdd 0 pf_cmp_t1
xcmp16 in16 tap16 smp smpb clk clkb outp16 outn16 trhi trlo trlo trlo vdd 0 pf_cmp_t7
xcmp31 in31 tap31 smp smpb clk clkb outp31 outn31 trhi trlo trlo trlo vdd 0 pf_cmp_t25

* next stage, one NOR input and 2 fF of wire on each output
xloadp1 lp1 outp1 trlo vdd 0 sg13g2_nor2_1
xloadn1 ln1 outn1 trlo vdd 0 sg13g2_nor2_1
xloadp16 lp16 outp16 trlo vdd 0 sg13g2_nor2_1
xloadn16 ln16 outn16 trlo vdd 0 sg13g2_nor2_1
xloadp31 lp31 outp31 trlo vdd 0 sg13g2_nor2_1
xloadn31 ln31 outn31 trlo vdd 0 sg13g2_nor2_1
cwp1 outp1 0 2f
cwn1 outn1 0 2f
cwp16 outp16 0 2f
cwn16 outn16 0 2f
cwp31 outp31 0 2f
cwn31 outn31 0 2f

.options method=gear reltol=1e-4

* Three searches on all three slices at once: the DC threshold with the ramp
* off, then the input level at which the decision flips on the rising and on
* the falling ramp. A slice that flips at level V on a ramp of direction d
* samples its input when the ramp has brought V to the DC threshold, which is
* (threshold - V)/(d*slope) after the ramp's zero, and the aperture delay is
* that instant less the 50% point of the CLK rise at the slices. On a rising
* input the dynamic threshold lies below the DC one by slope times the delay.
* Each bisection has a fixed count of steps, and a window edge never crossed
* stops the deck with an error.
.control
save v(clk) v(ramp) v(outp1) v(outn1) v(outp16) v(outn16) v(outp31) v(outn31)
let half = @vdd[dc]/2
let top = @vrefp[dc]
let bottom = @vrefn[dc]
let tapv = vector(3)
let tapv[0] = bottom + (top - bottom)*(10 + 1597/32)/(20 + 1597)
let tapv[1] = bottom + (top - bottom)*(10 + 16*1597/32)/(20 + 1597)
let tapv[2] = bottom + (top - bottom)*(10 + 31*1597/32)/(20 + 1597)
let dc_thr = vector(3)
let flip_rise = vector(3)
let flip_fall = vector(3)
let lo = vector(3)
let hi = vector(3)
let moved_lo = vector(3)
let moved_hi = vector(3)
let dir = vector(3)
let failures = 0
let runs = 0
let tref = 0
let rate = 0
let tzero = 0

foreach sense 0 1 -1
  let d = $sense
  alter vdirection dc = $&d
  let j = 0
  while j < 3
    if d = 0
      let lo[j] = tapv[j] - 0.02
      let hi[j] = tapv[j] + 0.02
      let steps = 12
    else
      * sampling instant searched from -0.3 to 0.9 ns after the ramp's zero
      if d > 0
        let lo[j] = dc_thr[j] - 0.9e-9*rate
        let hi[j] = dc_thr[j] + 0.3e-9*rate
      else
        let lo[j] = dc_thr[j] - 0.3e-9*rate
        let hi[j] = dc_thr[j] + 0.9e-9*rate
      end
      let steps = 13
    end
    let j = j + 1
  end
  let moved_lo = 0*moved_lo
  let moved_hi = 0*moved_hi

  let step = 0
  while step < steps
    let mid = (lo + hi)/2
    let m0 = mid[0]
    let m1 = mid[1]
    let m2 = mid[2]
    alter vbase1 dc = $&m0
    alter vbase16 dc = $&m1
    alter vbase31 dc = $&m2
    tran 5p 2.8n
    let runs = runs + 1
    if runs = 1
      meas tran tclk when v(clk)=$&half rise=1
      meas tran tcross when v(ramp)=0 rise=1
      let tref = tclk
      let tzero = tcross
      let rate = (v(ramp)[length(time) - 1] - v(ramp)[0])/(time[length(time) - 1] - time[0])
    end
    let last = length(time) - 1
    let dir[0] = v(outp1)[last] - v(outn1)[last]
    let dir[1] = v(outp16)[last] - v(outn16)[last]
    let dir[2] = v(outp31)[last] - v(outn31)[last]
    destroy
    let j = 0
    while j < 3
      if dir[j] > 0
        let hi[j] = mid[j]
        let moved_hi[j] = 1
      else
        let lo[j] = mid[j]
        let moved_lo[j] = 1
      end
      let j = j + 1
    end
    let step = step + 1
  end

  let j = 0
  while j < 3
    if moved_lo[j] = 0
      let failures = failures + 1
    end
    if moved_hi[j] = 0
      let failures = failures + 1
    end
    let j = j + 1
  end
  if d = 0
    let dc_thr = (lo + hi)/2
  end
  if d > 0
    let flip_rise = (lo + hi)/2
  end
  if d < 0
    let flip_fall = (lo + hi)/2
  end
end

echo "search_failures = $&failures"
echo "transients = $&runs"
if failures > 0
  echo "aperture search left a window edge uncrossed"
  quit 1
end

* delays in ps after the CLK edge, and the dynamic thresholds against DC in mV
let rise_ps = ((dc_thr - flip_rise)/rate + tzero - tref)*1e12
let fall_ps = ((flip_fall - dc_thr)/rate + tzero - tref)*1e12
let rise_shift_mv = (flip_rise + rate*(tref - tzero) - dc_thr)*1e3
let fall_shift_mv = (flip_fall - rate*(tref - tzero) - dc_thr)*1e3
let mean_ps = (rise_ps + fall_ps)/2
let offset_mv = (dc_thr - tapv)*1e3
let slope_mv_per_ns = rate*1e-6
let clock_ps = tref*1e12
echo "ramp_mv_per_ns = $&slope_mv_per_ns"
echo "clock_edge_ps = $&clock_ps"
let j = 0
foreach tap 1 16 31
  let a = offset_mv[j]
  let b = rise_shift_mv[j]
  let c = fall_shift_mv[j]
  let e = rise_ps[j]
  let f = fall_ps[j]
  let g = mean_ps[j]
  echo "tap{$tap}_dc_offset_mv = $&a"
  echo "tap{$tap}_rise_shift_mv = $&b"
  echo "tap{$tap}_fall_shift_mv = $&c"
  echo "aperture_tap{$tap}_rise_ps = $&e"
  echo "aperture_tap{$tap}_fall_ps = $&f"
  echo "aperture_tap{$tap}_ps = $&g"
  let j = j + 1
end

* spread along the ladder, the worse of the two directions
let spread_rise = vecmax(rise_ps) - vecmin(rise_ps)
let spread_fall = vecmax(fall_ps) - vecmin(fall_ps)
let spread = spread_rise
if spread_fall > spread
  let spread = spread_fall
end
echo "aperture_spread_rise_ps = $&spread_rise"
echo "aperture_spread_fall_ps = $&spread_fall"
echo "aperture_spread_ps = $&spread"

* the worst untrimmed threshold from its tap, trim code 1000
let offset_worst_mv = vecmax(abs(offset_mv))
echo "offset_worst_mv = $&offset_worst_mv"
.endc
.end

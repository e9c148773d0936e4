pf_cmp trim thresholds for every code, taps 1, 16 and 31 on the loaded ladder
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

* inputs
vin1 in1src 0 dc {vtap1}
vin16 in16src 0 dc {vtap16}
vin31 in31src 0 dc {vtap31}
* each slice's share of the converter's VIN source, 31 x 100 ohm and a 31st of its 64 fF wire,
* which is what its hold capacitor tracks through
rin1 in1src in1 3100
rin16 in16src in16 3100
rin31 in31src in31 3100
cin1 in1 0 2f
cin16 in16 0 2f
cin31 in31 0 2f

* trim code through kit buffers
vtr3 tr3src 0 dc {vdd}
vtr2 tr2src 0 dc 0
vtr1 tr1src 0 dc 0
vtr0 tr0src 0 dc 0
xbuf3 tr3 tr3src vdd 0 sg13g2_buf_1
xbuf2 tr2 tr2src vdd 0 sg13g2_buf_1
xbuf1 tr1 tr1src vdd 0 sg13g2_buf_1
xbuf0 tr0 tr0src vdd 0 sg13g2_buf_1
xlo low vdd 0 sg13g2_tielo

* slices of the taps' ballast groups
xcmp1 in1 tap1 smp smpb clk clkb outp1 outn1 tr3 tr2 tr1 tr0 vdd 0 pf_cmp_t1
xcmp16 in16 tap16 smp smpb clk clkb outp16 outn16 tr3 tr2 tr1 tr0 vdd 0 pf_cmp_t7
xcmp31 in31 tap31 smp smpb clk clkb outp31 outn31 tr3 tr2 tr1 tr0 vdd 0 pf_cmp_t25

* next stage, one NOR input and 2 fF of wire on each output
xloadp1 lp1 outp1 low vdd 0 sg13g2_nor2_1
xloadn1 ln1 outn1 low vdd 0 sg13g2_nor2_1
xloadp16 lp16 outp16 low vdd 0 sg13g2_nor2_1
xloadn16 ln16 outn16 low vdd 0 sg13g2_nor2_1
xloadp31 lp31 outp31 low vdd 0 sg13g2_nor2_1
xloadn31 ln31 outn31 low vdd 0 sg13g2_nor2_1
cwp1 outp1 0 2f
cwn1 outn1 0 2f
cwp16 outp16 0 2f
cwn16 outn16 0 2f
cwp31 outp31 0 2f
cwn31 outn31 0 2f

.options method=gear reltol=1e-4

* Each code's threshold is bisected on all three slices at once. Mid-scale
* starts from the tap with a 40 mV window. The other codes start from their
* neighbour plus the last step with a 6 mV window, which slides by its width
* while the threshold lies outside it.
.control
save v(outp1) v(outn1) v(outp16) v(outn16) v(outp31) v(outn31)
let supply = @vdd[dc]
let top = @vrefp[dc]
let bottom = @vrefn[dc]
let tapv = vector(3)
let tapv[0] = bottom + (top - bottom)*(10 + 1597/32)/(20 + 1597)
let tapv[1] = bottom + (top - bottom)*(10 + 16*1597/32)/(20 + 1597)
let tapv[2] = bottom + (top - bottom)*(10 + 31*1597/32)/(20 + 1597)
let thr = vector(48)
let lo = vector(3)
let hi = vector(3)
let width = vector(3)
let moved_lo = vector(3)
let moved_hi = vector(3)
let pending = vector(3)
let failures = 0
let runs = 0
let dir = vector(3)

foreach code 8 9 10 11 12 13 14 15 7 6 5 4 3 2 1 0
  let c = $code
  let b3 = floor(c/8)
  let b2 = floor((c - 8*b3)/4)
  let b1 = floor((c - 8*b3 - 4*b2)/2)
  let b0 = c - 8*b3 - 4*b2 - 2*b1
  let level = b3*supply
  alter vtr3 dc = $&level
  let level = b2*supply
  alter vtr2 dc = $&level
  let level = b1*supply
  alter vtr1 dc = $&level
  let level = b0*supply
  alter vtr0 dc = $&level

  * window per slice
  let j = 0
  while j < 3
    if c = 8
      let lo[j] = tapv[j] - 0.02
      let hi[j] = tapv[j] + 0.02
    else
      if c > 8
        let prev = thr[16*j + c - 1]
        if c > 9
          let est = prev - thr[16*j + c - 2]
        else
          let est = 0.004
        end
      else
        let prev = thr[16*j + c + 1]
        if c < 7
          let est = thr[16*j + c + 2] - prev
        else
          let est = thr[16*j + 9] - thr[16*j + 8]
        end
        let est = -est
      end
      let lo[j] = prev + est - 0.003
      let hi[j] = prev + est + 0.003
    end
    let width[j] = hi[j] - lo[j]
    let pending[j] = 1
    let j = j + 1
  end

  let attempts = 0
  while pending[0] + pending[1] + pending[2] > 0
    let attempts = attempts + 1
    let moved_lo = 0*moved_lo
    let moved_hi = 0*moved_hi
    let steps = 0
    while width[0]/(2^steps) > 0.0001
      let steps = steps + 1
    end
    let step = 0
    while step < steps
      let mid = (lo + hi)/2
      let m0 = mid[0]
      let m1 = mid[1]
      let m2 = mid[2]
      alter vin1 dc = $&m0
      alter vin16 dc = $&m1
      alter vin31 dc = $&m2
      tran 5p 2.8n
      let runs = runs + 1
      let last = length(time) - 1
      let dir[0] = v(outp1)[last] - v(outn1)[last]
      let dir[1] = v(outp16)[last] - v(outn16)[last]
      let dir[2] = v(outp31)[last] - v(outn31)[last]
      destroy
      let j = 0
      while j < 3
        if pending[j] = 1
          if dir[j] > 0
            let hi[j] = mid[j]
            let moved_hi[j] = 1
          else
            let lo[j] = mid[j]
            let moved_lo[j] = 1
          end
        end
        let j = j + 1
      end
      let step = step + 1
    end

    * a window edge never crossed means the threshold lies beyond it
    let j = 0
    while j < 3
      if pending[j] = 1
        if moved_lo[j] = 0
          let hi[j] = lo[j]
          let lo[j] = lo[j] - width[j]
        else
          if moved_hi[j] = 0
            let lo[j] = hi[j]
            let hi[j] = hi[j] + width[j]
          else
            let thr[16*j + c] = (lo[j] + hi[j])/2
            let pending[j] = 0
          end
        end
      end
      let j = j + 1
    end
    if attempts > 4
      let failures = failures + pending[0] + pending[1] + pending[2]
      let pending = 0*pending
    end
  end
end

* reach and steps in mV
let worst_up = 1e3
let worst_down = 1e3
let step_min = 1e3
let step_max = -1e3
let j = 0
foreach tap 1 16 31
  let up = (thr[16*j + 15] - thr[16*j + 8])*1e3
  let down = (thr[16*j + 8] - thr[16*j])*1e3
  let mid = (thr[16*j + 8] - tapv[j])*1e3
  echo "tap{$tap}_up_mv = $&up"
  echo "tap{$tap}_down_mv = $&down"
  echo "tap{$tap}_offset1000_mv = $&mid"
  if up < worst_up
    let worst_up = up
  end
  if down < worst_down
    let worst_down = down
  end
  foreach k 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    let size = (thr[16*j + $k] - thr[16*j + $k - 1])*1e3
    echo "tap{$tap}_step{$k}_mv = $&size"
    if size < step_min
      let step_min = size
    end
    if size > step_max
      let step_max = size
    end
  end
  let j = j + 1
end
let range = worst_up
if worst_down < range
  let range = worst_down
end
if failures > 0
  let range = 0
end
echo "reach_up_mv = $&worst_up"
echo "reach_down_mv = $&worst_down"
echo "step_min_mv = $&step_min"
echo "step_max_mv = $&step_max"
echo "search_failures = $&failures"
echo "transients = $&runs"
echo "range_mv = $&range"
.endc
.end

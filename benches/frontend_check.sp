pemroflash front end with a shared VIN, thresholds of all 31 comparators
.include $ROOT/netlist/pf_frontend.spice

.param period=4n
.param cycles=440

vdd vdd 0 {vdd}
vddb vddb 0 {vdd}
vupper refp 0 {vrefp}
vlower refn 0 {vrefn}
rrefp refp vrefp 10
rrefn refn vrefn 10

* corner values for the control block
vsupply supply 0 {vdd}
vnominal nominal 0 {vrefn}

* VIN source resistance, the converter's 100 ohm unless swept (make frontend-source)
.param rsource=100

* 1 mV a conversion, on past the top tap
vsig sig 0 pwl(0 0.64 1n 0.64 {1n+cycles*period} 1.08)
rvin sig vin {rsource}

vclock clkin 0 pulse(0 {vdd} 1n 50p 50p {period/2-50p} {period})
xclock clk clkin vddb 0 sg13g2_buf_4
xhigh high vddb 0 sg13g2_tiehi
xlow low vddb 0 sg13g2_tielo

xfront vdd 0 vin vrefp vrefn clk ck
+ low low low high low low low high low low low high low low low high
+ low low low high low low low high low low low high low low low high
+ low low low high low low low high low low low high low low low high
+ low low low high low low low high low low low high low low low high
+ low low low high low low low high low low low high low low low high
+ low low low high low low low high low low low high low low low high
+ low low low high low low low high low low low high low low low high
+ low low low high low low low high low low low high
+ p1 p2 p3 p4 p5 p6 p7 p8 p9 p10 p11 p12 p13 p14 p15 p16 p17 p18 p19 p20 p21 p22 p23 p24 p25
+ p26 p27 p28 p29 p30 p31 n1 n2 n3 n4 n5 n6 n7 n8 n9 n10 n11 n12 n13 n14 n15 n16 n17 n18 n19
+ n20 n21 n22 n23 n24 n25 n26 n27 n28 n29 n30 n31 pf_frontend

* next stage of every comparator
xlatch1 p1 n1 t1 tb1 done1 vdd 0 pf_srlatch
xlatch2 p2 n2 t2 tb2 done2 vdd 0 pf_srlatch
xlatch3 p3 n3 t3 tb3 done3 vdd 0 pf_srlatch
xlatch4 p4 n4 t4 tb4 done4 vdd 0 pf_srlatch
xlatch5 p5 n5 t5 tb5 done5 vdd 0 pf_srlatch
xlatch6 p6 n6 t6 tb6 done6 vdd 0 pf_srlatch
xlatch7 p7 n7 t7 tb7 done7 vdd 0 pf_srlatch
xlatch8 p8 n8 t8 tb8 done8 vdd 0 pf_srlatch
xlatch9 p9 n9 t9 tb9 done9 vdd 0 pf_srlatch
xlatch10 p10 n10 t10 tb10 done10 vdd 0 pf_srlatch
xlatch11 p11 n11 t11 tb11 done11 vdd 0 pf_srlatch
xlatch12 p12 n12 t12 tb12 done12 vdd 0 pf_srlatch
xlatch13 p13 n13 t13 tb13 done13 vdd 0 pf_srlatch
xlatch14 p14 n14 t14 tb14 done14 vdd 0 pf_srlatch
xlatch15 p15 n15 t15 tb15 done15 vdd 0 pf_srlatch
xlatch16 p16 n16 t16 tb16 done16 vdd 0 pf_srlatch
xlatch17 p17 n17 t17 tb17 done17 vdd 0 pf_srlatch
xlatch18 p18 n18 t18 tb18 done18 vdd 0 pf_srlatch
xlatch19 p19 n19 t19 tb19 done19 vdd 0 pf_srlatch
xlatch20 p20 n20 t20 tb20 done20 vdd 0 pf_srlatch
xlatch21 p21 n21 t21 tb21 done21 vdd 0 pf_srlatch
xlatch22 p22 n22 t22 tb22 done22 vdd 0 pf_srlatch
xlatch23 p23 n23 t23 tb23 done23 vdd 0 pf_srlatch
xlatch24 p24 n24 t24 tb24 done24 vdd 0 pf_srlatch
xlatch25 p25 n25 t25 tb25 done25 vdd 0 pf_srlatch
xlatch26 p26 n26 t26 tb26 done26 vdd 0 pf_srlatch
xlatch27 p27 n27 t27 tb27 done27 vdd 0 pf_srlatch
xlatch28 p28 n28 t28 tb28 done28 vdd 0 pf_srlatch
xlatch29 p29 n29 t29 tb29 done29 vdd 0 pf_srlatch
xlatch30 p30 n30 t30 tb30 done30 vdd 0 pf_srlatch
xlatch31 p31 n31 t31 tb31 done31 vdd 0 pf_srlatch

.options method=gear reltol=1e-3 klu
.tran 100p {1n+cycles*period}

* Each threshold is the source voltage at the first conversion whose latch output rises, less
* half a conversion's step. The sampling delay is left out, which the 1 mV step makes small.
* The search starts after four conversions: the hold capacitors start empty, so the first
* conversions may set any latch, and a rise then would read as a threshold at the source's start
* (it read 0.6395 V at taps 1, 2, 3 and 8 before this wait was added).
.control
save v(supply) v(nominal) v(sig) v(t1) v(t2) v(t3) v(t4) v(t5) v(t6) v(t7) v(t8) v(t9) v(t10) v(t11) v(t12) v(t13)
+ v(t14) v(t15) v(t16) v(t17) v(t18) v(t19) v(t20) v(t21) v(t22) v(t23) v(t24) v(t25) v(t26)
+ v(t27) v(t28) v(t29) v(t30) v(t31)
run
let worst = 0
let k = 1
while k <= 31
  let level = 0.6*v(supply)[0]
  meas tran rise_at when v(t{$&k})=$&level td=17n rise=1
  let edge = floor((rise_at - 1n)/4n)*4n + 1n
  meas tran source find v(sig) at=$&edge
  let offset = (source - 0.0005 - (v(nominal)[0] + k*0.0125))*1e3
  echo "offset_mv_$&k = $&offset"
  if abs(offset) > worst
    let worst = abs(offset)
  end
  let k = k + 1
end
echo "worst_offset_mv = $&worst"
let source_ohms = @rvin[resistance]
echo "source_ohms = $&source_ohms"
quit
.endc
.end

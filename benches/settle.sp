pemroflash front end, shared nodes and hold nodes after full-scale steps both ways
.include $ROOT/netlist/pf_frontend.spice

.param period=4n
.param vlow={vrefn+0.0125}
.param vhigh={vrefp}

vdd vdd 0 {vdd}
vddb vddb 0 {vdd}
vupper refp 0 {vrefp}
vlower refn 0 {vrefn}
rrefp refp vrefp 10
rrefn refn vrefn 10

* VIN through the converter's 100 ohm source
* Each step comes at the CLK pin's falling edge, while the comparators still evaluate, so the
* hold nodes meet the whole step when tracking starts. VIN rises to full scale before the second
* conversion and falls back to tap 1 before the fourth.
vsig sig 0 pwl(0 {vlow} {1n+period} {vlow} {1n+period+50p} {vhigh} {1n+3*period} {vhigh} {1n+3*period+50p} {vlow})
rvin sig vin 100

* from hold, so that every sample follows a whole track half
vclock clkin 0 pulse({vdd} 0 1n 50p 50p {period/2-50p} {period})
xclock clk clkin vddb 0 sg13g2_buf_4
xhigh high vddb 0 sg13g2_tiehi
xlow low vddb 0 sg13g2_tielo

* mid-scale trim, code 1000 on every slice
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

.options method=gear reltol=1e-4 klu
.tran 10p {1n+5*period} uic

* The transient starts from zero (uic) with CLK high, since the bootstrap capacitors and hold
* nodes have no DC solution in hold, and the first conversion only brings every node up.
* Five samples: tap 1, full scale twice, tap 1 twice. A stepped sample is read against the next
* one at the same level, which has had a whole conversion at that level before it, so that the
* difference is what the step left behind. Both are read where SMP crosses half the supply on
* its fall, and again where it starts to fall (90%), before the switches' own charge moves the
* nodes.
.control
save v(vin) v(xfront.smp) v(xfront.tap1) v(xfront.tap16) v(xfront.tap31)
+ v(xfront.xcmp1.xcore_hp) v(xfront.xcmp16.xcore_hp) v(xfront.xcmp31.xcore_hp)
+ v(xfront.xcmp1.xcore_hn) v(xfront.xcmp16.xcore_hn) v(xfront.xcmp31.xcore_hn)
run
let half = @vdd[dc]/2
let start = 0.9*@vdd[dc]
meas tran rise_at when v(xfront.smp)=$&half fall=1 from=7n
meas tran high_at when v(xfront.smp)=$&half fall=1 from=11n
meas tran fall_at when v(xfront.smp)=$&half fall=1 from=15n
meas tran low_at when v(xfront.smp)=$&half fall=1 from=19n
meas tran rise_early_at when v(xfront.smp)=$&start fall=1 from=7n
meas tran high_early_at when v(xfront.smp)=$&start fall=1 from=11n
meas tran fall_early_at when v(xfront.smp)=$&start fall=1 from=15n
meas tran low_early_at when v(xfront.smp)=$&start fall=1 from=19n
if low_at > 20.5e-9
  echo "error: no fifth sampling edge within a conversion of the CLK pin's rise"
  quit 1
end

* distance from settled, mV (hold: HP on VIN's side, holdn: HN on the tap's)
let worst_mv = 0
let worst_early_mv = 0
meas tran vin_rise_a find v(vin) at=$&rise_at
meas tran vin_rise_b find v(vin) at=$&high_at
let vin_rise_mv = (vin_rise_a - vin_rise_b)*1e3
let worst_mv = max(worst_mv, abs(vin_rise_mv))
meas tran vin_rise_early_a find v(vin) at=$&rise_early_at
meas tran vin_rise_early_b find v(vin) at=$&high_early_at
let vin_rise_early_mv = (vin_rise_early_a - vin_rise_early_b)*1e3
let worst_early_mv = max(worst_early_mv, abs(vin_rise_early_mv))
meas tran vin_fall_a find v(vin) at=$&fall_at
meas tran vin_fall_b find v(vin) at=$&low_at
let vin_fall_mv = (vin_fall_a - vin_fall_b)*1e3
let worst_mv = max(worst_mv, abs(vin_fall_mv))
meas tran vin_fall_early_a find v(vin) at=$&fall_early_at
meas tran vin_fall_early_b find v(vin) at=$&low_early_at
let vin_fall_early_mv = (vin_fall_early_a - vin_fall_early_b)*1e3
let worst_early_mv = max(worst_early_mv, abs(vin_fall_early_mv))
meas tran tap1_rise_a find v(xfront.tap1) at=$&rise_at
meas tran tap1_rise_b find v(xfront.tap1) at=$&high_at
let tap1_rise_mv = (tap1_rise_a - tap1_rise_b)*1e3
let worst_mv = max(worst_mv, abs(tap1_rise_mv))
meas tran tap1_rise_early_a find v(xfront.tap1) at=$&rise_early_at
meas tran tap1_rise_early_b find v(xfront.tap1) at=$&high_early_at
let tap1_rise_early_mv = (tap1_rise_early_a - tap1_rise_early_b)*1e3
let worst_early_mv = max(worst_early_mv, abs(tap1_rise_early_mv))
meas tran tap1_fall_a find v(xfront.tap1) at=$&fall_at
meas tran tap1_fall_b find v(xfront.tap1) at=$&low_at
let tap1_fall_mv = (tap1_fall_a - tap1_fall_b)*1e3
let worst_mv = max(worst_mv, abs(tap1_fall_mv))
meas tran tap1_fall_early_a find v(xfront.tap1) at=$&fall_early_at
meas tran tap1_fall_early_b find v(xfront.tap1) at=$&low_early_at
let tap1_fall_early_mv = (tap1_fall_early_a - tap1_fall_early_b)*1e3
let worst_early_mv = max(worst_early_mv, abs(tap1_fall_early_mv))
meas tran tap16_rise_a find v(xfront.tap16) at=$&rise_at
meas tran tap16_rise_b find v(xfront.tap16) at=$&high_at
let tap16_rise_mv = (tap16_rise_a - tap16_rise_b)*1e3
let worst_mv = max(worst_mv, abs(tap16_rise_mv))
meas tran tap16_rise_early_a find v(xfront.tap16) at=$&rise_early_at
meas tran tap16_rise_early_b find v(xfront.tap16) at=$&high_early_at
let tap16_rise_early_mv = (tap16_rise_early_a - tap16_rise_early_b)*1e3
let worst_early_mv = max(worst_early_mv, abs(tap16_rise_early_mv))
meas tran tap16_fall_a find v(xfront.tap16) at=$&fall_at
meas tran tap16_fall_b find v(xfront.tap16) at=$&low_at
let tap16_fall_mv = (tap16_fall_a - tap16_fall_b)*1e3
let worst_mv = max(worst_mv, abs(tap16_fall_mv))
meas tran tap16_fall_early_a find v(xfront.tap16) at=$&fall_early_at
meas tran tap16_fall_early_b find v(xfront.tap16) at=$&low_early_at
let tap16_fall_early_mv = (tap16_fall_early_a - tap16_fall_early_b)*1e3
let worst_early_mv = max(worst_early_mv, abs(tap16_fall_early_mv))
meas tran tap31_rise_a find v(xfront.tap31) at=$&rise_at
meas tran tap31_rise_b find v(xfront.tap31) at=$&high_at
let tap31_rise_mv = (tap31_rise_a - tap31_rise_b)*1e3
let worst_mv = max(worst_mv, abs(tap31_rise_mv))
meas tran tap31_rise_early_a find v(xfront.tap31) at=$&rise_early_at
meas tran tap31_rise_early_b find v(xfront.tap31) at=$&high_early_at
let tap31_rise_early_mv = (tap31_rise_early_a - tap31_rise_early_b)*1e3
let worst_early_mv = max(worst_early_mv, abs(tap31_rise_early_mv))
meas tran tap31_fall_a find v(xfront.tap31) at=$&fall_at
meas tran tap31_fall_b find v(xfront.tap31) at=$&low_at
let tap31_fall_mv = (tap31_fall_a - tap31_fall_b)*1e3
let worst_mv = max(worst_mv, abs(tap31_fall_mv))
meas tran tap31_fall_early_a find v(xfront.tap31) at=$&fall_early_at
meas tran tap31_fall_early_b find v(xfront.tap31) at=$&low_early_at
let tap31_fall_early_mv = (tap31_fall_early_a - tap31_fall_early_b)*1e3
let worst_early_mv = max(worst_early_mv, abs(tap31_fall_early_mv))
meas tran hold1_rise_a find v(xfront.xcmp1.xcore_hp) at=$&rise_at
meas tran hold1_rise_b find v(xfront.xcmp1.xcore_hp) at=$&high_at
let hold1_rise_mv = (hold1_rise_a - hold1_rise_b)*1e3
let worst_mv = max(worst_mv, abs(hold1_rise_mv))
meas tran hold1_rise_early_a find v(xfront.xcmp1.xcore_hp) at=$&rise_early_at
meas tran hold1_rise_early_b find v(xfront.xcmp1.xcore_hp) at=$&high_early_at
let hold1_rise_early_mv = (hold1_rise_early_a - hold1_rise_early_b)*1e3
let worst_early_mv = max(worst_early_mv, abs(hold1_rise_early_mv))
meas tran hold1_fall_a find v(xfront.xcmp1.xcore_hp) at=$&fall_at
meas tran hold1_fall_b find v(xfront.xcmp1.xcore_hp) at=$&low_at
let hold1_fall_mv = (hold1_fall_a - hold1_fall_b)*1e3
let worst_mv = max(worst_mv, abs(hold1_fall_mv))
meas tran hold1_fall_early_a find v(xfront.xcmp1.xcore_hp) at=$&fall_early_at
meas tran hold1_fall_early_b find v(xfront.xcmp1.xcore_hp) at=$&low_early_at
let hold1_fall_early_mv = (hold1_fall_early_a - hold1_fall_early_b)*1e3
let worst_early_mv = max(worst_early_mv, abs(hold1_fall_early_mv))
meas tran hold16_rise_a find v(xfront.xcmp16.xcore_hp) at=$&rise_at
meas tran hold16_rise_b find v(xfront.xcmp16.xcore_hp) at=$&high_at
let hold16_rise_mv = (hold16_rise_a - hold16_rise_b)*1e3
let worst_mv = max(worst_mv, abs(hold16_rise_mv))
meas tran hold16_rise_early_a find v(xfront.xcmp16.xcore_hp) at=$&rise_early_at
meas tran hold16_rise_early_b find v(xfront.xcmp16.xcore_hp) at=$&high_early_at
let hold16_rise_early_mv = (hold16_rise_early_a - hold16_rise_early_b)*1e3
let worst_early_mv = max(worst_early_mv, abs(hold16_rise_early_mv))
meas tran hold16_fall_a find v(xfront.xcmp16.xcore_hp) at=$&fall_at
meas tran hold16_fall_b find v(xfront.xcmp16.xcore_hp) at=$&low_at
let hold16_fall_mv = (hold16_fall_a - hold16_fall_b)*1e3
let worst_mv = max(worst_mv, abs(hold16_fall_mv))
meas tran hold16_fall_early_a find v(xfront.xcmp16.xcore_hp) at=$&fall_early_at
meas tran hold16_fall_early_b find v(xfront.xcmp16.xcore_hp) at=$&low_early_at
let hold16_fall_early_mv = (hold16_fall_early_a - hold16_fall_early_b)*1e3
let worst_early_mv = max(worst_early_mv, abs(hold16_fall_early_mv))
meas tran hold31_rise_a find v(xfront.xcmp31.xcore_hp) at=$&rise_at
meas tran hold31_rise_b find v(xfront.xcmp31.xcore_hp) at=$&high_at
let hold31_rise_mv = (hold31_rise_a - hold31_rise_b)*1e3
let worst_mv = max(worst_mv, abs(hold31_rise_mv))
meas tran hold31_rise_early_a find v(xfront.xcmp31.xcore_hp) at=$&rise_early_at
meas tran hold31_rise_early_b find v(xfront.xcmp31.xcore_hp) at=$&high_early_at
let hold31_rise_early_mv = (hold31_rise_early_a - hold31_rise_early_b)*1e3
let worst_early_mv = max(worst_early_mv, abs(hold31_rise_early_mv))
meas tran hold31_fall_a find v(xfront.xcmp31.xcore_hp) at=$&fall_at
meas tran hold31_fall_b find v(xfront.xcmp31.xcore_hp) at=$&low_at
let hold31_fall_mv = (hold31_fall_a - hold31_fall_b)*1e3
let worst_mv = max(worst_mv, abs(hold31_fall_mv))
meas tran hold31_fall_early_a find v(xfront.xcmp31.xcore_hp) at=$&fall_early_at
meas tran hold31_fall_early_b find v(xfront.xcmp31.xcore_hp) at=$&low_early_at
let hold31_fall_early_mv = (hold31_fall_early_a - hold31_fall_early_b)*1e3
let worst_early_mv = max(worst_early_mv, abs(hold31_fall_early_mv))
meas tran holdn1_rise_a find v(xfront.xcmp1.xcore_hn) at=$&rise_at
meas tran holdn1_rise_b find v(xfront.xcmp1.xcore_hn) at=$&high_at
let holdn1_rise_mv = (holdn1_rise_a - holdn1_rise_b)*1e3
let worst_mv = max(worst_mv, abs(holdn1_rise_mv))
meas tran holdn1_rise_early_a find v(xfront.xcmp1.xcore_hn) at=$&rise_early_at
meas tran holdn1_rise_early_b find v(xfront.xcmp1.xcore_hn) at=$&high_early_at
let holdn1_rise_early_mv = (holdn1_rise_early_a - holdn1_rise_early_b)*1e3
let worst_early_mv = max(worst_early_mv, abs(holdn1_rise_early_mv))
meas tran holdn1_fall_a find v(xfront.xcmp1.xcore_hn) at=$&fall_at
meas tran holdn1_fall_b find v(xfront.xcmp1.xcore_hn) at=$&low_at
let holdn1_fall_mv = (holdn1_fall_a - holdn1_fall_b)*1e3
let worst_mv = max(worst_mv, abs(holdn1_fall_mv))
meas tran holdn1_fall_early_a find v(xfront.xcmp1.xcore_hn) at=$&fall_early_at
meas tran holdn1_fall_early_b find v(xfront.xcmp1.xcore_hn) at=$&low_early_at
let holdn1_fall_early_mv = (holdn1_fall_early_a - holdn1_fall_early_b)*1e3
let worst_early_mv = max(worst_early_mv, abs(holdn1_fall_early_mv))
meas tran holdn16_rise_a find v(xfront.xcmp16.xcore_hn) at=$&rise_at
meas tran holdn16_rise_b find v(xfront.xcmp16.xcore_hn) at=$&high_at
let holdn16_rise_mv = (holdn16_rise_a - holdn16_rise_b)*1e3
let worst_mv = max(worst_mv, abs(holdn16_rise_mv))
meas tran holdn16_rise_early_a find v(xfront.xcmp16.xcore_hn) at=$&rise_early_at
meas tran holdn16_rise_early_b find v(xfront.xcmp16.xcore_hn) at=$&high_early_at
let holdn16_rise_early_mv = (holdn16_rise_early_a - holdn16_rise_early_b)*1e3
let worst_early_mv = max(worst_early_mv, abs(holdn16_rise_early_mv))
meas tran holdn16_fall_a find v(xfront.xcmp16.xcore_hn) at=$&fall_at
meas tran holdn16_fall_b find v(xfront.xcmp16.xcore_hn) at=$&low_at
let holdn16_fall_mv = (holdn16_fall_a - holdn16_fall_b)*1e3
let worst_mv = max(worst_mv, abs(holdn16_fall_mv))
meas tran holdn16_fall_early_a find v(xfront.xcmp16.xcore_hn) at=$&fall_early_at
meas tran holdn16_fall_early_b find v(xfront.xcmp16.xcore_hn) at=$&low_early_at
let holdn16_fall_early_mv = (holdn16_fall_early_a - holdn16_fall_early_b)*1e3
let worst_early_mv = max(worst_early_mv, abs(holdn16_fall_early_mv))
meas tran holdn31_rise_a find v(xfront.xcmp31.xcore_hn) at=$&rise_at
meas tran holdn31_rise_b find v(xfront.xcmp31.xcore_hn) at=$&high_at
let holdn31_rise_mv = (holdn31_rise_a - holdn31_rise_b)*1e3
let worst_mv = max(worst_mv, abs(holdn31_rise_mv))
meas tran holdn31_rise_early_a find v(xfront.xcmp31.xcore_hn) at=$&rise_early_at
meas tran holdn31_rise_early_b find v(xfront.xcmp31.xcore_hn) at=$&high_early_at
let holdn31_rise_early_mv = (holdn31_rise_early_a - holdn31_rise_early_b)*1e3
let worst_early_mv = max(worst_early_mv, abs(holdn31_rise_early_mv))
meas tran holdn31_fall_a find v(xfront.xcmp31.xcore_hn) at=$&fall_at
meas tran holdn31_fall_b find v(xfront.xcmp31.xcore_hn) at=$&low_at
let holdn31_fall_mv = (holdn31_fall_a - holdn31_fall_b)*1e3
let worst_mv = max(worst_mv, abs(holdn31_fall_mv))
meas tran holdn31_fall_early_a find v(xfront.xcmp31.xcore_hn) at=$&fall_early_at
meas tran holdn31_fall_early_b find v(xfront.xcmp31.xcore_hn) at=$&low_early_at
let holdn31_fall_early_mv = (holdn31_fall_early_a - holdn31_fall_early_b)*1e3
let worst_early_mv = max(worst_early_mv, abs(holdn31_fall_early_mv))

let rise_ps = (rise_at - 7e-9)*1e12
let fall_ps = (fall_at - 15e-9)*1e12
echo "vin_rise_mv = $&vin_rise_mv"
echo "vin_fall_mv = $&vin_fall_mv"
echo "tap1_rise_mv = $&tap1_rise_mv"
echo "tap1_fall_mv = $&tap1_fall_mv"
echo "tap16_rise_mv = $&tap16_rise_mv"
echo "tap16_fall_mv = $&tap16_fall_mv"
echo "tap31_rise_mv = $&tap31_rise_mv"
echo "tap31_fall_mv = $&tap31_fall_mv"
echo "hold1_rise_mv = $&hold1_rise_mv"
echo "hold1_fall_mv = $&hold1_fall_mv"
echo "hold16_rise_mv = $&hold16_rise_mv"
echo "hold16_fall_mv = $&hold16_fall_mv"
echo "hold31_rise_mv = $&hold31_rise_mv"
echo "hold31_fall_mv = $&hold31_fall_mv"
echo "holdn1_rise_mv = $&holdn1_rise_mv"
echo "holdn1_fall_mv = $&holdn1_fall_mv"
echo "holdn16_rise_mv = $&holdn16_rise_mv"
echo "holdn16_fall_mv = $&holdn16_fall_mv"
echo "holdn31_rise_mv = $&holdn31_rise_mv"
echo "holdn31_fall_mv = $&holdn31_fall_mv"
echo "vin_rise_early_mv = $&vin_rise_early_mv"
echo "vin_fall_early_mv = $&vin_fall_early_mv"
echo "tap1_rise_early_mv = $&tap1_rise_early_mv"
echo "tap1_fall_early_mv = $&tap1_fall_early_mv"
echo "tap16_rise_early_mv = $&tap16_rise_early_mv"
echo "tap16_fall_early_mv = $&tap16_fall_early_mv"
echo "tap31_rise_early_mv = $&tap31_rise_early_mv"
echo "tap31_fall_early_mv = $&tap31_fall_early_mv"
echo "hold1_rise_early_mv = $&hold1_rise_early_mv"
echo "hold1_fall_early_mv = $&hold1_fall_early_mv"
echo "hold16_rise_early_mv = $&hold16_rise_early_mv"
echo "hold16_fall_early_mv = $&hold16_fall_early_mv"
echo "hold31_rise_early_mv = $&hold31_rise_early_mv"
echo "hold31_fall_early_mv = $&hold31_fall_early_mv"
echo "holdn1_rise_early_mv = $&holdn1_rise_early_mv"
echo "holdn1_fall_early_mv = $&holdn1_fall_early_mv"
echo "holdn16_rise_early_mv = $&holdn16_rise_early_mv"
echo "holdn16_fall_early_mv = $&holdn16_fall_early_mv"
echo "holdn31_rise_early_mv = $&holdn31_rise_early_mv"
echo "holdn31_fall_early_mv = $&holdn31_fall_early_mv"
echo "rise_sampled_ps = $&rise_ps"
echo "fall_sampled_ps = $&fall_ps"
echo "worst_early_mv = $&worst_early_mv"
echo "worst_mv = $&worst_mv"
quit
.endc
.end

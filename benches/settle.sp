pemroflash front end, shared nodes and hold nodes after a full-scale falling step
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
* VIN starts at tap 1 and rises to full scale once the first sample is held. It falls back
* at the CLK pin's falling edge before the fourth conversion, while the comparators still
* evaluate, so the hold nodes meet the whole step when tracking starts.
vsig sig 0 pwl(0 {vlow} 2.5n {vlow} 2.55n {vhigh} {1n+2.5*period} {vhigh} {1n+2.5*period+50p} {vlow})
rvin sig vin 100

vclock clkin 0 pulse(0 {vdd} 1n 50p 50p {period/2-50p} {period})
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
.tran 10p {1n+3*period+1.2n}

* The settled value of a node is its value at the first sampling edge. The operating point
* is taken with CLK low, which is the track phase held from the start, and VIN sits at tap 1
* as it does after the step, so that edge samples the same level with nothing left to
* settle. The measured edge is the fourth, after two conversions at full scale and the step.
* Both are read where the SMP line crosses half the supply on its fall.
.control
save v(vin) v(xfront.smp) v(xfront.tap1) v(xfront.tap16) v(xfront.tap31)
+ v(xfront.xcmp1.xcore_hp) v(xfront.xcmp16.xcore_hp) v(xfront.xcmp31.xcore_hp)
+ v(xfront.xcmp1.xcore_hn) v(xfront.xcmp16.xcore_hn) v(xfront.xcmp31.xcore_hn)
run
let half = @vdd[dc]/2
meas tran settled_at when v(xfront.smp)=$&half fall=1
meas tran sampled_at when v(xfront.smp)=$&half fall=1 td=13n
let start = 0.9*@vdd[dc]
meas tran settled_early_at when v(xfront.smp)=$&start fall=1
meas tran sampled_early_at when v(xfront.smp)=$&start fall=1 td=13n
if settled_at > 2.5n
  echo "error: no sampling edge before VIN leaves tap 1"
  quit 1
end

* distance from settled, mV (hold: HP on VIN's side, holdn: HN on the tap's)
meas tran vin_settled find v(vin) at=$&settled_at
meas tran vin_sampled find v(vin) at=$&sampled_at
let vin_mv = (vin_sampled - vin_settled)*1e3
meas tran tap1_settled find v(xfront.tap1) at=$&settled_at
meas tran tap1_sampled find v(xfront.tap1) at=$&sampled_at
let tap1_mv = (tap1_sampled - tap1_settled)*1e3
meas tran tap16_settled find v(xfront.tap16) at=$&settled_at
meas tran tap16_sampled find v(xfront.tap16) at=$&sampled_at
let tap16_mv = (tap16_sampled - tap16_settled)*1e3
meas tran tap31_settled find v(xfront.tap31) at=$&settled_at
meas tran tap31_sampled find v(xfront.tap31) at=$&sampled_at
let tap31_mv = (tap31_sampled - tap31_settled)*1e3
meas tran hold1_settled find v(xfront.xcmp1.xcore_hp) at=$&settled_at
meas tran hold1_sampled find v(xfront.xcmp1.xcore_hp) at=$&sampled_at
let hold1_mv = (hold1_sampled - hold1_settled)*1e3
meas tran hold16_settled find v(xfront.xcmp16.xcore_hp) at=$&settled_at
meas tran hold16_sampled find v(xfront.xcmp16.xcore_hp) at=$&sampled_at
let hold16_mv = (hold16_sampled - hold16_settled)*1e3
meas tran hold31_settled find v(xfront.xcmp31.xcore_hp) at=$&settled_at
meas tran hold31_sampled find v(xfront.xcmp31.xcore_hp) at=$&sampled_at
let hold31_mv = (hold31_sampled - hold31_settled)*1e3
meas tran holdn1_settled find v(xfront.xcmp1.xcore_hn) at=$&settled_at
meas tran holdn1_sampled find v(xfront.xcmp1.xcore_hn) at=$&sampled_at
let holdn1_mv = (holdn1_sampled - holdn1_settled)*1e3
meas tran holdn16_settled find v(xfront.xcmp16.xcore_hn) at=$&settled_at
meas tran holdn16_sampled find v(xfront.xcmp16.xcore_hn) at=$&sampled_at
let holdn16_mv = (holdn16_sampled - holdn16_settled)*1e3
meas tran holdn31_settled find v(xfront.xcmp31.xcore_hn) at=$&settled_at
meas tran holdn31_sampled find v(xfront.xcmp31.xcore_hn) at=$&sampled_at
let holdn31_mv = (holdn31_sampled - holdn31_settled)*1e3
let worst_mv = max(abs(vin_mv), max(abs(tap1_mv), max(abs(tap16_mv), max(abs(tap31_mv),
+ max(abs(hold1_mv), max(abs(hold16_mv), max(abs(hold31_mv),
+ max(abs(holdn1_mv), max(abs(holdn16_mv), abs(holdn31_mv))))))))))

* the same where SMP starts to fall (90%), before the switches' own charge moves the nodes
meas tran vin_settled_early find v(vin) at=$&settled_early_at
meas tran vin_sampled_early find v(vin) at=$&sampled_early_at
let vin_early_mv = (vin_sampled_early - vin_settled_early)*1e3
meas tran tap1_settled_early find v(xfront.tap1) at=$&settled_early_at
meas tran tap1_sampled_early find v(xfront.tap1) at=$&sampled_early_at
let tap1_early_mv = (tap1_sampled_early - tap1_settled_early)*1e3
meas tran tap16_settled_early find v(xfront.tap16) at=$&settled_early_at
meas tran tap16_sampled_early find v(xfront.tap16) at=$&sampled_early_at
let tap16_early_mv = (tap16_sampled_early - tap16_settled_early)*1e3
meas tran tap31_settled_early find v(xfront.tap31) at=$&settled_early_at
meas tran tap31_sampled_early find v(xfront.tap31) at=$&sampled_early_at
let tap31_early_mv = (tap31_sampled_early - tap31_settled_early)*1e3
meas tran hold1_settled_early find v(xfront.xcmp1.xcore_hp) at=$&settled_early_at
meas tran hold1_sampled_early find v(xfront.xcmp1.xcore_hp) at=$&sampled_early_at
let hold1_early_mv = (hold1_sampled_early - hold1_settled_early)*1e3
meas tran hold16_settled_early find v(xfront.xcmp16.xcore_hp) at=$&settled_early_at
meas tran hold16_sampled_early find v(xfront.xcmp16.xcore_hp) at=$&sampled_early_at
let hold16_early_mv = (hold16_sampled_early - hold16_settled_early)*1e3
meas tran hold31_settled_early find v(xfront.xcmp31.xcore_hp) at=$&settled_early_at
meas tran hold31_sampled_early find v(xfront.xcmp31.xcore_hp) at=$&sampled_early_at
let hold31_early_mv = (hold31_sampled_early - hold31_settled_early)*1e3
meas tran holdn1_settled_early find v(xfront.xcmp1.xcore_hn) at=$&settled_early_at
meas tran holdn1_sampled_early find v(xfront.xcmp1.xcore_hn) at=$&sampled_early_at
let holdn1_early_mv = (holdn1_sampled_early - holdn1_settled_early)*1e3
meas tran holdn16_settled_early find v(xfront.xcmp16.xcore_hn) at=$&settled_early_at
meas tran holdn16_sampled_early find v(xfront.xcmp16.xcore_hn) at=$&sampled_early_at
let holdn16_early_mv = (holdn16_sampled_early - holdn16_settled_early)*1e3
meas tran holdn31_settled_early find v(xfront.xcmp31.xcore_hn) at=$&settled_early_at
meas tran holdn31_sampled_early find v(xfront.xcmp31.xcore_hn) at=$&sampled_early_at
let holdn31_early_mv = (holdn31_sampled_early - holdn31_settled_early)*1e3
let worst_early_mv = max(abs(vin_early_mv), max(abs(tap1_early_mv), max(abs(tap16_early_mv), max(abs(tap31_early_mv),
+ max(abs(hold1_early_mv), max(abs(hold16_early_mv), max(abs(hold31_early_mv),
+ max(abs(holdn1_early_mv), max(abs(holdn16_early_mv), abs(holdn31_early_mv))))))))))
let sampled_ps = (sampled_at - 13n)*1e12

echo "vin_mv = $&vin_mv"
echo "tap1_mv = $&tap1_mv"
echo "tap16_mv = $&tap16_mv"
echo "tap31_mv = $&tap31_mv"
echo "hold1_mv = $&hold1_mv"
echo "hold16_mv = $&hold16_mv"
echo "hold31_mv = $&hold31_mv"
echo "holdn1_mv = $&holdn1_mv"
echo "holdn16_mv = $&holdn16_mv"
echo "holdn31_mv = $&holdn31_mv"
echo "sampled_ps = $&sampled_ps"
echo "vin_early_mv = $&vin_early_mv"
echo "tap1_early_mv = $&tap1_early_mv"
echo "tap16_early_mv = $&tap16_early_mv"
echo "tap31_early_mv = $&tap31_early_mv"
echo "hold1_early_mv = $&hold1_early_mv"
echo "hold16_early_mv = $&hold16_early_mv"
echo "hold31_early_mv = $&hold31_early_mv"
echo "holdn1_early_mv = $&holdn1_early_mv"
echo "holdn16_early_mv = $&holdn16_early_mv"
echo "holdn31_early_mv = $&holdn31_early_mv"
echo "worst_early_mv = $&worst_early_mv"
echo "worst_mv = $&worst_mv"
quit
.endc
.end

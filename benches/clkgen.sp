pf_clkgen at 250 MHz, spine to 31 comparators
.param period=4n
* wire per line: the two lines carry about 1.2 pF with the comparators' clock inputs
.param cwire=0.5p
* 300 um of Metal3, 2 um wide, each side of the middle, about 15 ohm
.param rhalf=15
.param cseg={cwire/8} rseg={rhalf/4}

vdd vdd 0 {vdd}
vclk vdd_clk 0 {vdd}
vbench vddb 0 {vdd}
vpulse clkin 0 pulse(0 {vdd} 1n 50p 50p {period/2-50p} {period})
xdrive clk clkin vddb 0 sg13g2_buf_4

xdut clk c0 b0 ck vdd_clk 0 pf_clkgen

* register clock load: five flip-flops and pf_evaltime, about 30 fF
cck ck 0 30f

* comparator inputs, 10 mV apart at mid-scale, mid-scale trim
vinp sinp 0 0.86
vinn sinn 0 0.85
rinp sinp inp 100
rinn sinn inn 100
xhigh high vddb 0 sg13g2_tiehi
xlow low vddb 0 sg13g2_tielo

* clkc spine, from its middle
rcl1 c0 cl1 {rseg}
ccl1 cl1 0 {cseg}
rcl2 cl1 cl2 {rseg}
ccl2 cl2 0 {cseg}
rcl3 cl2 cl3 {rseg}
ccl3 cl3 0 {cseg}
rcl4 cl3 cl4 {rseg}
ccl4 cl4 0 {cseg}
rcr1 c0 cr1 {rseg}
ccr1 cr1 0 {cseg}
rcr2 cr1 cr2 {rseg}
ccr2 cr2 0 {cseg}
rcr3 cr2 cr3 {rseg}
ccr3 cr3 0 {cseg}
rcr4 cr3 cr4 {rseg}
ccr4 cr4 0 {cseg}

* clkcb spine, from its middle
rbl1 b0 bl1 {rseg}
cbl1 bl1 0 {cseg}
rbl2 bl1 bl2 {rseg}
cbl2 bl2 0 {cseg}
rbl3 bl2 bl3 {rseg}
cbl3 bl3 0 {cseg}
rbl4 bl3 bl4 {rseg}
cbl4 bl4 0 {cseg}
rbr1 b0 br1 {rseg}
cbr1 br1 0 {cseg}
rbr2 br1 br2 {rseg}
cbr2 br2 0 {cseg}
rbr3 br2 br3 {rseg}
cbr3 br3 0 {cseg}
rbr4 br3 br4 {rseg}
cbr4 br4 0 {cseg}

* comparators along the spine
xcmp1 inp inn cl4 bl4 p1 n1 high low low low vdd 0 pf_cmp
xlat1 p1 n1 t1 tb1 done1 vdd 0 pf_srlatch
xcmp2 inp inn cl4 bl4 p2 n2 high low low low vdd 0 pf_cmp
xlat2 p2 n2 t2 tb2 done2 vdd 0 pf_srlatch
xcmp3 inp inn cl4 bl4 p3 n3 high low low low vdd 0 pf_cmp
xlat3 p3 n3 t3 tb3 done3 vdd 0 pf_srlatch
xcmp4 inp inn cl3 bl3 p4 n4 high low low low vdd 0 pf_cmp
xlat4 p4 n4 t4 tb4 done4 vdd 0 pf_srlatch
xcmp5 inp inn cl3 bl3 p5 n5 high low low low vdd 0 pf_cmp
xlat5 p5 n5 t5 tb5 done5 vdd 0 pf_srlatch
xcmp6 inp inn cl3 bl3 p6 n6 high low low low vdd 0 pf_cmp
xlat6 p6 n6 t6 tb6 done6 vdd 0 pf_srlatch
xcmp7 inp inn cl3 bl3 p7 n7 high low low low vdd 0 pf_cmp
xlat7 p7 n7 t7 tb7 done7 vdd 0 pf_srlatch
xcmp8 inp inn cl2 bl2 p8 n8 high low low low vdd 0 pf_cmp
xlat8 p8 n8 t8 tb8 done8 vdd 0 pf_srlatch
xcmp9 inp inn cl2 bl2 p9 n9 high low low low vdd 0 pf_cmp
xlat9 p9 n9 t9 tb9 done9 vdd 0 pf_srlatch
xcmp10 inp inn cl2 bl2 p10 n10 high low low low vdd 0 pf_cmp
xlat10 p10 n10 t10 tb10 done10 vdd 0 pf_srlatch
xcmp11 inp inn cl2 bl2 p11 n11 high low low low vdd 0 pf_cmp
xlat11 p11 n11 t11 tb11 done11 vdd 0 pf_srlatch
xcmp12 inp inn cl1 bl1 p12 n12 high low low low vdd 0 pf_cmp
xlat12 p12 n12 t12 tb12 done12 vdd 0 pf_srlatch
xcmp13 inp inn cl1 bl1 p13 n13 high low low low vdd 0 pf_cmp
xlat13 p13 n13 t13 tb13 done13 vdd 0 pf_srlatch
xcmp14 inp inn cl1 bl1 p14 n14 high low low low vdd 0 pf_cmp
xlat14 p14 n14 t14 tb14 done14 vdd 0 pf_srlatch
xcmp15 inp inn cl1 bl1 p15 n15 high low low low vdd 0 pf_cmp
xlat15 p15 n15 t15 tb15 done15 vdd 0 pf_srlatch
xcmp16 inp inn c0 b0 p16 n16 high low low low vdd 0 pf_cmp
xlat16 p16 n16 t16 tb16 done16 vdd 0 pf_srlatch
xcmp17 inp inn cr1 br1 p17 n17 high low low low vdd 0 pf_cmp
xlat17 p17 n17 t17 tb17 done17 vdd 0 pf_srlatch
xcmp18 inp inn cr1 br1 p18 n18 high low low low vdd 0 pf_cmp
xlat18 p18 n18 t18 tb18 done18 vdd 0 pf_srlatch
xcmp19 inp inn cr1 br1 p19 n19 high low low low vdd 0 pf_cmp
xlat19 p19 n19 t19 tb19 done19 vdd 0 pf_srlatch
xcmp20 inp inn cr1 br1 p20 n20 high low low low vdd 0 pf_cmp
xlat20 p20 n20 t20 tb20 done20 vdd 0 pf_srlatch
xcmp21 inp inn cr2 br2 p21 n21 high low low low vdd 0 pf_cmp
xlat21 p21 n21 t21 tb21 done21 vdd 0 pf_srlatch
xcmp22 inp inn cr2 br2 p22 n22 high low low low vdd 0 pf_cmp
xlat22 p22 n22 t22 tb22 done22 vdd 0 pf_srlatch
xcmp23 inp inn cr2 br2 p23 n23 high low low low vdd 0 pf_cmp
xlat23 p23 n23 t23 tb23 done23 vdd 0 pf_srlatch
xcmp24 inp inn cr2 br2 p24 n24 high low low low vdd 0 pf_cmp
xlat24 p24 n24 t24 tb24 done24 vdd 0 pf_srlatch
xcmp25 inp inn cr3 br3 p25 n25 high low low low vdd 0 pf_cmp
xlat25 p25 n25 t25 tb25 done25 vdd 0 pf_srlatch
xcmp26 inp inn cr3 br3 p26 n26 high low low low vdd 0 pf_cmp
xlat26 p26 n26 t26 tb26 done26 vdd 0 pf_srlatch
xcmp27 inp inn cr3 br3 p27 n27 high low low low vdd 0 pf_cmp
xlat27 p27 n27 t27 tb27 done27 vdd 0 pf_srlatch
xcmp28 inp inn cr3 br3 p28 n28 high low low low vdd 0 pf_cmp
xlat28 p28 n28 t28 tb28 done28 vdd 0 pf_srlatch
xcmp29 inp inn cr4 br4 p29 n29 high low low low vdd 0 pf_cmp
xlat29 p29 n29 t29 tb29 done29 vdd 0 pf_srlatch
xcmp30 inp inn cr4 br4 p30 n30 high low low low vdd 0 pf_cmp
xlat30 p30 n30 t30 tb30 done30 vdd 0 pf_srlatch
xcmp31 inp inn cr4 br4 p31 n31 high low low low vdd 0 pf_cmp
xlat31 p31 n31 t31 tb31 done31 vdd 0 pf_srlatch

.options method=gear reltol=1e-4
.save v(vdd) v(clk) v(c0) v(b0) v(cl4) v(cr4) v(bl4) v(br4) v(ck) i(vclk) v(p16) v(n16)
* the second cycle is measured, since nothing in the bench settles slower than one period
.tran 5p {1n+2*period+0.2n}

.control
run
let vsupply = v(vdd)[0]
let half = vsupply/2
let lo = 0.1*vsupply
let hi = 0.9*vsupply
let t0 = 1n + 4n - 0.5n

* evaluate edge: CLKC rises, CLKCB falls
meas tran e_c0 when v(c0)=$&half rise=1 td=$&t0
meas tran e_cl when v(cl4)=$&half rise=1 td=$&t0
meas tran e_cr when v(cr4)=$&half rise=1 td=$&t0
meas tran e_b0 when v(b0)=$&half fall=1 td=$&t0
meas tran e_bl when v(bl4)=$&half fall=1 td=$&t0
meas tran e_br when v(br4)=$&half fall=1 td=$&t0

* reset edge: CLKC falls, CLKCB rises
meas tran r_c0 when v(c0)=$&half fall=1 td=$&t0
meas tran r_cl when v(cl4)=$&half fall=1 td=$&t0
meas tran r_cr when v(cr4)=$&half fall=1 td=$&t0
meas tran r_b0 when v(b0)=$&half rise=1 td=$&t0
meas tran r_bl when v(bl4)=$&half rise=1 td=$&t0
meas tran r_br when v(br4)=$&half rise=1 td=$&t0

* skew between comparators: spread of one line's edge along the spine. The offset between
* CLKC and CLKCB is the same at every comparator and is printed as pair_*.
let ec = max(max(e_c0, e_cl), e_cr) - min(min(e_c0, e_cl), e_cr)
let eb = max(max(e_b0, e_bl), e_br) - min(min(e_b0, e_bl), e_br)
let rc = max(max(r_c0, r_cl), r_cr) - min(min(r_c0, r_cl), r_cr)
let rb = max(max(r_b0, r_bl), r_br) - min(min(r_b0, r_bl), r_br)
let skew_eval_ps = max(ec, eb)*1e12
let skew_reset_ps = max(rc, rb)*1e12
let skew_ps = max(skew_eval_ps, skew_reset_ps)
let pair_eval_ps = abs(e_c0 - e_b0)*1e12
let pair_reset_ps = abs(r_c0 - r_b0)*1e12
let spine_ps = max(abs(e_cl - e_c0), abs(e_bl - e_b0))*1e12

* clock pin to spine middle
meas tran t_clk when v(clk)=$&half rise=1 td=$&t0
let delay_ps = (e_c0 - t_clk)*1e12

* edges at the far end of the spine, 10-90%
meas tran c_r1 when v(cl4)=$&lo rise=1 td=$&t0
meas tran c_r2 when v(cl4)=$&hi rise=1 td=$&t0
meas tran c_f1 when v(cl4)=$&hi fall=1 td=$&t0
meas tran c_f2 when v(cl4)=$&lo fall=1 td=$&t0
meas tran b_r1 when v(bl4)=$&lo rise=1 td=$&t0
meas tran b_r2 when v(bl4)=$&hi rise=1 td=$&t0
meas tran b_f1 when v(bl4)=$&hi fall=1 td=$&t0
meas tran b_f2 when v(bl4)=$&lo fall=1 td=$&t0
let clkc_rise_ps = (c_r2 - c_r1)*1e12
let clkc_fall_ps = (c_f2 - c_f1)*1e12
let clkcb_rise_ps = (b_r2 - b_r1)*1e12
let clkcb_fall_ps = (b_f2 - b_f1)*1e12
meas tran k_r1 when v(ck)=$&lo rise=1 td=$&t0
meas tran k_r2 when v(ck)=$&hi rise=1 td=$&t0
meas tran k_f1 when v(ck)=$&hi fall=1 td=$&t0
meas tran k_f2 when v(ck)=$&lo fall=1 td=$&t0
let ck_rise_ps = (k_r2 - k_r1)*1e12
let ck_fall_ps = (k_f2 - k_f1)*1e12
meas tran k_d when v(ck)=$&half rise=1 td=$&t0
let ck_delay_ps = (k_d - t_clk)*1e12

* power over one whole period
meas tran iclk avg i(vclk) from=5n to=9n
let power_mw = -iclk*vsupply*1e3

echo "skew_ps = $&skew_ps"
echo "skew_eval_ps = $&skew_eval_ps"
echo "skew_reset_ps = $&skew_reset_ps"
echo "pair_eval_ps = $&pair_eval_ps"
echo "pair_reset_ps = $&pair_reset_ps"
echo "spine_ps = $&spine_ps"
echo "delay_ps = $&delay_ps"
echo "power_mw = $&power_mw"
echo "clkc_rise_ps = $&clkc_rise_ps"
echo "clkc_fall_ps = $&clkc_fall_ps"
echo "clkcb_rise_ps = $&clkcb_rise_ps"
echo "clkcb_fall_ps = $&clkcb_fall_ps"
echo "ck_rise_ps = $&ck_rise_ps"
echo "ck_fall_ps = $&ck_fall_ps"
echo "ck_delay_ps = $&ck_delay_ps"
.endc
.end

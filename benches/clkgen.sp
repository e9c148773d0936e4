pf_clkgen at 250 MHz, comparator and sampling spines to 31 slices
.param period=4n
* wire per line: the two lines carry about 1.4 pF with the comparators' clock inputs
.param cwire=0.5p
* 300 um of Metal3, 2 um wide, each side of the middle, about 15 ohm
.param rhalf=15
.param cseg={cwire/8} rseg={rhalf/4}
* SMP and SMPB: the same 300 um each side at 0.5 um, about 60 ohm and 32 fF a side
.param cwire_smp=64f
.param rhalf_smp=60
.param csseg={cwire_smp/8} rsseg={rhalf_smp/4}

vdd vdd 0 {vdd}
vclk vdd_clk 0 {vdd}
vbench vddb 0 {vdd}
vpulse clkin 0 pulse(0 {vdd} 1n 50p 50p {period/2-50p} {period})
xdrive clk clkin vddb 0 sg13g2_buf_4

xdut clk c0 b0 smp smpb ck vdd_clk 0 pf_clkgen

* register clock load: five flip-flops and pf_evaltime, about 30 fF
cck ck 0 30f

* comparator inputs, 10 mV apart at mid-scale, mid-scale trim
vinp sinp 0 0.86
vinn sinn 0 0.85
rinp sinp inp 100
rinn sinn inn 100
xhigh high vddb 0 sg13g2_tiehi
xlow low vddb 0 sg13g2_tielo

* spine ends: slice 1 at tap 1, slice 31 at tap 31
* VIN reaches each hold capacitor through its 3.1 kohm share, the tap through the ladder's 10 ohm.
vtap1 stap1 0 {vrefn+0.0125}
rinp1 stap1 inp1 3.1k
rinn1 stap1 inn1 10
vtap31 stap31 0 {vrefp-0.0125}
rinp31 stap31 inp31 3.1k
rinn31 stap31 inn31 10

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

* smp spine, from its middle
rsl1 smp sl1 {rsseg}
csl1 sl1 0 {csseg}
rsl2 sl1 sl2 {rsseg}
csl2 sl2 0 {csseg}
rsl3 sl2 sl3 {rsseg}
csl3 sl3 0 {csseg}
rsl4 sl3 sl4 {rsseg}
csl4 sl4 0 {csseg}
rsr1 smp sr1 {rsseg}
csr1 sr1 0 {csseg}
rsr2 sr1 sr2 {rsseg}
csr2 sr2 0 {csseg}
rsr3 sr2 sr3 {rsseg}
csr3 sr3 0 {csseg}
rsr4 sr3 sr4 {rsseg}
csr4 sr4 0 {csseg}

* smpb spine, from its middle
rsbl1 smpb sbl1 {rsseg}
csbl1 sbl1 0 {csseg}
rsbl2 sbl1 sbl2 {rsseg}
csbl2 sbl2 0 {csseg}
rsbl3 sbl2 sbl3 {rsseg}
csbl3 sbl3 0 {csseg}
rsbl4 sbl3 sbl4 {rsseg}
csbl4 sbl4 0 {csseg}
rsbr1 smpb sbr1 {rsseg}
csbr1 sbr1 0 {csseg}
rsbr2 sbr1 sbr2 {rsseg}
csbr2 sbr2 0 {csseg}
rsbr3 sbr2 sbr3 {rsseg}
csbr3 sbr3 0 {csseg}
rsbr4 sbr3 sbr4 {rsseg}
csbr4 sbr4 0 {csseg}

* comparators along the spine
xcmp1 inp1 inn1 sl4 sbl4 cl4 bl4 p1 n1 high low low low vdd 0 pf_cmp_t7
xlat1 p1 n1 t1 tb1 done1 vdd 0 pf_srlatch
xcmp2 inp inn sl4 sbl4 cl4 bl4 p2 n2 high low low low vdd 0 pf_cmp_t7
xlat2 p2 n2 t2 tb2 done2 vdd 0 pf_srlatch
xcmp3 inp inn sl4 sbl4 cl4 bl4 p3 n3 high low low low vdd 0 pf_cmp_t7
xlat3 p3 n3 t3 tb3 done3 vdd 0 pf_srlatch
xcmp4 inp inn sl3 sbl3 cl3 bl3 p4 n4 high low low low vdd 0 pf_cmp_t7
xlat4 p4 n4 t4 tb4 done4 vdd 0 pf_srlatch
xcmp5 inp inn sl3 sbl3 cl3 bl3 p5 n5 high low low low vdd 0 pf_cmp_t7
xlat5 p5 n5 t5 tb5 done5 vdd 0 pf_srlatch
xcmp6 inp inn sl3 sbl3 cl3 bl3 p6 n6 high low low low vdd 0 pf_cmp_t7
xlat6 p6 n6 t6 tb6 done6 vdd 0 pf_srlatch
xcmp7 inp inn sl3 sbl3 cl3 bl3 p7 n7 high low low low vdd 0 pf_cmp_t7
xlat7 p7 n7 t7 tb7 done7 vdd 0 pf_srlatch
xcmp8 inp inn sl2 sbl2 cl2 bl2 p8 n8 high low low low vdd 0 pf_cmp_t7
xlat8 p8 n8 t8 tb8 done8 vdd 0 pf_srlatch
xcmp9 inp inn sl2 sbl2 cl2 bl2 p9 n9 high low low low vdd 0 pf_cmp_t7
xlat9 p9 n9 t9 tb9 done9 vdd 0 pf_srlatch
xcmp10 inp inn sl2 sbl2 cl2 bl2 p10 n10 high low low low vdd 0 pf_cmp_t7
xlat10 p10 n10 t10 tb10 done10 vdd 0 pf_srlatch
xcmp11 inp inn sl2 sbl2 cl2 bl2 p11 n11 high low low low vdd 0 pf_cmp_t7
xlat11 p11 n11 t11 tb11 done11 vdd 0 pf_srlatch
xcmp12 inp inn sl1 sbl1 cl1 bl1 p12 n12 high low low low vdd 0 pf_cmp_t7
xlat12 p12 n12 t12 tb12 done12 vdd 0 pf_srlatch
xcmp13 inp inn sl1 sbl1 cl1 bl1 p13 n13 high low low low vdd 0 pf_cmp_t7
xlat13 p13 n13 t13 tb13 done13 vdd 0 pf_srlatch
xcmp14 inp inn sl1 sbl1 cl1 bl1 p14 n14 high low low low vdd 0 pf_cmp_t7
xlat14 p14 n14 t14 tb14 done14 vdd 0 pf_srlatch
xcmp15 inp inn sl1 sbl1 cl1 bl1 p15 n15 high low low low vdd 0 pf_cmp_t7
xlat15 p15 n15 t15 tb15 done15 vdd 0 pf_srlatch
xcmp16 inp inn smp smpb c0 b0 p16 n16 high low low low vdd 0 pf_cmp_t7
xlat16 p16 n16 t16 tb16 done16 vdd 0 pf_srlatch
xcmp17 inp inn sr1 sbr1 cr1 br1 p17 n17 high low low low vdd 0 pf_cmp_t7
xlat17 p17 n17 t17 tb17 done17 vdd 0 pf_srlatch
xcmp18 inp inn sr1 sbr1 cr1 br1 p18 n18 high low low low vdd 0 pf_cmp_t7
xlat18 p18 n18 t18 tb18 done18 vdd 0 pf_srlatch
xcmp19 inp inn sr1 sbr1 cr1 br1 p19 n19 high low low low vdd 0 pf_cmp_t7
xlat19 p19 n19 t19 tb19 done19 vdd 0 pf_srlatch
xcmp20 inp inn sr1 sbr1 cr1 br1 p20 n20 high low low low vdd 0 pf_cmp_t7
xlat20 p20 n20 t20 tb20 done20 vdd 0 pf_srlatch
xcmp21 inp inn sr2 sbr2 cr2 br2 p21 n21 high low low low vdd 0 pf_cmp_t7
xlat21 p21 n21 t21 tb21 done21 vdd 0 pf_srlatch
xcmp22 inp inn sr2 sbr2 cr2 br2 p22 n22 high low low low vdd 0 pf_cmp_t7
xlat22 p22 n22 t22 tb22 done22 vdd 0 pf_srlatch
xcmp23 inp inn sr2 sbr2 cr2 br2 p23 n23 high low low low vdd 0 pf_cmp_t7
xlat23 p23 n23 t23 tb23 done23 vdd 0 pf_srlatch
xcmp24 inp inn sr2 sbr2 cr2 br2 p24 n24 high low low low vdd 0 pf_cmp_t7
xlat24 p24 n24 t24 tb24 done24 vdd 0 pf_srlatch
xcmp25 inp inn sr3 sbr3 cr3 br3 p25 n25 high low low low vdd 0 pf_cmp_t7
xlat25 p25 n25 t25 tb25 done25 vdd 0 pf_srlatch
xcmp26 inp inn sr3 sbr3 cr3 br3 p26 n26 high low low low vdd 0 pf_cmp_t7
xlat26 p26 n26 t26 tb26 done26 vdd 0 pf_srlatch
xcmp27 inp inn sr3 sbr3 cr3 br3 p27 n27 high low low low vdd 0 pf_cmp_t7
xlat27 p27 n27 t27 tb27 done27 vdd 0 pf_srlatch
xcmp28 inp inn sr3 sbr3 cr3 br3 p28 n28 high low low low vdd 0 pf_cmp_t7
xlat28 p28 n28 t28 tb28 done28 vdd 0 pf_srlatch
xcmp29 inp inn sr4 sbr4 cr4 br4 p29 n29 high low low low vdd 0 pf_cmp_t7
xlat29 p29 n29 t29 tb29 done29 vdd 0 pf_srlatch
xcmp30 inp inn sr4 sbr4 cr4 br4 p30 n30 high low low low vdd 0 pf_cmp_t7
xlat30 p30 n30 t30 tb30 done30 vdd 0 pf_srlatch
xcmp31 inp31 inn31 sr4 sbr4 cr4 br4 p31 n31 high low low low vdd 0 pf_cmp_t7
xlat31 p31 n31 t31 tb31 done31 vdd 0 pf_srlatch

.options method=gear reltol=1e-4
.save v(clk) v(vdd) v(c0) v(b0) v(cl4) v(cr4) v(bl4) v(br4) v(ck) i(vclk) v(p16) v(n16)
.save v(smp) v(smpb) v(sl4) v(sr4) v(sbl4) v(sbr4)
.save v(inp1) v(inn1) v(xcmp1.xcore.hp) v(xcmp1.xcore.hn) v(inp31) v(inn31) v(xcmp31.xcore.hp) v(xcmp31.xcore.hn)
.save @n.xcmp1.xcore.xsnp.nsg13_lv_nmos[vth] @n.xcmp1.xcore.xsnn.nsg13_lv_nmos[vth]
.save @n.xcmp1.xcore.xspp.nsg13_lv_pmos[vth] @n.xcmp1.xcore.xspn.nsg13_lv_pmos[vth]
.save @n.xcmp31.xcore.xsnp.nsg13_lv_nmos[vth] @n.xcmp31.xcore.xsnn.nsg13_lv_nmos[vth]
.save @n.xcmp31.xcore.xspp.nsg13_lv_pmos[vth] @n.xcmp31.xcore.xspn.nsg13_lv_pmos[vth]
.save @n.xcmp1.xcore.xtail.nsg13_lv_nmos[vth] @n.xcmp31.xcore.xtail.nsg13_lv_nmos[vth]
* the second cycle is measured, since nothing in the bench settles slower than one period
.tran 5p {1n+2*period+0.2n}

.control
run
let vsupply = v(vdd)[0]
let half = vsupply/2
let lo = 0.1*vsupply
let hi = 0.9*vsupply
* The input delay holds tracking on until 0.4 ns before the second clock edge at ss_hot, so
* the switches are read 0.2 ns before it.
let t0 = 1n + 4n - 0.2n
let t1 = t0 + 2n
let tperiod = 4n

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

* clock pin to spine middle and to the register clock
meas tran t_clk when v(clk)=$&half rise=1 td=$&t0
meas tran t_clkf when v(clk)=$&half fall=1 td=$&t0
let delay_ps = (e_c0 - t_clk)*1e12
let reset_delay_ps = (r_c0 - t_clkf)*1e12
meas tran k_d when v(ck)=$&half rise=1 td=$&t0
meas tran k_df when v(ck)=$&half fall=1 td=$&t0
let ck_delay_ps = (k_d - t_clk)*1e12
let ck_fall_delay_ps = (k_df - t_clkf)*1e12
let reset_after_ck_ps = (max(r_cl, r_cr) - k_df)*1e12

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
meas tran s_f1 when v(sl4)=$&hi fall=1 td=$&t0
meas tran s_f2 when v(sl4)=$&lo fall=1 td=$&t0
meas tran sb_r1 when v(sbl4)=$&lo rise=1 td=$&t0
meas tran sb_r2 when v(sbl4)=$&hi rise=1 td=$&t0
let smp_fall_ps = (s_f2 - s_f1)*1e12
let smpb_rise_ps = (sb_r2 - sb_r1)*1e12

* power over one whole period
meas tran iclk avg i(vclk) from=5n to=9n
let power_mw = -iclk*vsupply*1e3

* sampling spines: SMP against SMPB at the middle, and their spread to the ends
meas tran s_f when v(smp)=$&half fall=1 td=$&t0
meas tran sb_r when v(smpb)=$&half rise=1 td=$&t0
meas tran s_r when v(smp)=$&half rise=1 td=$&t0
meas tran sb_f when v(smpb)=$&half fall=1 td=$&t0
meas tran s_fl when v(sl4)=$&half fall=1 td=$&t0
meas tran sb_rl when v(sbl4)=$&half rise=1 td=$&t0
meas tran s_rl when v(sl4)=$&half rise=1 td=$&t0
let smp_align_ps = (sb_r - s_f)*1e12
let smp_align_track_ps = (sb_f - s_r)*1e12
let smp_spine_ps = max(s_fl - s_f, sb_rl - sb_r)*1e12

* far-end 50% points against a fixed 0.35 V foot
meas tran c_foot when v(cl4)=0.35 rise=1 td=$&t0
let smp_lead_ps = (c_foot - s_fl)*1e12
let smpb_lead_ps = (c_foot - sb_rl)*1e12
let track_after_reset_ps = (s_rl - r_cl)*1e12

* switch and foot thresholds of slices 1 and 31, read from the model at their own bias
* A switch conducts while its gate overdrive against the lower (NMOS) or higher (PMOS) of its
* two terminals is above its threshold. A switch that is off in tracking is left out.
let vn1p = @n.xcmp1.xcore.xsnp.nsg13_lv_nmos[vth]
let vn1n = @n.xcmp1.xcore.xsnn.nsg13_lv_nmos[vth]
let vp1p = abs(@n.xcmp1.xcore.xspp.nsg13_lv_pmos[vth])
let vp1n = abs(@n.xcmp1.xcore.xspn.nsg13_lv_pmos[vth])
let vn31p = @n.xcmp31.xcore.xsnp.nsg13_lv_nmos[vth]
let vn31n = @n.xcmp31.xcore.xsnn.nsg13_lv_nmos[vth]
let vp31p = abs(@n.xcmp31.xcore.xspp.nsg13_lv_pmos[vth])
let vp31n = abs(@n.xcmp31.xcore.xspn.nsg13_lv_pmos[vth])
let on1np = v(sl4) - (v(inp1) + v(xcmp1.xcore.hp) - abs(v(inp1) - v(xcmp1.xcore.hp)))/2 - vn1p
let on1nn = v(sl4) - (v(inn1) + v(xcmp1.xcore.hn) - abs(v(inn1) - v(xcmp1.xcore.hn)))/2 - vn1n
let on1pp = (v(inp1) + v(xcmp1.xcore.hp) + abs(v(inp1) - v(xcmp1.xcore.hp)))/2 - vp1p - v(sbl4)
let on1pn = (v(inn1) + v(xcmp1.xcore.hn) + abs(v(inn1) - v(xcmp1.xcore.hn)))/2 - vp1n - v(sbl4)
let on31np = v(sr4) - (v(inp31) + v(xcmp31.xcore.hp) - abs(v(inp31) - v(xcmp31.xcore.hp)))/2 - vn31p
let on31nn = v(sr4) - (v(inn31) + v(xcmp31.xcore.hn) - abs(v(inn31) - v(xcmp31.xcore.hn)))/2 - vn31n
let on31pp = (v(inp31) + v(xcmp31.xcore.hp) + abs(v(inp31) - v(xcmp31.xcore.hp)))/2 - vp31p - v(sbr4)
let on31pn = (v(inn31) + v(xcmp31.xcore.hn) + abs(v(inn31) - v(xcmp31.xcore.hn)))/2 - vp31n - v(sbr4)
let foot1 = v(cl4) - @n.xcmp1.xcore.xtail.nsg13_lv_nmos[vth]
let foot31 = v(cr4) - @n.xcmp31.xcore.xtail.nsg13_lv_nmos[vth]

* each conducting switch: its turn-off at the sampling edge and its turn-on after the reset
let off1 = 0
let on1 = 1
let count1 = 0
meas tran w1np find on1np at=$&t0
if w1np > 0
  meas tran f1np when on1np=0 fall=1 td=$&t0
  meas tran n1np when on1np=0 rise=1 td=$&t1
  let off1 = max(off1, f1np)
  let on1 = min(on1, n1np)
  let count1 = count1 + 1
end
meas tran w1nn find on1nn at=$&t0
if w1nn > 0
  meas tran f1nn when on1nn=0 fall=1 td=$&t0
  meas tran n1nn when on1nn=0 rise=1 td=$&t1
  let off1 = max(off1, f1nn)
  let on1 = min(on1, n1nn)
  let count1 = count1 + 1
end
meas tran w1pp find on1pp at=$&t0
if w1pp > 0
  meas tran f1pp when on1pp=0 fall=1 td=$&t0
  meas tran n1pp when on1pp=0 rise=1 td=$&t1
  let off1 = max(off1, f1pp)
  let on1 = min(on1, n1pp)
  let count1 = count1 + 1
end
meas tran w1pn find on1pn at=$&t0
if w1pn > 0
  meas tran f1pn when on1pn=0 fall=1 td=$&t0
  meas tran n1pn when on1pn=0 rise=1 td=$&t1
  let off1 = max(off1, f1pn)
  let on1 = min(on1, n1pn)
  let count1 = count1 + 1
end
let off31 = 0
let on31 = 1
let count31 = 0
meas tran w31np find on31np at=$&t0
if w31np > 0
  meas tran f31np when on31np=0 fall=1 td=$&t0
  meas tran n31np when on31np=0 rise=1 td=$&t1
  let off31 = max(off31, f31np)
  let on31 = min(on31, n31np)
  let count31 = count31 + 1
end
meas tran w31nn find on31nn at=$&t0
if w31nn > 0
  meas tran f31nn when on31nn=0 fall=1 td=$&t0
  meas tran n31nn when on31nn=0 rise=1 td=$&t1
  let off31 = max(off31, f31nn)
  let on31 = min(on31, n31nn)
  let count31 = count31 + 1
end
meas tran w31pp find on31pp at=$&t0
if w31pp > 0
  meas tran f31pp when on31pp=0 fall=1 td=$&t0
  meas tran n31pp when on31pp=0 rise=1 td=$&t1
  let off31 = max(off31, f31pp)
  let on31 = min(on31, n31pp)
  let count31 = count31 + 1
end
meas tran w31pn find on31pn at=$&t0
if w31pn > 0
  meas tran f31pn when on31pn=0 fall=1 td=$&t0
  meas tran n31pn when on31pn=0 rise=1 td=$&t1
  let off31 = max(off31, f31pn)
  let on31 = min(on31, n31pn)
  let count31 = count31 + 1
end

* A slice with no conducting switch never tracks, and its figures would be empty.
if count1 = 0
  echo "error: no switch of slice 1 conducts while tracking"
  quit 1
end
if count31 = 0
  echo "error: no switch of slice 31 conducts while tracking"
  quit 1
end

* foot against the switches, from the CLK pin
meas tran foot_on1 when foot1=0 rise=1 td=$&t0
meas tran foot_off1 when foot1=0 fall=1 td=$&t0
meas tran foot_on31 when foot31=0 rise=1 td=$&t0
meas tran foot_off31 when foot31=0 fall=1 td=$&t0
let switch_off_1_ps = (off1 - t_clk)*1e12
let switch_off_31_ps = (off31 - t_clk)*1e12
let foot_on_1_ps = (foot_on1 - t_clk)*1e12
let foot_on_31_ps = (foot_on31 - t_clk)*1e12
let margin_1_ps = (foot_on1 - off1)*1e12
let margin_31_ps = (foot_on31 - off31)*1e12
let margin_ps = min(margin_1_ps, margin_31_ps)
let switch_spread_ps = switch_off_31_ps - switch_off_1_ps

* tracking starts with the first switch on, after the foot has turned off
let track_start_1_ps = (on1 - foot_off1)*1e12
let track_start_31_ps = (on31 - foot_off31)*1e12
let track_start_ps = min(track_start_1_ps, track_start_31_ps)
let track_time_ps = min(tperiod - (on1 - off1), tperiod - (on31 - off31))*1e12
let vthn_tap1_v = vn1p[0]
let vthp_tap31_v = vp31p[0]
let vth_foot_v = @n.xcmp1.xcore.xtail.nsg13_lv_nmos[vth][0]
let switches_tap1 = count1
let switches_tap31 = count31

echo "margin_ps = $&margin_ps"
echo "margin_1_ps = $&margin_1_ps"
echo "margin_31_ps = $&margin_31_ps"
echo "switch_off_1_ps = $&switch_off_1_ps"
echo "switch_off_31_ps = $&switch_off_31_ps"
echo "switch_spread_ps = $&switch_spread_ps"
echo "foot_on_1_ps = $&foot_on_1_ps"
echo "foot_on_31_ps = $&foot_on_31_ps"
echo "track_start_ps = $&track_start_ps"
echo "track_start_1_ps = $&track_start_1_ps"
echo "track_start_31_ps = $&track_start_31_ps"
echo "track_time_ps = $&track_time_ps"
echo "switches_tap1 = $&switches_tap1"
echo "switches_tap31 = $&switches_tap31"
echo "vthn_tap1_v = $&vthn_tap1_v"
echo "vthp_tap31_v = $&vthp_tap31_v"
echo "vth_foot_v = $&vth_foot_v"
echo "smp_align_ps = $&smp_align_ps"
echo "smp_align_track_ps = $&smp_align_track_ps"
echo "smp_spine_ps = $&smp_spine_ps"
echo "smp_fall_ps = $&smp_fall_ps"
echo "smpb_rise_ps = $&smpb_rise_ps"
echo "smp_lead_ps = $&smp_lead_ps"
echo "smpb_lead_ps = $&smpb_lead_ps"
echo "track_after_reset_ps = $&track_after_reset_ps"
echo "skew_ps = $&skew_ps"
echo "skew_eval_ps = $&skew_eval_ps"
echo "skew_reset_ps = $&skew_reset_ps"
echo "pair_eval_ps = $&pair_eval_ps"
echo "pair_reset_ps = $&pair_reset_ps"
echo "spine_ps = $&spine_ps"
echo "delay_ps = $&delay_ps"
echo "reset_delay_ps = $&reset_delay_ps"
echo "ck_delay_ps = $&ck_delay_ps"
echo "ck_fall_delay_ps = $&ck_fall_delay_ps"
echo "reset_after_ck_ps = $&reset_after_ck_ps"
echo "power_mw = $&power_mw"
echo "clkc_rise_ps = $&clkc_rise_ps"
echo "clkc_fall_ps = $&clkc_fall_ps"
echo "clkcb_rise_ps = $&clkcb_rise_ps"
echo "clkcb_fall_ps = $&clkcb_fall_ps"
echo "ck_rise_ps = $&ck_rise_ps"
echo "ck_fall_ps = $&ck_fall_ps"
quit
.endc
.end

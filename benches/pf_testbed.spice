* pf_testbed: whole-converter harness with the bench's source impedances, drivers and loads
.subckt pf_testbed SIG CLKIN RSTIN REFP REFN D0 D1 D2 D3 D4 VDD VDDB VSS

* sources
rvin SIG VIN 100
rrefp REFP VREFP 10
rrefn REFN VREFN 10

* clock and reset drivers, on the bench supply
xclock CLK CLKIN VDDB VSS sg13g2_buf_4
xreset RSTN RSTIN VDDB VSS sg13g2_buf_1

* mid-scale trim 1000
xhigh HIGH VDDB VSS sg13g2_tiehi
xlow LOW VDDB VSS sg13g2_tielo

xdut VDD VSS VIN VREFP VREFN CLK RSTN
+ LOW LOW LOW HIGH LOW LOW LOW HIGH LOW LOW LOW HIGH LOW LOW LOW HIGH
+ LOW LOW LOW HIGH LOW LOW LOW HIGH LOW LOW LOW HIGH LOW LOW LOW HIGH
+ LOW LOW LOW HIGH LOW LOW LOW HIGH LOW LOW LOW HIGH LOW LOW LOW HIGH
+ LOW LOW LOW HIGH LOW LOW LOW HIGH LOW LOW LOW HIGH LOW LOW LOW HIGH
+ LOW LOW LOW HIGH LOW LOW LOW HIGH LOW LOW LOW HIGH LOW LOW LOW HIGH
+ LOW LOW LOW HIGH LOW LOW LOW HIGH LOW LOW LOW HIGH LOW LOW LOW HIGH
+ LOW LOW LOW HIGH LOW LOW LOW HIGH LOW LOW LOW HIGH LOW LOW LOW HIGH
+ LOW LOW LOW HIGH LOW LOW LOW HIGH LOW LOW LOW HIGH
+ D0 D1 D2 D3 D4 pemroflash

* output loads
xload0 LOAD0 D0 VDDB VSS sg13g2_buf_1
xload1 LOAD1 D1 VDDB VSS sg13g2_buf_1
xload2 LOAD2 D2 VDDB VSS sg13g2_buf_1
xload3 LOAD3 D3 VDDB VSS sg13g2_buf_1
xload4 LOAD4 D4 VDDB VSS sg13g2_buf_1
.ends

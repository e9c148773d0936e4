* pf_ladder: 32-unit rppd reference ladder with tap decoupling
.subckt pf_ladder VREFP VREFN TAP1 TAP2 TAP3 TAP4 TAP5 TAP6 TAP7 TAP8 TAP9 TAP10
+ TAP11 TAP12 TAP13 TAP14 TAP15 TAP16 TAP17 TAP18 TAP19 TAP20 TAP21 TAP22 TAP23 TAP24
+ TAP25 TAP26 TAP27 TAP28 TAP29 TAP30 TAP31 VSS

* 50 ohm units, 1.6 kohm and 250 uA in all
* w=4u: 2 x 35 ohm.um / 4u = 17.5 ohm of contacts, 32.5 ohm of body at 260 ohm/sq
xr0 VREFN TAP1 VSS rppd w=4u l=0.5u
xr1 TAP1 TAP2 VSS rppd w=4u l=0.5u
xr2 TAP2 TAP3 VSS rppd w=4u l=0.5u
xr3 TAP3 TAP4 VSS rppd w=4u l=0.5u
xr4 TAP4 TAP5 VSS rppd w=4u l=0.5u
xr5 TAP5 TAP6 VSS rppd w=4u l=0.5u
xr6 TAP6 TAP7 VSS rppd w=4u l=0.5u
xr7 TAP7 TAP8 VSS rppd w=4u l=0.5u
xr8 TAP8 TAP9 VSS rppd w=4u l=0.5u
xr9 TAP9 TAP10 VSS rppd w=4u l=0.5u
xr10 TAP10 TAP11 VSS rppd w=4u l=0.5u
xr11 TAP11 TAP12 VSS rppd w=4u l=0.5u
xr12 TAP12 TAP13 VSS rppd w=4u l=0.5u
xr13 TAP13 TAP14 VSS rppd w=4u l=0.5u
xr14 TAP14 TAP15 VSS rppd w=4u l=0.5u
xr15 TAP15 TAP16 VSS rppd w=4u l=0.5u
xr16 TAP16 TAP17 VSS rppd w=4u l=0.5u
xr17 TAP17 TAP18 VSS rppd w=4u l=0.5u
xr18 TAP18 TAP19 VSS rppd w=4u l=0.5u
xr19 TAP19 TAP20 VSS rppd w=4u l=0.5u
xr20 TAP20 TAP21 VSS rppd w=4u l=0.5u
xr21 TAP21 TAP22 VSS rppd w=4u l=0.5u
xr22 TAP22 TAP23 VSS rppd w=4u l=0.5u
xr23 TAP23 TAP24 VSS rppd w=4u l=0.5u
xr24 TAP24 TAP25 VSS rppd w=4u l=0.5u
xr25 TAP25 TAP26 VSS rppd w=4u l=0.5u
xr26 TAP26 TAP27 VSS rppd w=4u l=0.5u
xr27 TAP27 TAP28 VSS rppd w=4u l=0.5u
xr28 TAP28 TAP29 VSS rppd w=4u l=0.5u
xr29 TAP29 TAP30 VSS rppd w=4u l=0.5u
xr30 TAP30 TAP31 VSS rppd w=4u l=0.5u
xr31 TAP31 VREFP VSS rppd w=4u l=0.5u

* tap decoupling, 10x10 um cap_cmim (about 150 fF) per tap
* Holds the first stages' kickback to well under 0.1 LSB with 400 ohm seen at mid-ladder.
xc1 TAP1 VSS cap_cmim w=10u l=10u
xc2 TAP2 VSS cap_cmim w=10u l=10u
xc3 TAP3 VSS cap_cmim w=10u l=10u
xc4 TAP4 VSS cap_cmim w=10u l=10u
xc5 TAP5 VSS cap_cmim w=10u l=10u
xc6 TAP6 VSS cap_cmim w=10u l=10u
xc7 TAP7 VSS cap_cmim w=10u l=10u
xc8 TAP8 VSS cap_cmim w=10u l=10u
xc9 TAP9 VSS cap_cmim w=10u l=10u
xc10 TAP10 VSS cap_cmim w=10u l=10u
xc11 TAP11 VSS cap_cmim w=10u l=10u
xc12 TAP12 VSS cap_cmim w=10u l=10u
xc13 TAP13 VSS cap_cmim w=10u l=10u
xc14 TAP14 VSS cap_cmim w=10u l=10u
xc15 TAP15 VSS cap_cmim w=10u l=10u
xc16 TAP16 VSS cap_cmim w=10u l=10u
xc17 TAP17 VSS cap_cmim w=10u l=10u
xc18 TAP18 VSS cap_cmim w=10u l=10u
xc19 TAP19 VSS cap_cmim w=10u l=10u
xc20 TAP20 VSS cap_cmim w=10u l=10u
xc21 TAP21 VSS cap_cmim w=10u l=10u
xc22 TAP22 VSS cap_cmim w=10u l=10u
xc23 TAP23 VSS cap_cmim w=10u l=10u
xc24 TAP24 VSS cap_cmim w=10u l=10u
xc25 TAP25 VSS cap_cmim w=10u l=10u
xc26 TAP26 VSS cap_cmim w=10u l=10u
xc27 TAP27 VSS cap_cmim w=10u l=10u
xc28 TAP28 VSS cap_cmim w=10u l=10u
xc29 TAP29 VSS cap_cmim w=10u l=10u
xc30 TAP30 VSS cap_cmim w=10u l=10u
xc31 TAP31 VSS cap_cmim w=10u l=10u
.ends

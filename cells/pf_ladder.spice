* pf_ladder: 32-unit rppd reference ladder with tap decoupling
.subckt pf_ladder VREFP VREFN TAP1 TAP2 TAP3 TAP4 TAP5 TAP6 TAP7 TAP8 TAP9 TAP10
+ TAP11 TAP12 TAP13 TAP14 TAP15 TAP16 TAP17 TAP18 TAP19 TAP20 TAP21 TAP22 TAP23 TAP24
+ TAP25 TAP26 TAP27 TAP28 TAP29 TAP30 TAP31 VSS

* 50 ohm units, 1.6 kohm and 250 uA in all
xr0 VREFN TAP1 VSS rppd w=4u l=0.5u $ 32.5 ohm body at 260 ohm/sq, 17.5 ohm contacts
xr1 TAP1 TAP2 VSS rppd w=4u l=0.5u $ 32.5 ohm body at 260 ohm/sq, 17.5 ohm contacts
xr2 TAP2 TAP3 VSS rppd w=4u l=0.5u $ 32.5 ohm body at 260 ohm/sq, 17.5 ohm contacts
xr3 TAP3 TAP4 VSS rppd w=4u l=0.5u $ 32.5 ohm body at 260 ohm/sq, 17.5 ohm contacts
xr4 TAP4 TAP5 VSS rppd w=4u l=0.5u $ 32.5 ohm body at 260 ohm/sq, 17.5 ohm contacts
xr5 TAP5 TAP6 VSS rppd w=4u l=0.5u $ 32.5 ohm body at 260 ohm/sq, 17.5 ohm contacts
xr6 TAP6 TAP7 VSS rppd w=4u l=0.5u $ 32.5 ohm body at 260 ohm/sq, 17.5 ohm contacts
xr7 TAP7 TAP8 VSS rppd w=4u l=0.5u $ 32.5 ohm body at 260 ohm/sq, 17.5 ohm contacts
xr8 TAP8 TAP9 VSS rppd w=4u l=0.5u $ 32.5 ohm body at 260 ohm/sq, 17.5 ohm contacts
xr9 TAP9 TAP10 VSS rppd w=4u l=0.5u $ 32.5 ohm body at 260 ohm/sq, 17.5 ohm contacts
xr10 TAP10 TAP11 VSS rppd w=4u l=0.5u $ 32.5 ohm body at 260 ohm/sq, 17.5 ohm contacts
xr11 TAP11 TAP12 VSS rppd w=4u l=0.5u $ 32.5 ohm body at 260 ohm/sq, 17.5 ohm contacts
xr12 TAP12 TAP13 VSS rppd w=4u l=0.5u $ 32.5 ohm body at 260 ohm/sq, 17.5 ohm contacts
xr13 TAP13 TAP14 VSS rppd w=4u l=0.5u $ 32.5 ohm body at 260 ohm/sq, 17.5 ohm contacts
xr14 TAP14 TAP15 VSS rppd w=4u l=0.5u $ 32.5 ohm body at 260 ohm/sq, 17.5 ohm contacts
xr15 TAP15 TAP16 VSS rppd w=4u l=0.5u $ 32.5 ohm body at 260 ohm/sq, 17.5 ohm contacts
xr16 TAP16 TAP17 VSS rppd w=4u l=0.5u $ 32.5 ohm body at 260 ohm/sq, 17.5 ohm contacts
xr17 TAP17 TAP18 VSS rppd w=4u l=0.5u $ 32.5 ohm body at 260 ohm/sq, 17.5 ohm contacts
xr18 TAP18 TAP19 VSS rppd w=4u l=0.5u $ 32.5 ohm body at 260 ohm/sq, 17.5 ohm contacts
xr19 TAP19 TAP20 VSS rppd w=4u l=0.5u $ 32.5 ohm body at 260 ohm/sq, 17.5 ohm contacts
xr20 TAP20 TAP21 VSS rppd w=4u l=0.5u $ 32.5 ohm body at 260 ohm/sq, 17.5 ohm contacts
xr21 TAP21 TAP22 VSS rppd w=4u l=0.5u $ 32.5 ohm body at 260 ohm/sq, 17.5 ohm contacts
xr22 TAP22 TAP23 VSS rppd w=4u l=0.5u $ 32.5 ohm body at 260 ohm/sq, 17.5 ohm contacts
xr23 TAP23 TAP24 VSS rppd w=4u l=0.5u $ 32.5 ohm body at 260 ohm/sq, 17.5 ohm contacts
xr24 TAP24 TAP25 VSS rppd w=4u l=0.5u $ 32.5 ohm body at 260 ohm/sq, 17.5 ohm contacts
xr25 TAP25 TAP26 VSS rppd w=4u l=0.5u $ 32.5 ohm body at 260 ohm/sq, 17.5 ohm contacts
xr26 TAP26 TAP27 VSS rppd w=4u l=0.5u $ 32.5 ohm body at 260 ohm/sq, 17.5 ohm contacts
xr27 TAP27 TAP28 VSS rppd w=4u l=0.5u $ 32.5 ohm body at 260 ohm/sq, 17.5 ohm contacts
xr28 TAP28 TAP29 VSS rppd w=4u l=0.5u $ 32.5 ohm body at 260 ohm/sq, 17.5 ohm contacts
xr29 TAP29 TAP30 VSS rppd w=4u l=0.5u $ 32.5 ohm body at 260 ohm/sq, 17.5 ohm contacts
xr30 TAP30 TAP31 VSS rppd w=4u l=0.5u $ 32.5 ohm body at 260 ohm/sq, 17.5 ohm contacts
xr31 TAP31 VREFP VSS rppd w=4u l=0.5u $ 32.5 ohm body at 260 ohm/sq, 17.5 ohm contacts

* tap decoupling
* Each tap gets its slice's 40 fF hold capacitor back when tracking starts. At 45 fF the tap
* takes about half of the hold node's excursion and all taps recover together through the ladder
* in about 0.4 ns (1.6 kohm against 31 x 85 fF); 150 fF would take less of it but recover in 1 ns.
xc1 TAP1 VSS cap_cmim w=5.5u l=5.5u $ 45 fF
xc2 TAP2 VSS cap_cmim w=5.5u l=5.5u $ 45 fF
xc3 TAP3 VSS cap_cmim w=5.5u l=5.5u $ 45 fF
xc4 TAP4 VSS cap_cmim w=5.5u l=5.5u $ 45 fF
xc5 TAP5 VSS cap_cmim w=5.5u l=5.5u $ 45 fF
xc6 TAP6 VSS cap_cmim w=5.5u l=5.5u $ 45 fF
xc7 TAP7 VSS cap_cmim w=5.5u l=5.5u $ 45 fF
xc8 TAP8 VSS cap_cmim w=5.5u l=5.5u $ 45 fF
xc9 TAP9 VSS cap_cmim w=5.5u l=5.5u $ 45 fF
xc10 TAP10 VSS cap_cmim w=5.5u l=5.5u $ 45 fF
xc11 TAP11 VSS cap_cmim w=5.5u l=5.5u $ 45 fF
xc12 TAP12 VSS cap_cmim w=5.5u l=5.5u $ 45 fF
xc13 TAP13 VSS cap_cmim w=5.5u l=5.5u $ 45 fF
xc14 TAP14 VSS cap_cmim w=5.5u l=5.5u $ 45 fF
xc15 TAP15 VSS cap_cmim w=5.5u l=5.5u $ 45 fF
xc16 TAP16 VSS cap_cmim w=5.5u l=5.5u $ 45 fF
xc17 TAP17 VSS cap_cmim w=5.5u l=5.5u $ 45 fF
xc18 TAP18 VSS cap_cmim w=5.5u l=5.5u $ 45 fF
xc19 TAP19 VSS cap_cmim w=5.5u l=5.5u $ 45 fF
xc20 TAP20 VSS cap_cmim w=5.5u l=5.5u $ 45 fF
xc21 TAP21 VSS cap_cmim w=5.5u l=5.5u $ 45 fF
xc22 TAP22 VSS cap_cmim w=5.5u l=5.5u $ 45 fF
xc23 TAP23 VSS cap_cmim w=5.5u l=5.5u $ 45 fF
xc24 TAP24 VSS cap_cmim w=5.5u l=5.5u $ 45 fF
xc25 TAP25 VSS cap_cmim w=5.5u l=5.5u $ 45 fF
xc26 TAP26 VSS cap_cmim w=5.5u l=5.5u $ 45 fF
xc27 TAP27 VSS cap_cmim w=5.5u l=5.5u $ 45 fF
xc28 TAP28 VSS cap_cmim w=5.5u l=5.5u $ 45 fF
xc29 TAP29 VSS cap_cmim w=5.5u l=5.5u $ 45 fF
xc30 TAP30 VSS cap_cmim w=5.5u l=5.5u $ 45 fF
xc31 TAP31 VSS cap_cmim w=5.5u l=5.5u $ 45 fF
.ends

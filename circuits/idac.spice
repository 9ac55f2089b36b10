* Offset trim current DAC
.subckt idac d0 d1 d2 d3 d4 d5 im ir vnb vddl vss

* Slow the logic's edges
* A sharp edge from the logic kicks the driver outputs up to 125 mV past vddl through Cgd,
* so each bit passes an RC of about 0.3 ns first.
xrin0 d0 dr0 vss rppd w=0.5u l=38u
xcin0 dr0 vss cap_cmim w=3u l=3u
xrin1 d1 dr1 vss rppd w=0.5u l=38u
xcin1 dr1 vss cap_cmim w=3u l=3u
xrin2 d2 dr2 vss rppd w=0.5u l=38u
xcin2 dr2 vss cap_cmim w=3u l=3u
xrin3 d3 dr3 vss rppd w=0.5u l=38u
xcin3 dr3 vss cap_cmim w=3u l=3u
xrin4 d4 dr4 vss rppd w=0.5u l=38u
xcin4 dr4 vss cap_cmim w=3u l=3u
xrin5 d5 dr5 vss rppd w=0.5u l=38u
xcin5 dr5 vss cap_cmim w=3u l=3u

* Bit drivers on the local rail
xmdp0 db0 dr0 vddl vddl sg13_lv_pmos w=0.6u l=0.13u ad=0.18p as=0.18p pd=1.8u ps=1.8u
xmdn0 db0 dr0 vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.09p as=0.09p pd=1.2u ps=1.2u
xmbp0 dt0 db0 vddl vddl sg13_lv_pmos w=0.6u l=0.13u ad=0.18p as=0.18p pd=1.8u ps=1.8u
xmbn0 dt0 db0 vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.09p as=0.09p pd=1.2u ps=1.2u
xmdp1 db1 dr1 vddl vddl sg13_lv_pmos w=0.6u l=0.13u ad=0.18p as=0.18p pd=1.8u ps=1.8u
xmdn1 db1 dr1 vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.09p as=0.09p pd=1.2u ps=1.2u
xmbp1 dt1 db1 vddl vddl sg13_lv_pmos w=0.6u l=0.13u ad=0.18p as=0.18p pd=1.8u ps=1.8u
xmbn1 dt1 db1 vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.09p as=0.09p pd=1.2u ps=1.2u
xmdp2 db2 dr2 vddl vddl sg13_lv_pmos w=0.6u l=0.13u ad=0.18p as=0.18p pd=1.8u ps=1.8u
xmdn2 db2 dr2 vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.09p as=0.09p pd=1.2u ps=1.2u
xmbp2 dt2 db2 vddl vddl sg13_lv_pmos w=0.6u l=0.13u ad=0.18p as=0.18p pd=1.8u ps=1.8u
xmbn2 dt2 db2 vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.09p as=0.09p pd=1.2u ps=1.2u
xmdp3 db3 dr3 vddl vddl sg13_lv_pmos w=0.6u l=0.13u ad=0.18p as=0.18p pd=1.8u ps=1.8u
xmdn3 db3 dr3 vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.09p as=0.09p pd=1.2u ps=1.2u
xmbp3 dt3 db3 vddl vddl sg13_lv_pmos w=0.6u l=0.13u ad=0.18p as=0.18p pd=1.8u ps=1.8u
xmbn3 dt3 db3 vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.09p as=0.09p pd=1.2u ps=1.2u
xmdp4 db4 dr4 vddl vddl sg13_lv_pmos w=0.6u l=0.13u ad=0.18p as=0.18p pd=1.8u ps=1.8u
xmdn4 db4 dr4 vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.09p as=0.09p pd=1.2u ps=1.2u
xmbp4 dt4 db4 vddl vddl sg13_lv_pmos w=0.6u l=0.13u ad=0.18p as=0.18p pd=1.8u ps=1.8u
xmbn4 dt4 db4 vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.09p as=0.09p pd=1.2u ps=1.2u
xmdp5 db5 dr5 vddl vddl sg13_lv_pmos w=0.6u l=0.13u ad=0.18p as=0.18p pd=1.8u ps=1.8u
xmdn5 db5 dr5 vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.09p as=0.09p pd=1.2u ps=1.2u
xmbp5 dt5 db5 vddl vddl sg13_lv_pmos w=0.6u l=0.13u ad=0.18p as=0.18p pd=1.8u ps=1.8u
xmbn5 dt5 db5 vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.09p as=0.09p pd=1.2u ps=1.2u

* Filter the units' gate line
* The units' drain charge follows their gates, and the steering pairs carry it into the input, so the signal
* on vnb would cost up to 17 percent of bandwidth at full code. 20 kohm with the units' 2.3 pF rejects it.
* The line must stay this slow through the supply ramp. With 2 kohm the units' channels formed while the MSB's
* steering pair was still off, drew their charge from its floating common source and pumped it to 1.32 V.
xrnb vnb vnbf vss rppd w=0.5u l=38u

* Binary groups of unit sinks
* Every unit is its own instance, because copies made with m share one mismatch draw.
* A unit of W/L 1/37.5 sinks about 0.38 uA at tt and 0.36 uA at ss_hot, above its 1/375 share of the reference
* because of its narrow channel.
* The steering pairs widen with the large groups, so that the MSB's sinks keep their drain voltage at ss_hot.

* Bit 0, one unit and the steering pair
xmu0_0 s0 vnbf vss vss sg13_lv_nmos w=0.4u l=15u ad=0.12p as=0.12p pd=1.4u ps=1.4u
xmsm0 im dt0 s0 vss sg13_lv_nmos w=0.3u l=0.5u ad=0.09p as=0.09p pd=1.2u ps=1.2u
xmsr0 ir db0 s0 vss sg13_lv_nmos w=0.3u l=0.5u ad=0.09p as=0.09p pd=1.2u ps=1.2u

* Bit 1, two units and the steering pair
xmu1_0 s1 vnbf vss vss sg13_lv_nmos w=0.4u l=15u ad=0.12p as=0.12p pd=1.4u ps=1.4u
xmu1_1 s1 vnbf vss vss sg13_lv_nmos w=0.4u l=15u ad=0.12p as=0.12p pd=1.4u ps=1.4u
xmsm1 im dt1 s1 vss sg13_lv_nmos w=0.3u l=0.5u ad=0.09p as=0.09p pd=1.2u ps=1.2u
xmsr1 ir db1 s1 vss sg13_lv_nmos w=0.3u l=0.5u ad=0.09p as=0.09p pd=1.2u ps=1.2u

* Bit 2, four units and the steering pair
xmu2_0 s2 vnbf vss vss sg13_lv_nmos w=0.4u l=15u ad=0.12p as=0.12p pd=1.4u ps=1.4u
xmu2_1 s2 vnbf vss vss sg13_lv_nmos w=0.4u l=15u ad=0.12p as=0.12p pd=1.4u ps=1.4u
xmu2_2 s2 vnbf vss vss sg13_lv_nmos w=0.4u l=15u ad=0.12p as=0.12p pd=1.4u ps=1.4u
xmu2_3 s2 vnbf vss vss sg13_lv_nmos w=0.4u l=15u ad=0.12p as=0.12p pd=1.4u ps=1.4u
xmsm2 im dt2 s2 vss sg13_lv_nmos w=0.3u l=0.5u ad=0.09p as=0.09p pd=1.2u ps=1.2u
xmsr2 ir db2 s2 vss sg13_lv_nmos w=0.3u l=0.5u ad=0.09p as=0.09p pd=1.2u ps=1.2u

* Bit 3, eight units and the steering pair
xmu3_0 s3 vnbf vss vss sg13_lv_nmos w=0.4u l=15u ad=0.12p as=0.12p pd=1.4u ps=1.4u
xmu3_1 s3 vnbf vss vss sg13_lv_nmos w=0.4u l=15u ad=0.12p as=0.12p pd=1.4u ps=1.4u
xmu3_2 s3 vnbf vss vss sg13_lv_nmos w=0.4u l=15u ad=0.12p as=0.12p pd=1.4u ps=1.4u
xmu3_3 s3 vnbf vss vss sg13_lv_nmos w=0.4u l=15u ad=0.12p as=0.12p pd=1.4u ps=1.4u
xmu3_4 s3 vnbf vss vss sg13_lv_nmos w=0.4u l=15u ad=0.12p as=0.12p pd=1.4u ps=1.4u
xmu3_5 s3 vnbf vss vss sg13_lv_nmos w=0.4u l=15u ad=0.12p as=0.12p pd=1.4u ps=1.4u
xmu3_6 s3 vnbf vss vss sg13_lv_nmos w=0.4u l=15u ad=0.12p as=0.12p pd=1.4u ps=1.4u
xmu3_7 s3 vnbf vss vss sg13_lv_nmos w=0.4u l=15u ad=0.12p as=0.12p pd=1.4u ps=1.4u
xmsm3 im dt3 s3 vss sg13_lv_nmos w=0.6u l=0.5u ad=0.18p as=0.18p pd=1.8u ps=1.8u
xmsr3 ir db3 s3 vss sg13_lv_nmos w=0.6u l=0.5u ad=0.18p as=0.18p pd=1.8u ps=1.8u

* Bit 4, 16 units and the steering pair
xmu4_0 s4 vnbf vss vss sg13_lv_nmos w=0.4u l=15u ad=0.12p as=0.12p pd=1.4u ps=1.4u
xmu4_1 s4 vnbf vss vss sg13_lv_nmos w=0.4u l=15u ad=0.12p as=0.12p pd=1.4u ps=1.4u
xmu4_2 s4 vnbf vss vss sg13_lv_nmos w=0.4u l=15u ad=0.12p as=0.12p pd=1.4u ps=1.4u
xmu4_3 s4 vnbf vss vss sg13_lv_nmos w=0.4u l=15u ad=0.12p as=0.12p pd=1.4u ps=1.4u
xmu4_4 s4 vnbf vss vss sg13_lv_nmos w=0.4u l=15u ad=0.12p as=0.12p pd=1.4u ps=1.4u
xmu4_5 s4 vnbf vss vss sg13_lv_nmos w=0.4u l=15u ad=0.12p as=0.12p pd=1.4u ps=1.4u
xmu4_6 s4 vnbf vss vss sg13_lv_nmos w=0.4u l=15u ad=0.12p as=0.12p pd=1.4u ps=1.4u
xmu4_7 s4 vnbf vss vss sg13_lv_nmos w=0.4u l=15u ad=0.12p as=0.12p pd=1.4u ps=1.4u
xmu4_8 s4 vnbf vss vss sg13_lv_nmos w=0.4u l=15u ad=0.12p as=0.12p pd=1.4u ps=1.4u
xmu4_9 s4 vnbf vss vss sg13_lv_nmos w=0.4u l=15u ad=0.12p as=0.12p pd=1.4u ps=1.4u
xmu4_10 s4 vnbf vss vss sg13_lv_nmos w=0.4u l=15u ad=0.12p as=0.12p pd=1.4u ps=1.4u
xmu4_11 s4 vnbf vss vss sg13_lv_nmos w=0.4u l=15u ad=0.12p as=0.12p pd=1.4u ps=1.4u
xmu4_12 s4 vnbf vss vss sg13_lv_nmos w=0.4u l=15u ad=0.12p as=0.12p pd=1.4u ps=1.4u
xmu4_13 s4 vnbf vss vss sg13_lv_nmos w=0.4u l=15u ad=0.12p as=0.12p pd=1.4u ps=1.4u
xmu4_14 s4 vnbf vss vss sg13_lv_nmos w=0.4u l=15u ad=0.12p as=0.12p pd=1.4u ps=1.4u
xmu4_15 s4 vnbf vss vss sg13_lv_nmos w=0.4u l=15u ad=0.12p as=0.12p pd=1.4u ps=1.4u
xmsm4 im dt4 s4 vss sg13_lv_nmos w=1.2u l=0.5u ad=0.36p as=0.36p pd=3u ps=3u
xmsr4 ir db4 s4 vss sg13_lv_nmos w=1.2u l=0.5u ad=0.36p as=0.36p pd=3u ps=3u

* Bit 5, 32 units and the steering pair
xmu5_0 s5 vnbf vss vss sg13_lv_nmos w=0.4u l=15u ad=0.12p as=0.12p pd=1.4u ps=1.4u
xmu5_1 s5 vnbf vss vss sg13_lv_nmos w=0.4u l=15u ad=0.12p as=0.12p pd=1.4u ps=1.4u
xmu5_2 s5 vnbf vss vss sg13_lv_nmos w=0.4u l=15u ad=0.12p as=0.12p pd=1.4u ps=1.4u
xmu5_3 s5 vnbf vss vss sg13_lv_nmos w=0.4u l=15u ad=0.12p as=0.12p pd=1.4u ps=1.4u
xmu5_4 s5 vnbf vss vss sg13_lv_nmos w=0.4u l=15u ad=0.12p as=0.12p pd=1.4u ps=1.4u
xmu5_5 s5 vnbf vss vss sg13_lv_nmos w=0.4u l=15u ad=0.12p as=0.12p pd=1.4u ps=1.4u
xmu5_6 s5 vnbf vss vss sg13_lv_nmos w=0.4u l=15u ad=0.12p as=0.12p pd=1.4u ps=1.4u
xmu5_7 s5 vnbf vss vss sg13_lv_nmos w=0.4u l=15u ad=0.12p as=0.12p pd=1.4u ps=1.4u
xmu5_8 s5 vnbf vss vss sg13_lv_nmos w=0.4u l=15u ad=0.12p as=0.12p pd=1.4u ps=1.4u
xmu5_9 s5 vnbf vss vss sg13_lv_nmos w=0.4u l=15u ad=0.12p as=0.12p pd=1.4u ps=1.4u
xmu5_10 s5 vnbf vss vss sg13_lv_nmos w=0.4u l=15u ad=0.12p as=0.12p pd=1.4u ps=1.4u
xmu5_11 s5 vnbf vss vss sg13_lv_nmos w=0.4u l=15u ad=0.12p as=0.12p pd=1.4u ps=1.4u
xmu5_12 s5 vnbf vss vss sg13_lv_nmos w=0.4u l=15u ad=0.12p as=0.12p pd=1.4u ps=1.4u
xmu5_13 s5 vnbf vss vss sg13_lv_nmos w=0.4u l=15u ad=0.12p as=0.12p pd=1.4u ps=1.4u
xmu5_14 s5 vnbf vss vss sg13_lv_nmos w=0.4u l=15u ad=0.12p as=0.12p pd=1.4u ps=1.4u
xmu5_15 s5 vnbf vss vss sg13_lv_nmos w=0.4u l=15u ad=0.12p as=0.12p pd=1.4u ps=1.4u
xmu5_16 s5 vnbf vss vss sg13_lv_nmos w=0.4u l=15u ad=0.12p as=0.12p pd=1.4u ps=1.4u
xmu5_17 s5 vnbf vss vss sg13_lv_nmos w=0.4u l=15u ad=0.12p as=0.12p pd=1.4u ps=1.4u
xmu5_18 s5 vnbf vss vss sg13_lv_nmos w=0.4u l=15u ad=0.12p as=0.12p pd=1.4u ps=1.4u
xmu5_19 s5 vnbf vss vss sg13_lv_nmos w=0.4u l=15u ad=0.12p as=0.12p pd=1.4u ps=1.4u
xmu5_20 s5 vnbf vss vss sg13_lv_nmos w=0.4u l=15u ad=0.12p as=0.12p pd=1.4u ps=1.4u
xmu5_21 s5 vnbf vss vss sg13_lv_nmos w=0.4u l=15u ad=0.12p as=0.12p pd=1.4u ps=1.4u
xmu5_22 s5 vnbf vss vss sg13_lv_nmos w=0.4u l=15u ad=0.12p as=0.12p pd=1.4u ps=1.4u
xmu5_23 s5 vnbf vss vss sg13_lv_nmos w=0.4u l=15u ad=0.12p as=0.12p pd=1.4u ps=1.4u
xmu5_24 s5 vnbf vss vss sg13_lv_nmos w=0.4u l=15u ad=0.12p as=0.12p pd=1.4u ps=1.4u
xmu5_25 s5 vnbf vss vss sg13_lv_nmos w=0.4u l=15u ad=0.12p as=0.12p pd=1.4u ps=1.4u
xmu5_26 s5 vnbf vss vss sg13_lv_nmos w=0.4u l=15u ad=0.12p as=0.12p pd=1.4u ps=1.4u
xmu5_27 s5 vnbf vss vss sg13_lv_nmos w=0.4u l=15u ad=0.12p as=0.12p pd=1.4u ps=1.4u
xmu5_28 s5 vnbf vss vss sg13_lv_nmos w=0.4u l=15u ad=0.12p as=0.12p pd=1.4u ps=1.4u
xmu5_29 s5 vnbf vss vss sg13_lv_nmos w=0.4u l=15u ad=0.12p as=0.12p pd=1.4u ps=1.4u
xmu5_30 s5 vnbf vss vss sg13_lv_nmos w=0.4u l=15u ad=0.12p as=0.12p pd=1.4u ps=1.4u
xmu5_31 s5 vnbf vss vss sg13_lv_nmos w=0.4u l=15u ad=0.12p as=0.12p pd=1.4u ps=1.4u
xmsm5 im dt5 s5 vss sg13_lv_nmos w=2.4u l=0.5u ad=0.72p as=0.72p pd=5.4u ps=5.4u
xmsr5 ir db5 s5 vss sg13_lv_nmos w=2.4u l=0.5u ad=0.72p as=0.72p pd=5.4u ps=5.4u
* Dummies at both ends of the unit column
* The column's gate poly runs on through them, so they sit on vnbf with source and drain on vss.
xmud0 vss vnbf vss vss sg13_lv_nmos w=0.4u l=15u ad=0.12p as=0.12p pd=1.4u ps=1.4u
xmud1 vss vnbf vss vss sg13_lv_nmos w=0.4u l=15u ad=0.12p as=0.12p pd=1.4u ps=1.4u
xmud2 vss vnbf vss vss sg13_lv_nmos w=0.4u l=15u ad=0.12p as=0.12p pd=1.4u ps=1.4u
xmud3 vss vnbf vss vss sg13_lv_nmos w=0.4u l=15u ad=0.12p as=0.12p pd=1.4u ps=1.4u

* Clamp the common sources
* While the supplies ramp, both steering devices of a group can be off as the units' channels form, and the
* charge that the channels draw pumped a floating common source to 1.36 V under light (ss_hot). Each diode
* holds its node within one VGS of ir and is off in operation, where the common source sits below ir.
xmc0 s0 s0 ir vss sg13_lv_nmos w=0.3u l=0.5u ad=0.09p as=0.09p pd=1.2u ps=1.2u
xmc1 s1 s1 ir vss sg13_lv_nmos w=0.3u l=0.5u ad=0.09p as=0.09p pd=1.2u ps=1.2u
xmc2 s2 s2 ir vss sg13_lv_nmos w=0.3u l=0.5u ad=0.09p as=0.09p pd=1.2u ps=1.2u
xmc3 s3 s3 ir vss sg13_lv_nmos w=0.3u l=0.5u ad=0.09p as=0.09p pd=1.2u ps=1.2u
xmc4 s4 s4 ir vss sg13_lv_nmos w=0.3u l=0.5u ad=0.09p as=0.09p pd=1.2u ps=1.2u
xmc5 s5 s5 ir vss sg13_lv_nmos w=0.3u l=0.5u ad=0.09p as=0.09p pd=1.2u ps=1.2u

.ends idac

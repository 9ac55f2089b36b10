* Offset trim current DAC
.subckt idac d0 d1 d2 d3 d4 d5 im ir vnb vddl vss

* Bit drivers on the local rail
xmdp0 db0 d0 vddl vddl sg13_lv_pmos w=0.6u l=0.13u ad=0.18p as=0.18p pd=1.8u ps=1.8u
xmdn0 db0 d0 vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.09p as=0.09p pd=1.2u ps=1.2u
xmbp0 dt0 db0 vddl vddl sg13_lv_pmos w=0.6u l=0.13u ad=0.18p as=0.18p pd=1.8u ps=1.8u
xmbn0 dt0 db0 vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.09p as=0.09p pd=1.2u ps=1.2u
xmdp1 db1 d1 vddl vddl sg13_lv_pmos w=0.6u l=0.13u ad=0.18p as=0.18p pd=1.8u ps=1.8u
xmdn1 db1 d1 vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.09p as=0.09p pd=1.2u ps=1.2u
xmbp1 dt1 db1 vddl vddl sg13_lv_pmos w=0.6u l=0.13u ad=0.18p as=0.18p pd=1.8u ps=1.8u
xmbn1 dt1 db1 vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.09p as=0.09p pd=1.2u ps=1.2u
xmdp2 db2 d2 vddl vddl sg13_lv_pmos w=0.6u l=0.13u ad=0.18p as=0.18p pd=1.8u ps=1.8u
xmdn2 db2 d2 vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.09p as=0.09p pd=1.2u ps=1.2u
xmbp2 dt2 db2 vddl vddl sg13_lv_pmos w=0.6u l=0.13u ad=0.18p as=0.18p pd=1.8u ps=1.8u
xmbn2 dt2 db2 vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.09p as=0.09p pd=1.2u ps=1.2u
xmdp3 db3 d3 vddl vddl sg13_lv_pmos w=0.6u l=0.13u ad=0.18p as=0.18p pd=1.8u ps=1.8u
xmdn3 db3 d3 vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.09p as=0.09p pd=1.2u ps=1.2u
xmbp3 dt3 db3 vddl vddl sg13_lv_pmos w=0.6u l=0.13u ad=0.18p as=0.18p pd=1.8u ps=1.8u
xmbn3 dt3 db3 vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.09p as=0.09p pd=1.2u ps=1.2u
xmdp4 db4 d4 vddl vddl sg13_lv_pmos w=0.6u l=0.13u ad=0.18p as=0.18p pd=1.8u ps=1.8u
xmdn4 db4 d4 vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.09p as=0.09p pd=1.2u ps=1.2u
xmbp4 dt4 db4 vddl vddl sg13_lv_pmos w=0.6u l=0.13u ad=0.18p as=0.18p pd=1.8u ps=1.8u
xmbn4 dt4 db4 vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.09p as=0.09p pd=1.2u ps=1.2u
xmdp5 db5 d5 vddl vddl sg13_lv_pmos w=0.6u l=0.13u ad=0.18p as=0.18p pd=1.8u ps=1.8u
xmdn5 db5 d5 vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.09p as=0.09p pd=1.2u ps=1.2u
xmbp5 dt5 db5 vddl vddl sg13_lv_pmos w=0.6u l=0.13u ad=0.18p as=0.18p pd=1.8u ps=1.8u
xmbn5 dt5 db5 vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.09p as=0.09p pd=1.2u ps=1.2u

* Binary groups of unit sinks with their steering pairs
* A unit of W/L 1/50 at vnb sinks about 0.2 uA, so one LSB is under 1 mV at the output
xmu0 s0 vnb vss vss sg13_lv_nmos w=0.3u l=15u m=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u
xmsm0 im dt0 s0 vss sg13_lv_nmos w=0.3u l=0.5u ad=0.09p as=0.09p pd=1.2u ps=1.2u
xmsr0 ir db0 s0 vss sg13_lv_nmos w=0.3u l=0.5u ad=0.09p as=0.09p pd=1.2u ps=1.2u
xmu1 s1 vnb vss vss sg13_lv_nmos w=0.3u l=15u m=2 ad=0.09p as=0.09p pd=1.2u ps=1.2u
xmsm1 im dt1 s1 vss sg13_lv_nmos w=0.3u l=0.5u ad=0.09p as=0.09p pd=1.2u ps=1.2u
xmsr1 ir db1 s1 vss sg13_lv_nmos w=0.3u l=0.5u ad=0.09p as=0.09p pd=1.2u ps=1.2u
xmu2 s2 vnb vss vss sg13_lv_nmos w=0.3u l=15u m=4 ad=0.09p as=0.09p pd=1.2u ps=1.2u
xmsm2 im dt2 s2 vss sg13_lv_nmos w=0.3u l=0.5u ad=0.09p as=0.09p pd=1.2u ps=1.2u
xmsr2 ir db2 s2 vss sg13_lv_nmos w=0.3u l=0.5u ad=0.09p as=0.09p pd=1.2u ps=1.2u
xmu3 s3 vnb vss vss sg13_lv_nmos w=0.3u l=15u m=8 ad=0.09p as=0.09p pd=1.2u ps=1.2u
xmsm3 im dt3 s3 vss sg13_lv_nmos w=0.3u l=0.5u ad=0.09p as=0.09p pd=1.2u ps=1.2u
xmsr3 ir db3 s3 vss sg13_lv_nmos w=0.3u l=0.5u ad=0.09p as=0.09p pd=1.2u ps=1.2u
xmu4 s4 vnb vss vss sg13_lv_nmos w=0.3u l=15u m=16 ad=0.09p as=0.09p pd=1.2u ps=1.2u
xmsm4 im dt4 s4 vss sg13_lv_nmos w=0.3u l=0.5u ad=0.09p as=0.09p pd=1.2u ps=1.2u
xmsr4 ir db4 s4 vss sg13_lv_nmos w=0.3u l=0.5u ad=0.09p as=0.09p pd=1.2u ps=1.2u
xmu5 s5 vnb vss vss sg13_lv_nmos w=0.3u l=15u m=32 ad=0.09p as=0.09p pd=1.2u ps=1.2u
xmsm5 im dt5 s5 vss sg13_lv_nmos w=0.3u l=0.5u ad=0.09p as=0.09p pd=1.2u ps=1.2u
xmsr5 ir db5 s5 vss sg13_lv_nmos w=0.3u l=0.5u ad=0.09p as=0.09p pd=1.2u ps=1.2u
.ends idac

* DC photocurrent rejection
.subckt dcr outp outn iin out1 outr rssi cal_done vc vcg vpb vnb vdda vddl vss

* Sense low-pass
* 50 kohm and 0.3 pF with the pair's gates put the pole near 5 MHz, ten times the loop's unity gain.
xrsp outp senp vss rppd w=0.5u l=92u
xrsn outn senn vss rppd w=0.5u l=92u
xcsp senp vss cap_cmim w=14u l=14u
xcsn senn vss cap_cmim w=14u l=14u

* Error amplifier
* The outputs sit at 0.49 to 0.67 V, so the pair is PMOS in its own well. 2 uA of tail keeps it in weak inversion.
xmt tail vpb vdda vdda sg13_lv_pmos w=1u l=2.5u ad=0.3p as=0.3p pd=2.6u ps=2.6u
xm1 d1 senp tail tail sg13_lv_pmos w=20u l=2u ng=4 ad=3p as=3.6p pd=24u ps=29u
xm2 d2 senn tail tail sg13_lv_pmos w=20u l=2u ng=4 ad=3p as=3.6p pd=24u ps=29u
xn1 d1 d1 vss vss sg13_lv_nmos w=4u l=8u ad=1.2p as=1.2p pd=8.6u ps=8.6u
xn2 d2 d2 vss vss sg13_lv_nmos w=4u l=8u ad=1.2p as=1.2p pd=8.6u ps=8.6u
xn1c pa d1 vss vss sg13_lv_nmos w=4u l=8u ad=1.2p as=1.2p pd=8.6u ps=8.6u
* The output devices run at low overdrive, so that w1 can swing from Mdc's full current under light to the
* dark level near vddl with both saturated. The long channels keep the integrator's gain.
xpa pa pa vddl vddl sg13_lv_pmos w=16u l=4u ad=4.8p as=4.8p pd=32.6u ps=32.6u

* Integrator
* 39 pF set f_low at 0.5 mA under 1 MHz at ff_cold. Half of it is referred to vdda and half to vss, so that
* through the supply ramp w1 follows half of vdda, near its hold point, and never rises past vddl.
xpaw1 w1 pa vddl vddl sg13_lv_pmos w=16u l=4u ad=4.8p as=4.8p pd=32.6u ps=32.6u
xn2w1 w1 d2 vss vss sg13_lv_nmos w=4u l=8u ad=1.2p as=1.2p pd=8.6u ps=8.6u
xc1a w1 vdda cap_cmim w=80u l=80u
xc1b w1 vdda cap_cmim w=80u l=80u
xc1c w1 vss cap_cmim w=80u l=80u
xc1d w1 vss cap_cmim w=80u l=80u

* Hold point
* While cal_done is low, w1 is held where Mdc's gate sits 0.15 V below vdda and Mf still takes all of Mu's
* current, so both Mdc and Mdn are off. The loop then starts from rest when cal_done rises.
xrh vdda vch vss rppd w=0.5u l=11u
xmfh wh wh vch vch sg13_lv_pmos w=10u l=1u ng=2 ad=1.5p as=3p pd=11.2u ps=22.4u
xnh wh vnb vss vss sg13_lv_nmos w=2.5u l=1u ad=0.75p as=0.75p pd=5.6u ps=5.6u
xhold w1 cal_done wh vddl sg13_lv_pmos w=2u l=0.13u ad=0.6p as=0.6p pd=4.6u ps=4.6u

* Level shift to Mdc's gate
* Only PMOS devices touch vc, which rises to vdda with Mdc off. Mf sits in its own well and returns to vss
* through the diode, so no device sees more than 1.2 V there.
xnud vud vnb vss vss sg13_lv_nmos w=2.5u l=1u ad=0.75p as=0.75p pd=5.6u ps=5.6u
xrud vdda sud vss rppd w=0.5u l=3.7u
xmud vud vud sud vdda sg13_lv_pmos w=50u l=1u ng=10 ad=7.5p as=9p pd=56u ps=66u
* 25 uA for a follower pole near 10 MHz on the 3 pF of the Mdc gates. The 50 mV in the source resistor
* brings Mu's edge of saturation, and so Mdn's turn-on, closer to Mdc's.
xru vdda su vss rppd w=0.5u l=3.7u
xmu vc vud su vdda sg13_lv_pmos w=50u l=1u ng=10 ad=7.5p as=9p pd=56u ps=66u
xmf lf w1 vc vc sg13_lv_pmos w=10u l=1u ng=2 ad=1.5p as=3p pd=11.2u ps=22.4u
xdl lf lf vss vss sg13_lv_nmos w=20u l=4u ad=6p as=6p pd=40.6u ps=40.6u
xcvc vc vdda cap_cmim w=10u l=10u

* Cascode gate
* One PMOS VSG below vdda, so the gate follows the supply and the PMOS corner as Mdc's own VSG does. An NMOS
* diode from vss tracked the wrong corner and squeezed Mdc at ss and its cascode at ff_cold. The bypass goes to
* vss, so the diode charges it through the ramp. Bypassed to vdda the node rose with the ramp faster than the
* sink could pull it down, and the rssi cascode saw 1.35 V with rssi at 0 V.
xncb vcas vnb vss vss sg13_lv_nmos w=1u l=1u ad=0.3p as=0.3p pd=2.6u ps=2.6u
xmcb vcas vcas vdda vdda sg13_lv_pmos w=1u l=2u ad=0.3p as=0.3p pd=2.6u ps=2.6u
xccb vcas vss cap_cmim w=20u l=20u

* Mdc, ten units
* Each unit has its own 1 kohm, so the rssi copy below is one unit of eleven. 50 mV at 0.5 mA.
xrs0 vdda s0 vss rppd w=2u l=7.4u
xmdc0 dcs vcg s0 vdda sg13_lv_pmos w=60u l=0.5u ng=12 ad=10.8p as=11.7p pd=84u ps=91u
xrs1 vdda s1 vss rppd w=2u l=7.4u
xmdc1 dcs vcg s1 vdda sg13_lv_pmos w=60u l=0.5u ng=12 ad=10.8p as=11.7p pd=84u ps=91u
xrs2 vdda s2 vss rppd w=2u l=7.4u
xmdc2 dcs vcg s2 vdda sg13_lv_pmos w=60u l=0.5u ng=12 ad=10.8p as=11.7p pd=84u ps=91u
xrs3 vdda s3 vss rppd w=2u l=7.4u
xmdc3 dcs vcg s3 vdda sg13_lv_pmos w=60u l=0.5u ng=12 ad=10.8p as=11.7p pd=84u ps=91u
xrs4 vdda s4 vss rppd w=2u l=7.4u
xmdc4 dcs vcg s4 vdda sg13_lv_pmos w=60u l=0.5u ng=12 ad=10.8p as=11.7p pd=84u ps=91u
xrs5 vdda s5 vss rppd w=2u l=7.4u
xmdc5 dcs vcg s5 vdda sg13_lv_pmos w=60u l=0.5u ng=12 ad=10.8p as=11.7p pd=84u ps=91u
xrs6 vdda s6 vss rppd w=2u l=7.4u
xmdc6 dcs vcg s6 vdda sg13_lv_pmos w=60u l=0.5u ng=12 ad=10.8p as=11.7p pd=84u ps=91u
xrs7 vdda s7 vss rppd w=2u l=7.4u
xmdc7 dcs vcg s7 vdda sg13_lv_pmos w=60u l=0.5u ng=12 ad=10.8p as=11.7p pd=84u ps=91u
xrs8 vdda s8 vss rppd w=2u l=7.4u
xmdc8 dcs vcg s8 vdda sg13_lv_pmos w=60u l=0.5u ng=12 ad=10.8p as=11.7p pd=84u ps=91u
xrs9 vdda s9 vss rppd w=2u l=7.4u
xmdc9 dcs vcg s9 vdda sg13_lv_pmos w=60u l=0.5u ng=12 ad=10.8p as=11.7p pd=84u ps=91u
* 50 um is the widest cascode whose drain keeps the bandwidth loss at iin near 3 percent
xmdcc iin vcas dcs vdda sg13_lv_pmos w=50u l=0.13u ng=10 ad=9p as=9.8p pd=70u ps=76u

* rssi copy
* The cascode sits in its own well on its source, so with rssi at 0 V in the dark it holds about 1.1 V.
xrsr vdda sr vss rppd w=2u l=7.4u
xmcopy rcs vcg sr vdda sg13_lv_pmos w=60u l=0.5u ng=12 ad=10.8p as=11.7p pd=84u ps=91u
xmrc rssi vcas rcs rcs sg13_lv_pmos w=4u l=0.13u ad=1.2p as=1.2p pd=8.6u ps=8.6u

* Mdn
* Mdn sinks 32 times the amount by which Mf's current falls below 70 percent of Mu's. That happens only once
* vc has risen to within about 0.1 V of vdda, where Mdc is already off. The bleed holds lf up when Mf is off.
xnref rref vnb vss vss sg13_lv_nmos w=2.5u l=1u ad=0.75p as=0.75p pd=5.6u ps=5.6u
xpref rref rref vddl vddl sg13_lv_pmos w=20u l=2u ad=6p as=6p pd=40.6u ps=40.6u
xpbl lf rref vddl vddl sg13_lv_pmos w=4u l=2u ad=1.2p as=1.2p pd=8.6u ps=8.6u
xpov sdn rref vddl vddl sg13_lv_pmos w=18u l=2u ad=5.4p as=5.4p pd=36.6u ps=36.6u
xmov sdn lf vss vss sg13_lv_nmos w=20u l=4u ad=6p as=6p pd=40.6u ps=40.6u
xdn sdn sdn vss vss sg13_lv_nmos w=1u l=1u ad=0.3p as=0.3p pd=2.6u ps=2.6u
xmdn iin sdn vss vss sg13_lv_nmos w=16u l=0.5u ng=4 ad=2.4p as=3p pd=19.2u ps=24u

* Input clamp
* The base follows 0.82 of vdda, so iin stays at 0.3 V or more with 1 mA drawn. The capacitors divide as the
* resistors do, so the base also tracks a fast supply ramp.
xrbt vdda vbcl vss rppd w=0.5u l=46.3u
xrbb vbcl vss vss rppd w=0.5u l=211u
xcbt vbcl vdda cap_cmim w=38u l=38u
xcbc vbcl vss cap_cmim w=18u l=18u
xqci vdda vbcl iin vss npn13G2 Nx=2

* Collector clamp
* The sense PMOS compares out1 with the replica's output, which sits at out1's dark level at every corner. Its
* gate sits one VSG of a copy below outr, raised by the 0.20 to 0.25 V across xrsh, so the threshold follows the
* PMOS corner and the clamp takes the load's current 0.30 to 0.35 V above the dark level. At 0.5 um the copy stays
* saturated and matches the sense device at every corner.
xmsd gs gl outr outr sg13_lv_pmos w=5u l=0.5u ad=1.5p as=1.5p pd=10.6u ps=10.6u
xrsh gs gl vss rppd w=0.5u l=150u
* 2.5 uA from the bias line
xnsh gl vnb vss vss sg13_lv_nmos w=1u l=4u ad=0.3p as=0.3p pd=2.6u ps=2.6u
xms nco gs out1 out1 sg13_lv_pmos w=5u l=0.5u ad=1.5p as=1.5p pd=10.6u ps=10.6u
xrco nco vss vss rppd w=0.5u l=184u
xcco nco vss cap_cmim w=10u l=10u
xqco out1 nco vss vss npn13G2 Nx=2
.ends dcr

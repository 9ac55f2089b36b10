* Bias and local rail
.subckt bias ibias vdda vddd vss vddl vgp vnb vpb vnt

* NMOS reference
* Diode of the global mirror, 100 uA at L=1u
xmn0 ibias ibias vss vss sg13_lv_nmos w=10u l=1u ng=2 ad=1.5p as=3p pd=11.2u ps=22.4u
* Gate line to the blocks, filtered
* 500 ohm with the 7 pF of gates on vnb settles the line in about 10 ns. With 2 kohm it was still 40 mV low
* at the end of the ramp, the comparator's level-shift sinks were starved, and a latch input reached 1.336 V
* under light at ff_cold.
xrnb ibias vnb vss rppd w=0.5u l=0.9u
xcnb vnb vss cap_cmim w=20u l=20u
* PMOS reference at 100 uA for the comparator followers
xmn1 vpb vnb vss vss sg13_lv_nmos w=10u l=1u ng=2 ad=1.5p as=3p pd=11.2u ps=22.4u
xmp1 vpb vpb vdda vdda sg13_lv_pmos w=20u l=1u ng=4 ad=3p as=4.5p pd=22.4u ps=33.6u

* Load gate
* 192 uA into a one-twelfth copy of Mp, same 5 um fingers, sets 2.3 mA in each load
xmn2 vgd vnb vss vss sg13_lv_nmos w=19.2u l=1u ng=2 ad=2.9p as=5.8p pd=20.4u ps=40.8u
xmp2 vgd vgd vdda vdda sg13_lv_pmos w=12u l=0.2u ng=2 ad=2.2p as=4.3p pd=12.7u ps=25.4u
* 1 kohm with the 8.2 pF bypass filters the diode noise above 20 MHz and settles vgp in 10 ns, well inside the
* trim logic's wait after a reset released at the end of the supply ramp
xrg vgd vgp vss rppd w=0.5u l=1.85u
* Bypass ten times Cgs of both loads, placed at the core, so the gate holds still at GHz
xcg vgp vdda cap_cmim w=74u l=74u

* Tail gate
* Six times the reference's W/L at the same 100 uA cuts the overdrive by 2.4, so the post-amplifier's and the
* comparator's tails stay saturated on the little that their emitters leave them
xmp3 vnt vpb vdda vdda sg13_lv_pmos w=20u l=1u ng=4 ad=3p as=4.5p pd=22.4u ps=33.6u
xmn4 vnt vnt vss vss sg13_lv_nmos w=30u l=0.5u ng=6 ad=4.5p as=6p pd=33.6u ps=44.8u

* Local rail
* Drop of 60 to 70 mV, so switching edges stay under 1.32 V
xrl vddd vddl vss rppd w=8u l=4.3u
* The shunt carries 400 uA alone, since the comparator preamp no longer draws from vddl.
* At 200 uA the drop was 33 mV at ff_cold, and the latch and clock gate edges reached 1.34 V.
xmn3 vddl vnb vss vss sg13_lv_nmos w=40u l=1u ng=8 ad=6p as=7.5p pd=44.8u ps=56u
* 24 pF holds the rail through latch and driver edges
xcl1 vddl vss cap_cmim w=63u l=63u
xcl2 vddl vss cap_cmim w=63u l=63u
xcl3 vddl vss cap_cmim w=63u l=63u
xcl4 vddl vss cap_cmim w=63u l=63u
.ends bias

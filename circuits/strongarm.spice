* StrongARM latch with SR latch

.subckt strongarm inp inn clk q qb vddl vss

* integrate and regenerate
xtail tail clk vss vss sg13_lv_nmos w=8u l=0.13u ng=4 as=1.36e-12 ad=1.2e-12 ps=11.4e-6 pd=9.2e-6
xinp xp inp tail vss sg13_lv_nmos w=24u l=0.5u ng=4 as=4.08e-12 ad=3.6e-12 ps=30.8e-6 pd=27.2e-6
xinn xn inn tail vss sg13_lv_nmos w=24u l=0.5u ng=4 as=4.08e-12 ad=3.6e-12 ps=30.8e-6 pd=27.2e-6
xcrossnm outm outp xp vss sg13_lv_nmos w=4u l=0.4u ng=2 as=0.68e-12 ad=0.6e-12 ps=6.2e-6 pd=4.6e-6
xcrossnp outp outm xn vss sg13_lv_nmos w=4u l=0.4u ng=2 as=0.68e-12 ad=0.6e-12 ps=6.2e-6 pd=4.6e-6
xcrosspm outm outp vddl vddl sg13_lv_pmos w=4u l=0.4u ng=2 as=0.68e-12 ad=0.6e-12 ps=6.2e-6 pd=4.6e-6
xcrosspp outp outm vddl vddl sg13_lv_pmos w=4u l=0.4u ng=2 as=0.68e-12 ad=0.6e-12 ps=6.2e-6 pd=4.6e-6

* precharge
* The inner nodes xp and xn are left to charge through the cross-coupled NMOS, so a clock edge cannot lift them past vddl.
* The switches are kept small to limit the charge they kick onto the outputs.
xpreom outm clk vddl vddl sg13_lv_pmos w=0.5u l=0.13u as=0.15e-12 ad=0.15e-12 ps=1.6e-6 pd=1.6e-6
xpreop outp clk vddl vddl sg13_lv_pmos w=0.5u l=0.13u as=0.15e-12 ad=0.15e-12 ps=1.6e-6 pd=1.6e-6
xeqout outm clk outp vddl sg13_lv_pmos w=0.3u l=0.13u as=0.09e-12 ad=0.09e-12 ps=1.2e-6 pd=1.2e-6

* buffer the outputs
* Inverters give both latch outputs the same load whatever the held state, so the SR latch adds no hysteresis.
xbufmn set outm vss vss sg13_lv_nmos w=1u l=0.13u as=0.3e-12 ad=0.3e-12 ps=2.6e-6 pd=2.6e-6
xbufmp set outm vddl vddl sg13_lv_pmos w=1u l=0.13u as=0.3e-12 ad=0.3e-12 ps=2.6e-6 pd=2.6e-6
xbufpn reset outp vss vss sg13_lv_nmos w=1u l=0.13u as=0.3e-12 ad=0.3e-12 ps=2.6e-6 pd=2.6e-6
xbufpp reset outp vddl vddl sg13_lv_pmos w=1u l=0.13u as=0.3e-12 ad=0.3e-12 ps=2.6e-6 pd=2.6e-6

* hold the decision
* The SR latch has no series stacks, because a floating stack node is kicked beyond the rails at every edge.
xsetn qb set vss vss sg13_lv_nmos w=2u l=0.13u as=0.6e-12 ad=0.6e-12 ps=4.6e-6 pd=4.6e-6
xresetn q reset vss vss sg13_lv_nmos w=2u l=0.13u as=0.6e-12 ad=0.6e-12 ps=4.6e-6 pd=4.6e-6
xholdqn q qb vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.15e-12 ad=0.15e-12 ps=1.6e-6 pd=1.6e-6
xholdqp q qb vddl vddl sg13_lv_pmos w=0.5u l=0.3u as=0.15e-12 ad=0.15e-12 ps=1.6e-6 pd=1.6e-6
xholdbn qb q vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.15e-12 ad=0.15e-12 ps=1.6e-6 pd=1.6e-6
xholdbp qb q vddl vddl sg13_lv_pmos w=0.5u l=0.3u as=0.15e-12 ad=0.15e-12 ps=1.6e-6 pd=1.6e-6

* The 55 fF caps on q and qb absorb the kick when the other side falls.
xcapq q vss cap_cmim w=6e-6 l=6e-6
xcapqb qb vss cap_cmim w=6e-6 l=6e-6

.ends strongarm

* StrongARM latch with SR latch

.subckt strongarm inp inn clk q qb vddl vss

* integrate and regenerate
xtail tail clk vss vss sg13_lv_nmos w=8u l=0.13u ng=4 as=1.36e-12 ad=1.2e-12 ps=11.4e-6 pd=9.2e-6 ; strong tail for a fast decision at ss_cold
xinp xp inp tail vss sg13_lv_nmos w=24u l=0.5u ng=4 as=4.08e-12 ad=3.6e-12 ps=30.8e-6 pd=27.2e-6 ; 12 um2 keeps its offset small behind the preamp gain
xinn xn inn tail vss sg13_lv_nmos w=24u l=0.5u ng=4 as=4.08e-12 ad=3.6e-12 ps=30.8e-6 pd=27.2e-6 ; 12 um2 keeps its offset small behind the preamp gain
xcrossnm outm outp xp vss sg13_lv_nmos w=4u l=0.4u ng=2 as=0.68e-12 ad=0.6e-12 ps=6.2e-6 pd=4.6e-6 ; longer than minimum for matching
xcrossnp outp outm xn vss sg13_lv_nmos w=4u l=0.4u ng=2 as=0.68e-12 ad=0.6e-12 ps=6.2e-6 pd=4.6e-6 ; longer than minimum for matching
xcrosspm outm outp vddl vddl sg13_lv_pmos w=4u l=0.4u ng=2 as=0.68e-12 ad=0.6e-12 ps=6.2e-6 pd=4.6e-6 ; longer than minimum for matching
xcrosspp outp outm vddl vddl sg13_lv_pmos w=4u l=0.4u ng=2 as=0.68e-12 ad=0.6e-12 ps=6.2e-6 pd=4.6e-6 ; longer than minimum for matching

* precharge
* The inner nodes xp and xn are left to charge through the cross-coupled NMOS, so a clock edge cannot lift them past vddl.
xpreom outm clk vddl vddl sg13_lv_pmos w=0.5u l=0.13u as=0.15e-12 ad=0.15e-12 ps=1.6e-6 pd=1.6e-6 ; small, so its charge barely kicks the outputs
xpreop outp clk vddl vddl sg13_lv_pmos w=0.5u l=0.13u as=0.15e-12 ad=0.15e-12 ps=1.6e-6 pd=1.6e-6 ; small, so its charge barely kicks the outputs
xeqout outm clk outp vddl sg13_lv_pmos w=0.3u l=0.13u as=0.09e-12 ad=0.09e-12 ps=1.2e-6 pd=1.2e-6 ; small, so its charge barely kicks the outputs

* buffer the outputs
* Inverters give both latch outputs the same load whatever the held state, so the SR latch adds no hysteresis.
xbufmn set outm vss vss sg13_lv_nmos w=1u l=0.13u as=0.3e-12 ad=0.3e-12 ps=2.6e-6 pd=2.6e-6 ; small load on the latch output
xbufmp set outm vddl vddl sg13_lv_pmos w=1u l=0.13u as=0.3e-12 ad=0.3e-12 ps=2.6e-6 pd=2.6e-6 ; small load on the latch output
xbufpn reset outp vss vss sg13_lv_nmos w=1u l=0.13u as=0.3e-12 ad=0.3e-12 ps=2.6e-6 pd=2.6e-6 ; small load on the latch output
xbufpp reset outp vddl vddl sg13_lv_pmos w=1u l=0.13u as=0.3e-12 ad=0.3e-12 ps=2.6e-6 pd=2.6e-6 ; small load on the latch output

* hold the decision
* The SR latch has no series stacks, because a floating stack node is kicked beyond the rails at every edge.
xsetn qb set vss vss sg13_lv_nmos w=2u l=0.13u as=0.6e-12 ad=0.6e-12 ps=4.6e-6 pd=4.6e-6 ; overrides the weak latch PMOS
xresetn q reset vss vss sg13_lv_nmos w=2u l=0.13u as=0.6e-12 ad=0.6e-12 ps=4.6e-6 pd=4.6e-6 ; overrides the weak latch PMOS
xholdqn q qb vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.15e-12 ad=0.15e-12 ps=1.6e-6 pd=1.6e-6 ; keeper only
xholdqp q qb vddl vddl sg13_lv_pmos w=0.5u l=0.3u as=0.15e-12 ad=0.15e-12 ps=1.6e-6 pd=1.6e-6 ; weak, so set and reset win
xholdbn qb q vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.15e-12 ad=0.15e-12 ps=1.6e-6 pd=1.6e-6 ; keeper only
xholdbp qb q vddl vddl sg13_lv_pmos w=0.5u l=0.3u as=0.15e-12 ad=0.15e-12 ps=1.6e-6 pd=1.6e-6 ; weak, so set and reset win
xcapq q vss cap_cmim w=6e-6 l=6e-6 ; 55 fF absorbs the kick when the other side falls
xcapqb qb vss cap_cmim w=6e-6 l=6e-6 ; 55 fF absorbs the kick when the other side falls

.ends strongarm

* StrongARM latch with NAND SR latch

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
xpreom outm clk vddl vddl sg13_lv_pmos w=2u l=0.13u as=0.6e-12 ad=0.6e-12 ps=4.6e-6 pd=4.6e-6 ; resets the output within the low phase
xpreop outp clk vddl vddl sg13_lv_pmos w=2u l=0.13u as=0.6e-12 ad=0.6e-12 ps=4.6e-6 pd=4.6e-6 ; resets the output within the low phase
xprexp xp clk vddl vddl sg13_lv_pmos w=1u l=0.13u as=0.3e-12 ad=0.3e-12 ps=2.6e-6 pd=2.6e-6 ; clears the stored charge of the inner node
xprexn xn clk vddl vddl sg13_lv_pmos w=1u l=0.13u as=0.3e-12 ad=0.3e-12 ps=2.6e-6 pd=2.6e-6 ; clears the stored charge of the inner node

* hold the decision
xnandqp1 q outm vddl vddl sg13_lv_pmos w=1u l=0.13u as=0.3e-12 ad=0.3e-12 ps=2.6e-6 pd=2.6e-6 ; small load on the latch output
xnandqp2 q qb vddl vddl sg13_lv_pmos w=1u l=0.13u as=0.3e-12 ad=0.3e-12 ps=2.6e-6 pd=2.6e-6 ; minimum logic size
xnandqn1 q outm nq vss sg13_lv_nmos w=1u l=0.13u as=0.3e-12 ad=0.3e-12 ps=2.6e-6 pd=2.6e-6 ; small load on the latch output
xnandqn2 nq qb vss vss sg13_lv_nmos w=1u l=0.13u as=0.3e-12 ad=0.3e-12 ps=2.6e-6 pd=2.6e-6 ; minimum logic size
xnandbp1 qb outp vddl vddl sg13_lv_pmos w=1u l=0.13u as=0.3e-12 ad=0.3e-12 ps=2.6e-6 pd=2.6e-6 ; small load on the latch output
xnandbp2 qb q vddl vddl sg13_lv_pmos w=1u l=0.13u as=0.3e-12 ad=0.3e-12 ps=2.6e-6 pd=2.6e-6 ; minimum logic size
xnandbn1 qb outp nqb vss sg13_lv_nmos w=1u l=0.13u as=0.3e-12 ad=0.3e-12 ps=2.6e-6 pd=2.6e-6 ; small load on the latch output
xnandbn2 nqb q vss vss sg13_lv_nmos w=1u l=0.13u as=0.3e-12 ad=0.3e-12 ps=2.6e-6 pd=2.6e-6 ; minimum logic size

.ends strongarm

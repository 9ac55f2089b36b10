* Latch clock gate

.subckt clkgate clk en gclk vddl vss

* divide the clock below vddl
* The clock arrives at vddd levels, so it is divided by 0.95 in two rppd before any gate sees it.
* Its high level is then 1.25 V at ff_cold, within vddl plus a few mV at every corner.
xdivtop clk ck0 vss rppd w=0.5e-6 l=3.8e-6 ; 2 kohm, short edge with the inverter gate
xdivbot ck0 vss vss rppd w=0.5e-6 l=72e-6 ; 19 times the top for a ratio of 0.95
xslow ck0 vss cap_cmim w=4e-6 l=4e-6 ; slows the 50 ps edge to limit Miller kicks

* buffer the clock
xinv1n ckb ck0 vss vss sg13_lv_nmos w=1u l=0.13u as=0.3e-12 ad=0.3e-12 ps=2.6e-6 pd=2.6e-6 ; small load on the divider
xinv1p ckb ck0 vddl vddl sg13_lv_pmos w=2u l=0.13u as=0.6e-12 ad=0.6e-12 ps=4.6e-6 pd=4.6e-6 ; twice the NMOS for even edges
xinv2n ckd ckb vss vss sg13_lv_nmos w=1u l=0.13u as=0.3e-12 ad=0.3e-12 ps=2.6e-6 pd=2.6e-6 ; minimum logic size
xinv2p ckd ckb vddl vddl sg13_lv_pmos w=2u l=0.13u as=0.6e-12 ad=0.6e-12 ps=4.6e-6 pd=4.6e-6 ; twice the NMOS for even edges

* latch enable while the clock is low
xpassn en ckb lat vss sg13_lv_nmos w=0.5u l=0.13u as=0.15e-12 ad=0.15e-12 ps=1.6e-6 pd=1.6e-6 ; minimum logic size
xpassp en ckd lat vddl sg13_lv_pmos w=0.5u l=0.13u as=0.15e-12 ad=0.15e-12 ps=1.6e-6 pd=1.6e-6 ; minimum logic size
xcaplat lat vss cap_cmim w=3e-6 l=3e-6 ; absorbs the charge of the switches
xinv3n latb lat vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.15e-12 ad=0.15e-12 ps=1.6e-6 pd=1.6e-6 ; minimum logic size
xinv3p latb lat vddl vddl sg13_lv_pmos w=1u l=0.13u as=0.3e-12 ad=0.3e-12 ps=2.6e-6 pd=2.6e-6 ; twice the NMOS for even edges
xinv4n enl latb vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.15e-12 ad=0.15e-12 ps=1.6e-6 pd=1.6e-6 ; minimum logic size
xinv4p enl latb vddl vddl sg13_lv_pmos w=1u l=0.13u as=0.3e-12 ad=0.3e-12 ps=2.6e-6 pd=2.6e-6 ; twice the NMOS for even edges
xholdn enl ckd lat vss sg13_lv_nmos w=0.5u l=0.13u as=0.15e-12 ad=0.15e-12 ps=1.6e-6 pd=1.6e-6 ; minimum logic size
xholdp enl ckb lat vddl sg13_lv_pmos w=0.5u l=0.13u as=0.15e-12 ad=0.15e-12 ps=1.6e-6 pd=1.6e-6 ; minimum logic size

* gate and drive the latch clock
* The latch clock is slowed on purpose. A fast edge leaves the charge of the precharge switches on the latch outputs and lifts them past vddl.
xnandp1 gb ckd vddl vddl sg13_lv_pmos w=2u l=0.13u as=0.6e-12 ad=0.6e-12 ps=4.6e-6 pd=4.6e-6 ; matches the series NMOS pull-down
xnandp2 gb enl vddl vddl sg13_lv_pmos w=2u l=0.13u as=0.6e-12 ad=0.6e-12 ps=4.6e-6 pd=4.6e-6 ; matches the series NMOS pull-down
xnandn1 gb ckd nmid vss sg13_lv_nmos w=2u l=0.13u as=0.6e-12 ad=0.6e-12 ps=4.6e-6 pd=4.6e-6 ; doubled for the series stack
xnandn2 nmid enl vss vss sg13_lv_nmos w=2u l=0.13u as=0.6e-12 ad=0.6e-12 ps=4.6e-6 pd=4.6e-6 ; doubled for the series stack
xslowgb gb vss cap_cmim w=3e-6 l=3e-6 ; slows the latch clock and damps the NAND input kick
xdrvn gclk gb vss vss sg13_lv_nmos w=1u l=0.13u as=0.3e-12 ad=0.3e-12 ps=2.6e-6 pd=2.6e-6 ; small for a slow latch clock edge
xdrvp gclk gb vddl vddl sg13_lv_pmos w=2u l=0.13u as=0.6e-12 ad=0.6e-12 ps=4.6e-6 pd=4.6e-6 ; small for a slow latch clock edge

.ends clkgate

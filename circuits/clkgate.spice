* Latch clock gate

.subckt clkgate clk en gclk vddl vss

* buffer the clock
* The caps on ckb and ckd slow their edges, because a fast edge kicks the next node past vddl.
* ckd's is four times ckb's, because the clock's falling edge and cmp_en's rising edge arrive together and the
* drawn wiring couples both into ckd, which rose to 1.36 V with the smaller cap.
xinv1n ckb clk vss vss sg13_lv_nmos w=1u l=0.13u as=0.3e-12 ad=0.3e-12 ps=2.6e-6 pd=2.6e-6
xinv1p ckb clk vddl vddl sg13_lv_pmos w=2u l=0.13u as=0.6e-12 ad=0.6e-12 ps=4.6e-6 pd=4.6e-6
xinv2n ckd ckb vss vss sg13_lv_nmos w=1u l=0.13u as=0.3e-12 ad=0.3e-12 ps=2.6e-6 pd=2.6e-6
xinv2p ckd ckb vddl vddl sg13_lv_pmos w=2u l=0.13u as=0.6e-12 ad=0.6e-12 ps=4.6e-6 pd=4.6e-6
xslowckb ckb vss cap_cmim w=3e-6 l=3e-6
xslowckd ckd vss cap_cmim w=3e-6 l=12e-6

* latch enable while the clock is low
* The cap on lat absorbs the charge of the switches, and the cap on latb keeps its edge from kicking enl past vddl.
xpassn en ckb lat vss sg13_lv_nmos w=0.5u l=0.13u as=0.15e-12 ad=0.15e-12 ps=1.6e-6 pd=1.6e-6
xpassp en ckd lat vddl sg13_lv_pmos w=0.5u l=0.13u as=0.15e-12 ad=0.15e-12 ps=1.6e-6 pd=1.6e-6
xcaplat lat vss cap_cmim w=3e-6 l=3e-6
xinv3n latb lat vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.15e-12 ad=0.15e-12 ps=1.6e-6 pd=1.6e-6
xinv3p latb lat vddl vddl sg13_lv_pmos w=1u l=0.13u as=0.3e-12 ad=0.3e-12 ps=2.6e-6 pd=2.6e-6
xslowlatb latb vss cap_cmim w=3e-6 l=3e-6
xinv4n enl latb vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.15e-12 ad=0.15e-12 ps=1.6e-6 pd=1.6e-6
xinv4p enl latb vddl vddl sg13_lv_pmos w=1u l=0.13u as=0.3e-12 ad=0.3e-12 ps=2.6e-6 pd=2.6e-6
xholdn enl ckd lat vss sg13_lv_nmos w=0.5u l=0.13u as=0.15e-12 ad=0.15e-12 ps=1.6e-6 pd=1.6e-6
xholdp enl ckb lat vddl sg13_lv_pmos w=0.5u l=0.13u as=0.15e-12 ad=0.15e-12 ps=1.6e-6 pd=1.6e-6

* gate and drive the latch clock
* A transmission gate passes the inverted clock while enabled, and a PMOS holds gb high otherwise.
* A NAND's stack node floats once both inputs fall and is kicked 0.2 V below vss, so no stack is used.
* The latch clock is slowed on purpose, with small drivers and a cap on gb. A fast edge leaves the charge of the precharge switches on the latch outputs and lifts them past vddl.
xpassgn ckb enl gb vss sg13_lv_nmos w=1u l=0.13u as=0.3e-12 ad=0.3e-12 ps=2.6e-6 pd=2.6e-6
xpassgp ckb latb gb vddl sg13_lv_pmos w=2u l=0.13u as=0.6e-12 ad=0.6e-12 ps=4.6e-6 pd=4.6e-6
xholdgb gb enl vddl vddl sg13_lv_pmos w=1u l=0.13u as=0.3e-12 ad=0.3e-12 ps=2.6e-6 pd=2.6e-6
xslowgb gb vss cap_cmim w=3e-6 l=3e-6
xdrvn gclk gb vss vss sg13_lv_nmos w=1u l=0.13u as=0.3e-12 ad=0.3e-12 ps=2.6e-6 pd=2.6e-6
xdrvp gclk gb vddl vddl sg13_lv_pmos w=2u l=0.13u as=0.6e-12 ad=0.6e-12 ps=4.6e-6 pd=4.6e-6

.ends clkgate

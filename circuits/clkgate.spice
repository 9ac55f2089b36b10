* Latch clock gate

.subckt clkgate clk en gclk vddl vss

* buffer the clock
xinv1n ckb clk vss vss sg13_lv_nmos w=1u l=0.13u as=0.3e-12 ad=0.3e-12 ps=2.6e-6 pd=2.6e-6 ; small load on the clock line
xinv1p ckb clk vddl vddl sg13_lv_pmos w=2u l=0.13u as=0.6e-12 ad=0.6e-12 ps=4.6e-6 pd=4.6e-6 ; twice the NMOS for even edges
xinv2n ckd ckb vss vss sg13_lv_nmos w=1u l=0.13u as=0.3e-12 ad=0.3e-12 ps=2.6e-6 pd=2.6e-6 ; minimum logic size
xinv2p ckd ckb vddl vddl sg13_lv_pmos w=2u l=0.13u as=0.6e-12 ad=0.6e-12 ps=4.6e-6 pd=4.6e-6 ; twice the NMOS for even edges
xslowckb ckb vss cap_cmim w=3e-6 l=3e-6 ; slows the edge that would kick ckd past vddl
xslowckd ckd vss cap_cmim w=3e-6 l=3e-6 ; slows the edge that would kick the latch past vddl

* latch enable while the clock is low
xpassn en ckb lat vss sg13_lv_nmos w=0.5u l=0.13u as=0.15e-12 ad=0.15e-12 ps=1.6e-6 pd=1.6e-6 ; minimum logic size
xpassp en ckd lat vddl sg13_lv_pmos w=0.5u l=0.13u as=0.15e-12 ad=0.15e-12 ps=1.6e-6 pd=1.6e-6 ; minimum logic size
xcaplat lat vss cap_cmim w=3e-6 l=3e-6 ; absorbs the charge of the switches
xinv3n latb lat vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.15e-12 ad=0.15e-12 ps=1.6e-6 pd=1.6e-6 ; minimum logic size
xinv3p latb lat vddl vddl sg13_lv_pmos w=1u l=0.13u as=0.3e-12 ad=0.3e-12 ps=2.6e-6 pd=2.6e-6 ; twice the NMOS for even edges
xslowlatb latb vss cap_cmim w=3e-6 l=3e-6 ; slows the edge that would kick enl past vddl
xinv4n enl latb vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.15e-12 ad=0.15e-12 ps=1.6e-6 pd=1.6e-6 ; minimum logic size
xinv4p enl latb vddl vddl sg13_lv_pmos w=1u l=0.13u as=0.3e-12 ad=0.3e-12 ps=2.6e-6 pd=2.6e-6 ; twice the NMOS for even edges
xholdn enl ckd lat vss sg13_lv_nmos w=0.5u l=0.13u as=0.15e-12 ad=0.15e-12 ps=1.6e-6 pd=1.6e-6 ; minimum logic size
xholdp enl ckb lat vddl sg13_lv_pmos w=0.5u l=0.13u as=0.15e-12 ad=0.15e-12 ps=1.6e-6 pd=1.6e-6 ; minimum logic size

* gate and drive the latch clock
* A transmission gate passes the inverted clock while enabled, and a PMOS holds gb high otherwise.
* A NAND's stack node floats once both inputs fall and is kicked 0.2 V below vss, so no stack is used.
* The latch clock is slowed on purpose. A fast edge leaves the charge of the precharge switches on the latch outputs and lifts them past vddl.
xpassgn ckb enl gb vss sg13_lv_nmos w=1u l=0.13u as=0.3e-12 ad=0.3e-12 ps=2.6e-6 pd=2.6e-6 ; small for a slow latch clock edge
xpassgp ckb latb gb vddl sg13_lv_pmos w=2u l=0.13u as=0.6e-12 ad=0.6e-12 ps=4.6e-6 pd=4.6e-6 ; twice the NMOS for even edges
xholdgb gb enl vddl vddl sg13_lv_pmos w=1u l=0.13u as=0.3e-12 ad=0.3e-12 ps=2.6e-6 pd=2.6e-6 ; only holds gb while the clock is off
xslowgb gb vss cap_cmim w=3e-6 l=3e-6 ; slows the latch clock
xdrvn gclk gb vss vss sg13_lv_nmos w=1u l=0.13u as=0.3e-12 ad=0.3e-12 ps=2.6e-6 pd=2.6e-6 ; small for a slow latch clock edge
xdrvp gclk gb vddl vddl sg13_lv_pmos w=2u l=0.13u as=0.6e-12 ad=0.6e-12 ps=4.6e-6 pd=4.6e-6 ; small for a slow latch clock edge

.ends clkgate

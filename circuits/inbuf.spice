* Clock and reset input buffers

.subckt inbuf clk rst_n clk_buf rst_n_buf vddl vss

* divide the clock below vddl
* The pins arrive at vddd levels, so each is divided by 0.95 in two rppd before any gate sees it.
xckdivtop clk ckdiv vss rppd w=0.5u l=3.8u ; 2 kohm, short edge with the inverter gate
xckdivbot ckdiv vss vss rppd w=0.5u l=72u ; 19 times the top for a ratio of 0.95
xckslow ckdiv vss cap_cmim w=4u l=4u ; slows the 50 ps edge to limit Miller kicks

* buffer the clock
xck1n ckb ckdiv vss vss sg13_lv_nmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u ; small load on the divider
xck1p ckb ckdiv vddl vddl sg13_lv_pmos w=2u l=0.13u as=0.6p ad=0.6p ps=4.6u pd=4.6u ; twice the NMOS for even edges
xckslowb ckb vss cap_cmim w=3u l=3u ; slows the edge that would kick clk_buf past vddl
xck2n clk_buf ckb vss vss sg13_lv_nmos w=2u l=0.13u as=0.6p ad=0.6p ps=4.6u pd=4.6u ; drives the clock gate and the logic
xck2p clk_buf ckb vddl vddl sg13_lv_pmos w=4u l=0.13u as=1.2p ad=1.2p ps=8.6u pd=8.6u ; twice the NMOS for even edges

* divide the reset below vddl
xrstdivtop rst_n rstdiv vss rppd w=0.5u l=3.8u ; same divider as the clock
xrstdivbot rstdiv vss vss rppd w=0.5u l=72u ; 19 times the top for a ratio of 0.95
xrstslow rstdiv vss cap_cmim w=4u l=4u ; slows the 50 ps edge to limit Miller kicks

* buffer the reset
xrst1n rstb rstdiv vss vss sg13_lv_nmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u ; small load on the divider
xrst1p rstb rstdiv vddl vddl sg13_lv_pmos w=2u l=0.13u as=0.6p ad=0.6p ps=4.6u pd=4.6u ; twice the NMOS for even edges
xrstslowb rstb vss cap_cmim w=3u l=3u ; slows the edge that would kick rst_n_buf past vddl
xrst2n rst_n_buf rstb vss vss sg13_lv_nmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u ; drives only the logic
xrst2p rst_n_buf rstb vddl vddl sg13_lv_pmos w=2u l=0.13u as=0.6p ad=0.6p ps=4.6u pd=4.6u ; twice the NMOS for even edges

.ends inbuf

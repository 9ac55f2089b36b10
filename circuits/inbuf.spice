* Clock and reset input buffers

.subckt inbuf clk rst_n clk_buf rst_n_buf vddl vss

* divide the clock below vddl
* The pins arrive at vddd levels, so each is divided by 0.95 in two rppd before any gate sees it.
* A cap on each divider slows the 50 ps pin edge to limit Miller kicks.
xckdivtop clk ckdiv vss rppd w=0.5u l=3.8u
xckdivbot ckdiv vss vss rppd w=0.5u l=72u
xckslow ckdiv vss cap_cmim w=4u l=4u

* buffer the clock
* The cap on ckb slows the edge that would kick clk_buf past vddl.
xck1n ckb ckdiv vss vss sg13_lv_nmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xck1p ckb ckdiv vddl vddl sg13_lv_pmos w=2u l=0.13u as=0.6p ad=0.6p ps=4.6u pd=4.6u
xckslowb ckb vss cap_cmim w=3u l=3u
xck2n clk_buf ckb vss vss sg13_lv_nmos w=2u l=0.13u as=0.6p ad=0.6p ps=4.6u pd=4.6u
xck2p clk_buf ckb vddl vddl sg13_lv_pmos w=4u l=0.13u as=1.2p ad=1.2p ps=8.6u pd=8.6u

* divide the reset below vddl
xrstdivtop rst_n rstdiv vss rppd w=0.5u l=3.8u
xrstdivbot rstdiv vss vss rppd w=0.5u l=72u
xrstslow rstdiv vss cap_cmim w=4u l=4u

* buffer the reset
* The cap on rstb does the same for rst_n_buf.
xrst1n rstb rstdiv vss vss sg13_lv_nmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xrst1p rstb rstdiv vddl vddl sg13_lv_pmos w=2u l=0.13u as=0.6p ad=0.6p ps=4.6u pd=4.6u
xrstslowb rstb vss cap_cmim w=3u l=3u
xrst2n rst_n_buf rstb vss vss sg13_lv_nmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xrst2p rst_n_buf rstb vddl vddl sg13_lv_pmos w=2u l=0.13u as=0.6p ad=0.6p ps=4.6u pd=4.6u

.ends inbuf

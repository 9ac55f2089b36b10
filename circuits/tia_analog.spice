* Receiver analog top
.subckt tia_analog iin fb inr fbr vc vcg outp outn rssi ibias clk rst_n clk_buf rst_n_buf d0 d1 d2 d3 d4 d5 cmp_en cmp cal_done vdda vddd vss

* Bias and rails
xbias ibias vdda vddd vss vddl vgp vnb vpb vnt bias

* Clock and reset brought down to vddl for the gate and the logic
xin clk rst_n clk_buf rst_n_buf vddl vss inbuf
xwclk clk_buf vss cparasitic c=20f

* Gain stage, replica and the load coil
xcore iin fb out1 sp inr fbr outr spr vgp vdda vss tia_core
xcoil vdda sp ls_coil
* Replica source resistor equals the coil loss, so both stages share one operating point
xrspr vdda spr vss rppd w=57u l=0.5u
xwsp sp vss cparasitic c=30f

* Trim DAC on both inputs
xdac d0 d1 d2 d3 d4 d5 iin inr vnb vddl vss idac

* Reference
xlpf outr ref vss ref_lpf
xwref ref vss cparasitic c=40f

* Post-amplifier and outputs
xwout1 out1 vss cparasitic c=20f
xpost out1 ref pap pan vnt vdda vss postamp
xbuf pap pan outp outn vnb vdda vss outbuf
xwoutp outp vss cparasitic c=60f
xwoutn outn vss cparasitic c=60f

* Comparator across the outputs
xpre outp outn cpp cpn vdda vddl vnb vnt vpb vss cmp_preamp
xgate clk_buf cmp_en gclk vddl vss clkgate
xlatch cpp cpn gclk cmp cmpb vddl vss strongarm

* Rejection of the average photocurrent
xdcr outp outn iin out1 outr rssi cal_done vc vcg vpb vnb vdda vddl vss dcr
.ends tia_analog

* sar_cal through d_cosim

* The logic runs from vddl, which sits 65 to 73 mV below vddd at the four corners, so the
* bridges drive 69 mV below vddd, within 5 mV of vddl. Its clock and reset come buffered on vddl.
.subckt sar_cal_cosim clk rst_n cmp d0 d1 d2 d3 d4 d5 cmp_en cal_done vhigh={vddd-0.069}

* Sense the clock, reset and latch output
abridge_in [clk rst_n cmp] [clk_dig rst_n_dig cmp_dig] sar_cal_sense
.model sar_cal_sense adc_bridge in_low={vhigh/2} in_high={vhigh/2}
+ rise_delay=10p fall_delay=10p

* Run the compiled RTL
* Icarus maps each vector MSB first, so the DAC bits are listed from d5 down.
alogic [clk_dig rst_n_dig cmp_dig]
+ [d5_dig d4_dig d3_dig d2_dig d1_dig d0_dig cmp_en_dig cal_done_dig] sar_cal_logic
.model sar_cal_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/sar_cal.vvp"]
+ delay=10p

* Drive the outputs no higher than vhigh
abridge_out [d0_dig d1_dig d2_dig d3_dig d4_dig d5_dig cmp_en_dig cal_done_dig]
+ [d0 d1 d2 d3 d4 d5 cmp_en cal_done] sar_cal_drive
.model sar_cal_drive dac_bridge out_low=0 out_high={vhigh} out_undef={vhigh/2}
+ t_rise=30p t_fall=30p

.ends sar_cal_cosim

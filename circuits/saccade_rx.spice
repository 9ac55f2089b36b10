* Receiver front end
.subckt saccade_rx iin outp outn rssi cal_done clk rst_n ibias vdda vddd vss

* Analog blocks with their loops closed
xana iin iin inr inr vc vc outp outn rssi ibias clk rst_n clk_buf rst_n_buf d0 d1 d2 d3 d4 d5 cmp_en cmp cal_done vdda vddd vss tia_analog

* Trim logic
* The bench includes the logic as sar_cal_cosim, run through d_cosim, or its held stand-in.
xlogic clk_buf rst_n_buf cmp d0 d1 d2 d3 d4 d5 cmp_en cal_done sar_cal_cosim
.ends saccade_rx

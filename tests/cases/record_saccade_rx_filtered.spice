* Receiver front end with a filtered analog supply
.subckt saccade_rx iin outp outn rssi cal_done clk rst_n ibias vdda vddd vss

* Supply filter
rfilter vdda vdda_filtered 2
cfilter vdda_filtered vss 100p

* Analog blocks with their loops closed
xana iin iin inr inr vc vc outp outn rssi ibias clk rst_n clk_buf rst_n_buf d0 d1 d2 d3 d4 d5 cmp_en cmp cal_done vdda_filtered vddd vss tia_analog

* Trim logic
xlogic clk_buf rst_n_buf cmp d0 d1 d2 d3 d4 d5 cmp_en cal_done sar_cal_cosim
.ends saccade_rx

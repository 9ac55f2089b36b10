Receiver transimpedance, ac, with the analog top alone
.include $ROOT/circuits/tia_analog.spice
.include $ROOT/circuits/saccade_rx.spice
.include $ROOT/benches/logic_held.spice
.param cpd=600f

* Supplies and bias
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
iib vdda ibias 100u

* Photodiode through its bond
ipd pd 0 dc 0 ac 1
cpd pd 0 {cpd}
rbond pd iin 10

* Logic held at mid-code, the loop held, clock stopped
.param code=32 done=0
vclk clk 0 0
vrst rst_n 0 0
xlogic clk_buf rst_n_buf cmp d0 d1 d2 d3 d4 d5 cmp_en cal_done sar_cal_cosim

xdut iin iin inr inr vc vc outp outn rssi ibias clk rst_n clk_buf rst_n_buf d0 d1 d2 d3 d4 d5 cmp_en cmp cal_done vdda vddd 0 tia_analog
rrssi rssi 0 5k
rload outp outn 100

.control
ac dec 40 1e6 20e9
let zt = db(v(outp)-v(outn))
.endc
.end

Whole receiver held in reset under bright light
.include $ROOT/circuits/tia_analog.spice
.include $ROOT/circuits/saccade_rx.spice
.include $ROOT/benches/logic_held.spice
.param cpd=600f

* Supplies and bias
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
iib vdda ibias 100u

* Photodiode with 0.5 mA of light
ipd pd 0 dc 0.5m
cpd pd 0 {cpd}
rbond pd iin 10

* Logic held in reset, so the DAC sits at 100000, cal_done is low and the rejection loop is held
.param code=32 done=0
vclk clk 0 0
vrst rst_n 0 0

xdut iin outp outn rssi cal_done clk rst_n ibias vdda vddd 0 saccade_rx
rrssi rssi 0 5k
rload outp outn 100

.control
set filetype=binary

* Hold the operating point for a few nanoseconds
* The stress scan reads a transient from time 0, and a run without uic starts from the operating point.
save nointernals
tran 0.1n 2n
write reset_light.raw
.endc
.end

Receiver input-referred noise under light
.include $ROOT/circuits/tia_analog.spice
.include $ROOT/circuits/saccade_rx.spice
.include $ROOT/benches/logic_held.spice
.param cpd=600f idc=10u

* Supplies and bias
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
iib vdda ibias 100u

* Photodiode through its bond, with its average light
ipd pd 0 dc {idc} ac 1
cpd pd 0 {cpd}
rbond pd iin 10

* Logic held at mid-code with the trim done, so the rejection loop runs
.param code=32 done=1
vclk clk 0 0
vrst rst_n 0 0

xdut iin outp outn rssi cal_done clk rst_n ibias vdda vddd 0 saccade_rx
rrssi rssi 0 5k
rload outp outn 100

.control
noise v(outp,outn) ipd dec 20 1e6 3e9 1
setplot noise1
wrdata inoise.txt inoise_spectrum
setplot noise2
print all > noise_parts.txt
.endc
.end

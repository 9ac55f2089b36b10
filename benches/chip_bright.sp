Whole receiver under light, PRBS7 eye about 0 V
.include $ROOT/circuits/tia_analog.spice
.include $ROOT/circuits/saccade_rx.spice
.include $ROOT/benches/logic_held.spice
.param cpd=600f ihigh=20u

* Supplies and bias
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
iib vdda ibias 100u

* Photodiode through its bond, PRBS7 of 0 to ihigh
* The pattern starts from its average, so the operating point puts the rejection loop where the light leaves it.
.include $ROOT/benches/prbs7_unit.inc
gpd pd 0 prbs 0 {ihigh}
cpd pd 0 {cpd}
rbond pd iin 10
vlevel level 0 {ihigh}

* Logic held at mid-code with the trim done, so the rejection loop runs
.param code=32 done=1
vclk clk 0 0
vrst rst_n 0 0

xdut iin outp outn rssi cal_done clk rst_n ibias vdda vddd 0 saccade_rx
rrssi rssi 0 5k
rload outp outn 100

* Factor with KLU, as chip_eye does
* With KLU the operating point failed every stepping method at ff_cold under 200 uA, and with a shunt of
* 1e12 ohm at ss_hot. A shunt of 1e13 ohm on every node (under 0.2 pA each) converges at every corner and level.
.option klu rshunt=1e13

.control
set filetype=binary

* Save node voltages only
* The stress scan reads only device terminals, so the inner nodes of the device models are not saved.
save nointernals
tran 2p 157.4n 0 5p
write chip_bright.raw
.endc
.end

Whole receiver, power-up offset trim
.include $ROOT/circuits/tia_analog.spice
.include $ROOT/circuits/saccade_rx.spice
.include $ROOT/circuits/sar_cal_cosim.spice
.param cpd=600f

* Supplies ramp in 100 ns from zero; no operating point
vdda vdda 0 pwl(0 0 100n {vdd})
vddd vddd 0 pwl(0 0 100n {vddd})
iib vdda ibias pwl(0 0 100n 100u)

* Photodiode dark
cpd pd 0 {cpd}
rbond pd iin 10

* Clock from the end of the supply ramp, and reset released there too, the earliest a user may, both through 50 ohm
vclk clks 0 pulse(0 {vddd} 102.5n 50p 50p 4.95n 10n)
rclk clks clk 50
vrst rsts 0 pwl(0 0 100n 0 100.05n {vddd})
rrst rsts rst_n 50

xdut iin outp outn rssi cal_done clk rst_n ibias vdda vddd 0 saccade_rx
rrssi rssi 0 5k
rload outp outn 100

.control
set filetype=binary

* Save node voltages only
* The stress scan reads only device terminals, so the inner nodes of the device models are not saved.
save nointernals
option klu

* Run the power-up and trim
* The step is left to the truncation-error control up to 200 ps, which still samples the stress peaks of the supply ramp.
* Keep the 10 ps print step, because it puts the first point near 0 s, where the stress scan must start.
tran 10p 1.1u 0 200p uic
write chip_cal.raw
* Keep the output, the done flag and the code apart for the trim plot, since the post removes the full record
write trim.raw v(outp) v(outn) v(cal_done) v(xdut.d0) v(xdut.d1) v(xdut.d2) v(xdut.d3) v(xdut.d4) v(xdut.d5)
.endc
.end

Whole receiver, power-up offset trim under bright light
.include $ROOT/circuits/tia_analog.spice
.include $ROOT/circuits/saccade_rx.spice
.include $ROOT/circuits/sar_cal_cosim.spice
.param cpd=600f

* Supplies ramp in 100 ns from zero; no operating point
vdda vdda 0 pwl(0 0 100n {vdd})
vddd vddd 0 pwl(0 0 100n {vddd})
iib vdda ibias pwl(0 0 100n 100u)

* Photodiode with 0.5 mA of light from the start of the ramp
ipd pd 0 dc 0.5m
cpd pd 0 {cpd}
rbond pd iin 10

* Bench clock from 150 ns, reset released at 0.2 us, both through 50 ohm
vclk clks 0 pulse(0 {vddd} 152.5n 50p 50p 4.95n 10n)
rclk clks clk 50
vrst rsts 0 pwl(0 0 200n 0 200.05n {vddd})
rrst rsts rst_n 50

xdut iin outp outn rssi cal_done clk rst_n ibias vdda vddd 0 saccade_rx
rrssi rssi 0 5k
rload outp outn 100

.control
set filetype=binary
tran 10p 1.1u 0 50p uic
write chip_cal_light.raw
.endc
.end

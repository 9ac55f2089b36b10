Whole receiver, power-up offset trim at the datasheet's fastest supply ramp and earliest reset release
.include $ROOT/circuits/tia_analog.spice
.include $ROOT/circuits/saccade_rx.spice
.include $ROOT/circuits/sar_cal_cosim.spice
.param cpd=600f

* Supplies and bias ramp from zero over tramp; no operating point
* rst_n is released trel from the start, 1 us after the supplies are final
.param tramp=200n trel=1.2u
vdda vdda 0 pwl(0 0 {tramp} {vdd})
vddd vddd 0 pwl(0 0 {tramp} {vddd})
iib vdda ibias pwl(0 0 {tramp} 100u)

* Photodiode dark
cpd pd 0 {cpd}
rbond pd iin 10

* Clock from the reset release, both through 50 ohm
vclk clks 0 pulse(0 {vddd} {trel+2.5n} 50p 50p 4.95n 10n)
rclk clks clk 50
vrst rsts 0 pwl(0 0 {trel} 0 {trel+50p} {vddd})
rrst rsts rst_n 50

xdut iin outp outn rssi cal_done clk rst_n ibias vdda vddd 0 saccade_rx
rrssi rssi 0 5k
rload outp outn 100

* The trim takes under 1 us from the release
.csparam tstop={trel+1u}

.control
set filetype=binary
save nointernals
option klu
tran 10p $&tstop 0 200p uic
write chip_cal_ramp.raw
.endc
.end

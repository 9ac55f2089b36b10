Whole receiver, PRBS7 eye
.include $ROOT/circuits/tia_analog.spice
.include $ROOT/circuits/saccade_rx.spice
.include $ROOT/circuits/sar_cal_cosim.spice
.param cpd=600f

* Supplies and bias
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
iib vdda ibias 100u

* Photodiode through its bond, PRBS7 of 0 to 20 uA
.include $ROOT/benches/prbs7_source.inc
cpd pd 0 {cpd}
rbond pd iin 10

* Bench clock and reset through 50 ohm; reset held, so the DAC stays at mid-code
vclk clks 0 pulse(0 {vddd} 2.5n 50p 50p 4.95n 10n)
rclk clks clk 50
vrst rsts 0 0
rrst rsts rst_n 50

xdut iin outp outn rssi cal_done clk rst_n ibias vdda vddd 0 saccade_rx
rrssi rssi 0 5k
rload outp outn 100

* Factor with KLU
* At 85 C Sparse orders the matrix during a wild first Newton pass of the operating point, and its pivot threshold
* then leaves 83k to 162k fill-ins around the 384 self-heated preamp units, against 22k at tt. The run at ss_hot took
* over 15 minutes. KLU orders by the matrix's structure alone.
.option klu

.control
save v(outp) v(outn) v(vdda) v(vddd) i(vdda) i(vddd)
tran 2p 157.4n 0 5p
let vdiff = v(outp) - v(outn)
wrdata eye.txt vdiff

* Mean supply power after the first pattern
let p = -v(vdda)*i(vdda) - v(vddd)*i(vddd)
let energy = integ(p)
let t = time
let k = 0
while t[k] < 55.8e-9
  let k = k + 1
end
let n = length(t) - 1
let power_mw = 1e3*(energy[n] - energy[k])/(t[n] - t[k])
echo "power_mw = $&power_mw"
.endc
.end

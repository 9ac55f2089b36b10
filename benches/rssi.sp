Signal-strength monitor against the light, on the trimmed code
.include $ROOT/circuits/tia_analog.spice
.include $ROOT/circuits/saccade_rx.spice
.include $ROOT/benches/logic_held.spice
.param cpd=600f idc=0

* Supplies and bias
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
iib vdda ibias 100u

* Photodiode through its bond
ipd pd 0 dc {idc}
cpd pd 0 {cpd}
rbond pd iin 10

* Logic held by sources, the loop held for the trim
.param code=0 done=0
vclk clk 0 0
vrst rst_n 0 0

xdut iin outp outn rssi cal_done clk rst_n ibias vdda vddd 0 saccade_rx
rrssi rssi 0 5k
rload outp outn 100

.control
* Trim in the dark as the logic does, keeping each trial bit while the output stays negative
* Shell variables carry the search, because each operating point opens a plot of its own.
set code = 0
set bit = 32
repeat 6
  let trial = $code + $bit
  alterparam code = $&trial
  reset
  op
  if v(outp) - v(outn) < 0
    set code = "$&trial"
  end
  let half = $bit/2
  set bit = "$&half"
end
alterparam code = $code
echo "trimmed code $code"

* Release the loop and step the light, one tenth of it expected at the pin
alterparam done = 1
set worst = 0
foreach light 10e-6 20e-6 50e-6 100e-6 200e-6 500e-6
  alterparam idc = $light
  reset
  op
  let reading = v(rssi)/5e3
  let expected = $light/10
  let scale = expected
  if scale < 2e-6
    let scale = 2e-6
  end
  let error_pct = 100*abs(reading - expected)/scale
  echo "light $light A: rssi $&reading A, error $&error_pct percent"
  if error_pct > $worst
    set worst = "$&error_pct"
  end
end
let rssi_err_pct = $worst
let trim_code = $code
echo "rssi_err_pct = $&rssi_err_pct"
echo "trim_code = $&trim_code"
.endc
.end

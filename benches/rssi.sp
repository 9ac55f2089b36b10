Signal-strength monitor against the light, on the trimmed code
.include $ROOT/circuits/tia_analog.spice
.include $ROOT/circuits/saccade_rx.spice
.include $ROOT/benches/logic_held.spice
.param cpd=600f

* Supplies and bias
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
iib vdda ibias 100u

* Photodiode through its bond
ipd pd 0 dc 0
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

* Release the loop and sweep the light, one tenth of it expected at the pin
* A sweep carries each point from the last, where an operating point from scratch at 500 uA failed at ss_hot
* with the comparator's blocks extracted.
alterparam done = 1
reset
dc ipd 0 500e-6 10e-6
set worst = 0
foreach step 1 2 5 10 20 50
  let light = $step*10e-6
  let reading = v(rssi)[$step]/5e3
  let expected = light/10
  let scale = expected
  if scale < 2e-6
    let scale = 2e-6
  end
  let error_pct = 100*abs(reading - expected)/scale
  echo "light $&light A: rssi $&reading A, error $&error_pct percent"
  if error_pct > $worst
    set worst = "$&error_pct"
  end
end
* The pin's current in the dark, with the loop running on the trimmed code
let rssi_dark_ua = 1e6*v(rssi)[0]/5e3
let rssi_err_pct = $worst
let trim_code = $code
echo "rssi_err_pct = $&rssi_err_pct"
echo "trim_code = $&trim_code"
echo "rssi_dark_ua = $&rssi_dark_ua"
.endc
.end

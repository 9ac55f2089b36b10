Post-amplifier and output stage bandwidth into 100 ohm
.include $ROOT/circuits/bias.spice

* Set up the supplies and the bias
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
iib vdda ibias 100u
xbias ibias vdda vddd 0 vddl vgp vnb vpb vnt bias

* Drive the pair differentially at the receiver's common mode
* 1.027 V is out1 (ref 1.026 V) in the receiver's operating point at tt, on its schematics, with the DAC at
* mid-code and no light.
vinp inp 0 dc 1.027 ac 0.5
vinn inn 0 dc 1.027 ac 0.5 180

* Feed the output stage from the post-amplifier
xpost inp inn pap pan vnt vdda 0 postamp
xbuf pap pan outp outn vnb vdda 0 outbuf

* Load the outputs as the top level does
rload outp outn 100
xwoutp outp 0 cparasitic c=60f
xwoutn outn 0 cparasitic c=60f

.save v(inp) v(inn) v(outp) v(outn) v(pap) v(pan)

.control
op
let out_cm_v = 0.5*(v(outp)+v(outn))
echo "out_cm_v = $&out_cm_v"

* Sweep the differential gain
ac dec 40 1e6 100e9
let gain_db = db(v(outp)-v(outn)) - db(v(inp)-v(inn))
let freq = real(frequency)
let low_db = gain_db[0]
let lim = low_db - 3
let points = length(gain_db)
let low_gain = 10^(low_db/20)
echo "gain = $&low_gain"

* Find the first point under the -3 dB line, then interpolate on log frequency
let bw = 0
let k = 1
while k < points
  if gain_db[k] < lim
    let above = gain_db[k-1] - lim
    let below = lim - gain_db[k]
    let share = above/(above + below)
    let bw = 10^(log10(freq[k-1]) + share*(log10(freq[k]) - log10(freq[k-1])))
    break
  end
  let k = k + 1
end

if bw > 0
  let bw_ghz = bw/1e9
  echo "bw_ghz = $&bw_ghz"
else
  let top_ghz = freq[points-1]/1e9
  echo "error: the gain stays within 3 dB of its low-frequency value up to $&top_ghz GHz"
end
.endc
.end

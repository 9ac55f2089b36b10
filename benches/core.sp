Gain stage loop gain, Tian probe
.include $ROOT/circuits/bias.spice
.include $ROOT/circuits/ls_coil.spice
.include $ROOT/circuits/ref_lpf.spice
.include $ROOT/circuits/postamp.spice
.include $ROOT/circuits/outbuf.spice
.param cpd=600f

* Supplies and bias
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
iib vdda ibias 100u
xbias ibias vdda vddd 0 vddl vgp vnb vpb vnt bias

* Photodiode through its bond, dark
cpd pd 0 {cpd}
rbond pd iin 10

* Probe between Rf and the base
vprobe fb iin dc 0 ac 1
iprobe 0 iin dc 0 ac 0

* Stage under test, replica loop closed
xcore iin fb out1 sp inr inr outr spr vgp vdda 0 tia_core
xcoil vdda sp ls_coil
xrspr vdda spr 0 rppd w=57u l=0.5u
xwsp sp 0 cparasitic c=30f

* Post-amplifier, reference and output stage as the load
xwout1 out1 0 cparasitic c=20f
xlpf outr ref 0 ref_lpf
xpost out1 ref pap pan vnt vdda 0 postamp
xbuf pap pan outp outn vnb vdda 0 outbuf
rload outp outn 100

.control
* Voltage injection
ac dec 40 1e6 30e9
let tv = -v(fb)/v(iin)

* Current injection
alter @vprobe[acmag] = 0
alter @iprobe[acmag] = 1
ac dec 40 1e6 30e9
let ti = -i(vprobe)/(1 + i(vprobe))

* Combine as 1/(1+T) = 1/(1+Tv) + 1/(1+Ti)
let t = (ac1.tv*ti - 1)/(ac1.tv + ti + 2)
let tmag = mag(t)
let tph = cph(t)*180/pi

* Loop gain well below the poles, then the phase at the first fall through unity
meas ac loop_gain find tmag at=1e7
meas ac f_unity when tmag=1 fall=1
meas ac ph_unity find tph at=$&f_unity
let pm_deg = 180 + ph_unity
let f_unity_ghz = f_unity/1e9

echo "pm_deg = $&pm_deg"
echo "loop_gain = $&loop_gain"
echo "f_unity_ghz = $&f_unity_ghz"
.endc
.end

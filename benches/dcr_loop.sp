Rejection loop gain, Tian probe at Mdc's gate
.include $ROOT/circuits/tia_analog.spice
.include $ROOT/benches/logic_held.spice
.param cpd=600f idc=10u

* Supplies and bias
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
iib vdda ibias 100u

* Photodiode through its bond, with its average light
ipd pd 0 dc {idc}
cpd pd 0 {cpd}
rbond pd iin 10

* Logic held at mid-code with the trim done
.param code=32 done=1
vclk clk 0 0
vrst rst_n 0 0
xlogic clk_buf rst_n_buf cmp d0 d1 d2 d3 d4 d5 cmp_en cal_done sar_cal_cosim

* Probe between the level shift and the gates of Mdc and its copy
vprobe vc vcg dc 0 ac 1
iprobe 0 vcg dc 0 ac 0

xdut iin iin inr inr vc vcg outp outn rssi ibias clk rst_n clk_buf rst_n_buf d0 d1 d2 d3 d4 d5 cmp_en cmp cal_done vdda vddd 0 tia_analog
rrssi rssi 0 5k
rload outp outn 100

.control
* Voltage injection
ac dec 20 100 1e9
let tv = -v(vc)/v(vcg)

* Current injection
alter @vprobe[acmag] = 0
alter @iprobe[acmag] = 1
ac dec 20 100 1e9
let ti = -i(vprobe)/(1 + i(vprobe))

* Combine as 1/(1+T) = 1/(1+Tv) + 1/(1+Ti)
let t = (ac1.tv*ti - 1)/(ac1.tv + ti + 2)
let tmag = mag(t)
let tph = cph(t)*180/pi

* Phase at the first fall through unity
meas ac loop_gain find tmag at=1e3
meas ac f_unity when tmag=1 fall=1
meas ac ph_unity find tph at=$&f_unity
let pm_dcr_deg = 180 + ph_unity
let f_unity_mhz = f_unity/1e6
echo "pm_dcr_deg = $&pm_dcr_deg"
echo "f_unity_mhz = $&f_unity_mhz"
echo "loop_gain = $&loop_gain"
.endc
.end

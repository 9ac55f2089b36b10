Shunt-feedback loop gain, Tian probe
.include $ROOT/circuits/tia_analog.spice
.include $ROOT/benches/logic_held.spice
.param cpd=600f

* Supplies and bias
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
iib vdda ibias 100u

* Photodiode through its bond, dark
cpd pd 0 {cpd}
rbond pd iin 10

* Logic held at mid-code, the rejection loop held, clock stopped
.param code=32 done=0
vclk clk 0 0
vrst rst_n 0 0
xlogic clk_buf rst_n_buf cmp d0 d1 d2 d3 d4 d5 cmp_en cal_done sar_cal_cosim

* Probes between Rf and the base, main and replica
vprobe fb iin dc 0 ac 1
iprobe 0 iin dc 0 ac 0
vprober fbr inr dc 0 ac 1
iprober 0 inr dc 0 ac 0

xdut iin fb inr fbr vc vc outp outn rssi ibias clk rst_n clk_buf rst_n_buf d0 d1 d2 d3 d4 d5 cmp_en cmp cal_done vdda vddd 0 tia_analog
rrssi rssi 0 5k
rload outp outn 100

* Shunt every node by 1e13 ohm
* The operating point from scratch at ss_cold hangs on the matrix ordering, and fails gmin and source stepping
* without the shunt. It moves no figure.
.option rshunt=1e13

.control
* Voltage injection
ac dec 40 1e6 30e9
let tv = -v(fb)/v(iin)
let tvr = -v(fbr)/v(inr)

* Current injection
alter @vprobe[acmag] = 0
alter @vprober[acmag] = 0
alter @iprobe[acmag] = 1
alter @iprober[acmag] = 1
ac dec 40 1e6 30e9
let ti = -i(vprobe)/(1 + i(vprobe))
let tir = -i(vprober)/(1 + i(vprober))

* Combine as 1/(1+T) = 1/(1+Tv) + 1/(1+Ti)
let t = (ac1.tv*ti - 1)/(ac1.tv + ti + 2)
let tr = (ac1.tvr*tir - 1)/(ac1.tvr + tir + 2)
let tmag = mag(t)
let trmag = mag(tr)
let tph = cph(t)*180/pi
let trph = cph(tr)*180/pi

* Loop gain well below the poles
meas ac loop_gain find tmag at=1e7

* Phase at the first fall through unity, main then replica
meas ac f_unity when tmag=1 fall=1
meas ac ph_unity find tph at=$&f_unity
meas ac fr_unity when trmag=1 fall=1
meas ac phr_unity find trph at=$&fr_unity
let pm_deg = 180 + ph_unity
let pm_replica_deg = 180 + phr_unity

echo "pm_deg = $&pm_deg"
echo "pm_replica_deg = $&pm_replica_deg"
echo "loop_gain = $&loop_gain"
.endc
.end

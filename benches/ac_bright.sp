Receiver transimpedance under light, ac
.include $ROOT/circuits/tia_analog.spice
.include $ROOT/circuits/saccade_rx.spice
.include $ROOT/benches/logic_held.spice
.param cpd=600f idc=10u

* Supplies and bias
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
iib vdda ibias 100u

* Photodiode through its bond, with its average light
ipd pd 0 dc {idc} ac 1
cpd pd 0 {cpd}
rbond pd iin 10

* Logic held at mid-code with the trim done, so the rejection loop runs
.param code=32 done=1
vclk clk 0 0
vrst rst_n 0 0

xdut iin outp outn rssi cal_done clk rst_n ibias vdda vddd 0 saccade_rx
rrssi rssi 0 5k
rload outp outn 100

.control
ac dec 20 1e3 20e9
let zt = db(v(outp)-v(outn))

* Gain at 100 MHz, the first fall through -3 dB above it, and the rise through -3 dB below it
meas ac zt_ref find zt at=100e6
let lim = zt_ref - 3
meas ac f_3db when zt=$&lim fall=1 from=100e6
meas ac f_corner when zt=$&lim rise=1

let zt_dbohm = zt_ref
let bw_ghz = f_3db/1e9
let f_low_mhz = f_corner/1e6
let peaking_db = vecmax(zt) - zt_ref
echo "zt_dbohm = $&zt_dbohm"
echo "bw_ghz = $&bw_ghz"
echo "f_low_mhz = $&f_low_mhz"
echo "peaking_db = $&peaking_db"
.endc
.end

Receiver transimpedance, ac
.include $ROOT/circuits/tia_analog.spice
.include $ROOT/circuits/saccade_rx.spice
.include $ROOT/benches/logic_held.spice
.param cpd=600f

* Supplies and bias
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
iib vdda ibias 100u

* Photodiode through its bond
ipd pd 0 dc 0 ac 1
cpd pd 0 {cpd}
rbond pd iin 10

* Logic held at mid-code, the loop held, clock stopped
.param code=32 done=0
vclk clk 0 0
vrst rst_n 0 0

xdut iin outp outn rssi cal_done clk rst_n ibias vdda vddd 0 saccade_rx
rrssi rssi 0 5k
rload outp outn 100

.control
ac dec 40 1e6 20e9
let zt = db(v(outp)-v(outn))

* Keep the curve for the datasheet
wrdata zt.txt zt

* Gain at 100 MHz and the first fall through -3 dB above it
meas ac zt_ref find zt at=100e6
let lim = zt_ref - 3
meas ac f_3db when zt=$&lim fall=1 from=100e6

let zt_dbohm = zt_ref
let bw_ghz = f_3db/1e9
let peaking_db = vecmax(zt) - zt_ref
echo "zt_dbohm = $&zt_dbohm"
echo "bw_ghz = $&bw_ghz"
echo "peaking_db = $&peaking_db"
.endc
.end

Receiver transimpedance, ac
.include $ROOT/circuits/tia_analog.spice
.param cpd=600f

* Supplies and bias
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
iib vdda ibias 100u

* Photodiode through its bond
ipd pd 0 dc 0 ac 1
cpd pd 0 {cpd}
rbond pd iin 10

* Logic held at mid-code, clock stopped
vd5 d5 0 {vddd-0.1}
vd4 d4 0 0
vd3 d3 0 0
vd2 d2 0 0
vd1 d1 0 0
vd0 d0 0 0
vclk clk 0 0
vrst rst_n 0 0
ven cmp_en 0 0

xdut iin iin inr inr outp outn ibias clk rst_n clk_buf rst_n_buf d0 d1 d2 d3 d4 d5 cmp_en cmp vdda vddd 0 tia_analog
rload outp outn 100

.control
ac dec 40 1e6 20e9
let zt = db(v(outp)-v(outn))
let f = real(frequency)

* Reference gain at 100 MHz
let k = 0
while f[k] < 1e8
  let k = k + 1
end
let zt_dbohm = zt[k-1] + (zt[k]-zt[k-1])*(1e8-f[k-1])/(f[k]-f[k-1])

* Last fall through the -3 dB level
let lim = zt_dbohm - 3
let k = length(f) - 1
while zt[k] < lim
  let k = k - 1
end
let bw_ghz = (f[k] + (f[k+1]-f[k])*(zt[k]-lim)/(zt[k]-zt[k+1]))/1e9

let peaking_db = vecmax(zt) - zt_dbohm
echo "zt_dbohm = $&zt_dbohm"
echo "bw_ghz = $&bw_ghz"
echo "peaking_db = $&peaking_db"
.endc
.end

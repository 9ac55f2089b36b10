Receiver input-referred noise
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
noise v(outp,outn) ipd dec 20 1e6 3e9 1
setplot noise1
wrdata inoise.txt inoise_spectrum
setplot noise2
print all > noise_parts.txt
.endc
.end

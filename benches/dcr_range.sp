Dark offset with the loop at both ends of the DAC range
.include $ROOT/circuits/tia_analog.spice
.include $ROOT/circuits/saccade_rx.spice
.include $ROOT/benches/logic_held.spice
.param cpd=600f

* Supplies and bias
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
iib vdda ibias 100u

* Photodiode through its bond, dark
cpd pd 0 {cpd}
rbond pd iin 10

* Logic held with the trim done, first at code 0
.param code=0 done=1
vclk clk 0 0
vrst rst_n 0 0

xdut iin outp outn rssi cal_done clk rst_n ibias vdda vddd 0 saccade_rx
rrssi rssi 0 5k
rload outp outn 100

* Keep ngspice's default solver
* With the blocks drawn, KLU lost the code-63 point of the design at ss_hot and ss_cold (CI run on commit 84df7f0),
* with or without gmin at 1e-11 S or a 1e13 ohm shunt on every node, while the default solver finds both points of
* the design and of the swapped-input fault at every corner in 15 to 28 s.

.control
* Offset at code 0, then at code 63, which a trim under light of either sign leaves
op
let offset = 1e3*(v(outp) - v(outn))
set code0 = "$&offset"
alterparam code = 63
reset
op
let offset_code0_mv = $code0
let offset_code63_mv = 1e3*(v(outp) - v(outn))
let offset_mv = abs(offset_code0_mv)
if abs(offset_code63_mv) > offset_mv
  let offset_mv = abs(offset_code63_mv)
end
echo "offset_code0_mv = $&offset_code0_mv"
echo "offset_code63_mv = $&offset_code63_mv"
echo "offset_mv = $&offset_mv"
.endc
.end

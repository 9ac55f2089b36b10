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

* Factor with KLU, as chip_eye does, with gmin at 1e-11 S across each junction
* With the default solver the operating point of the swapped-input fault took 22 minutes of gmin stepping at ss_hot
* in the CI run on commit d979aa0, against 4 s with KLU and the same figures. With KLU alone its code-63 point
* failed at ss_cold (CI run on commit d24186d); gmin at 1e-11 S lets it converge in 8 s, and leaves the design's
* figures the same to six digits at tt, ss_hot, ss_cold and ff_cold.
.option klu gmin=1e-11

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

Trim DAC steps over every code, inputs held at the receiver's levels
* The receiver's blocks from their schematics, the DAC from signoff
.include $ROOT/circuits/bias.spice
.include $ROOT/circuits/tia_core.spice
.include $ROOT/circuits/ls_coil.spice
.include $ROOT/circuits/ref_lpf.spice
.include $ROOT/circuits/postamp.spice
.include $ROOT/circuits/outbuf.spice
.include $ROOT/circuits/cmp_preamp.spice
.include $ROOT/circuits/strongarm.spice
.include $ROOT/circuits/clkgate.spice
.include $ROOT/circuits/inbuf.spice
.include $ROOT/circuits/dcr.spice
.include $ROOT/circuits/tia_analog.spice
.include $ROOT/circuits/saccade_rx.spice
.include $ROOT/benches/logic_held.spice

* Supplies and bias
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
iib vdda ibias 100u

* Receiver dark at mid-code with the loop held, as in the ac bench, to set the input levels
.param code=32 done=0
vclk clk 0 0
vrst rst_n 0 0
xdut iin outp outn rssi cal_done clk rst_n ibias vdda vddd 0 saccade_rx
rrssi rssi 0 5k
rload outp outn 100

* DAC under test on a bias of its own
iibd vdda ibiasd 100u
xbiasd ibiasd vdda vddd 0 vddl vgp vnb vpb vnt bias
vim im 0 dc 0.9
vir ir 0 dc 0.9

* Code as a swept voltage, its bits at vddl or 0
* The codes are a dc sweep, because each op of the whole circuit from scratch took about 6 s of gmin stepping.
vword word 0 dc 0
bd0 d0 0 v = v(vddl)*(floor(v(word)/1+0.01) - 2*floor(v(word)/2+0.01))
bd1 d1 0 v = v(vddl)*(floor(v(word)/2+0.01) - 2*floor(v(word)/4+0.01))
bd2 d2 0 v = v(vddl)*(floor(v(word)/4+0.01) - 2*floor(v(word)/8+0.01))
bd3 d3 0 v = v(vddl)*(floor(v(word)/8+0.01) - 2*floor(v(word)/16+0.01))
bd4 d4 0 v = v(vddl)*(floor(v(word)/16+0.01) - 2*floor(v(word)/32+0.01))
bd5 d5 0 v = v(vddl)*(floor(v(word)/32+0.01) - 2*floor(v(word)/64+0.01))
xdac d0 d1 d2 d3 d4 d5 im ir vnb vddl 0 idac

.control
* Read the gain stage's input levels
op
let level_main = v(iin)
let level_replica = v(xdut.inr)
echo "vim_v = $&level_main"
echo "vir_v = $&level_replica"
alter @vim[dc] = $&level_main
alter @vir[dc] = $&level_replica

* Sweep the 64 codes, then take each step against the straight line through the end codes
dc vword 0 63 1
let current = -i(vim)
let steps = current[1,63] - current[0,62]
let lsb = (current[63] - current[0])/63
let errors = abs(steps - lsb)/lsb
let step_err_lsb = vecmax(errors)
let lsb_na = 1e9*lsb
let full_scale_ua = 1e6*(current[63] - current[0])
echo "lsb_na = $&lsb_na"
echo "full_scale_ua = $&full_scale_ua"
echo "step_err_lsb = $&step_err_lsb"
wrdata dac_current.txt current
.endc
.end

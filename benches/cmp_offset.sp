Comparator offset in the receiver's own output stage
.param cm=1.02 x0=0 xa=14.5m tpk=392.5n tend=635n clkon=0

* Supplies ramp in 100 ns, as in the chip
vdda vdda 0 pwl(0 0 100n {vdd})
vddd vddd 0 pwl(0 0 100n {vddd})
iib vdda ibias pwl(0 0 100n 100u)
xbias ibias vdda vddd 0 vddl vgp vnb vpb vnt bias

* Triangle into the post-amplifier about x0, from x0-xa at 150 ns to x0+xa at tpk and back
vsrcp srcp 0 pwl(0 0 100n {cm+(x0-xa)/2} 150n {cm+(x0-xa)/2} {tpk} {cm+(x0+xa)/2} {tend} {cm+(x0-xa)/2})
vsrcn srcn 0 pwl(0 0 100n {cm-(x0-xa)/2} 150n {cm-(x0-xa)/2} {tpk} {cm-(x0+xa)/2} {tend} {cm-(x0-xa)/2})
rsrcp srcp inp 400
rsrcn srcn inn 400

* Output stage into the differential load
xpost inp inn pap pan vnt vdda 0 postamp
xbuf pap pan outp outn vnb vdda 0 outbuf
rload outp outn 100
xwirep outp 0 cparasitic c=60f
xwiren outn 0 cparasitic c=60f

* Comparator across the outputs, clock through the input buffer, enable held high
vclk clksrc 0 pulse(0 {clkon*vddd} 105n 50p 50p 4.95n 10n)
rclk clksrc clk 50
xin clk vddd clk_buf rst_buf vddl 0 inbuf
xgate clk_buf vddl gclk vddl 0 clkgate
xpre outp outn cpp cpn vdda vddl vnb vnt vpb 0 cmp_preamp
xlatch cpp cpn gclk q qb vddl 0 strongarm

.save v(outp) v(outn) v(q) v(xpre.bp) v(xpre.bn) v(xpre.cp) v(xpre.cn)

.control
* Find the input that centres the outputs, with the latch clock stopped
* The chain's own offset spreads over about 3 mV at the outputs, so the triangle is centred on each sample.
tran 0.5n 255n 0 0.5n uic
let diff = 1e3*(v(outp)-v(outn))
meas tran centre_low_mv find diff at=190n
meas tran centre_high_mv find diff at=250n
let input_low = -14.5 + 29*(190-150)/(392.5-150)
let input_high = -14.5 + 29*(250-150)/(392.5-150)
let chain_gain = (centre_high_mv-centre_low_mv)/(input_high-input_low)
let centre = 1e-3*(input_low - centre_low_mv/chain_gain)
let span = 4e-3/chain_gain

* Sweep the outputs over 8 mV about zero with the latch clocked
* The peak sits half a clock period off the edges, so the rising and falling trips fall on interleaved grids.
alterparam x0 = $&centre
alterparam xa = $&span
alterparam clkon = 1
reset
tran 0.2n 645n 0 0.2n uic

* Take the outputs and the worse side's base-collector voltage where q rises and where it falls
let diff = 1e3*(v(outp)-v(outn))
let vbcp = v(xpre.bp)-v(xpre.cn)
let vbcn = v(xpre.bn)-v(xpre.cp)
let vbcw = 0.5*(vbcp+vbcn+abs(vbcp-vbcn))
let offset_up_mv = 1e9
let offset_down_mv = 1e9
let vbc_up_v = 1e9
let vbc_down_v = 1e9
meas tran offset_up_mv find diff when v(q)=0.5 rise=1 td=160n
meas tran offset_down_mv find diff when v(q)=0.5 fall=1 td=400n
meas tran vbc_up_v find vbcw when v(q)=0.5 rise=1 td=160n
meas tran vbc_down_v find vbcw when v(q)=0.5 fall=1 td=400n

* Average the two trips, which cancels the lag behind the ramp and the latch's memory
* A trip outside the triangle leaves its sentinel, and then neither figure is printed.
if offset_up_mv < 1e8 & offset_down_mv < 1e8 & vbc_up_v < 1e8 & vbc_down_v < 1e8
  let offset_mv = 0.5*(offset_up_mv+offset_down_mv)
  let vbc_v = 0.5*(vbc_up_v+vbc_down_v+abs(vbc_up_v-vbc_down_v))
  echo "offset_mv = $&offset_mv"
  echo "vbc_v = $&vbc_v"
end
.endc
.end

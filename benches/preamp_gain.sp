Comparator preamplifier gain at the receiver's output common mode
.include $ROOT/circuits/bias.spice
.include $ROOT/circuits/postamp.spice
.include $ROOT/circuits/outbuf.spice
.include $ROOT/circuits/strongarm.spice

* Supplies and bias
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
iib vdda ibias 100u
xbias ibias vdda vddd 0 vddl vgp vnb vpb vnt bias

* Output stage at balance, as in the comparator offset bench
vsrcp srcp 0 1.02
vsrcn srcn 0 1.02
rsrcp srcp pin 400
rsrcn srcn nin 400
xpost pin nin pap pan vnt vdda 0 postamp
xbuf pap pan bufp bufn vnb vdda 0 outbuf
rload bufp bufn 100
xwirep bufp 0 cparasitic c=60f
xwiren bufn 0 cparasitic c=60f

* Drive the preamplifier about the output stage's common mode
* The post-amplifier and output stage of the offset bench set the common mode at each corner. The behavioural
* copy carries no ac, so the whole ac drive is the differential one at the inputs.
bcm cm 0 v=0.5*(v(bufp)+v(bufn))
vacp inp cm dc 0 ac 0.5
vacn inn cm dc 0 ac 0.5 180

* Preamplifier into the latch held in reset
xpre inp inn cpp cpn vdda vddl vnb vnt vpb 0 cmp_preamp
vclk gclk 0 0
xlatch cpp cpn gclk q qb vddl 0 strongarm

.save v(inp) v(inn) v(cpp) v(cpn) v(cm)

.control
op
let cm_v = v(cm)
let out_cm_v = 0.5*(v(cpp)+v(cpn))
echo "cm_v = $&cm_v"
echo "out_cm_v = $&out_cm_v"

* Take the differential gain at 1 MHz
ac lin 1 1e6 1e6
let gain = mag(v(cpp)-v(cpn))/mag(v(inp)-v(inn))
echo "gain = $&gain"
.endc
.end

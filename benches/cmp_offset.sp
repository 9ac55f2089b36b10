* Comparator offset

* supplies
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}

* bias block, as in the receiver
iib vdda ibias 100u
xbias ibias vdda vddd 0 vddl vgp vnb vpb bias

* slow differential ramp about 0.45 V, -8 mV to +8 mV from 0.1 us to 0.74 us
vsrcp srcp 0 pwl(0 0.446 100n 0.446 740n 0.454)
vsrcn srcn 0 pwl(0 0.454 100n 0.454 740n 0.446)
rsrcp srcp inp 50
rsrcn srcn inn 50

* 100 MHz clock
vclk clksrc 0 pulse(0 {vddd} 5n 50p 50p 4.95n 10n)
rclk clksrc clk 50

* comparator, enable held high
xpreamp inp inn outp outn vdda vddl vnb vpb 0 cmp_preamp
xlatch outp outn gclk q qb vddl 0 strongarm
xgate clk vddl gclk vddl 0 clkgate

* input difference in mV
bdiff diff 0 v=1e3*(v(inp)-v(inn))

.save v(diff) v(q)
.tran 0.2n 0.76u

* Take the input at the first rise of q after the ramp has settled it low.
* The measure fails when the trip point lies outside the ramp.
.meas tran offset_mv find v(diff) when v(q)={0.5*(vddd-0.07)} rise=1 td=50n

.end

* Comparator offset

* supplies
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}

* bias stand-in, to be replaced by the bias block
* A 100 uA ideal current sets each mirror gate, and vddl is taken from vddd through 5 ohm.
inb vdda vnb 100u
xbiasn vnb vnb 0 0 sg13_lv_nmos w=10u l=1u as=3e-12 ad=3e-12 ps=20.6e-6 pd=20.6e-6
ipb vpb 0 100u
xbiasp vpb vpb vdda vdda sg13_lv_pmos w=20u l=1u as=6e-12 ad=6e-12 ps=40.6e-6 pd=40.6e-6
vlocal local 0 {vddd-0.07}
rlocal local vddl 5
clocal vddl 0 20p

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

Latch decision time with 1 mV at the latch input
.include $ROOT/circuits/bias.spice
.include $ROOT/circuits/postamp.spice
.include $ROOT/circuits/outbuf.spice
.include $ROOT/circuits/cmp_preamp.spice
.include $ROOT/circuits/inbuf.spice
.param cm=1.02 vin=1m

* Supplies ramp in 100 ns, as in the chip
vdda vdda 0 pwl(0 0 100n {vdd})
vddd vddd 0 pwl(0 0 100n {vddd})
iib vdda ibias pwl(0 0 100n 100u)
xbias ibias vdda vddd 0 vddl vgp vnb vpb vnt bias

* Balanced input through the output stage, so that the preamplifier sets the latch's common mode
vsrcp srcp 0 pwl(0 0 100n {cm})
vsrcn srcn 0 pwl(0 0 100n {cm})
rsrcp srcp inp 400
rsrcn srcn inn 400
xpost inp inn pap pan vnt vdda 0 postamp
xbuf pap pan outp outn vnb vdda 0 outbuf
rload outp outn 100
xpre outp outn cpp cpn vdda vddl vnb vnt vpb 0 cmp_preamp

* 1 mV in series with the preamplifier's outputs, its sign turned in the middle of every reset
vdiffp latp cpp pulse({vin/2} {-vin/2} 257.5n 0.1n 0.1n 9.9n 20n)
vdiffn latn cpn pulse({-vin/2} {vin/2} 257.5n 0.1n 0.1n 9.9n 20n)

* Clock through the input buffer and the clock gate, enable held high, six evaluations from 250 ns
* The preamplifier's outputs reach their idle common mode by then. At 160 ns they were still 60 mV above it.
vclk clksrc 0 pulse(0 {vddd} 250n 50p 50p 4.95n 10n)
rclk clksrc clk 50
xin clk vddd clk_buf rst_buf vddl 0 inbuf
xgate clk_buf vddl gclk vddl 0 clkgate
xlatch latp latn gclk q qb vddl 0 strongarm

.save v(clk_buf) v(gclk) v(q) v(qb) v(vddl) v(cpp) v(cpn)

.control
tran 0.05n 310n 0 0.05n uic

* Decision: from clk_buf rising through half of vddl to the falling one of q and qb crossing half of vddl
* Edges are counted from 245 ns, since clk_buf also crosses during the supply ramp.
* The first evaluation only sets the held state. Each later one has the other sign, so q or qb must fall.
* A decision missed in its own evaluation is found in a later one, far over the limit, and an output that
* never falls fails its measure and so the run.
let edge = v(clk_buf) - 0.5*v(vddl)
let qlow = v(q) - 0.5*v(vddl)
let qblow = v(qb) - 0.5*v(vddl)
meas tran cm_v find v(cpp) at=249n
meas tran clk2 when edge=0 rise=2 td=245n
meas tran clk3 when edge=0 rise=3 td=245n
meas tran clk4 when edge=0 rise=4 td=245n
meas tran clk5 when edge=0 rise=5 td=245n
meas tran clk6 when edge=0 rise=6 td=245n

* Even evaluations have inp below inn, so q falls; odd ones have it above, so qb falls
meas tran out2 when qlow=0 fall=1 td=$&clk2
meas tran out3 when qblow=0 fall=1 td=$&clk3
meas tran out4 when qlow=0 fall=1 td=$&clk4
meas tran out5 when qblow=0 fall=1 td=$&clk5
meas tran out6 when qlow=0 fall=1 td=$&clk6

let decide = vector(5)
let decide[0] = 1e9*(out2-clk2)
let decide[1] = 1e9*(out3-clk3)
let decide[2] = 1e9*(out4-clk4)
let decide[3] = 1e9*(out5-clk5)
let decide[4] = 1e9*(out6-clk6)
let t_decide_ns = vecmax(decide)
print decide
echo "cm_v = $&cm_v"
echo "t_decide_ns = $&t_decide_ns"
.endc
.end

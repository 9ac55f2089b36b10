Saturation headroom of the load, the tails and the sinks
.include $ROOT/circuits/tia_analog.spice
.include $ROOT/circuits/saccade_rx.spice
.include $ROOT/benches/logic_held.spice
.param cpd=600f idc=0

* Supplies and bias
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
iib vdda ibias 100u

* Photodiode through its bond, with its average light
ipd pd 0 {idc}
cpd pd 0 {cpd}
rbond pd iin 10

* Logic held with the trim done, so the rejection loop runs
.param code=0 done=1
vclk clk 0 0
vrst rst_n 0 0

xdut iin outp outn rssi cal_done clk rst_n ibias vdda vddd 0 saccade_rx
rrssi rssi 0 5k
rload outp outn 100

* Probes of Mp and Mpr
* The core is drawn, and its extraction names each of Mp's 24 fingers on its own. Each probe is one finger
* (5 um, the fingers' geometry) held at its load's gate, source, drain and well voltages by ideal copies,
* so it reads the finger's saturation voltage without loading any node.
egp pg 0 xdut.xana.vgp 0 1
esp ps 0 xdut.xana.sp 0 1
eout pd1 0 xdut.xana.out1 0 1
espr psr 0 xdut.xana.spr 0 1
eoutr pdr 0 xdut.xana.outr 0 1
evd pw 0 vdda 0 1
xmp pd1 pg ps pw sg13_lv_pmos w=6u l=0.2u ad=1.08p as=1.17p pd=8u ps=8.7u
xmpr pdr pg psr pw sg13_lv_pmos w=6u l=0.2u ad=1.08p as=1.17p pd=8u ps=8.7u

* Probes of the comparator's sources, tail and level-shift sinks
* The preamplifier is drawn and its extraction names its fingers on their own, so each probe is a copy of the
* schematic's device held at the voltages of its terminals.
epvpb ppvpb 0 xdut.xana.vpb 0 1
epvnt ppvnt 0 xdut.xana.vnt 0 1
epvnb ppvnb 0 xdut.xana.vnb 0 1
epbp ppbp 0 xdut.xana.xpre.bp 0 1
epbn ppbn 0 xdut.xana.xpre.bn 0 1
eptail pptail 0 xdut.xana.xpre.tail 0 1
epcpp ppcpp 0 xdut.xana.cpp 0 1
epcpn ppcpn 0 xdut.xana.cpn 0 1
xpsrcp ppbp ppvpb pw pw sg13_lv_pmos w=64u l=3.2u ng=4 as=10.88e-12 ad=9.6e-12 ps=78.08e-6 pd=65.92e-6
xpsrcn ppbn ppvpb pw pw sg13_lv_pmos w=64u l=3.2u ng=4 as=10.88e-12 ad=9.6e-12 ps=78.08e-6 pd=65.92e-6
xptail pptail ppvnt 0 0 sg13_lv_nmos w=100u l=0.5u ng=20 as=15.8e-12 ad=15e-12 ps=124e-6 pd=118e-6
xpshp ppcpp ppvnb 0 0 sg13_lv_nmos w=17u l=12u ng=2 as=2.89e-12 ad=2.55e-12 ps=20.74e-6 pd=17.51e-6
xpshn ppcpn ppvnb 0 0 sg13_lv_nmos w=17u l=12u ng=2 as=2.89e-12 ad=2.55e-12 ps=20.74e-6 pd=17.51e-6

* Probes of the post-amplifier's tail and the output stage's sinks
* Both blocks are drawn and their extractions split each device into fingers, so the probes copy the schematic's
* devices as above.
eppt pptpost 0 xdut.xana.xpost.tail 0 1
eppe ppep 0 xdut.xana.xbuf.ep 0 1
eppn ppen 0 xdut.xana.xbuf.en 0 1
xppt pptpost ppvnt 0 0 sg13_lv_nmos w=480u l=0.5u ng=96 ad=72p as=73.5p pd=566u ps=563u
xpsp ppep ppvnb 0 0 sg13_lv_nmos w=200u l=1u ng=20 ad=30p as=33p pd=220u ps=240u
xpsn ppen ppvnb 0 0 sg13_lv_nmos w=200u l=1u ng=20 ad=30p as=33p pd=220u ps=240u

* Probes of one DAC unit a group
* The DAC is drawn too, and its extraction renumbers the units, so each probe copies a unit's geometry
* and is held at its group's common source and the filtered gate line.
egdac pgdac 0 xdut.xana.xdac.vnbf 0 1
es0 psdac0 0 xdut.xana.xdac.s0 0 1
xdu0 psdac0 pgdac 0 0 sg13_lv_nmos w=0.4u l=15u ad=0.12p as=0.12p pd=1.4u ps=1.4u
es1 psdac1 0 xdut.xana.xdac.s1 0 1
xdu1 psdac1 pgdac 0 0 sg13_lv_nmos w=0.4u l=15u ad=0.12p as=0.12p pd=1.4u ps=1.4u
es2 psdac2 0 xdut.xana.xdac.s2 0 1
xdu2 psdac2 pgdac 0 0 sg13_lv_nmos w=0.4u l=15u ad=0.12p as=0.12p pd=1.4u ps=1.4u
es3 psdac3 0 xdut.xana.xdac.s3 0 1
xdu3 psdac3 pgdac 0 0 sg13_lv_nmos w=0.4u l=15u ad=0.12p as=0.12p pd=1.4u ps=1.4u
es4 psdac4 0 xdut.xana.xdac.s4 0 1
xdu4 psdac4 pgdac 0 0 sg13_lv_nmos w=0.4u l=15u ad=0.12p as=0.12p pd=1.4u ps=1.4u
es5 psdac5 0 xdut.xana.xdac.s5 0 1
xdu5 psdac5 pgdac 0 0 sg13_lv_nmos w=0.4u l=15u ad=0.12p as=0.12p pd=1.4u ps=1.4u

.control
* Margin of each device: its drain-source voltage less its saturation voltage (PSP's vdss), in mV.
* Diodes, switches, the latch and the logic are left out, since none is meant to be saturated. So is xmov in
* the rejection loop, a current comparator whose drain swings rail to rail by design.
set qd = "[vds]"
set qs = "[vdss]"

* Held in every state: the load, every tail and sink of the bias, the amplifiers and the DAC, one unit of
* each DAC group, and the rejection loop's bias, error amplifier and Mdn
set probes = ( xmp.nsg13_lv_pmos xmpr.nsg13_lv_pmos )
set probes = ( $probes xpsrcp.nsg13_lv_pmos xpsrcn.nsg13_lv_pmos xptail.nsg13_lv_nmos xpshp.nsg13_lv_nmos xpshn.nsg13_lv_nmos )
set probes = ( $probes xdu0.nsg13_lv_nmos xdu1.nsg13_lv_nmos xdu2.nsg13_lv_nmos )
set probes = ( $probes xdu3.nsg13_lv_nmos xdu4.nsg13_lv_nmos xdu5.nsg13_lv_nmos )
set probes = ( $probes xppt.nsg13_lv_nmos xpsp.nsg13_lv_nmos xpsn.nsg13_lv_nmos )
set always = ( xbias.xmn1.nsg13_lv_nmos xbias.xmn2.nsg13_lv_nmos xbias.xmn3.nsg13_lv_nmos )
set always = ( $always xdcr.xmt.nsg13_lv_pmos xdcr.xn1c.nsg13_lv_nmos xdcr.xpaw1.nsg13_lv_pmos )
set always = ( $always xdcr.xn2w1.nsg13_lv_nmos xdcr.xnh.nsg13_lv_nmos xdcr.xnud.nsg13_lv_nmos )
set always = ( $always xdcr.xnref.nsg13_lv_nmos xdcr.xpov.nsg13_lv_pmos xdcr.xpbl.nsg13_lv_pmos )
set always = ( $always xdcr.xmf.nsg13_lv_pmos xdcr.xmdn.nsg13_lv_nmos )
* Held under light only: Mdc, its cascode, the rssi copy and Mdc's follower source Mu. In the dark Mdc is off
* and Mu leaves saturation by design, which is what turns Mdn on.
set light = ( xdcr.xmdc0.nsg13_lv_pmos xdcr.xmdc9.nsg13_lv_pmos xdcr.xmdcc.nsg13_lv_pmos )
set light = ( $light xdcr.xmcopy.nsg13_lv_pmos xdcr.xmrc.nsg13_lv_pmos xdcr.xmu.nsg13_lv_pmos )

let headroom_mv = 1e6

* Dark at both ends of the DAC range, then 0.5 mA of light at mid-code
set states = ( dark0 dark63 light )
foreach k 1 2 3
  set state = $states[$k]
  if $k = 2
    alterparam code = 63
    reset
  end
  if $k = 3
    alterparam code = 32
    alterparam idc = 5e-4
    reset
  end
  op
  let worst = 1e6
  foreach d $probes
    let vds = abs(@n.$d$qd)
    let vdss = abs(@n.$d$qs)
    let m = 1e3*(vds - vdss)
    echo "margin $state $d $&m mV, vds $&vds V, vdss $&vdss V"
    if m < worst
      let worst = m
    end
  end
  foreach d $always
    let vds = abs(@n.xdut.xana.$d$qd)
    let vdss = abs(@n.xdut.xana.$d$qs)
    let m = 1e3*(vds - vdss)
    echo "margin $state $d $&m mV, vds $&vds V, vdss $&vdss V"
    if m < worst
      let worst = m
    end
  end
  if $k = 3
    foreach d $light
      let vds = abs(@n.xdut.xana.$d$qd)
      let vdss = abs(@n.xdut.xana.$d$qs)
      let m = 1e3*(vds - vdss)
      echo "margin $state $d $&m mV, vds $&vds V, vdss $&vdss V"
      if m < worst
        let worst = m
      end
    end
  end
  let mp_mv = 1e3*(abs(@n.xmp.nsg13_lv_pmos$qd) - abs(@n.xmp.nsg13_lv_pmos$qs))
  echo "mp_margin_mv_$state = $&mp_mv"
  echo "headroom_mv_$state = $&worst"
  if worst < headroom_mv
    let headroom_mv = worst
  end
end
echo "headroom_mv = $&headroom_mv"
.endc
.end

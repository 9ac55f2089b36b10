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

.control
* Margin of each device: its drain-source voltage less its saturation voltage (PSP's vdss), in mV.
* Diodes, switches, the latch and the logic are left out, since none is meant to be saturated. So is xmov in
* the rejection loop, a current comparator whose drain swings rail to rail by design.
set qd = "[vds]"
set qs = "[vdss]"

* Held in every state: the load, every tail and sink of the bias, the amplifiers and the DAC, one unit of
* each DAC group, and the rejection loop's bias, error amplifier and Mdn
set probes = ( xmp.nsg13_lv_pmos xmpr.nsg13_lv_pmos )
set always = ( xbias.xmn1.nsg13_lv_nmos xbias.xmn2.nsg13_lv_nmos xbias.xmn3.nsg13_lv_nmos )
set always = ( $always xpost.xmt.nsg13_lv_nmos xbuf.xmsp.nsg13_lv_nmos xbuf.xmsn.nsg13_lv_nmos )
set always = ( $always xpre.xsrcp.nsg13_lv_pmos xpre.xsrcn.nsg13_lv_pmos xpre.xtail.nsg13_lv_nmos )
set always = ( $always xpre.xshsinkp.nsg13_lv_nmos xpre.xshsinkn.nsg13_lv_nmos )
set always = ( $always xdac.xmu0_0.nsg13_lv_nmos xdac.xmu1_0.nsg13_lv_nmos xdac.xmu2_0.nsg13_lv_nmos )
set always = ( $always xdac.xmu3_0.nsg13_lv_nmos xdac.xmu4_0.nsg13_lv_nmos xdac.xmu5_0.nsg13_lv_nmos )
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

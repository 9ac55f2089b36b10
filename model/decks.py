# Block decks of the model bench

import dataclasses

# Sweeps
AC = (1e6, 20e9, 40)
NOISE = (1e6, 20e9, 20)
COMPARATOR_SPAN = 30e-3
COMPARATOR_STEP = 0.25e-3
CPD = (600e-15, 1.2e-12)


@dataclasses.dataclass
class Files:
    header: str
    netlist: str
    top: tuple


def sweep(kind):
    start, stop, per_decade = kind
    return f"dec {per_decade} {start:g} {stop:g}"


def opening(title, files, top=False):
    lines = [title, f".include {files.header}", f".include {files.netlist}"]
    if top:
        lines += [f".include {path}" for path in files.top]
    return lines + ["", "* Supplies and bias", "vdda vdda 0 {vdd}", "vddd vddd 0 {vddd}", "iib vdda ibias 100u"]


def bias():
    return ["xbias ibias vdda vddd 0 vddl vgp vnb vpb vnt bias"]


def logic(code, high):
    return [f"vd{k} d{k} 0 {high if code >> k & 1 else 0:g}" for k in range(5, -1, -1)]


def output_load(comparator=True):
    # Load the outputs as tia_analog and the benches do
    lines = ["rload outp outn 100", "xwoutp outp 0 cparasitic c=60f", "xwoutn outn 0 cparasitic c=60f"]

    # Leave the latch off the preamplifier. Its gates draw no dc and add little to the preamplifier's
    # 2.5 pF collector capacitors, and its bistable operating point can stall the solver for minutes.
    if comparator:
        lines += ["xpre outp outn cpp cpn vdda vddl vnb vnt vpb 0 cmp_preamp"]
    return lines


def stage(files, high):
    """Gain stage with its coil, bias, DAC and held rejection loop, loaded by the post-amplifier."""
    lines = opening("Model: gain stage", files) + bias() + [
        "",
        "* Photodiode through its bond, and a probe current into the output",
        "ipd pd 0 dc 0 ac 1",
        f"cpd pd 0 {CPD[0]:g}",
        "rbond pd iin 10",
        "iout 0 out1 dc 0 ac 0",
        "",
        "* Stage, replica, coil and wire loads as in tia_analog",
        "xcore iin iin out1 sp inr inr outr spr vgp vdda 0 tia_core",
        "xcoil vdda sp ls_coil",
        "xrspr vdda spr 0 rppd w=57u l=0.5u",
        "xwsp sp 0 cparasitic c=30f",
        "xwout1 out1 0 cparasitic c=20f",
        "",
        "* DAC at mid-code on both inputs",
        *logic(0b100000, high),
        "xdac d0 d1 d2 d3 d4 d5 iin inr vnb vddl 0 idac",
        "",
        "* Rejection loop held by cal_done low, as in the ac bench",
        "vdone cal_done 0 0",
        "xdcr outp outn iin out1 outr rssi cal_done vc vc vpb vnb vdda vddl 0 dcr",
        "rrssi rssi 0 5k",
        "",
        "* Reference, post-amplifier and its load",
        "xlpf outr ref 0 ref_lpf",
        "xwref ref 0 cparasitic c=40f",
        "xpost out1 ref pap pan vnt vdda 0 postamp",
        "xbuf pap pan outp outn vnb vdda 0 outbuf",
        *output_load(comparator=False),
        "",
        ".control",
        "op",
        "print v(iin) v(inr) v(out1) v(outr) v(ref) > stage_op.txt",
        "",
        "* Transimpedance at both photodiode capacitances",
        f"ac {sweep(AC)}",
        "let stage = v(out1)",
        "wrdata stage_zt_0.txt stage",
        f"alter cpd {CPD[1]:g}",
        f"ac {sweep(AC)}",
        "let stage = v(out1)",
        "wrdata stage_zt_1.txt stage",
        "",
        "* Output impedance, photodiode quiet",
        f"alter cpd {CPD[0]:g}",
        "alter @ipd[acmag] = 0",
        "alter @iout[acmag] = 1",
        f"ac {sweep(AC)}",
        "let stage = v(out1)",
        "wrdata stage_zout.txt stage",
        "",
        "* Input-referred noise at the outputs, the integrated plot first and then its spectrum",
        "alter @iout[acmag] = 0",
        "alter @ipd[acmag] = 1",
        f"noise v(outp,outn) ipd {sweep(NOISE)} 1",
        "print all > stage_noise_parts.txt",
        "setplot previous",
        "wrdata stage_inoise.txt inoise_spectrum",
        "wrdata stage_onoise.txt onoise_spectrum",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def postamp(files, out1, outr):
    """Post-amplifier fed at the stage's levels, the reference through ref_lpf, loaded by the output stage."""
    lines = opening("Model: post-amplifier", files) + bias() + [
        "",
        "* Inputs at the stage's operating point",
        f"vin out1 0 dc {out1:.9g} ac 1",
        f"vref outr 0 dc {outr:.9g}",
        "xlpf outr ref 0 ref_lpf",
        "xwref ref 0 cparasitic c=40f",
        "xwout1 out1 0 cparasitic c=20f",
        "",
        "* Post-amplifier and its load",
        "xpost out1 ref pap pan vnt vdda 0 postamp",
        "xbuf pap pan outp outn vnb vdda 0 outbuf",
        *output_load(),
        "",
        ".control",
        "op",
        "print v(pap) v(pan) > postamp_op.txt",
        f"ac {sweep(AC)}",
        "let gain = (v(pap)-v(pan))/v(out1)",
        "wrdata postamp_gain.txt gain",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def outbuf(files, pap, pan):
    """Output stage fed at the post-amplifier's levels, into 100 ohm and the comparator."""
    lines = opening("Model: output stage", files) + bias() + [
        "",
        "* Inputs at the post-amplifier's operating point, driven differentially",
        f"vinp pap 0 dc {pap:.9g} ac 0.5",
        f"vinn pan 0 dc {pan:.9g} ac 0.5 180",
        "",
        "* Output stage and its load",
        "xbuf pap pan outp outn vnb vdda 0 outbuf",
        *output_load(),
        "",
        ".control",
        "op",
        "print v(outp) v(outn) > outbuf_op.txt",
        f"ac {sweep(AC)}",
        "let gain = (v(outp)-v(outn))/(v(pap)-v(pan))",
        "wrdata outbuf_gain.txt gain",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def comparator(files, common):
    """Comparator preamplifier swept about the outputs' level, and its ac response at balance."""
    start, stop = common - COMPARATOR_SPAN, common + COMPARATOR_SPAN
    lines = opening("Model: comparator preamplifier", files) + bias() + [
        "",
        "* One input swept, the other held at the outputs' level",
        f"vinp outp 0 dc {common:.9g} ac 1",
        f"vinn outn 0 dc {common:.9g}",
        "xpre outp outn cpp cpn vdda vddl vnb vnt vpb 0 cmp_preamp",
        "",
        ".control",
        f"dc vinp {start:.9g} {stop:.9g} {COMPARATOR_STEP:g}",
        "let difference = v(cpp)-v(cpn)",
        "wrdata comparator_sweep.txt difference",
        "",
        "* Response at balance, which band-limits the noise that each decision sees",
        f"ac {sweep(AC)}",
        "let gain = v(cpp)-v(cpn)",
        "wrdata comparator_gain.txt gain",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def dac(files, high, iin, inr):
    """DAC with its inputs held at the stages' input levels, all groups off, then each group on alone."""
    lines = opening("Model: trim DAC", files) + bias() + [
        "",
        "* Inputs at the stages' operating point",
        f"vim im 0 dc {iin:.9g}",
        f"vir ir 0 dc {inr:.9g}",
        *logic(0, high),
        "xdac d0 d1 d2 d3 d4 d5 im ir vnb vddl 0 idac",
        "",
        ".control",
        "op",
        "let main = -i(vim)",
        "let replica = -i(vir)",
        "print main replica > dac_off.txt",
    ]
    for k in range(6):
        lines += [f"alter @vd{k}[dc] = {high:g}"] + [f"alter @vd{other}[dc] = 0" for other in range(6) if other != k]
        lines += ["op", "let main = -i(vim)", "let replica = -i(vir)", f"print main replica > dac_group_{k}.txt"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def reference(files):
    """The whole analog top at 600 fF, as the ac bench feeds it."""
    lines = opening("Model: reference, the analog top", files, top=True) + [
        "",
        "* Photodiode through its bond",
        "ipd pd 0 dc 0 ac 1",
        f"cpd pd 0 {CPD[0]:g}",
        "rbond pd iin 10",
        "",
        "* Logic held at mid-code, the loop held, clock stopped",
        ".param code=32 done=0",
        "vclk clk 0 0",
        "vrst rst_n 0 0",
        "",
        "xdut iin outp outn rssi cal_done clk rst_n ibias vdda vddd 0 saccade_rx",
        "rrssi rssi 0 5k",
        "rload outp outn 100",
        "",
        "* Factor with KLU, as chip_eye and dcr_range do: with the comparator's blocks extracted, the default",
        "* solver's operating point of the whole top ran past the model's limit at tt, and KLU finds it in 4 s",
        ".option klu",
        "",
        ".control",
        f"ac {sweep(AC)}",
        "let zt = v(outp)-v(outn)",
        "wrdata reference_zt.txt zt",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"

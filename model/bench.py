# Model bench

import json
import math
import os
import subprocess
import sys
import time
from pathlib import Path

import numpy

from measure import MeasureError, check_figures, print_figures
from measure.noise import band_rms, check_parts, read_parts
from model import ModelError, decks, progress
from model.amplifier import fit_amplifier
from model.chain import CPD, FrontEnd, jsonable
from model.dac import group_weights, step_volts, unit_current, weight_errors, worst_weight_error
from model.data import read_response, read_spectrum, read_sweep, read_values
from model.noise import band_power, fit_noise
from model.response import bandwidth, grid, peaking, reference_level
from model.stage import fit_stage
from scripts.spicerun import find_errors

ROOT = Path(__file__).resolve().parent.parent
TOP = tuple(str(ROOT / name) for name in ("circuits/tia_analog.spice", "circuits/saccade_rx.spice", "benches/logic_held.spice"))
MINUTES = 5
NOISE_BAND = (10e6, 1.4e9)
NOISE_FIT_BAND = (1e6, 3e9)

# Largest fit residual accepted, as a natural logarithm of the ratio (0.2 is about 20 percent or 11 degrees)
STAGE_FIT_LIMIT = 0.2
AMPLIFIER_FIT_LIMIT = 0.05
NOISE_FIT_LIMIT = 0.2

# Starting poles of the post-amplifier and the output stage, in Hz
POSTAMP_POLES = (20e9, 60e9)
OUTBUF_POLES = (6e9, 100e9)


def settings():
    names = ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDDD", "SIGNOFF_CORNER"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise ModelError(f"{missing[0]} is not set: run the bench through signoff")
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not Path(os.environ[name]).is_file():
            raise ModelError(f"{name} names no file: {os.environ[name]}")
    return {"folder": Path(os.environ["SIGNOFF_DIR"]).resolve(), "corner": os.environ["SIGNOFF_CORNER"],
            "seed": os.environ.get("SIGNOFF_SEED", ""), "vddd": float(os.environ["SIGNOFF_VDDD"]),
            "files": decks.Files(os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], TOP)}


def simulate(folder, name, text):
    """Run one deck in the run folder and stop on any error in its log."""
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    deck.write_text(text)
    started = time.time()
    try:
        with open(log, "w") as output:
            finished = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=output, stderr=subprocess.STDOUT,
                                      timeout=60 * MINUTES)
    except subprocess.TimeoutExpired:
        raise ModelError(f"ngspice ran past {MINUTES} minutes on {deck.name}") from None
    except OSError as error:
        raise ModelError(f"cannot run ngspice: {error.strerror}") from None
    output = log.read_text(errors="replace")
    errors = find_errors(output)
    if finished.returncode:
        errors.insert(0, f"ngspice exited with {finished.returncode}")
    if "transient op" in output.lower():
        errors.append("an operating point converged only by the transient fallback")
    if errors:
        raise ModelError(f"{deck.name}: {'; '.join(errors[:3])}; see {log}")
    progress(f"model: {name} deck ran in {time.time() - started:.1f} s")


def check_fit(name, worst, limit):
    progress(f"model: {name} fit, largest residual {worst:.4f}")
    if not worst <= limit:
        raise ModelError(f"the {name} fit leaves a residual of {worst:.3f}, more than {limit}")


def fit_gain_stage(folder):
    """Stage parameters from its transimpedance at two photodiode capacitances and its output impedance."""
    frequency, first = read_response(folder / "stage_zt_0.txt", *decks.AC)
    _, second = read_response(folder / "stage_zt_1.txt", *decks.AC)
    _, output = read_response(folder / "stage_zout.txt", *decks.AC)
    stage, worst = fit_stage(frequency, {decks.CPD[0]: first, decks.CPD[1]: second}, (decks.CPD[0], output))
    check_fit("stage", worst, STAGE_FIT_LIMIT)
    simulated = {cpd: bandwidth(frequency, response) for cpd, response in zip(decks.CPD, (first, second))}
    return stage, worst, simulated


def fit_noise_spectrum(folder):
    frequency, density = read_spectrum(folder / "stage_inoise.txt", *decks.NOISE)
    output_frequency, output_density = read_spectrum(folder / "stage_onoise.txt", *decks.NOISE)

    # Require noise from every poly resistor, as the noise bench does
    try:
        check_parts(read_parts(str(folder / "stage_noise_parts.txt")), str(folder / "stage.sp"), ["rppd"])
        simulated = band_rms(frequency, density, *NOISE_BAND)
    except MeasureError as error:
        raise ModelError(f"noise: {error}") from None

    spectrum, worst = fit_noise(frequency, density, *NOISE_FIT_BAND)
    check_fit("noise", worst, NOISE_FIT_LIMIT)
    output_rms = math.sqrt(band_power(output_frequency, output_density, output_frequency[0], output_frequency[-1]))
    return spectrum, worst, simulated, output_rms


def dac_weights(folder):
    off = read_values(folder / "dac_off.txt", ["main", "replica"])
    groups = [read_values(folder / f"dac_group_{k}.txt", ["main", "replica"]) for k in range(6)]
    weights = group_weights([group["main"] for group in groups], [group["replica"] for group in groups],
                            off["main"], off["replica"])
    if numpy.any(weights <= 0):
        raise ModelError(f"a DAC group moves no current: weights {weights}")
    return weights, off


def comparator_offset(folder, common):
    """Input offset of the preamplifier, where its output difference crosses zero, and its gain there.

    The latch's own offset is not simulated, since it needs a clocked transient. Its input pair (24u/0.5u)
    spreads by about 1.6 mV differential at the kit's A_VT of 3.9 mV um, and the preamplifier's gain of 11
    or more divides that to about 0.15 mV at the comparator's input.
    """
    start, stop = common - decks.COMPARATOR_SPAN, common + decks.COMPARATOR_SPAN
    inputs, difference = read_sweep(folder / "comparator_sweep.txt", start, stop, decks.COMPARATOR_STEP)
    signs = numpy.sign(difference)
    crossings = numpy.nonzero(signs[:-1] * signs[1:] <= 0)[0]
    if len(crossings) != 1:
        raise ModelError(f"the preamplifier's output crosses zero {len(crossings)} times over +-{decks.COMPARATOR_SPAN * 1e3:g} mV")
    k = crossings[0]
    slope = (difference[k + 1] - difference[k]) / (inputs[k + 1] - inputs[k])
    if not slope > 0:
        raise ModelError("the preamplifier's output falls as its positive input rises")
    crossing = inputs[k] - difference[k] / slope
    return crossing - common, slope


def decision_noise(folder, gain_at_balance):
    """Output noise rms as the comparator sees it, through the preamplifier's own response."""
    frequency, density = read_spectrum(folder / "stage_onoise.txt", *decks.NOISE)
    points, response = read_response(folder / "comparator_gain.txt", *decks.AC)
    shape = numpy.abs(numpy.interp(numpy.log(frequency), numpy.log(points), numpy.abs(response))) / gain_at_balance
    return math.sqrt(band_power(frequency, density * shape, frequency[0], frequency[-1]))


def run_model(setup):
    folder, files, high = setup["folder"], setup["files"], setup["vddd"] - 0.1

    # Simulate the gain stage first, since the other blocks start from its levels
    simulate(folder, "stage", decks.stage(files, high))
    levels = read_values(folder / "stage_op.txt", ["v(iin)", "v(inr)", "v(out1)", "v(outr)", "v(ref)"])
    simulate(folder, "postamp", decks.postamp(files, levels["v(out1)"], levels["v(outr)"]))
    postamp_levels = read_values(folder / "postamp_op.txt", ["v(pap)", "v(pan)"])
    simulate(folder, "outbuf", decks.outbuf(files, postamp_levels["v(pap)"], postamp_levels["v(pan)"]))
    output_levels = read_values(folder / "outbuf_op.txt", ["v(outp)", "v(outn)"])
    simulate(folder, "comparator", decks.comparator(files, 0.5 * (output_levels["v(outp)"] + output_levels["v(outn)"])))
    simulate(folder, "dac", decks.dac(files, high, levels["v(iin)"], levels["v(inr)"]))
    simulate(folder, "reference", decks.reference(files))

    # Fit each block on its own
    stage, stage_worst, stage_bandwidths = fit_gain_stage(folder)
    frequency, measured = read_response(folder / "postamp_gain.txt", *decks.AC)
    postamp, postamp_worst = fit_amplifier(frequency, measured, POSTAMP_POLES)
    check_fit("post-amplifier", postamp_worst, AMPLIFIER_FIT_LIMIT)
    frequency, measured = read_response(folder / "outbuf_gain.txt", *decks.AC)
    outbuf, outbuf_worst = fit_amplifier(frequency, measured, OUTBUF_POLES)
    check_fit("output stage", outbuf_worst, AMPLIFIER_FIT_LIMIT)
    spectrum, noise_worst, in_simulated, output_rms = fit_noise_spectrum(folder)
    front_end = FrontEnd(stage, postamp, outbuf, spectrum)

    # Compare the cascade with the transistors
    frequency, reference = read_response(folder / "reference_zt.txt", *decks.AC)
    bw_tran = bandwidth(frequency, reference)
    points = grid().f
    response = front_end.transimpedance(points, CPD)
    bw_model = bandwidth(points, response)
    zt_dc = front_end.dc_transimpedance(CPD)

    # Trim DAC and comparator
    weights, off = dac_weights(folder)
    unit = unit_current(weights)
    worst_error, worst_group = worst_weight_error(weights)
    cmp_offset, cmp_gain = comparator_offset(folder, 0.5 * (output_levels["v(outp)"] + output_levels["v(outn)"]))
    cmp_noise = decision_noise(folder, cmp_gain)

    pair = stage.dominant_pair(CPD)
    figures = {
        "bw_err_pct": 100 * abs(bw_model - bw_tran) / bw_tran,
        "bw_model_ghz": bw_model / 1e9,
        "bw_tran_ghz": bw_tran / 1e9,
        "zt_model_dbohm": reference_level(points, response),
        "zt_tran_dbohm": reference_level(frequency, reference),
        "peaking_model_db": peaking(points, response),
        "stage_bw_model_ghz": bandwidth(points, stage.transimpedance(points, CPD)) / 1e9,
        "stage_bw_tran_ghz": stage_bandwidths[CPD] / 1e9,
        "stage_gain": stage.open_loop_gain,
        "stage_rf_ohm": stage.feedback_resistance,
        "stage_output_pole_ghz": stage.output_pole_hz / 1e9,
        "stage_coil_zero_ghz": stage.coil_zero_hz / 1e9,
        "stage_pole_ghz": abs(pair) / (2e9 * math.pi),
        "stage_pole_q": abs(pair) / (-2 * pair.real),
        "postamp_gain": postamp.fast_gain,
        "postamp_pole_ghz": postamp.poles_hz[0] / 1e9,
        "outbuf_gain": outbuf.fast_gain,
        "outbuf_pole_ghz": outbuf.poles_hz[0] / 1e9,
        "in_pa": spectrum.rms(*NOISE_BAND) * 1e12,
        "in_sim_pa": in_simulated * 1e12,
        "out_noise_mv": output_rms * 1e3,
        "dac_unit_ua": unit * 1e6,
        "dac_step_mv": step_volts(unit, zt_dc) * 1e3,
        "dac_weight_err_lsb": worst_error,
        "cmp_offset_mv": cmp_offset * 1e3,
        "cmp_gain": cmp_gain,
        "cmp_noise_mv": cmp_noise * 1e3,
        "offset_pretrim_mv": (output_levels["v(outp)"] - output_levels["v(outn)"]) * 1e3,
        "stage_offset_mv": (levels["v(out1)"] - levels["v(ref)"]) * 1e3,
    }
    record = {
        "corner": setup["corner"],
        "seed": setup["seed"],
        "cpd": CPD,
        "stage": stage.to_dict(),
        "postamp": postamp.to_dict(),
        "outbuf": outbuf.to_dict(),
        "noise": {"spectrum": spectrum.to_dict(), "band_hz": NOISE_BAND, "output_rms_v": output_rms},
        "dac": {"weights_a": weights, "unit_a": unit, "errors_lsb": weight_errors(weights), "worst_group": worst_group,
                "main_off_a": off["main"], "replica_off_a": off["replica"], "dc_transimpedance_ohm": zt_dc},
        "comparator": {"offset_v": cmp_offset, "gain": cmp_gain, "decision_noise_v": cmp_noise},
        "levels": {**levels, **postamp_levels, **output_levels},
        "residuals": {"stage": stage_worst, "postamp": postamp_worst, "outbuf": outbuf_worst, "noise": noise_worst},
        "figures": figures,
    }
    return figures, record


def main():
    started = time.time()
    try:
        setup = settings()
        figures, record = run_model(setup)
        check_figures(figures)
    except MeasureError as error:
        print(f"model: failed: {error}", file=sys.stderr)
        sys.exit(1)

    (setup["folder"] / "model.json").write_text(json.dumps(jsonable(record), indent=1) + "\n")
    progress(f"model: {setup['corner']} done in {time.time() - started:.1f} s")
    print_figures(figures)


if __name__ == "__main__":
    main()

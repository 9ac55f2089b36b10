# Behavioural model

import math
import os
import subprocess
import sys

import numpy
import pytest

from model import ModelError
from model.amplifier import Amplifier, fit_amplifier
from model.dac import code_offset, group_weights, sar_search, step_volts, unit_current, worst_weight_error
from model.data import read_response, read_sweep, read_values
from model.noise import NoiseSpectrum, fit_noise
from model.response import (bandwidth, ber, fit_second_order, grid, peaking, pole_quality, quality_for_ber, rise_time,
                            second_order)
from model.stage import Stage, fit_stage
from synthetic import CASES, ROOT

FREQUENCY = grid().f

# A stage near the one fitted at tt
TYPICAL = dict(gm=0.075, load_resistance=480.0, load_inductance=15.6e-9, output_capacitance=230e-15,
               feedback_resistance=1860.0, feedback_capacitance=11e-15, input_capacitance=127e-15, input_resistance=3000.0)


def case(name):
    return os.path.join(CASES, name)


def test_one_pole_falls_3_db_at_its_corner():
    tau = 1 / (2 * math.pi * 1e9)
    response = 1 / (1 + 2j * math.pi * FREQUENCY * tau)
    # Exactly 3 dB down, a hair below the corner's 3.01 dB
    expected = 1e9 * math.sqrt(10 ** 0.3 - 1)
    assert bandwidth(FREQUENCY, response, reference=FREQUENCY[0]) == pytest.approx(expected, rel=1e-4)


def piecewise_response(corners, levels):
    # Straight in dB against log frequency between the corners, so the crossings are known exactly
    decibels = numpy.interp(numpy.log(FREQUENCY), numpy.log(corners), levels)
    return 10 ** (decibels / 20)


def test_bandwidth_is_the_first_fall():
    # A dip to -6 dB at 2 GHz, 1 dB of peaking at 4 GHz, then the final fall
    response = piecewise_response([1e6, 1e9, 2e9, 4e9, 20e9], [0, 0, -6, 1, -20])
    assert bandwidth(FREQUENCY, response) == pytest.approx(math.sqrt(2) * 1e9, rel=1e-6)
    assert peaking(FREQUENCY, response) == pytest.approx(1.0, abs=0.01)


def test_bandwidth_ignores_a_low_corner_below_the_reference():
    response = piecewise_response([1e6, 10e6, 1e9, 4e9, 20e9], [-10, 0, 0, -6, -20])
    assert bandwidth(FREQUENCY, response) == pytest.approx(2e9, rel=1e-6)


def test_response_that_never_falls_3_db_fails():
    with pytest.raises(ModelError, match="does not fall 3 dB"):
        bandwidth(FREQUENCY, piecewise_response([1e6, 20e9], [0, -2]))


def test_one_pole_step_rises_in_2_2_tau():
    tau = 100e-12
    time = numpy.linspace(0, 20 * tau, 20001)
    assert rise_time(time, 1 - numpy.exp(-time / tau)) == pytest.approx(math.log(9) * tau, rel=1e-3)


def test_falling_step_gives_the_same_time():
    tau = 100e-12
    time = numpy.linspace(0, 20 * tau, 20001)
    assert rise_time(time, numpy.exp(-time / tau)) == pytest.approx(math.log(9) * tau, rel=1e-3)


def test_step_that_never_moves_fails():
    with pytest.raises(ModelError):
        rise_time(numpy.linspace(0, 1, 10), numpy.ones(10))


@pytest.mark.parametrize("quality", [0.5, 0.707, 0.9, 1.4])
def test_two_pole_fit_finds_q(quality):
    response = second_order(FREQUENCY, 1500.0, 3e9, quality)
    gain, natural, found = fit_second_order(FREQUENCY, response)
    assert (gain, natural, found) == pytest.approx((1500.0, 3e9, quality), rel=1e-3)


def test_two_pole_peaking_at_q_of_one():
    # Peak 1 / sqrt(1 - 1 / (4 Q^2)) above the low-frequency level, Q itself at the natural frequency
    response = second_order(FREQUENCY, 1.0, 3e9, 1.0)
    assert peaking(FREQUENCY, response) == pytest.approx(20 * math.log10(1 / math.sqrt(0.75)), abs=0.01)


def test_pole_quality_of_a_known_pair():
    omega, quality = 2 * math.pi * 3e9, 0.8
    pole = omega * complex(-1 / (2 * quality), math.sqrt(1 - 1 / (4 * quality ** 2)))
    assert pole_quality(pole) == pytest.approx(quality, rel=1e-9)


def test_stage_dc_transimpedance_is_rf_times_loop_share():
    # With R far below Rf and no Rb, Zt(0) = Rf A0 / (1 + A0), positive for a current drawn from the input
    stage = Stage(gm=3.0, load_resistance=10.0, load_inductance=1e-12, output_capacitance=1e-15, feedback_resistance=2000.0,
                  feedback_capacitance=1e-16, input_capacitance=1e-15, input_resistance=1e12)
    gain = stage.open_loop_gain
    assert gain == pytest.approx(30.0)
    assert stage.transimpedance([1.0], 600e-15)[0].real == pytest.approx(2000.0 * gain / (1 + gain), rel=1e-3)


def test_stage_poles_null_the_nodal_determinant():
    stage = Stage(**TYPICAL)
    dc = abs(stage.transimpedance([0.0], 600e-15)[0])
    for pole in stage.poles(600e-15):
        assert abs(stage.transimpedance([pole / (2j * math.pi)], 600e-15)[0]) > 1e6 * dc


def test_coil_zero_widens_the_band():
    coil = Stage(**TYPICAL)
    no_coil = Stage(**dict(TYPICAL, load_inductance=1e-15))
    with_coil = bandwidth(FREQUENCY, coil.transimpedance(FREQUENCY, 600e-15))
    without = bandwidth(FREQUENCY, no_coil.transimpedance(FREQUENCY, 600e-15))
    assert with_coil > 1.1 * without
    assert coil.coil_zero_hz == pytest.approx(480.0 / (2 * math.pi * 15.6e-9))


def test_larger_photodiode_narrows_the_band():
    stage = Stage(**TYPICAL)
    assert bandwidth(FREQUENCY, stage.transimpedance(FREQUENCY, 1.2e-12)) < bandwidth(FREQUENCY, stage.transimpedance(FREQUENCY, 600e-15))


def test_stage_fit_recovers_its_parameters():
    known = Stage(**TYPICAL)
    frequency = numpy.logspace(6, 10, 120)
    responses = {cpd: known.transimpedance(frequency, cpd) for cpd in (600e-15, 1.2e-12)}
    found, worst = fit_stage(frequency, responses, (600e-15, known.output_impedance(frequency, 600e-15)))
    assert worst < 1e-3
    for name, value in TYPICAL.items():
        assert getattr(found, name) == pytest.approx(value, rel=0.02), name


def test_amplifier_fit_recovers_gain_and_poles():
    known = Amplifier(2.3, 28e6, 30e6, [6e9, 60e9])
    frequency = numpy.logspace(6, math.log10(20e9), 173)
    found, worst = fit_amplifier(frequency, known.response(frequency), (10e9, 40e9))
    assert worst < 1e-3
    assert found.gain == pytest.approx(2.3, rel=1e-3)
    assert found.poles_hz == pytest.approx([6e9, 60e9], rel=0.01)
    assert found.fast_gain == pytest.approx(2.3 * 30 / 28, rel=1e-3)


def test_ber_at_q_7_034_is_1e_12():
    assert ber(7.034) == pytest.approx(1e-12, rel=0.01)
    assert quality_for_ber(1e-12) == pytest.approx(7.034, abs=1e-3)
    assert ber(0.0) == pytest.approx(0.5)


def test_white_noise_rms_is_its_density():
    assert NoiseSpectrum(25e-24, 0.0).rms(10e6, 1.4e9) == pytest.approx(5e-12, rel=1e-9)


def test_rising_noise_rms():
    # S2 f^2 has mean power S2 (f2^3 - f1^3) / (3 (f2 - f1))
    rising = 1e-41
    expected = math.sqrt(rising * (1.4e9 ** 3 - 10e6 ** 3) / (3 * (1.4e9 - 10e6)))
    assert NoiseSpectrum(0.0, rising).rms(10e6, 1.4e9) == pytest.approx(expected, rel=1e-9)


def test_noise_fit_recovers_the_spectrum():
    known = NoiseSpectrum(1.6e-23, 1.1e-41, 2e-23, 9e6)
    frequency = numpy.logspace(6, math.log10(3e9), 70)
    found, worst = fit_noise(frequency, numpy.sqrt(known.density(frequency)), 1e6, 3e9)
    assert worst < 1e-3
    assert found.rms(10e6, 1.4e9) == pytest.approx(known.rms(10e6, 1.4e9), rel=1e-3)
    assert found.replica_corner_hz == pytest.approx(9e6, rel=0.01)


def test_dac_weights_count_both_inputs():
    main = numpy.array([1, 2, 4, 8, 16, 32]) * 0.3e-6
    weights = group_weights(main, 18.9e-6 - main, 0.0, 18.9e-6)
    assert weights == pytest.approx(main)
    assert unit_current(weights) == pytest.approx(0.3e-6)


def test_dac_unit_is_the_median_per_unit():
    assert unit_current(numpy.array([1, 2, 4, 7, 16, 32]) * 0.3e-6) == pytest.approx(0.3e-6)


def test_dac_group_of_seven_is_one_lsb_off():
    assert worst_weight_error(numpy.array([1, 2, 4, 7, 16, 32]) * 0.3e-6) == pytest.approx((1.0, 3))
    assert worst_weight_error(numpy.array([1, 2, 4, 8, 16, 31]) * 0.3e-6) == pytest.approx((1.0, 5))
    assert worst_weight_error(numpy.array([1, 2, 4, 8, 16, 32]) * 0.3e-6)[0] == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("weights, group", [([1, 2.3, 4, 8, 15.2, 32], 4), ([1, 1.2, 4, 8, 16.3, 32], 1)])
def test_dac_worst_group_in_both_orders(weights, group):
    error, found = worst_weight_error(numpy.array(weights))
    assert found == group
    assert error == pytest.approx(0.8, abs=0.02)


def test_dac_step_is_two_units_through_the_transimpedance():
    assert step_volts(0.3e-6, 1700.0) == pytest.approx(1.02e-3)


@pytest.mark.parametrize("offset, code", [(-5.3, 37), (5.3, 26), (-40.0, 63), (40.0, 0), (-0.4, 32)])
def test_sar_search_ends_on_the_known_code(offset, code):
    lsb = 1e-3
    weights = numpy.array([1, 2, 4, 8, 16, 32]) * 0.5e-6
    transimpedance = lsb / (2 * 0.5e-6)
    found = sar_search(lambda trial: code_offset(trial, weights, transimpedance, offset * lsb) > 0)
    assert found == code


def test_sar_search_tries_the_msb_first():
    tried = []
    sar_search(lambda trial: tried.append(trial) or True)
    assert tried == [0b100000, 0b010000, 0b001000, 0b000100, 0b000010, 0b000001]


def test_response_file_is_read():
    frequency, response = read_response(case("model_ac_good.txt"), 1e6, 1e7, 5)
    assert len(frequency) == 6
    assert response[0] == pytest.approx(1000 / (1 + 0.01j), rel=1e-6)


@pytest.mark.parametrize("name, message", [("model_ac_empty.txt", "holds 0 rows of data"), ("model_ac_short.txt", "ends at"),
                                           ("model_ac_text.txt", "not numbers"), ("model_ac_columns.txt", "columns"),
                                           ("model_ac_missing.txt", "cannot read")])
def test_bad_response_file_fails(name, message):
    with pytest.raises(ModelError, match=message):
        read_response(case(name), 1e6, 1e7, 5)


def test_response_of_another_sweep_fails():
    with pytest.raises(ModelError, match="does not start"):
        read_response(case("model_ac_good.txt"), 1e5, 1e7, 5)


def test_operating_point_values_are_read():
    assert read_values(case("model_dac_off.txt"), ["main", "replica"]) == {"main": 1.2e-8, "replica": 2.39e-5}


@pytest.mark.parametrize("name, names, message", [("model_dac_off.txt", ["main", "vout"], "gives no vout"),
                                                  ("model_dac_garbled.txt", ["main", "replica"], "not finite")])
def test_bad_operating_point_fails(name, names, message):
    with pytest.raises(ModelError, match=message):
        read_values(case(name), names)


def test_short_dc_sweep_fails():
    with pytest.raises(ModelError, match="not the 11"):
        read_sweep(case("model_dc_short.txt"), 0.0, 1.0, 0.1)


def test_bench_outside_signoff_fails_and_prints_nothing():
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    done = subprocess.run([sys.executable, "-m", "model.bench"], cwd=ROOT, env=environment, capture_output=True,
                          text=True, timeout=60)
    assert done.returncode != 0
    assert done.stdout == ""
    assert "SIGNOFF_DIR is not set" in done.stderr

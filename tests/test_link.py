# Long records through the model

import math

import numpy
import pytest

from measure.prbs import prbs7
from model import ModelError
from model.amplifier import Amplifier
from model.chain import FrontEnd
from model.link import (PRBS7, PRBS31, bisect, eye, filter_through, nrz, prbs, quality, run_lengths,
                        with_high_pass, worst_quality)
from model.response import bandwidth, decibels, grid, high_pass, rise_time
from model.stage import Stage
from test_model import TYPICAL


def test_prbs7_repeats_after_127_bits_and_matches_the_bench_source():
    bits = prbs(*PRBS7, 3 * 127)
    assert list(bits[:127]) == prbs7()
    assert numpy.array_equal(bits[:127], bits[127:254])
    assert not any(numpy.array_equal(bits[:127], bits[shift:shift + 127]) for shift in range(1, 127))


def test_prbs31_follows_its_recurrence():
    bits = prbs(*PRBS31, 100000).astype(int)
    assert list(bits[:31]) == [1] * 31
    assert numpy.array_equal(bits[31:], bits[3:-28] ^ bits[:-31])


def test_prbs31_runs_halve_with_each_extra_bit():
    lengths = run_lengths(prbs(*PRBS31, 1 << 20))
    for length in range(1, 8):
        assert numpy.mean(lengths == length) == pytest.approx(2.0 ** -length, rel=0.05), length
    assert lengths.max() <= 31


def test_prbs31_is_balanced():
    assert prbs(*PRBS31, 1 << 20).mean() == pytest.approx(0.5, abs=0.005)


def test_bad_tap_fails():
    with pytest.raises(ModelError):
        prbs(7, 7, 100)


def test_nrz_edges_ramp_over_the_given_samples():
    wave = nrz(numpy.array([0, 1, 1, 0]), 0.0, 1.0, 10, 4)
    assert list(wave[8:16]) == pytest.approx([0, 0, 0.25, 0.5, 0.75, 1, 1, 1])
    assert wave[-1] == pytest.approx(0.0)


def test_filtered_one_pole_step_rises_in_2_2_tau_to_the_dc_gain():
    tau = 100e-12
    rate = 1e12
    wave = numpy.concatenate([numpy.zeros(100), numpy.ones(5000)])
    output = filter_through(numpy.array([]), numpy.array([-1 / tau]), 1000 / tau, wave, rate)
    assert output[-1] == pytest.approx(1000.0, rel=1e-6)
    assert rise_time(numpy.arange(len(output)) / rate, output) == pytest.approx(math.log(9) * tau, rel=0.01)


def test_front_end_poles_and_zeros_give_its_transimpedance():
    front_end = FrontEnd(Stage(**TYPICAL), Amplifier(2.3, 28e6, 30e6, [50e9, 60e9]), Amplifier(0.41, 12e6, 12.5e6, [6e9, 120e9]))
    frequency = grid(1e6, 20e9, 101).f
    zeros, poles, gain = front_end.zeros_poles_gain()
    s = 2j * math.pi * frequency
    rational = gain * numpy.prod(s[:, None] - zeros, axis=1) / numpy.prod(s[:, None] - poles, axis=1)
    assert rational == pytest.approx(front_end.transimpedance(frequency), rel=1e-6)


def square_eye(samples_per_bit=20, count=4000):
    # A record that ramps over 4 samples between levels 0 and 1, every bit's level held afterwards
    bits = prbs(*PRBS7, count)
    return bits, nrz(bits, 0.0, 1.0, samples_per_bit, 4)


def test_eye_of_a_clean_record():
    bits, wave = square_eye()
    found = eye(wave, bits, 20, 10)
    assert found["height"] == pytest.approx(1.0)
    assert found["isi"] == pytest.approx(0.0, abs=1e-12)
    # Every edge crosses the mid-level at the same phase, so the eye is open for a whole unit interval
    assert found["width_ui"] == pytest.approx(1.0, abs=1e-9)


def test_eye_isi_from_a_slow_record():
    bits, wave = square_eye()
    pole = 2 * math.pi * 1.25e9
    slow = filter_through(numpy.array([]), numpy.array([-pole]), pole, wave, 20 / 400e-12)
    found = eye(slow, bits, 20, 10)
    assert 0.5 < found["height"] < 0.95
    assert 0.6 < found["width_ui"] < 1
    assert found["isi"] == pytest.approx(found["swing"] - found["height"])
    assert found["isi"] > 0.05


def test_eye_of_one_level_fails():
    bits = numpy.ones(4000, dtype=numpy.uint8)
    with pytest.raises(ModelError):
        eye(nrz(bits, 0.0, 1.0, 20, 4), bits, 20, 10)


def test_quality_of_a_known_eye():
    generator = numpy.random.default_rng(1)
    ones = generator.normal(1.0, 0.1, 200000)
    zeros = generator.normal(0.0, 0.1, 200000)
    assert quality(ones, zeros) == pytest.approx(5.0, rel=0.01)
    assert quality(zeros, ones) == pytest.approx(-5.0, rel=0.01)


def test_worst_quality_is_half_the_opening_over_the_noise():
    assert worst_quality(14e-3, 1e-3) == pytest.approx(7.0)
    with pytest.raises(ModelError):
        worst_quality(14e-3, 0.0)


def test_bisection_finds_a_root_and_refuses_a_missing_one():
    assert bisect(lambda x: x * x - 2, 0.0, 2.0) == pytest.approx(math.sqrt(2), rel=1e-12)
    with pytest.raises(ModelError):
        bisect(lambda x: x * x + 1, 0.0, 2.0)


# Rejection loop's high-pass

def test_high_pass_is_3_db_down_at_its_corner_and_blocks_dc():
    corner = 80e3
    response = high_pass([0.0, corner / 10, corner, 100 * corner], corner)
    assert response[0] == 0
    assert decibels(response[1:]) == pytest.approx([-20.043, -3.010, -0.0004], abs=1e-3)
    with pytest.raises(ModelError):
        high_pass([1e6], 0.0)


def test_high_pass_in_cascade_gives_the_front_end_times_the_high_pass():
    front_end = FrontEnd(Stage(**TYPICAL), Amplifier(2.3, 28e6, 30e6, [50e9, 60e9]), Amplifier(0.41, 12e6, 12.5e6, [6e9, 120e9]))
    frequency = grid(1e3, 20e9, 201).f
    zeros, poles, gain = with_high_pass(*front_end.zeros_poles_gain(), 0.5e6)
    s = 2j * math.pi * frequency
    rational = gain * numpy.prod(s[:, None] - zeros, axis=1) / numpy.prod(s[:, None] - poles, axis=1)
    assert rational == pytest.approx(front_end.transimpedance(frequency) * high_pass(frequency, 0.5e6), rel=1e-6)
    # The corner leaves the upper band alone
    assert bandwidth(frequency, rational) == pytest.approx(bandwidth(frequency, front_end.transimpedance(frequency)), rel=1e-3)


def test_high_pass_step_decays_with_its_time_constant():
    corner = 1e6
    rate = 50e9
    wave = numpy.concatenate([numpy.zeros(1000), numpy.ones(100000)])
    output = filter_through(*with_high_pass(numpy.array([]), numpy.array([]), 1.0, corner), wave, rate)
    after = numpy.arange(100000) / rate
    assert output[1000:] == pytest.approx(numpy.exp(-2 * math.pi * corner * after), abs=1e-4)


def test_high_pass_starts_settled_at_the_given_level():
    # Held at the average before the record, a balanced pattern stays centred on 0 V, and from the dark it does not
    bits = prbs(*PRBS7, 127 * 40)
    wave = nrz(bits, 0.0, 1.0, 20, 4)
    zeros, poles, gain = with_high_pass(numpy.array([]), numpy.array([-2 * math.pi * 5e9]), 2 * math.pi * 5e9, 10e3)
    settled = filter_through(zeros, poles, gain, wave, 20 / 400e-12, initial=0.5)
    dark = filter_through(zeros, poles, gain, wave, 20 / 400e-12, initial=0.0)
    assert abs(settled.mean()) < 0.01
    assert dark.mean() > 0.4


def test_eye_about_0_v():
    bits, wave = square_eye()
    assert eye(wave, bits, 20, 10)["height_0v"] == pytest.approx(0.0, abs=1e-12)
    centred = eye(wave - 0.5, bits, 20, 10)
    assert centred["height_0v"] == pytest.approx(1.0)
    assert centred["width_0v_ui"] == pytest.approx(1.0, abs=1e-9)
    shifted = eye(wave - 0.3, bits, 20, 10)
    assert shifted["height_0v"] == pytest.approx(0.6)
    assert shifted["height"] == pytest.approx(1.0)
    assert eye(wave + 0.2, bits, 20, 10)["height_0v"] == pytest.approx(-0.4)

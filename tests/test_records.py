# Long record scripts

import math

import numpy
import pytest

from model.response import quality_for_ber
from scripts.calibration_record import spreads, trim
from scripts.sensitivity import sensitivity
from scripts.prbs_record import UI, noiseless_record, run_droop

NOMINAL = {"dac": {"unit_a": 0.5e-6, "dc_transimpedance_ohm": 1000.0}}


def still(pretrim_mv, comparator_mv=0.0):
    return {"pretrim_mean": pretrim_mv * 1e-3, "pretrim_sigma": 0.0, "comparator_mean": comparator_mv * 1e-3,
            "comparator_sigma": 0.0, "unit_sigma": 0.0}


@pytest.mark.parametrize("pretrim, comparator, code, final", [(10.3, 0.0, 21, -0.7), (10.3, 0.5, 22, 0.3),
                                                               (-10.3, 0.0, 42, -0.3), (-50.0, 0.0, 63, -19.0)])
def test_trim_of_a_known_offset_ends_on_the_known_code(pretrim, comparator, code, final):
    # One code moves the output by 2 x 0.5 uA x 1 kohm = 1 mV
    codes, finals = trim(5, still(pretrim, comparator), NOMINAL, 0.0, 1)
    assert list(codes) == [code] * 5
    assert finals * 1e3 == pytest.approx([final] * 5)


def test_spreads_pool_the_unit_mismatch_over_each_group():
    sigma = 0.02
    errors = [sigma * math.sqrt(2 ** k) * (-1) ** k for k in range(6)]
    records = [{"figures": {"offset_pretrim_mv": value}, "comparator": {"offset_v": value * 1e-4}, "dac": {"errors_lsb": errors}}
               for value in (1.0, 3.0)]
    found = spreads(records)
    assert found["unit_sigma"] == pytest.approx(sigma)
    assert found["pretrim_mean"] == pytest.approx(2e-3)
    assert found["pretrim_sigma"] == pytest.approx(math.sqrt(2) * 1e-3)
    assert found["comparator_sigma"] == pytest.approx(math.sqrt(2) * 1e-4)


def test_sensitivity_meets_the_closed_form():
    # Half the opening over the noise reaches Q = 7.034 at the sensitivity
    opening, noise = 1.5e3, 0.8e-3
    assert sensitivity(opening, noise) == pytest.approx(2 * quality_for_ber(1e-12) * noise / opening, rel=1e-6)


def test_noisy_decisions_spread_the_final_offset():
    spread = still(10.3)
    codes, finals = trim(400, spread, NOMINAL, 1e-3, 1)
    assert numpy.std(finals) > 0.2e-3


def test_run_of_31_bits_droops_7_percent_at_1_mhz():
    assert run_droop(1e6) == pytest.approx(0.075, abs=0.002)
    assert run_droop(1e6, 1) == pytest.approx(2 * math.pi * 1e6 * UI, rel=2e-3)


class FlatFrontEnd:
    """A front end of 1 kohm and one pole at 5 GHz."""

    def zeros_poles_gain(self, cpd):
        pole = 2 * math.pi * 5e9
        return numpy.array([]), numpy.array([-pole]), 1000.0 * pole


def test_record_with_the_loop_is_centred_and_droops_over_the_longest_run():
    count = 1 << 16
    bits, plain = noiseless_record(FlatFrontEnd(), count, 0.0, 20e-6)
    _, looped = noiseless_record(FlatFrontEnd(), count, 0.0, 20e-6, 1e6)
    assert plain.min() == pytest.approx(0.0, abs=1e-6) and plain.max() == pytest.approx(20e-3, rel=1e-3)
    assert abs(looped.mean()) < 0.5e-3

    # Compare the end of the 31 ones that open PRBS31 with their start, 10 mV above the centre
    start, end = 20 * 2 - 1, 20 * 31 - 1
    fall = looped[start] - looped[end]
    assert fall / 10e-3 == pytest.approx(run_droop(1e6, 29), rel=0.1)


def test_prbs_page_marks_a_missing_loop_corner_as_a_failure(tmp_path):
    from scripts.model_runs import LoopRuns
    from scripts.prbs_record import page, prbs_record
    record = {"figures": {"bw_model_ghz": 2.3, "bw_tran_ghz": 2.2, "zt_model_dbohm": 63.7, "in_pa": 5.5},
              "noise": {"output_rms_v": 0.8e-3}}
    plain = prbs_record(FlatFrontEnd(), 0.8e-3, 1 << 14, 1)
    looped = prbs_record(FlatFrontEnd(), 0.8e-3, 1 << 14, 1, 50e3)
    assert looped["threshold"] == 0.0 and looped["wander_ptp"] > 0
    assert looped["clean"]["height_0v"] == pytest.approx(plain["clean"]["height"], rel=0.05)
    text = "\n".join(page(LoopRuns(tmp_path), "ss_hot", record, plain, None, 1 << 14, 1, 0.0, None))
    assert "| Vertical opening about 0 V without noise (mV)" in text
    assert text.count("| failure") >= 10

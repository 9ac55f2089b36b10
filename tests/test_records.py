# Long record scripts

import math

import numpy
import pytest

from model.response import quality_for_ber
from scripts.calibration_record import spreads, trim
from scripts.sensitivity import sensitivity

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

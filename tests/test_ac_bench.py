# Transimpedance bench's measures

import math
import os
import re
import subprocess

import numpy
import pytest

from synthetic import CASES, ROOT


def control_block():
    # Take the bench's own analysis and measures, from .control to .endc
    with open(os.path.join(ROOT, "benches", "ac.sp")) as file:
        text = file.read()
    found = re.search(r"^\.control\n.*?^\.endc\n", text, re.MULTILINE | re.DOTALL)
    assert found, "benches/ac.sp has no .control block"
    return found.group(0)


def dip_curve(frequency):
    # The network of tests/cases/ac_dip.cir, solved by hand
    omega = 2 * math.pi * frequency
    admittance = 1e-3
    for inductance, capacitance in ((100e-6, 0.63326e-12), (1e-6, 6.3326e-15)):
        admittance = admittance + 1 / (1e3 + 1j * omega * inductance + 1 / (1j * omega * capacitance))
    shunt = 1 / admittance
    low_pass = 1 / (1 - omega ** 2 * 1e-9 * 0.7036e-12 + 1j * omega * 31.41 * 0.7036e-12)
    return 20 * numpy.log10(numpy.abs(shunt * low_pass))


@pytest.fixture(scope="module")
def dip_run(tmp_path_factory):
    folder = tmp_path_factory.mktemp("ac_dip")
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    deck = ["Bench measures on a curve with a dip", f".include {os.path.join(CASES, 'ac_dip.cir')}", control_block() + ".end", ""]
    (folder / "run.sp").write_text("\n".join(deck))
    print(f"ac bench: running its measures in {folder}")
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stdout + result.stderr
    printed = dict(re.findall(r"^(\w+) = (\S+)$", result.stdout, re.MULTILINE))

    # Take the sweep's own points from the curve that the bench keeps
    frequency, curve = numpy.loadtxt(folder / "zt.txt", unpack=True)
    return {name: float(value) for name, value in printed.items()}, frequency, curve


def test_curve_is_the_network_solved_by_hand(dip_run):
    _, frequency, curve = dip_run
    assert curve == pytest.approx(dip_curve(frequency), abs=1e-4)


def test_bandwidth_is_the_first_fall_above_100_mhz(dip_run):
    # Find the falls at 20 MHz, 2 GHz and 8 GHz, and interpolate the second between sweep points as the measure does
    printed, frequency, curve = dip_run
    level = curve - numpy.interp(100e6, frequency, curve) + 3
    falls = [k for k in range(len(level) - 1) if level[k] > 0 >= level[k + 1]]
    assert [frequency[k] >= 100e6 for k in falls] == [False, True, True]
    k = falls[1]
    first = frequency[k] + level[k] / (level[k] - level[k + 1]) * (frequency[k + 1] - frequency[k])
    assert printed["bw_ghz"] == pytest.approx(first / 1e9, rel=1e-4)
    assert printed["bw_ghz"] < 2.0


def test_peaking_is_taken_over_the_whole_band(dip_run):
    # The peak lies near 4.7 GHz, past the dip where the bandwidth is read
    printed, frequency, curve = dip_run
    reference = numpy.interp(100e6, frequency, curve)
    assert printed["zt_dbohm"] == pytest.approx(60.0, abs=0.01)
    assert printed["peaking_db"] == pytest.approx(curve.max() - reference, abs=1e-3)
    assert printed["peaking_db"] > 2

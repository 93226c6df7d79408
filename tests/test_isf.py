# ------------------------------------------------------------------
# test_isf.py  impulse sensitivity and noise file extraction
# ------------------------------------------------------------------
from pathlib import Path

import numpy as np
import pytest

from junrail import isf, spice
from junrail.measure import MeasureError
from junrail.rawfile import noise_by_device, read_ascii_raw

CASES = Path(__file__).parent / "cases"
PERIOD = 250e-12
CHARGE = 0.1e-15
BOLTZMANN = 1.380649e-23


def kicked_train(sensitivity, count=24, spacing=3 + 1 / 24):
    """Rising edges of a clock whose phase jumps by sensitivity(x) * charge at each kick."""
    kicks = isf.kick_times(1.03e-9, PERIOD, count, spacing)
    charges = isf.kick_charges(count, CHARGE)
    edges = 0.1e-9 + PERIOD * np.arange(int(kicks[-1] / PERIOD) + 6)
    for kick, charge in zip(kicks, charges):
        last = edges[edges < kick][-1]
        position = (kick - last) / PERIOD
        shift = -sensitivity(position) * charge * PERIOD / (2 * np.pi)
        edges = np.where(edges > kick, edges + shift, edges)
    return edges, kicks, charges


# ------------------------------------------------------------------
# Kicks
# ------------------------------------------------------------------

def test_kick_pwl_carries_the_charge():
    text = isf.kick_pwl([1e-9, 2e-9], isf.kick_charges(2, CHARGE), 4e-12)
    values = np.array(text.split(), float).reshape(-1, 2)
    areas = 0.5 * (values[1:, 1] + values[:-1, 1]) * np.diff(values[:, 0])
    assert np.sum(areas[values[1:, 0] < 1.5e-9]) == pytest.approx(CHARGE, rel=1e-6)
    assert np.sum(areas) == pytest.approx(0.0, abs=1e-9 * CHARGE)


def test_kicks_too_close():
    with pytest.raises(MeasureError):
        isf.kick_times(0.0, PERIOD, 10, 2.0)


# ------------------------------------------------------------------
# Sensitivity
# ------------------------------------------------------------------

def test_isf_recovers_a_known_function():
    def truth(x):
        return 1e14 * (0.1 + np.cos(2 * np.pi * x) + 0.3 * np.sin(4 * np.pi * x))

    edges, kicks, charges = kicked_train(truth)
    positions, gamma = isf.isf_from_edges(edges, kicks, PERIOD * 1.0004, charges)
    assert len(positions) == len(kicks)
    assert np.all(np.diff(positions) >= 0)
    assert gamma == pytest.approx(truth(positions), rel=1e-6, abs=1e8)


def test_isf_sign_advance_is_positive():
    edges, kicks, charges = kicked_train(lambda x: 1e14 + 0 * x)
    _, gamma = isf.isf_from_edges(edges, kicks, PERIOD, charges)
    assert np.all(gamma > 0)
    edges, kicks, charges = kicked_train(lambda x: -1e14 + 0 * x)
    _, gamma = isf.isf_from_edges(edges, kicks, PERIOD, charges)
    assert np.all(gamma < 0)
    _, gamma = isf.isf_from_edges(edges, kicks, PERIOD, -charges)
    assert np.all(gamma > 0)


def test_isf_missing_edges_fail():
    edges, kicks, charges = kicked_train(lambda x: 1e14 + 0 * x)
    cut = edges[edges < kicks[5] + 0.5 * PERIOD]
    with pytest.raises(MeasureError):
        isf.isf_from_edges(cut, kicks, PERIOD, charges)


def test_fourier_fit_reproduces_and_needs_points():
    x = np.linspace(0, 1, 24, endpoint=False)
    gamma = np.cos(2 * np.pi * x) + 0.2
    fit, residual = isf.fourier_fit(x, gamma, harmonics=4)
    assert residual < 1e-9
    assert fit(np.array([0.125]))[0] == pytest.approx(np.cos(np.pi / 4) + 0.2, rel=1e-9)
    with pytest.raises(MeasureError):
        isf.fourier_fit(x[:8], gamma[:8], harmonics=4)


# ------------------------------------------------------------------
# Noise files
# ------------------------------------------------------------------

def test_resistor_noise_from_ngspice(tmp_path):
    spice.run_deck(tmp_path, "noise", (CASES / "noise_resistor.sp").read_text(), ["noise_resistor.raw"])
    frequency, devices = noise_by_device(tmp_path / "noise_resistor.raw", "r")
    assert sorted(devices) == ["r1", "r2"]
    expected = 0.5 * np.sqrt(4 * BOLTZMANN * 300.15 * 10e3)
    for density in devices.values():
        assert density == pytest.approx(np.full(len(frequency), expected), rel=1e-4)


def test_raw_missing_and_cut(tmp_path):
    with pytest.raises(MeasureError):
        read_ascii_raw(tmp_path / "absent.raw")
    spice.run_deck(tmp_path, "noise", (CASES / "noise_resistor.sp").read_text(), ["noise_resistor.raw"])
    lines = (tmp_path / "noise_resistor.raw").read_text().splitlines()
    (tmp_path / "cut.raw").write_text("\n".join(lines[:-3]) + "\n")
    with pytest.raises(MeasureError):
        read_ascii_raw(tmp_path / "cut.raw")
    (tmp_path / "bad.raw").write_text("\n".join(lines[:-1] + ["\tnan"]) + "\n")
    with pytest.raises(MeasureError):
        read_ascii_raw(tmp_path / "bad.raw")


def test_noise_prefix_not_found(tmp_path):
    spice.run_deck(tmp_path, "noise", (CASES / "noise_resistor.sp").read_text(), ["noise_resistor.raw"])
    with pytest.raises(MeasureError):
        noise_by_device(tmp_path / "noise_resistor.raw", "n.xring")

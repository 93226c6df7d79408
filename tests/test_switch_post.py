# ------------------------------------------------------------------
# test_switch_post.py  known-answer cases for the switch bench figures
# ------------------------------------------------------------------
import importlib.util
from pathlib import Path

import numpy as np
import pytest

from junrail.measure import MeasureError

SPEC = importlib.util.spec_from_file_location(
    "switch_post", Path(__file__).resolve().parent.parent / "benches" / "switch_post.py")
switch_post = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(switch_post)

VDD = 0.7
PS = 1e-12
NS = 1e-9
STEP = 0.5 * PS
EDGE = 4 * PS


# ---------------------------------------------------------------- waveforms
def square(time, edges, start_high=False):
    """Rail-to-rail wave with linear 4 ps edges at the given times."""
    level = np.full_like(time, VDD if start_high else 0.0)
    high = start_high
    for edge in edges:
        ramp = np.clip((time - edge) / EDGE + 0.5, 0.0, 1.0)
        level = level - ramp * VDD if high else level + ramp * VDD
        high = not high
    return level


def wave_of(edges, fast_period=250 * PS, stop=None, start_high=False):
    stop = stop if stop is not None else edges[-1] + 300 * PS
    time = np.arange(0.0, stop, STEP)
    return {"time": time, "v(out)": square(time, edges, start_high),
            "fast_period": np.full_like(time, fast_period)}


def clock_edges(first, high, low, count):
    edges = []
    for k in range(count):
        rise = first + k * (high + low)
        edges += [rise, rise + high]
    return edges


# ---------------------------------------------------------------- narrowest pulse
def test_narrowest_finds_a_short_high_pulse():
    edges = clock_edges(100 * PS, 125 * PS, 125 * PS, 3)
    edges[2:4] = [edges[2], edges[2] + 100 * PS]
    share = switch_post.narrowest(wave_of(edges), VDD)
    assert share == pytest.approx(0.40, abs=0.005)


def test_narrowest_finds_a_short_low_pulse():
    edges = [100 * PS, 225 * PS, 315 * PS, 440 * PS, 565 * PS, 690 * PS]
    share = switch_post.narrowest(wave_of(edges), VDD)
    assert share == pytest.approx(0.36, abs=0.005)


def test_narrowest_uses_the_fast_period():
    edges = clock_edges(100 * PS, 111.1 * PS, 111.1 * PS, 4)
    share = switch_post.narrowest(wave_of(edges, fast_period=222.2 * PS), VDD)
    assert share == pytest.approx(0.50, abs=0.005)


def test_narrowest_needs_a_positive_period():
    edges = clock_edges(100 * PS, 125 * PS, 125 * PS, 3)
    with pytest.raises(MeasureError):
        switch_post.narrowest(wave_of(edges, fast_period=0.0), VDD)


# ---------------------------------------------------------------- steady pulses
def test_last_pulses_keeps_high_and_low_apart():
    edges = clock_edges(100 * PS, 112 * PS, 138 * PS, 4) + [100 * PS + 4 * 250 * PS]
    high, low = switch_post.last_pulses(wave_of(edges), VDD)
    assert high == pytest.approx(112 * PS, abs=1 * PS)
    assert low == pytest.approx(138 * PS, abs=1 * PS)


def test_last_pulses_reads_a_low_high_wave_the_same():
    edges = clock_edges(100 * PS, 138 * PS, 112 * PS, 4)
    high, low = switch_post.last_pulses(wave_of(edges, start_high=True), VDD)
    assert high == pytest.approx(112 * PS, abs=1 * PS)
    assert low == pytest.approx(138 * PS, abs=1 * PS)


def test_last_pulses_refuses_a_wave_that_ends_on_the_reference():
    edges = clock_edges(100 * PS, 125 * PS, 125 * PS, 3) + [2 * NS, 4 * NS, 6 * NS]
    with pytest.raises(MeasureError):
        switch_post.last_pulses(wave_of(edges), VDD)


def test_last_pulses_needs_a_complete_pulse():
    with pytest.raises(MeasureError):
        switch_post.last_pulses(wave_of([100 * PS]), VDD)


# ---------------------------------------------------------------- timeout
def stopped_wave(sel_fall, clears, stop=40 * NS):
    time = np.arange(0.0, stop, 2 * PS)
    ref_falls = np.arange(2 * NS, stop, 4 * NS)
    ref_edges = np.sort(np.concatenate((ref_falls, ref_falls + 2 * NS)))
    return {"time": time, "v(ref)": square(time, ref_edges, start_high=True),
            "v(sel)": square(time, [sel_fall], start_high=True),
            "v(xsw.pll_enable_b)": square(time, clears),
            "ref_period": np.full_like(time, 4 * NS)}


def test_timeout_counts_from_the_first_reference_rise():
    shortest, longest = switch_post.timeout_cycles(stopped_wave(1.6 * NS, [30.5 * NS]), VDD)
    assert shortest == pytest.approx(6.625, abs=0.005)
    assert longest == pytest.approx(7.625, abs=0.005)


def test_timeout_skips_a_clear_before_sel_falls():
    wave = stopped_wave(5.0 * NS, [1.0 * NS, 1.5 * NS, 25.0 * NS])
    shortest, longest = switch_post.timeout_cycles(wave, VDD)
    assert shortest == pytest.approx(4.25, abs=0.005)
    assert longest == pytest.approx(5.25, abs=0.005)


def test_timeout_fails_without_a_clear():
    with pytest.raises(MeasureError):
        switch_post.timeout_cycles(stopped_wave(1.6 * NS, []), VDD)


def test_timeout_fails_without_the_clear_column():
    wave = stopped_wave(1.6 * NS, [30.5 * NS])
    del wave["v(xsw.pll_enable_b)"]
    with pytest.raises(KeyError):
        switch_post.timeout_cycles(wave, VDD)


# ---------------------------------------------------------------- bench output
def test_main_fails_on_a_missing_case(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    with pytest.raises(MeasureError):
        switch_post.main()


def test_main_fails_on_a_garbled_case(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    for case in switch_post.CASES:
        (tmp_path / f"{case}.txt").write_text("time v(out) fast_period\n0 0.1 2.5e-10\n1e-12 abc 2.5e-10\n")
    with pytest.raises(MeasureError):
        switch_post.main()

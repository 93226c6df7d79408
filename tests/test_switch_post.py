# ------------------------------------------------------------------
# test_switch_post.py  known-answer cases for the switch bench figures
# ------------------------------------------------------------------
import importlib.util
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from junrail.measure import MeasureError

SCRIPT = Path(__file__).resolve().parent.parent / "benches" / "switch_post.py"
SPEC = importlib.util.spec_from_file_location("switch_post", SCRIPT)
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


# ---------------------------------------------------------------- recovery
def recovered_wave(out_edges):
    wave = stopped_wave(1.6 * NS, [30.5 * NS])
    wave["v(out)"] = square(wave["time"], out_edges, start_high=True)
    return wave


def test_recovery_pulse_is_the_first_high_pulse_after_the_clear():
    width = switch_post.recovery_pulse(recovered_wave([30.6 * NS, 36.0 * NS, 38.0 * NS]), VDD)
    assert width == pytest.approx(2.0 * NS, abs=5 * PS)


def test_recovery_pulse_refuses_a_short_pulse():
    with pytest.raises(MeasureError):
        switch_post.recovery_pulse(recovered_wave([30.6 * NS, 36.0 * NS, 37.0 * NS]), VDD)


def test_recovery_pulse_needs_a_whole_pulse():
    with pytest.raises(MeasureError):
        switch_post.recovery_pulse(recovered_wave([30.6 * NS, 36.0 * NS]), VDD)


# ---------------------------------------------------------------- starting state
HANDED_OVER = {"ref1_master": 1, "ref1_slave": 0, "ref2_master": 1, "ref2_slave": 1, "pll1_master": 1,
               "pll1_slave": 0, "pll2_master": 1, "pll2_slave": 0, "ref_request_b": 1, "pll_request_b": 1,
               "ref_enable_b": 0, "pll_enable_b": 1, "timeout_b": 1, "clear_b": 1}


def full_handover_wave(ref2_slave_from=None, level=0.0):
    """ref falls at 2, 6, 10 and 14 ns, and the reference side is released after the fall at 14 ns."""
    time = np.arange(0.0, 15 * NS, 2 * PS)
    wave = {"time": time, "v(ref)": square(time, np.arange(2 * NS, 15 * NS, 2 * NS), start_high=True)}
    for node, high in HANDED_OVER.items():
        wave[f"v(xsw.{node})"] = np.full_like(time, high * VDD)
    wave["v(xsw.ref_enable_b)"] = square(time, [6.05 * NS, 14.05 * NS], start_high=True)
    if ref2_slave_from is not None:
        wave["v(xsw.ref2_slave)"][time > ref2_slave_from] = level
    return wave


def start_wave(**changes):
    time = np.arange(0.0, 1 * NS, 2 * PS)
    levels = HANDED_OVER | changes
    return {f"v(xsw.{node})": np.full_like(time, level * VDD) for node, level in levels.items()}


def test_reached_state_is_read_before_the_last_reference_fall():
    reached = switch_post.reached_state(full_handover_wave(), VDD)
    difference, _ = switch_post.state_difference(reached, switch_post.start_state(start_wave()))
    assert difference == pytest.approx(0.0, abs=1e-6)


def test_state_difference_names_the_node():
    reached = switch_post.reached_state(full_handover_wave(), VDD)
    difference, node = switch_post.state_difference(reached, switch_post.start_state(start_wave(pll2_slave=1)))
    assert difference == pytest.approx(VDD, abs=1e-6)
    assert node == "v(xsw.pll2_slave)"


def test_reached_state_ignores_the_moments_after_the_fall():
    reached = switch_post.reached_state(full_handover_wave(14.02 * NS, 0.3), VDD)
    assert reached["v(xsw.ref2_slave)"] == pytest.approx(VDD, abs=1e-6)


def test_reached_state_sees_a_flop_that_flips_before_the_fall():
    reached = switch_post.reached_state(full_handover_wave(13.5 * NS, 0.3), VDD)
    assert reached["v(xsw.ref2_slave)"] == pytest.approx(0.3, abs=1e-6)


def test_reached_state_needs_a_release():
    wave = full_handover_wave()
    wave["v(xsw.ref_enable_b)"] = np.full_like(wave["time"], VDD)
    with pytest.raises(MeasureError):
        switch_post.reached_state(wave, VDD)


# ---------------------------------------------------------------- CPU
STAT = ("32547 (ngspice) S 32546 32501 27041 0 -1 4194304 21450 0 0 0 5064 16 0 0 20 0 1 0 "
        "3856158 103051264 23566 18446744073709551615 0 0 0 0 0 0 65536 6 1073741896 1 0 0 17 3 0 0 0 0 0\n")


def test_cpu_minutes_adds_user_and_system_ticks():
    log = "Total analysis time (seconds) = 31.1\n" + STAT + "Note: Simulation executed from .control section\n"
    assert switch_post.cpu_minutes(log, ticks_per_second=100) == pytest.approx(5080 / 100 / 60)


def test_cpu_minutes_reads_the_last_stat_line():
    log = STAT.replace(" 5064 16 ", " 100 0 ") + STAT
    assert switch_post.cpu_minutes(log, ticks_per_second=100) == pytest.approx(5080 / 100 / 60)


def test_cpu_minutes_fails_without_a_stat_line():
    with pytest.raises(MeasureError):
        switch_post.cpu_minutes("Total analysis time (seconds) = 31.1\n", ticks_per_second=100)


def test_cpu_minutes_fails_on_a_garbled_stat_line():
    with pytest.raises(MeasureError):
        switch_post.cpu_minutes(STAT.replace(" 5064 ", " 50x4 "), ticks_per_second=100)
    with pytest.raises(MeasureError):
        switch_post.cpu_minutes("32547 (ngspice) S 32546 32501\n", ticks_per_second=100)


# ---------------------------------------------------------------- bench output
def run_script(folder):
    environment = os.environ | {"SIGNOFF_DIR": str(folder), "SIGNOFF_VDD": str(VDD)}
    return subprocess.run([sys.executable, str(SCRIPT)], env=environment, capture_output=True, text=True)


def test_script_fails_without_run_log(tmp_path):
    done = run_script(tmp_path)
    assert done.returncode == 1
    assert "run.log" in done.stderr


def test_script_fails_on_a_garbled_cpu_line(tmp_path):
    (tmp_path / "run.log").write_text(STAT.replace(" 16 ", " sixteen "))
    done = run_script(tmp_path)
    assert done.returncode == 1
    assert "stat line" in done.stderr


def test_main_fails_on_a_missing_case(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    (tmp_path / "run.log").write_text(STAT)
    with pytest.raises(MeasureError, match="missing"):
        switch_post.main()


def test_main_fails_on_a_garbled_case(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    (tmp_path / "run.log").write_text(STAT)
    for case in switch_post.CASES:
        (tmp_path / f"{case}.txt").write_text("time v(out) fast_period\n0 0.1 2.5e-10\n1e-12 abc 2.5e-10\n")
    with pytest.raises(MeasureError):
        switch_post.main()

# ------------------------------------------------------------------
# test_corrector.py  known-answer cases for the corrector figures
# ------------------------------------------------------------------
from pathlib import Path

import numpy as np
import pytest
from scipy.optimize import brentq

from junrail import corrector, duty, spice
from junrail.measure import MeasureError

CASES = Path(__file__).parent / "cases"
VDD = 0.7
MID = VDD / 2
PS = 1e-12
PERIOD = 250 * PS

# corrector_noise.raw was written by ngspice from corrector_noise.sp, two
# 10 kohm resistors in a divider at 27 C, one of them inside xcorrector.
NOISE = CASES / "corrector_noise.raw"
HALF_DIVIDER = np.sqrt(4 * 1.380649e-23 * 300.15 * 10e3) / 2


def trapezoids(time, period, high, delay, edge=10 * PS, low=0.0, top=VDD):
    """Trapezoids whose mid-level high time is high, the first mid-level rise at delay."""
    count = int(time[-1] / period) + 2
    corners_t, corners_v = [-period], [low]
    for k in range(count):
        start = delay - edge / 2 + k * period
        corners_t += [start, start + edge, start + high, start + high + edge]
        corners_v += [low, top, top, low]
    return np.interp(time, corners_t, corners_v)


def held_wave(shift=5 * PS, gates=(0.32, 0.36), highs=(120 * PS, 130 * PS)):
    """ph0 and two buffer copies, the second rising shift earlier and falling shift later."""
    time = np.arange(0.0, 2100 * PS, PS)
    ph0 = trapezoids(time, PERIOD, PERIOD / 2, 30 * PS)
    wave = {"time": time, "v(ph0)": ph0}
    for copy, (gate, high) in enumerate(zip(gates, highs)):
        delay = 60 * PS - copy * shift
        name = "" if copy == 0 else f"_{copy}"
        wave[f"v(clk{name})"] = trapezoids(time, PERIOD, high, delay)
        wave[f"v(xbuffer{name}.gate)"] = gate + 0.9 * (ph0 - MID)
    return wave


def corner(tmp_path):
    (tmp_path / "header.spice").write_text("* header\n")
    (tmp_path / "cells.spice").write_text("* cells\n")
    return spice.Corner("tt", VDD, tmp_path / "header.spice", tmp_path / "cells.spice", tmp_path)


def two_poles(frequency, gain=250.0, first=10e3, second=30e6):
    s = 1j * frequency
    return gain / ((1 + s / first) * (1 + s / second))


def exact_crossing(gain, first=10e3, second=30e6):
    ugf = brentq(lambda f: abs(two_poles(f, gain, first, second)) - 1, first, 1e10)
    return ugf, 180 - np.degrees(np.arctan(ugf / first) + np.arctan(ugf / second))


# ---------------------------------------------------------------- listings
def test_read_printed_known_answer():
    point = corrector.read_printed(CASES / "corrector_op.txt", ["i(vcorrector)", "v(dcc)"])
    assert point["i(vcorrector)"] == pytest.approx(2.5623055990e-05)
    assert point["v(dcc)"] == pytest.approx(0.34742733678)


def test_read_printed_missing_name_fails():
    with pytest.raises(MeasureError, match="printed 0 times"):
        corrector.read_printed(CASES / "corrector_op.txt", ["v(park)"])


def test_read_printed_repeated_name_fails(tmp_path):
    path = tmp_path / "op.txt"
    path.write_text("v(dcc) = 0.30\nv(dcc) = 0.31\n")
    with pytest.raises(MeasureError, match="printed 2 times"):
        corrector.read_printed(path, ["v(dcc)"])


def test_read_printed_garbled_fails(tmp_path):
    path = tmp_path / "op.txt"
    path.write_text("v(dcc) = 0.30\nv(clk) = 3.5e-0x1\n")
    with pytest.raises(MeasureError, match="not numeric"):
        corrector.read_printed(path, ["v(dcc)"])
    path.write_text("v(dcc) 0.30\n")
    with pytest.raises(MeasureError, match="not a 'name = value' line"):
        corrector.read_printed(path, ["v(dcc)"])


def test_read_printed_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError, match="missing"):
        corrector.read_printed(tmp_path / "none.txt", ["v(dcc)"])


# ---------------------------------------------------------------- initial solution
def test_initial_solution_known_answer():
    values = corrector.initial_solution(CASES / "corrector_initial.log")
    assert values["xbuffer.gate"] == pytest.approx(0.005768)
    assert values["dcc_1"] == pytest.approx(0.39)
    assert not any("#" in name for name in values)
    corrector.check_rails(values, VDD)


def test_initial_solution_outside_the_rails_fails():
    values = corrector.initial_solution(CASES / "corrector_initial.log") | {"xbuffer.first": 1.2e16}
    with pytest.raises(spice.SpiceError, match="xbuffer.first"):
        corrector.check_rails(values, VDD)


def test_initial_solution_missing_or_garbled_fails(tmp_path):
    path = tmp_path / "run.log"
    path.write_text("Doing analysis at TEMP = 25\n")
    with pytest.raises(MeasureError, match="no initial transient solution"):
        corrector.initial_solution(path)
    text = (CASES / "corrector_initial.log").read_text().replace("0.392677", "0.39x677")
    path.write_text(text)
    with pytest.raises(MeasureError, match="not numeric"):
        corrector.initial_solution(path)
    with pytest.raises(MeasureError, match="missing"):
        corrector.initial_solution(tmp_path / "none.log")


# ---------------------------------------------------------------- complex and noise readers
def test_read_complex_known_answer(tmp_path):
    path = tmp_path / "loop.txt"
    path.write_text(" frequency loop_re loop_im\n 1e3 2.0 -1.0\n 1e4 1.0 -2.0\n 1e5 0.1 -0.5\n")
    frequency, loop = corrector.read_complex(path, "loop")
    assert frequency == pytest.approx([1e3, 1e4, 1e5])
    assert loop[1] == pytest.approx(1 - 2j)


def test_read_complex_missing_column_fails(tmp_path):
    path = tmp_path / "loop.txt"
    path.write_text(" frequency loop_re\n 1e3 2.0\n 1e4 1.0\n 1e5 0.1\n")
    with pytest.raises(MeasureError, match="loop_im"):
        corrector.read_complex(path, "loop")


def test_read_noise_splits_the_group():
    frequency, total, own = corrector.read_noise(NOISE)
    assert frequency == pytest.approx([1e3, 1e4, 1e5, 1e6])
    assert total == pytest.approx(np.sqrt(2) * HALF_DIVIDER, rel=1e-4)
    assert own == pytest.approx(HALF_DIVIDER, rel=1e-4)


def test_read_noise_without_the_group_fails():
    with pytest.raises(MeasureError, match="no device noise under"):
        corrector.read_noise(NOISE, group=".xbuffer.")


def test_read_noise_without_a_total_fails(tmp_path):
    path = tmp_path / "noise.raw"
    path.write_text(NOISE.read_text().replace("onoise_spectrum", "onoise_other"))
    with pytest.raises(MeasureError, match="no onoise_spectrum"):
        corrector.read_noise(path)


def test_read_noise_cut_short_fails(tmp_path):
    path = tmp_path / "noise.raw"
    path.write_text("\n".join(NOISE.read_text().splitlines()[:-12]) + "\n")
    with pytest.raises(MeasureError):
        corrector.read_noise(path)


# ---------------------------------------------------------------- buffer network
def test_input_network_from_the_buffer():
    network = corrector.input_network(corrector.BUFFER.read_text())
    assert network["ccouple"][1] == ["ph0", "gate"]
    assert network["rdcc"][1] == ["gate", "dcc"]
    assert network["rup"][1] == ["gate", "vdd"]
    assert network["rdown"][1] == ["gate", "0"]
    assert all(name.endswith("_model") for name, _, _ in network.values())


def test_input_network_missing_element_fails():
    text = corrector.BUFFER.read_text()
    text = "\n".join(line for line in text.splitlines() if not line.startswith("Rdown"))
    with pytest.raises(MeasureError, match="rdown"):
        corrector.input_network(text)


def test_input_network_unknown_net_fails():
    text = corrector.BUFFER.read_text().replace("Rup           gate     vdd", "Rup           gate     first")
    with pytest.raises(MeasureError, match="first"):
        corrector.input_network(text)


def test_network_lines_gate_load():
    lines = corrector.network_lines(0.9).splitlines()
    load = [line for line in lines if line.startswith("Cgate_load")]
    assert load == ["Cgate_load gate 0 {(10f*cscale)*0.111111}"]
    with pytest.raises(MeasureError, match="capacitive divider"):
        corrector.network_lines(1.2)


# ---------------------------------------------------------------- held copies
def test_window_mean_and_duty_known_answer():
    wave = held_wave()
    begin, end = corrector.ring_window(wave["time"], wave["v(ph0)"], MID, 200 * PS, 4)
    assert end - begin == pytest.approx(4 * PERIOD, rel=1e-9)
    assert duty.window_mean(wave["time"], wave["v(ph0)"], begin, end) == pytest.approx(MID, rel=1e-6)
    assert corrector.window_duty(wave["time"], wave["v(clk)"], MID, begin, end) == pytest.approx(0.48, abs=1e-6)


def test_ring_window_too_short_fails():
    wave = held_wave()
    with pytest.raises(MeasureError, match="rising ph0 edges"):
        corrector.ring_window(wave["time"], wave["v(ph0)"], MID, 200 * PS, 9)


def test_window_mean_outside_the_wave_fails():
    wave = held_wave()
    with pytest.raises(MeasureError, match="outside the wave"):
        duty.window_mean(wave["time"], wave["v(ph0)"], 1e-9, 3e-9)


def test_paired_shift_known_answer():
    first = np.arange(5) * PERIOD + 60 * PS
    assert corrector.paired_shift(first, first - 5 * PS, PERIOD) == pytest.approx(-5 * PS)


def test_paired_shift_unpaired_edges_fail():
    first = np.arange(5) * PERIOD + 60 * PS
    with pytest.raises(MeasureError, match="do not pair"):
        corrector.paired_shift(first, first + 0.4 * PERIOD, PERIOD)


def test_slope_from_copies_known_answer():
    wave = held_wave()
    figures, frequency = corrector.copy_figures(wave, VDD, 200 * PS, 4)
    assert frequency == pytest.approx(4e9, rel=1e-6)
    slope = corrector.slope_from_copies(figures, frequency, (0.31, 0.39), 0.5555)
    assert slope.gate == pytest.approx((0.32, 0.36), abs=1e-6)
    assert slope.duty_per_gate == pytest.approx(1.0, rel=1e-4)
    assert slope.duty_per_dcc == pytest.approx(0.5555, rel=1e-4)
    assert slope.mean_per_gate == pytest.approx(0.7, rel=1e-4)
    assert slope.edge_per_gate == pytest.approx(-125 * PS, rel=1e-4)
    assert slope.fall_per_gate == pytest.approx(125 * PS, rel=1e-4)
    assert slope.coupling == pytest.approx(0.9, rel=1e-6)


def test_slope_from_copies_catches_a_doubled_gate_spread():
    slope = corrector.slope_from_copies(corrector.copy_figures(held_wave(), VDD, 200 * PS, 4)[0], 4e9,
                                        (0.31, 0.39), 0.5555)
    wider = corrector.slope_from_copies(corrector.copy_figures(held_wave(gates=(0.32, 0.40)), VDD, 200 * PS, 4)[0],
                                        4e9, (0.31, 0.39), 0.5555)
    assert wider.duty_per_gate == pytest.approx(slope.duty_per_gate / 2, rel=1e-4)
    assert wider.edge_per_dcc == pytest.approx(slope.edge_per_dcc / 2, rel=1e-4)


def test_slope_from_copies_equal_gates_fail():
    figures, frequency = corrector.copy_figures(held_wave(gates=(0.34, 0.34)), VDD, 200 * PS, 4)
    with pytest.raises(MeasureError, match="too little for a slope"):
        corrector.slope_from_copies(figures, frequency, (0.31, 0.39), 0.5555)


def test_copy_figures_missing_column_fails():
    wave = held_wave()
    del wave["v(xbuffer_1.gate)"]
    with pytest.raises(MeasureError, match="xbuffer_1.gate"):
        corrector.copy_figures(wave, VDD, 200 * PS, 4)


def test_copy_figures_garbled_wave_fails():
    wave = held_wave()
    wave["v(clk_1)"][700] = np.nan
    with pytest.raises(MeasureError):
        corrector.copy_figures(wave, VDD, 200 * PS, 4)


# ---------------------------------------------------------------- loop gain
def test_unity_crossing_known_answer():
    frequency = np.logspace(3, 9, 121)
    ugf, margin = corrector.unity_crossing(frequency, two_poles(frequency))
    exact_ugf, exact_margin = exact_crossing(250.0)
    assert ugf == pytest.approx(exact_ugf, rel=5e-3)
    assert margin == pytest.approx(exact_margin, abs=0.5)


def test_unity_crossing_catches_a_doubled_gain():
    frequency = np.logspace(3, 9, 121)
    ugf, _ = corrector.unity_crossing(frequency, two_poles(frequency, gain=500.0))
    assert ugf == pytest.approx(exact_crossing(500.0)[0], rel=5e-3)
    assert ugf > 1.8 * exact_crossing(250.0)[0]


def test_unity_crossing_positive_feedback_fails():
    frequency = np.logspace(3, 9, 121)
    with pytest.raises(MeasureError, match="not a negative feedback"):
        corrector.unity_crossing(frequency, -two_poles(frequency))


def test_unity_crossing_without_a_crossing_fails():
    frequency = np.logspace(3, 5, 41)
    with pytest.raises(MeasureError, match="does not cross unity"):
        corrector.unity_crossing(frequency, two_poles(frequency))


def test_unity_crossing_garbled_fails():
    frequency = np.logspace(3, 9, 121)
    loop = two_poles(frequency)
    loop[10] = np.nan
    with pytest.raises(MeasureError, match="finite"):
        corrector.unity_crossing(frequency, loop)


def test_dc_value_flat_and_moving():
    frequency = np.array([1e-3, 1e-2, 1e-1])
    assert corrector.dc_value(frequency, np.array([2.0e-20, 2.0e-20, 1.9e-20])) == pytest.approx(2.0e-20)
    with pytest.raises(MeasureError, match="still moves"):
        corrector.dc_value(frequency, np.array([2.0, 1.0, 0.5]))


# ---------------------------------------------------------------- timing noise
def test_timing_noise_known_answer():
    frequency = np.logspace(3, 9, 61)
    gate = np.full(frequency.shape, 1e-7)
    noise = corrector.timing_noise(frequency, gate, gate / 2, 1e-10)
    assert noise.psd == pytest.approx(np.full(frequency.shape, 1e-34))
    assert noise.rms == pytest.approx(np.sqrt(1e-34 * (100e6 - 10e3)), rel=1e-6)
    assert noise.corrector_rms == pytest.approx(noise.rms / 2, rel=1e-6)


def test_timing_noise_catches_a_doubled_edge_shift():
    frequency = np.logspace(3, 9, 61)
    gate = 1e-7 * np.sqrt(1e4 / frequency)
    single = corrector.timing_noise(frequency, gate, gate, 1e-10)
    double = corrector.timing_noise(frequency, gate, gate, 2e-10)
    assert double.rms == pytest.approx(2 * single.rms, rel=1e-9)


def test_timing_noise_short_sweep_fails():
    frequency = np.logspace(5, 9, 41)
    gate = np.full(frequency.shape, 1e-7)
    with pytest.raises(MeasureError, match="noise covers"):
        corrector.timing_noise(frequency, gate, gate, 1e-10)


def test_phase_psd_known_answer_and_range():
    frequency = np.logspace(3, 9, 61)
    noise = corrector.timing_noise(frequency, np.full(frequency.shape, 1e-7), np.full(frequency.shape, 1e-7), 1e-10)
    assert noise.phase_psd([1e6], 4e9) == pytest.approx([(2 * np.pi * 4e9) ** 2 * 1e-34], rel=1e-9)
    with pytest.raises(MeasureError, match="outside"):
        noise.phase_psd([10.0], 4e9)


# ---------------------------------------------------------------- decks
def test_slope_deck_holds_one_buffer_on_ph0(tmp_path):
    text = corrector.slope_deck(corner(tmp_path), 5, (0.39, 0.31, 0.43), (0.31, 0.39), (0.01, 0.05), 1.8, "out.txt")
    assert "Xbuffer ph0 dcc clk vdd 0 out_buffer" in text
    assert "Xbuffer_1 ph0_copy dcc_1 clk_1 vdd 0 out_buffer" in text
    assert "Ecopy ph0_copy 0 ph0 0 1" in text
    assert ".ic v(xbuffer.gate)=0.010000 v(xbuffer_1.gate)=0.050000" in text
    assert "Ven5 en5 0 0.7000" in text and "Ven6 en6 0 0.0000" in text


def test_loop_deck_breaks_at_the_linear_buffer(tmp_path):
    slope = corrector.DutySlope(4e9, (0.31, 0.39), (0.32, 0.36), (0.336, 0.364), (0.48, 0.52), 0.5555, 0.9,
                                -1e-10, 0.8e-10, 0.0)
    text = corrector.loop_deck(corner(tmp_path), slope, "op.txt", "loop.txt")
    assert "Bclk clk_drive 0 v = 0.336000 + 0.700000 * (v(gate_dc) - 0.320000)" in text
    assert "Vidle xcorrector.idle 0 0" in text
    assert "Cgate_load gate 0 {(10f*cscale)*0.111111}" in text
    assert f".include {corrector.ROOT / 'circuits' / 'duty_corrector.sp'}" in text

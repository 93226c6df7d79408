# ------------------------------------------------------------------
# test_duty.py  known-answer cases for the duty-cycle bench
# ------------------------------------------------------------------
from pathlib import Path

import numpy as np
import pytest

from junrail import duty, spice
from junrail.measure import MeasureError

VDD = 0.7
MID = VDD / 2
PS = 1e-12


def square(period, high, edge=10 * PS, delay=30 * PS, count=8, step=PS):
    """Trapezoids whose mid-level high time is high, sampled every step."""
    corners_t, corners_v = [0.0], [0.0]
    for k in range(count):
        start = delay + k * period
        corners_t += [start, start + edge, start + high, start + high + edge]
        corners_v += [0.0, VDD, VDD, 0.0]
    time = np.arange(0.0, delay + count * period, step)
    return time, np.interp(time, corners_t, corners_v)


def corner(tmp_path):
    for name in ("header.spice", "cells.spice"):
        (tmp_path / name).touch()
    return spice.Corner("tt", VDD, tmp_path / "header.spice", tmp_path / "cells.spice", tmp_path)


# ---------------------------------------------------------------- settled_duty
def test_settled_duty_known_answer():
    time, value = square(250 * PS, 100 * PS)
    value_duty, count = duty.settled_duty(time, value, MID, 200 * PS)
    assert value_duty == pytest.approx(0.40, abs=1e-4)
    assert count == 6


def test_settled_duty_inverted_wave_reads_the_complement():
    time, value = square(250 * PS, 100 * PS)
    value_duty, _ = duty.settled_duty(time, VDD - value, MID, 200 * PS)
    assert value_duty == pytest.approx(0.60, abs=1e-4)


def test_settled_duty_skips_periods_before_start():
    # the first period is 30 % high, the rest 40 %
    time, value = square(250 * PS, 100 * PS)
    early = (time > 30 * PS) & (time < 280 * PS)
    shortened = value.copy()
    shortened[early & (time > 105 * PS)] = 0.0
    assert duty.settled_duty(time, shortened, MID, 0.0)[0] < 0.39
    assert duty.settled_duty(time, shortened, MID, 200 * PS)[0] == pytest.approx(0.40, abs=1e-4)


def test_settled_duty_needs_a_whole_period():
    time, value = square(250 * PS, 100 * PS, count=2)
    with pytest.raises(MeasureError):
        duty.settled_duty(time, value, MID, 200 * PS)


def test_settled_duty_rejects_a_garbled_wave():
    time, value = square(250 * PS, 100 * PS)
    value[40] = np.nan
    with pytest.raises(MeasureError):
        duty.settled_duty(time, value, MID, 0.0)


# ---------------------------------------------------------------- pooled_frequency
def test_pooled_frequency_known_answer():
    time, value = square(250 * PS, 125 * PS)
    late_time, late = square(250 * PS, 125 * PS, delay=80 * PS)
    wave = {"time": time, "v(a)": value, "v(b)": np.interp(time, late_time, late)}
    assert duty.pooled_frequency(wave, ["v(a)", "v(b)"], MID, 200 * PS) == pytest.approx(4e9, rel=1e-6)


def test_pooled_frequency_half_rate():
    time, value = square(500 * PS, 250 * PS)
    wave = {"time": time, "v(a)": value}
    assert duty.pooled_frequency(wave, ["v(a)"], MID, 0.0) == pytest.approx(2e9, rel=1e-6)


def test_pooled_frequency_missing_column_or_edges_fails():
    time, value = square(250 * PS, 125 * PS, count=2)
    with pytest.raises(MeasureError):
        duty.pooled_frequency({"time": time, "v(a)": value}, ["v(clk)"], MID, 0.0)
    with pytest.raises(MeasureError):
        duty.pooled_frequency({"time": time, "v(a)": value}, ["v(a)"], MID, 0.0)


# ---------------------------------------------------------------- spread
def test_spread_uses_n_minus_one_in_any_order():
    assert duty.spread([1.0, 2.0, 3.0, 4.0]) == pytest.approx(1.2909944, rel=1e-6)
    assert duty.spread([4.0, 1.0, 3.0, 2.0]) == pytest.approx(1.2909944, rel=1e-6)


def test_spread_needs_two_finite_values():
    with pytest.raises(MeasureError):
        duty.spread([1.0])
    with pytest.raises(MeasureError):
        duty.spread([1.0, float("nan")])


# ---------------------------------------------------------------- operating point
def test_operating_point_listing(tmp_path):
    listing = tmp_path / "op.txt"
    listing.write_text("pbias = 4.2910e-01\nNFIX = 3.1183e-01\nvdd#branch = -1.2e-03\n"
                       "xpbias.rep = 3.4929e-01\n\n")
    values = duty.read_operating_point(listing)
    assert values == {"pbias": pytest.approx(0.4291), "nfix": pytest.approx(0.31183),
                      "xpbias.rep": pytest.approx(0.34929)}


@pytest.mark.parametrize("text", ["nfix = 0.31\n", "pbias = 0.43\nnfix = oops\n", "pbias 0.43\nnfix = 0.31\n",
                                  "pbias = nan\nnfix = 0.31\n", ""])
def test_operating_point_listing_missing_or_garbled(tmp_path, text):
    listing = tmp_path / "op.txt"
    listing.write_text(text)
    with pytest.raises(MeasureError):
        duty.read_operating_point(listing)


def test_operating_point_listing_absent(tmp_path):
    with pytest.raises(MeasureError):
        duty.read_operating_point(tmp_path / "none.txt")


def test_nodeset_lines():
    lines = duty.nodeset({"b": 0.5, "a": 0.25, "c": 0.125}, per_line=2).splitlines()
    assert lines == [".nodeset v(a)=0.250000 v(b)=0.500000", ".nodeset v(c)=0.125000"]


# ---------------------------------------------------------------- decks
def test_held_deck_sets_every_run(tmp_path):
    runs = [duty.HeldRun(3, 0.39, 0.31, 0.43, 0.97, 0.35), duty.HeldRun(6, 0.38, 0.31, 0.42, 0.71, 0.40)]
    text = duty.held_deck(corner(tmp_path), "check", runs, 2, "check")
    assert text.count("tran 1p") == 2
    assert "tran 1p 0.9700n 0 2p" in text and "tran 1p 0.7100n 0 2p" in text
    assert "alter Ven3 dc = 0.7000" in text and "alter Ven4 dc = 0.0000" in text
    assert "alter Ven6 dc = 0.7000" in text and "alter Ven7 dc = 0.0000" in text
    assert "alter Vpbias dc = 0.420000" in text
    assert "wrdata check_1.txt v(clk) v(ph0)" in text
    assert "ring_vco.sp" in text and "out_buffer" in text


def test_held_levels_follow_the_held_phases():
    assert duty.held_levels(VDD) == {"xbuffer.first": VDD, "xbuffer.second": 0.0, "xbuffer.third": VDD, "clk": 0.0,
                                     "xring.dl1": 0.0, "xring.dl2": VDD, "xring.dl3": 0.0, "xring.dl4": VDD}


def test_held_deck_starts_from_the_levels_and_a_solution(tmp_path):
    run = duty.HeldRun(6, 0.35, 0.31, 0.42, 0.8, 0.35)
    text = duty.held_deck(corner(tmp_path), "check", [run], 2, "check", {"xring.x0.pu": 0.25, "clk": 0.01})
    assert "v(xring.x0.pu)=0.250000" in text and "v(clk)=0.010000" in text
    assert "v(xbuffer.first)=0.700000" in text and "v(xring.dl2)=0.700000" in text
    assert ".ic v(ph0)=0 v(ph1)=0.7 v(ph2)=0 v(ph3)=0.7 v(ph4)=0" in text


SOLUTION = """Initial Transient Solution
--------------------------

Node                                   Voltage
----                                   -------
vdd                                      0.7
xring.x0.pu                            0.20509
ph0                                          0
xbuffer.first                          0.699974
clk                                5.97304e-05
vdd#branch                        -0.00110969

No. of Data Rows : 409
Initial Transient Solution
--------------------------

Node                                   Voltage
----                                   -------
clk                                      0.5
"""


def test_initial_solution_reads_the_first_table(tmp_path):
    log = tmp_path / "run.log"
    log.write_text(SOLUTION)
    assert duty.initial_solution(log) == {"xring.x0.pu": pytest.approx(0.20509),
                                          "xbuffer.first": pytest.approx(0.699974),
                                          "clk": pytest.approx(5.97304e-05)}


@pytest.mark.parametrize("text", ["", "no. of data rows : 1\n", SOLUTION.replace("0.20509", "nan"),
                                  SOLUTION.replace("0.20509", "0.2 V"), "Initial Transient Solution\nvdd 0.7\n"])
def test_initial_solution_missing_or_garbled(tmp_path, text):
    log = tmp_path / "run.log"
    log.write_text(text)
    with pytest.raises(MeasureError):
        duty.initial_solution(log)


def test_bias_deck_lists_the_operating_point(tmp_path):
    text = duty.bias_deck(corner(tmp_path), 5, 0.3875, "listing.txt")
    assert "\nop\n" in text and "print all > listing.txt" in text
    assert "Vnbias nbias 0 0.387500" in text
    assert "ring_vco" not in text


# ---------------------------------------------------------------- corrector bench helpers
CASES = Path(__file__).resolve().parent / "cases"


def bench_module():
    import importlib.util
    path = Path(__file__).resolve().parent.parent / "benches" / "duty.py"
    spec = importlib.util.spec_from_file_location("duty_bench", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_whole_periods_and_window_mean_known_answer():
    time, value = square(250 * PS, 100 * PS)
    begin, end = duty.whole_periods(time, value, MID, 200 * PS)
    assert end - begin == pytest.approx(6 * 250 * PS, rel=1e-6)
    # symmetric 10 ps edges keep the mean at the duty at vdd/2
    assert duty.window_mean(time, value, begin, end) == pytest.approx(0.40 * VDD, rel=1e-4)
    assert duty.window_mean(time, VDD - value, begin, end) == pytest.approx(0.60 * VDD, rel=1e-4)


def test_window_mean_of_a_ramp_between_samples():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    assert duty.window_mean(time, 2 * time, 0.5, 2.5) == pytest.approx(3.0)


@pytest.mark.parametrize("begin, end", [(-1.0, 1.0), (1.0, 4.0), (2.0, 1.0)])
def test_window_mean_outside_the_wave_fails(begin, end):
    time = np.array([0.0, 1.0, 2.0, 3.0])
    with pytest.raises(MeasureError):
        duty.window_mean(time, time, begin, end)


def test_window_mean_garbled_fails():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    with pytest.raises(MeasureError):
        duty.window_mean(time, np.array([0.0, np.nan, 1.0, 1.0]), 0.0, 3.0)
    with pytest.raises(MeasureError):
        duty.window_mean(time, time[:3], 0.0, 2.0)


def test_held_point_reads_duty_and_means():
    time, value = square(250 * PS, 100 * PS)
    wave = {"time": time, "v(clk)": value, "v(gate)": np.full_like(time, 0.3)}
    point = duty.held_point(wave, MID, 200 * PS, ["v(gate)", "v(clk)"])
    assert point["duty"] == pytest.approx(0.40, abs=1e-4)
    assert point["means"]["v(gate)"] == pytest.approx(0.3)
    assert point["means"]["v(clk)"] == pytest.approx(0.28, rel=1e-4)
    with pytest.raises(MeasureError):
        duty.held_point(wave, MID, 200 * PS, ["v(avg)"])


# ---------------------------------------------------------------- lines
def test_solve_level_known_answer_in_either_order():
    points = [(0.30, 0.48), (0.40, 0.52)]
    for order in (points, points[::-1]):
        level, slope = duty.solve_level(order, 0.50)
        assert level == pytest.approx(0.35)
        assert slope == pytest.approx(0.4)
    assert duty.solve_level([(0.30, 0.52), (0.40, 0.48)], 0.50)[1] == pytest.approx(-0.4)
    assert duty.at(points, 0.45) == pytest.approx(0.54)


def test_solve_level_bounds_and_bad_points_fail():
    with pytest.raises(MeasureError):
        duty.solve_level([(0.30, 0.48), (0.40, 0.52)], 0.60, low=0.0, high=0.5)
    with pytest.raises(MeasureError):
        duty.solve_level([(0.30, 0.48), (0.40, 0.48)], 0.50)
    with pytest.raises(MeasureError):
        duty.solve_level([(0.30, 0.48), (0.30, 0.52)], 0.50)
    with pytest.raises(MeasureError):
        duty.solve_level([(0.30, 0.48)], 0.50)
    with pytest.raises(MeasureError):
        duty.solve_level([(0.30, np.nan), (0.40, 0.52)], 0.50)


# ---------------------------------------------------------------- drift
def test_projected_drift_known_answer():
    # 1 mV/us of dcc and 0.4 per volt of duty give 0.012 % in 300 ns
    assert duty.projected_drift(1e3, 0.4) == pytest.approx(0.012)
    assert duty.projected_drift(-1e3, 0.4) == pytest.approx(0.012)
    assert duty.projected_drift(1e3, 0.4, 600e-9) == pytest.approx(0.024)
    with pytest.raises(MeasureError):
        duty.projected_drift(np.nan, 0.4)


# ---------------------------------------------------------------- levels and edges
def levels_wave(high, low, period=250 * PS, count=8):
    time, value = square(period, period / 2, count=count)
    return time, low + value * (high - low) / VDD


def test_swing_reach_known_answer_in_both_orders():
    time, value = levels_wave(0.63, 0.07)
    assert duty.swing_reach(time, value, VDD, 100 * PS) == pytest.approx((0.9, 0.9))
    time, value = levels_wave(0.70, 0.14)
    assert duty.swing_reach(time, value, VDD, 100 * PS) == pytest.approx((1.0, 0.8))
    time, value = levels_wave(0.56, 0.0)
    assert duty.swing_reach(time, value, VDD, 100 * PS) == pytest.approx((0.8, 1.0))


def test_swing_reach_takes_the_least_pulse():
    time, value = levels_wave(0.70, 0.0)
    pulse = (time > 520 * PS) & (time < 670 * PS)
    value[pulse] = np.minimum(value[pulse], 0.49)
    assert duty.swing_reach(time, value, VDD, 100 * PS)[0] == pytest.approx(0.7, abs=1e-3)


def test_swing_reach_of_a_stuck_wave_is_below_half():
    time = np.arange(0.0, 1e-9, PS)
    high, low = duty.swing_reach(time, np.full_like(time, 0.1), VDD, 0.0)
    assert high == pytest.approx(0.1 / VDD) and low == pytest.approx(0.6 / VDD)
    with pytest.raises(MeasureError):
        duty.swing_reach(time, np.where(time > 5e-10, np.nan, 0.1), VDD, 0.0)


def test_edge_count_and_rail_distance():
    time, value = square(250 * PS, 100 * PS, count=4)
    assert duty.edge_count(time, value, MID) == 8
    flat = np.full_like(time, 0.002)
    assert duty.edge_count(time, flat, MID) == 0
    assert duty.rail_distance(time, flat, VDD) == pytest.approx(0.002)
    assert duty.rail_distance(time, VDD - flat, VDD) == pytest.approx(0.002)
    assert duty.rail_distance(time, np.where(time > 500 * PS, 0.3, 0.002), VDD) == pytest.approx(0.3)
    assert duty.rail_distance(time, np.where(time > 500 * PS, 0.3, 0.002), VDD, 400 * PS) == pytest.approx(0.3)
    with pytest.raises(MeasureError):
        duty.rail_distance(time, np.where(time > 500 * PS, np.nan, 0.0), VDD)


# ---------------------------------------------------------------- settling
def test_settling_time_known_answer():
    starts = np.arange(40) * 1e-9
    duties = 0.5 + 0.04 * np.exp(-starts / 5e-9)
    settle, final = duty.settling_time(starts, duties, 0.001)
    # 0.04 exp(-t / 5 ns) falls below 0.001 after 18.4 ns, so the first period inside starts at 19 ns
    assert settle == pytest.approx(19e-9)
    assert final == pytest.approx(0.5, abs=1e-4)
    rising = 0.5 - 0.04 * np.exp(-starts / 5e-9)
    assert duty.settling_time(starts, rising, 0.001)[0] == pytest.approx(19e-9)


def test_settling_time_unsettled_or_short_fails():
    starts = np.arange(20) * 1e-9
    with pytest.raises(MeasureError):
        duty.settling_time(starts, 0.5 + 0.01 * starts / 1e-9, 0.001)
    with pytest.raises(MeasureError):
        duty.settling_time(starts[:5], np.full(5, 0.5), 0.001)


def test_period_duties_per_period():
    time, value = square(250 * PS, 100 * PS)
    starts, duties = duty.period_duties(time, value, MID, 200 * PS)
    assert len(starts) == 6 and np.allclose(duties, 0.4, atol=1e-4)
    assert np.allclose(np.diff(starts), 250 * PS)


# ---------------------------------------------------------------- divider replay
def test_replay_period_is_one_whole_period():
    time, value = square(250 * PS, 100 * PS)
    points, values = duty.replay_period(time, value, MID, 200 * PS)
    assert points[0] == 0.0 and points[-1] == pytest.approx(250 * PS, rel=1e-6)
    assert values[0] == values[-1] == MID
    high = points[1:-1][values[1:-1] >= MID]
    assert high[-1] - high[0] == pytest.approx(100 * PS, abs=2 * PS)
    with pytest.raises(MeasureError):
        duty.replay_period(time, value, MID, 2e-9)


# ---------------------------------------------------------------- unit merge
def test_merged_offset_known_answer():
    # 1, 1 and 2 fins at +10, -10 and 0 mV pass the current of 0.888 mV in weak inversion
    assert duty.merged_offset([1, 1, 2], [0.01, -0.01, 0.0]) == pytest.approx(8.882e-4, rel=1e-3)
    assert duty.merged_offset([2, 1, 1], [0.0, -0.01, 0.01]) == pytest.approx(8.882e-4, rel=1e-3)
    assert duty.merged_offset([3, 1], [0.005, 0.005]) == pytest.approx(0.005)
    with pytest.raises(MeasureError):
        duty.merged_offset([], [])
    with pytest.raises(MeasureError):
        duty.merged_offset([1, 1], [0.01, np.nan])


def test_merge_units_of_the_corrector_only():
    text, removed = duty.merge_units((CASES / "duty_units.sp").read_text())
    lines = text.splitlines()
    assert removed == 3
    sense = [line for line in lines if line.startswith("Nsense_avg")]
    assert len(sense) == 1 and "nfin=4" in sense[0]
    assert float(sense[0].split("delvtrand=")[1]) == pytest.approx(8.882e-4, rel=1e-3)
    assert any(line.startswith("Nsense_ref1") and "delvtrand=5.000000e-03" in line for line in lines)
    assert [line for line in lines if line.startswith("Nout")] == ["Nout1 dcc integ osrc vss nmos_rvt l=20n nfin=24"]
    assert sum(line.startswith("Nkeep") for line in lines) == 2
    assert "Ravg clk avg {300k*rscale}" in lines


def test_merge_units_refuses_an_unknown_parameter():
    text = (CASES / "duty_units.sp").read_text().replace("l=20n nfin=12\n", "l=20n nfin=12 m=2\n", 1)
    with pytest.raises(MeasureError):
        duty.merge_units(text)
    with pytest.raises(MeasureError):
        duty.merge_units(text.replace("nfin=12 m=2", "nfin=twelve"))


# ---------------------------------------------------------------- listings and nodes
def test_read_printed_known_answer():
    path = CASES / "duty_printed.txt"
    assert duty.read_printed(path, "v(dcc)", 2) == pytest.approx([0.34735050495, 0.6999636148])
    assert duty.read_printed(path, "v(xcorrector.avg)", 2)[1] == pytest.approx(-8.71747878e-06)


def test_read_printed_missing_or_garbled_fails(tmp_path):
    path = CASES / "duty_printed.txt"
    with pytest.raises(MeasureError):
        duty.read_printed(path, "v(dcc)", 3)
    with pytest.raises(MeasureError):
        duty.read_printed(path, "v(xcorrector.integ)", 2)
    with pytest.raises(MeasureError):
        duty.read_printed(tmp_path / "none.txt", "v(dcc)", 2)
    garbled = tmp_path / "garbled.txt"
    garbled.write_text(path.read_text().replace("3.4735050495e-01", "3.47e-01V"))
    with pytest.raises(MeasureError):
        duty.read_printed(garbled, "v(dcc)", 2)


def test_nodes_of_each_copy():
    assert duty.node("gate") == "xbuffer.gate"
    assert duty.node("gate", 1) == "xbuffer_1.gate"
    assert duty.node("avg", 2) == "xcorrector_2.avg"
    assert duty.node("clk", 1) == "clk_1" and duty.node("dcc") == "dcc"
    with pytest.raises(MeasureError):
        duty.node("bias")
    start = duty.copied_start({"xbuffer.first": 0.7, "clk": 0.0, "xring.dl1": 0.0}, 2)
    assert start["xbuffer_1.first"] == 0.7 and start["clk_1"] == 0.0 and "xring_1.dl1" not in start


# ---------------------------------------------------------------- corrector decks
def test_held_deck_with_copies(tmp_path):
    presets = ({"gate": 0.03, "avg": 0.35}, {"gate": 0.05, "avg": 0.35})
    run = duty.HeldRun(5, 0.38, 0.31, 0.43, 0.8, (0.29, 0.41), presets)
    text = duty.held_deck(corner(tmp_path), "check", [run], 2, "check")
    assert "Vdcc dcc 0 0.290000" in text and "Vdcc_1 dcc_1 0 0.410000" in text
    assert "Xbuffer_1 ph0_copy dcc_1 clk_1 vdd 0 out_buffer__xbuffer" in text
    assert "Xcorrector_1 clk_1 dcc_out_1 vdd 0 duty_corrector__xcorrector" in text
    assert "Ecopy ph0_copy 0 ph0 0 1" in text
    assert ".ic v(xbuffer.gate)=0.030000 v(xbuffer_1.gate)=0.050000" in text
    assert "v(clk_1)" in text.split("wrdata check_0.txt")[1].splitlines()[0]


def test_held_deck_rejects_unequal_presets_or_levels(tmp_path):
    first = duty.HeldRun(5, 0.38, 0.31, 0.43, 0.8, (0.29,), ({"gate": 0.03},))
    with pytest.raises(MeasureError):
        duty.held_deck(corner(tmp_path), "check", [first, duty.HeldRun(5, 0.38, 0.31, 0.43, 0.8, (0.29,),
                                                                       ({"gate": 0.04},))], 2, "check")
    with pytest.raises(MeasureError):
        duty.held_deck(corner(tmp_path), "check", [duty.HeldRun(5, 0.38, 0.31, 0.43, 0.8, (float("nan"),))], 2, "c")


def test_released_deck_presets_and_hold(tmp_path):
    run = duty.HeldRun(5, 0.38, 0.31, 0.43, 1.2, 0.347, ({"gate": 0.03, "integ": 0.338},))
    text = duty.released_deck(corner(tmp_path), "check", run, 2, "out.txt", hold_ns=0.25)
    assert ".ic v(dcc)=0.347000 v(xbuffer.gate)=0.030000 v(xcorrector.integ)=0.338000" in text
    assert "Vhold dcc_hold 0 0.347000" in text
    assert "Bhold dcc 0 i = 0.1 * exp(-max(time - 0.2500n, 0) / 40p) * (v(dcc) - v(dcc_hold))" in text
    assert "Xcorrector clk dcc vdd 0 duty_corrector" in text and "Vdcc" not in text
    assert ".ic v(ph0)=0" in text
    stopped = dataclasses_replace(run, dcc=None, presets=())
    text = duty.released_deck(corner(tmp_path), "check", stopped, 100, "out.txt", ring_stopped=True)
    assert ".ic" not in text and "Bhold" not in text
    with pytest.raises(MeasureError):
        duty.released_deck(corner(tmp_path), "check", stopped, 2, "out.txt", hold_ns=0.25)


def test_stopped_deck_starts_at_zero_with_pbias_at_vdd(tmp_path):
    run = duty.HeldRun(5, 0.38, 0.31, 0.43, 1.2, 0.347)
    text = duty.stopped_deck(corner(tmp_path), "check", run, 250.0, 100, "out.txt")
    assert "Vpbias pbias 0 0.700000" in text and "tran 1p 250.0000n 0 100p uic" in text
    assert ".ic" not in text and ".nodeset" not in text
    assert "wrdata out.txt v(clk) v(dcc)" in text


def dataclasses_replace(run, **changes):
    import dataclasses
    return dataclasses.replace(run, **changes)


def test_offset_deck_closes_the_loop_at_dc(tmp_path):
    text = duty.offset_deck(corner(tmp_path), "check", [0.0, -0.01], "listing.txt")
    assert "Eloop clk 0 dcc shift 1" in text and "Vidle xcorrector.idle 0 0" in text
    assert text.count("\nop\n") == 2 and "alter Vshift dc = -0.010000" in text
    assert "print v(clk) v(dcc) v(xcorrector.avg)" in text and "out_buffer" in text
    assert ".options reltol=1e-5" in text and "print all" not in text
    assert "print all > every.txt" in duty.offset_deck(corner(tmp_path), "check", [0.0], "listing.txt",
                                                       everything="every.txt")


def test_count_deck_drives_the_divider_from_harmonics(tmp_path):
    series = duty.Harmonics(250 * PS, 0.35, (0.3,), (0.0,))
    text = duty.count_deck(corner(tmp_path), "check", series, 15.0, 3, "out.txt")
    assert "Bclk vco_clk 0 v = 3.500000000e-01" in text and "cos(1*" in text
    assert "Vdiv_sel0 div_sel0_s 0 0.7000" in text and "Vdiv_sel1 div_sel1_s 0 0.7000" in text
    assert "tran 1p 15.0000n 0 3p" in text and "prog_counter" in text


def test_check_start_finds_a_node_outside_the_rails(tmp_path):
    log = tmp_path / "run.log"
    log.write_text(SOLUTION)
    assert duty.check_start(log, VDD)["xring.x0.pu"] == pytest.approx(0.20509)
    log.write_text(SOLUTION.replace("0.20509", "-6834.24", 1))
    with pytest.raises(spice.SpiceError):
        duty.check_start(log, VDD)
    assert "xring.x0.pu" in duty.check_start(log, VDD, ["XRING.X0.PU"])
    log.write_text(SOLUTION.replace("vdd                                      0.7", "vdd                                      0.95", 1))
    with pytest.raises(spice.SpiceError):
        duty.check_start(log, VDD)
    log.write_text("no table\n")
    with pytest.raises(MeasureError):
        duty.check_start(log, VDD)


# ---------------------------------------------------------------- ring replay
def one_period(high=100 * PS, period=250 * PS):
    """One period of a trapezoid that rises through vdd/2 at 0, as replay_period gives it."""
    time, value = square(period, high, delay=20 * PS, count=4)
    return duty.replay_period(time, value, MID, 200 * PS)


def test_harmonics_known_answer():
    points = np.linspace(0.0, 250 * PS, 501)
    values = 0.35 + 0.2 * np.cos(2 * np.pi * points / (250 * PS)) - 0.05 * np.sin(4 * np.pi * points / (250 * PS))
    series = duty.harmonics(points, values, 4)
    assert series.period == pytest.approx(250 * PS)
    assert series.mean == pytest.approx(0.35, abs=1e-6)
    assert series.cosines[0] == pytest.approx(0.2, abs=1e-4) and series.sines[1] == pytest.approx(-0.05, abs=1e-4)
    assert abs(series.cosines[2]) < 1e-4 and abs(series.sines[0]) < 1e-4
    assert duty.harmonic_value(series, [0.0, 125 * PS]) == pytest.approx([0.55, 0.15], abs=1e-4)
    # twice the amplitude doubles every harmonic, the mean stays
    doubled = duty.harmonics(points, 0.35 + 2 * (values - 0.35), 4)
    assert doubled.cosines[0] == pytest.approx(0.4, abs=2e-4) and doubled.mean == pytest.approx(0.35, abs=1e-6)


def test_harmonics_start_at_the_origin():
    points = np.linspace(0.0, 250 * PS, 501)
    values = 0.35 + 0.2 * np.cos(2 * np.pi * points / (250 * PS))
    series = duty.harmonics(points, values, 4, origin=62.5 * PS)
    # a quarter period later the cosine is a falling sine
    assert series.sines[0] == pytest.approx(-0.2, abs=1e-4) and abs(series.cosines[0]) < 1e-4


@pytest.mark.parametrize("points, values", [
    (np.linspace(0.0, 1.0, 10), np.full(10, np.nan)),
    (np.linspace(0.1, 1.0, 10), np.zeros(10)),
    (np.linspace(0.0, 1.0, 2), np.zeros(2)),
    (np.linspace(1.0, 0.0, 10), np.zeros(10)),
])
def test_harmonics_garbled_period_fails(points, values):
    with pytest.raises(MeasureError):
        duty.harmonics(points, values, 4)


def test_replay_error_of_a_trapezoid_and_a_wrong_series():
    points, values = one_period()
    origin = duty.low_origin(points, values, MID)
    series = duty.harmonics(points, values, 64, origin=origin)
    assert duty.replay_error(series, points, values, MID, origin) < 0.05 * PS
    # the falling edge 10 ps late is caught
    late = duty.harmonics(*one_period(high=110 * PS), 64, origin=origin)
    assert duty.replay_error(late, points, values, MID, origin) == pytest.approx(10 * PS, abs=0.5 * PS)


def test_low_origin_needs_the_wave_low_there():
    points, values = one_period()
    assert duty.low_origin(points, values, MID) == pytest.approx(0.75 * 250 * PS)
    # high for 220 of 250 ps: still high a quarter period before the rise
    with pytest.raises(MeasureError):
        duty.low_origin(*one_period(high=220 * PS), MID)


def test_harmonic_source_line():
    series = duty.Harmonics(250 * PS, 0.35, (0.3, 0.01), (0.0, -0.02))
    text = duty.harmonic_source("ph0", "ph0", series)
    assert text.startswith("Bph0 ph0 0 v = 3.500000000e-01 +3.000000000e-01*cos(1*2.513274122872e+10*time)")
    assert "-2.000000000e-02*sin(2*2.513274122872e+10*time)" in text


# ---------------------------------------------------------------- period means, fits and ripple
def test_period_means_known_answer_and_windows():
    time = np.arange(0.0, 2e-9, PS)
    value = 0.3 + 1e5 * time + 0.01 * np.sin(2 * np.pi * time / (250 * PS))
    centres, means = duty.period_means(time, value, 250 * PS, 250 * PS, 4)
    assert centres == pytest.approx(250 * PS * np.array([1.5, 2.5, 3.5, 4.5]))
    assert means == pytest.approx(0.3 + 1e5 * centres, abs=1e-7)
    with pytest.raises(MeasureError):
        duty.period_means(time, value, 250 * PS, 250 * PS, 9)
    with pytest.raises(MeasureError):
        duty.period_means(time, value, 250 * PS, -250 * PS, 2)


def test_line_fit_known_answer_and_error():
    x = np.arange(10.0)
    slope, intercept, error = duty.line_fit(x, 2.0 - 0.5 * x)
    assert slope == pytest.approx(-0.5) and intercept == pytest.approx(2.0) and error == pytest.approx(0.0, abs=1e-12)
    noisy = 2.0 - 0.5 * x + np.where(x % 2 == 0, 0.01, -0.01)
    slope, _, error = duty.line_fit(x, noisy)
    assert slope == pytest.approx(-0.5, abs=3e-3) and 5e-4 < error < 5e-3
    # twice the slope is read as twice
    assert duty.line_fit(x, 2.0 - x)[0] == pytest.approx(-1.0)
    for bad in ((x[:2], x[:2]), (x, x[:9]), (np.full(5, 1.0), np.arange(5.0)), (x, np.where(x > 4, np.nan, x))):
        with pytest.raises(MeasureError):
            duty.line_fit(*bad)


def test_ripple_phase_of_a_relaxing_wave():
    period = 250 * PS
    time = np.arange(0.0, 2e-9, 0.5 * PS)
    ripple = 0.02 * np.cos(2 * np.pi * time / period)
    relaxing = 0.35 + 0.004 * np.exp(-time / 3.6e-9) + ripple
    # the ripple at the start of a period, 0.02, with the relaxation's curvature (6 uV) left
    assert duty.ripple_phase(time, relaxing, period, period) == pytest.approx(0.02, abs=1e-5)
    # half a period later the ripple is at its low: a swapped phase is caught
    assert duty.ripple_phase(time, relaxing, 1.5 * period, period) == pytest.approx(-0.02, abs=1e-5)
    with pytest.raises(MeasureError):
        duty.ripple_phase(time, relaxing, 7 * period, period)


# ---------------------------------------------------------------- replay decks and merge trims
def test_replay_deck_copies(tmp_path):
    series = duty.Harmonics(250 * PS, 0.35, (0.3,), (0.0,))
    copies = [duty.Copy(0.34, True, {"gate": 0.05, "avg": 0.35}),
              duty.Copy(0.35, False, {"gate": 0.06, "integ": 0.26}, 0.1)]
    text = duty.replay_deck(corner(tmp_path), "check", series, copies, 4.0, 2, "out.txt")
    assert "Bph0 ph0 0 v = " in text and "Xring" not in text
    assert "Xbuffer ph0 dcc clk vdd 0 out_buffer" in text and "Xcorrector clk dcc_out vdd 0 duty_corrector" in text
    assert "Vdcc dcc 0 0.340000" in text
    assert "Xbuffer_1 ph0 dcc_1 clk_1 vdd 0 out_buffer__xbuffer" in text
    assert "Xcorrector_1 clk_1 dcc_1 vdd 0 duty_corrector__xcorrector" in text
    assert "Vhold_1 dcc_1_hold 0 0.350000" in text and "Bhold_1 dcc_1 0 i = 0.1" in text
    assert "v(dcc_1)=0.350000" in text and "v(xbuffer_1.gate)=0.060000" in text and "v(xcorrector_1.integ)=0.260000" in text
    assert "tran 1p 4.0000n 0 2p" in text and "v(xcorrector_1.diff_ref)" in text
    with pytest.raises(MeasureError):
        duty.replay_deck(corner(tmp_path), "check", series, [], 4.0, 2, "out.txt")
    with pytest.raises(MeasureError):
        duty.replay_deck(corner(tmp_path), "check", series, [duty.Copy(0.35, False, {}, -1.0)], 4.0, 2, "out.txt")
    with pytest.raises(MeasureError):
        duty.replay_deck(corner(tmp_path), "check", series, [duty.Copy(float("nan"), True)], 4.0, 2, "out.txt")


def test_merge_units_trims_the_named_device():
    text, _ = duty.merge_units((CASES / "duty_units.sp").read_text(), trims={"Nsense_avg1": 2e-4})
    sense = next(line for line in text.splitlines() if line.startswith("Nsense_avg"))
    assert float(sense.split("delvtrand=")[1]) == pytest.approx(8.882e-4 + 2e-4, rel=1e-3)
    untrimmed, _ = duty.merge_units((CASES / "duty_units.sp").read_text())
    assert next(line for line in untrimmed.splitlines() if line.startswith("Nsense_ref")) == \
        next(line for line in text.splitlines() if line.startswith("Nsense_ref"))
    with pytest.raises(MeasureError):
        duty.merge_units((CASES / "duty_units.sp").read_text(), trims={"nsense_tail1": 1e-4})
    with pytest.raises(MeasureError):
        duty.merge_units((CASES / "duty_units.sp").read_text(), trims={"nsense_avg1": float("nan")})


def test_read_states_of_an_offset_listing(tmp_path):
    names = ["clk", "dcc"] + [duty.node(name) for name in duty.STATE_NODES]
    listing = tmp_path / "states.txt"
    listing.write_text("".join(f"v({name}) = {0.3 + 0.01 * k + 0.1 * point:.6e}\n"
                               for point in range(2) for k, name in enumerate(names)))
    states = duty.read_states(listing, 2)
    assert states[1]["dcc"] == pytest.approx(0.41) and states[0]["zero"] == pytest.approx(0.37)
    with pytest.raises(MeasureError):
        duty.read_states(listing, 3)
    listing.write_text(listing.read_text().replace("v(xcorrector.integ)", "v(xcorrector.integx)"))
    with pytest.raises(MeasureError):
        duty.read_states(listing, 2)


# ---------------------------------------------------------------- bench helpers
def test_projection_known_answer_and_swapped_sign():
    bench = bench_module()
    response = {"slope_per_volt": -2e7, "mean_slope": 0.5}
    solved = {"mean_slope": 0.5, "duty_slope": -0.4}
    # 2e3 V/s over 2e7 per s per volt: dcc 100 uV below the equilibrium, duty 0.004 % lower when it closes
    projected = bench.projection({"dcc_slope": 2e3, "slope_error": 1e2}, solved, response)
    assert projected["distance"] == pytest.approx(1e-4)
    assert projected["drift"] == pytest.approx(-0.004)
    assert projected["resolution"] == pytest.approx(100 * 0.4 * 3 * 1e2 / 2e7)
    assert projected["linear"] == pytest.approx(100 * -0.4 * 2e3 * 300e-9)
    # a seed with twice the clk mean slope has twice the loop gain, so half the distance
    assert bench.projection({"dcc_slope": 2e3, "slope_error": 1e2}, solved | {"mean_slope": 1.0},
                            response)["distance"] == pytest.approx(5e-5)
    assert bench.projection({"dcc_slope": -2e3, "slope_error": 1e2}, solved, response)["drift"] == pytest.approx(0.004)

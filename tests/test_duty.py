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
    runs = [duty.HeldRun(3, 0.39, 0.31, 0.43, 0.97), duty.HeldRun(6, 0.38, 0.31, 0.42, 0.71)]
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
    run = duty.HeldRun(6, 0.35, 0.31, 0.42, 0.8)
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

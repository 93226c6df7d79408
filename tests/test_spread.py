# ------------------------------------------------------------------
# test_spread.py  mismatch bench decks and figures
# ------------------------------------------------------------------
from pathlib import Path

import numpy as np
import pytest

from junrail import spread
from junrail.measure import MeasureError

VDD = 0.70
ROOT = Path(__file__).resolve().parent.parent


# ---------------------------------------------------------------- currents
def write_currents(path, prefix="c", probe=-1.6e-6, count=2, drop=None, up_sign=1.0):
    lines = []
    for state, sign in (("up", up_sign), ("dn", -1.0)):
        for index in range(count):
            if (state, index) == drop:
                continue
            lines.append(f"{prefix} {state} {index} {sign * 27e-6:.6e} {probe:.6e} 0.4100 0.2900 0.3500")
    path.write_text("\n".join(lines) + "\n")


def test_currents_are_read_with_the_bias_levels(tmp_path):
    write_currents(tmp_path / "c.txt")
    currents, probe, levels = spread.read_currents(tmp_path / "c.txt", "c", 2)
    assert currents[("up", 1)] == pytest.approx(27e-6)
    assert currents[("dn", 0)] == pytest.approx(27e-6)
    assert probe == pytest.approx(1.6e-6)
    assert levels == {"pcp": 0.41, "ncp": 0.29, "vmid": 0.35}


@pytest.mark.parametrize("kwargs", [{"drop": ("dn", 1)}, {"probe": 1.6e-6}, {"up_sign": -1.0}])
def test_currents_refuse_a_bad_file(tmp_path, kwargs):
    write_currents(tmp_path / "c.txt", **kwargs)
    with pytest.raises(MeasureError):
        spread.read_currents(tmp_path / "c.txt", "c", 2)


def test_currents_refuse_a_missing_file(tmp_path):
    with pytest.raises(MeasureError):
        spread.read_currents(tmp_path / "none.txt", "c", 2)


# ---------------------------------------------------------------- charge
def write_charge(path, charges, widths=(32e-12, 35e-12), dn_held=False, period_ns=4.0):
    """Gaussian current pulses carrying each cycle's charge, and UP and DN pulses at each reference edge."""
    stop = (1.0 + period_ns * (spread.ALIGNED + 1)) * 1e-9
    time = np.arange(0, stop + 0.5e-12, 1e-12)
    current = np.zeros_like(time)
    up = np.zeros_like(time)
    dn = np.zeros_like(time)
    for cycle in range(spread.ALIGNED + 1):
        edge = (1.0 + period_ns * cycle) * 1e-9
        up[(time >= edge) & (time < edge + widths[0])] = VDD
        dn[(time >= edge) & (time < edge + widths[1])] = VDD
        if cycle < len(charges):
            spread_s = 10e-12
            current += charges[cycle] * np.exp(-0.5 * ((time - edge - 50e-12) / spread_s) ** 2) / (spread_s * np.sqrt(2 * np.pi))
    if dn_held:
        lead = (1.0 + period_ns * spread.ALIGNED - 0.6) * 1e-9
        dn[time >= lead] = VDD
    rows = ["time i(Vout) v(up) v(dn)"] + [f"{t:.6e} {i:.6e} {u:.4f} {d:.4f}"
                                           for t, i, u, d in zip(time, current, up, dn)]
    path.write_text("\n".join(rows) + "\n")


def test_charge_of_the_last_aligned_cycle(tmp_path):
    write_charge(tmp_path / "q.txt", [5e-16, -1e-16, -1e-16])
    charge, up, dn, released = spread.read_charge(tmp_path / "q.txt", VDD)
    assert charge == pytest.approx(-1e-16, rel=0.02)
    assert up == pytest.approx(32e-12, abs=1.5e-12)
    assert dn == pytest.approx(35e-12, abs=1.5e-12)
    assert released


def test_charge_finds_dn_held(tmp_path):
    write_charge(tmp_path / "q.txt", [5e-16, -1e-16, -1e-16], dn_held=True)
    assert not spread.read_charge(tmp_path / "q.txt", VDD)[3]


def test_charge_refuses_cycles_that_differ(tmp_path):
    write_charge(tmp_path / "q.txt", [5e-16, -3e-16, -1e-16])
    with pytest.raises(MeasureError):
        spread.read_charge(tmp_path / "q.txt", VDD)


def test_edges_put_the_early_pulse_ahead_and_low_at_the_reference():
    ref, fb = spread.edges(4.0, 600.0, 500.0)
    assert len(ref) == len(fb) == spread.ALIGNED + 1
    assert ref[:-1] == fb[:-1]
    rise, width = fb[-1]
    assert ref[-1][0] - rise == pytest.approx(0.6)
    assert rise + width + 2 * spread.EDGE_PS / 1e3 < ref[-1][0]


# ---------------------------------------------------------------- table
@pytest.mark.parametrize("corner", ["tt", "ss", "ff"])
def test_committed_tables_give_a_lock_point_for_every_n(corner):
    scalars, points, source = spread.read_table(ROOT / "tb" / "tables" / f"{corner}.txt")
    assert source
    locks = spread.table_locks(scalars, points, {n: n * 250e6 for n in (12, 14, 16, 18)})
    for n, (band, nbias, kv) in locks.items():
        assert 0 <= band <= 7
        assert 0.2 < nbias < 0.5
        assert kv > 0


def test_table_refuses_an_unread_line(tmp_path):
    (tmp_path / "t.txt").write_text("vmid 0.35\nr1 7e3\nc1 4e-11\nc2 5e-13\nfast 0.7\ntau 3e-7\npoint 0 0.34\n")
    with pytest.raises(MeasureError):
        spread.read_table(tmp_path / "t.txt")


def test_table_refuses_a_band_without_a_lock_pair(tmp_path):
    scalars = {"vmid": 0.35}
    points = {0: [(0.34, 2.9e9), (0.36, 3.1e9)]}
    with pytest.raises(MeasureError):
        spread.table_locks(scalars, points, {12: 3.0e9})


# ---------------------------------------------------------------- figures
def test_sigma_and_extremes():
    values = {101: 9.0, 102: 10.0, 103: 11.0}
    assert spread.sigma(values.values(), 10.0) == pytest.approx(0.1)
    assert spread.extremes(values) == (101, 103)
    with pytest.raises(MeasureError):
        spread.sigma([1.0], 1.0)


# ---------------------------------------------------------------- detector deck
@pytest.mark.parametrize("shift", [0.0, 0.0005, -0.0005])
def test_charge_deck_holds_out_off_vmid_by_the_shift(tmp_path, shift):
    from junrail import spice

    corner = spice.Corner("tt", VDD, tmp_path / "header.spice", tmp_path / "cells.spice", tmp_path)
    levels = {"pcp": 0.41, "ncp": 0.29, "vmid": 0.35}
    text = spread.charge_deck(corner, 14, levels, "charge", out_shift=shift)
    assert f"Vout out 0 {VDD / 2 + shift:.5f}" in text

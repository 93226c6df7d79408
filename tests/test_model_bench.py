# ------------------------------------------------------------------
# test_model_bench.py  band bracketing of the loop bench
# ------------------------------------------------------------------
import importlib.util
from pathlib import Path

import numpy as np
import pytest

from junrail.measure import MeasureError

SPEC = importlib.util.spec_from_file_location(
    "model_bench", Path(__file__).resolve().parent.parent / "benches" / "model.py")
model_bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(model_bench)

# band frequencies at vmid of the tt corner, GHz
TT = [2.085, 2.325, 2.567, 2.806, 3.290, 3.773, 4.255, 4.975]


@pytest.fixture
def measured(monkeypatch):
    bands = []

    def fake(frequencies):
        def band_at_vmid(corner, band):
            bands.append(band)
            return frequencies[band] * 1e9, None
        monkeypatch.setattr(model_bench, "band_at_vmid", band_at_vmid)
        return bands
    return fake


@pytest.mark.parametrize("n, start", [(16, 5), (16, 0), (16, 7), (12, 5), (18, 2), (8, 5), (20, 5), (21, 0)])
def test_bracket_keeps_the_nearest_band(measured, n, start):
    bands = measured(TT)
    fvmid, chosen = model_bench.bracket_band(None, n, start)
    nearest = min(range(8), key=lambda band: abs(TT[band] * 1e9 - n * model_bench.F_REF))
    assert chosen == {n: nearest}
    assert len(set(bands)) == len(bands) <= abs(nearest - start) + 2


def test_bracket_measures_two_bands_at_tt(measured):
    bands = measured(TT)
    model_bench.bracket_band(None, 16, 5)
    assert bands == [5, 6]


def test_bands_out_of_order_fail(measured):
    measured([2.0, 2.3, 2.6, 2.9, 3.2, 3.7, 3.6, 4.9])
    with pytest.raises(MeasureError):
        model_bench.bracket_band(None, 16, 5)


DECK = """Junrail seeded deck
.subckt bias a vss
Nfixinp a a vss vss nmos_slvt l=20n nfin=2
Nref1a a a vss vss nmos_lvt l=20n nfin=2
.ends bias
.subckt charge_pump a vss
Nup1 a a vss vss nmos_lvt l=20n nfin=2
.ends charge_pump
.subckt pfd a vss
Nreset a a vss vss nmos_lvt l=20n nfin=1
.ends pfd
Xbias n1 0 bias
Xpump n1 0 charge_pump
Xpfd n1 0 pfd
.end
"""


def offset_devices(text):
    return sorted(line.split()[0].lower() for line in text.splitlines() if "delvtrand=" in line.lower())


def test_seeded_offsets_the_pump_path(monkeypatch):
    monkeypatch.delenv("JUNRAIL_SEED_HOLD", raising=False)
    assert offset_devices(model_bench.seeded(DECK, 120)) == ["nfixinp", "nref1a", "nreset", "nup1"]


def test_seeded_holds_the_named_devices(monkeypatch):
    monkeypatch.setenv("JUNRAIL_SEED_HOLD", "nfix")
    assert offset_devices(model_bench.seeded(DECK, 120)) == ["nref1a", "nreset", "nup1"]


def test_run_length_only_for_seeded_studies(monkeypatch):
    monkeypatch.delenv("JUNRAIL_SEED", raising=False)
    monkeypatch.delenv("JUNRAIL_RUN_NS", raising=False)
    assert model_bench.run_ns() == model_bench.RUN_NS
    monkeypatch.setenv("JUNRAIL_RUN_NS", "600")
    with pytest.raises(MeasureError):
        model_bench.run_ns()
    monkeypatch.setenv("JUNRAIL_SEED", "120")
    assert model_bench.run_ns() == 600
    for value in ("fast", "100"):
        monkeypatch.setenv("JUNRAIL_RUN_NS", value)
        with pytest.raises(MeasureError):
            model_bench.run_ns()


# ---------------------------------------------------------------- detector crossings
@pytest.fixture
def detector(monkeypatch):
    calls = []

    def pfd_on_time(corner, vdd=None, celsius=None, name="pfd"):
        calls.append((vdd, celsius))
        return 35e-12, 34e-12
    monkeypatch.setattr(model_bench, "pfd_on_time", pfd_on_time)
    return calls


@pytest.mark.parametrize("name, celsius, far", [("ss", None, -40.0), ("ff", None, 125.0), ("ss", "-40", 125.0),
                                                 ("ff", "125", -40.0)])
def test_slow_and_fast_runs_go_to_the_far_temperature(detector, monkeypatch, name, celsius, far):
    if celsius is None:
        monkeypatch.delenv("SIGNOFF_TEMP", raising=False)
    else:
        monkeypatch.setenv("SIGNOFF_TEMP", celsius)
    cases = model_bench.pfd_crossings(model_bench.spice.Corner(name, 0.7, None, None, None))
    assert detector == [(None, far)]
    assert list(cases) == [f"{far:g} C"]


def test_typical_run_goes_to_both_supply_ends(detector, monkeypatch):
    monkeypatch.delenv("SIGNOFF_TEMP", raising=False)
    model_bench.pfd_crossings(model_bench.spice.Corner("tt", 0.7, None, None, None))
    assert detector == [(0.665, None), (0.735, None)]


# ---------------------------------------------------------------- pump charge
def test_charge_deck_draws_the_loop_decks_offsets(tmp_path):
    # A seeded study run compares the loop with a model that takes the
    # pump's charge from this deck, so its pump path must carry the loop
    # deck's instance paths, which fix each device's draw.
    circuits = Path(__file__).resolve().parent.parent / "circuits"
    cells = tmp_path / "cells.spice"
    cells.write_text("".join(f'.include "{circuits / block}.sp"\n'
                             for block in ("ref_buffer", "pfd", "charge_pump", "bias")))
    header = tmp_path / "header.spice"
    header.write_text(".param vdd=0.7\n.param rscale=1.0\n.param cscale=1.0\n.param cwire=1.5e-16\n")
    corner = model_bench.spice.Corner("tt", 0.7, header, cells, tmp_path)
    text = model_bench.blocks.pump_charge(corner, 14, 0.39, 4.0, 4, "charge")
    text, _ = model_bench.mismatch.merged_units(text, tmp_path, keep=model_bench.PUMP_BLOCKS)
    _, offsets = model_bench.mismatch.scatter(text, model_bench.PUMP_BLOCKS, 120)
    assert {path.split(".")[1] for path in offsets} == {"xpfd", "xbias", "xpump"}
    assert all(path.startswith("xpll.") for path in offsets)
    assert ".ic v(xpll.xpfd.fired_up)=0.7000 v(xpll.xpfd.fired_dn)=0.7000" in text


# ---------------------------------------------------------------- power by block
SHARES_MA = {"refbuf": 0.001, "pfd": 0.045, "bias": 0.416, "pump": 0.042, "filter": 0.0, "decoder": 0.0,
             "pbias": 1.1, "ring": 1.975, "buffer": 0.11, "corrector": 0.026, "div2": 0.005, "counter": 0.004,
             "switch": 0.078}


def locked_tail(shares):
    time = np.linspace(0.0, 48e-9, 4801)
    wave = {"time": time, "v(xpll.vco_clk)": np.zeros_like(time), "i(vdd)": np.full_like(time, -3.802e-3)}
    for block, current in shares.items():
        wave[model_bench.decks.supply_column(block)] = np.full_like(time, -current * 1e-3)
    return wave


@pytest.fixture
def tail(monkeypatch):
    monkeypatch.setattr(model_bench.measure, "reference_spur_dbc", lambda *args: -60.0)
    corner = model_bench.spice.Corner("tt", 0.7, None, None, None)
    reference = np.arange(1, 12) * 4e-9
    return lambda wave: model_bench.loop_tail(corner, wave, reference, reference[1])


def test_power_by_block_adds_up(tail, capsys):
    tail(locked_tail(SHARES_MA))
    printed = capsys.readouterr().out
    assert "power_mw = 2.6614\n" in printed
    assert "power_ring_mw = 1.3825\n" in printed and "power_filter_mw = 0.0000\n" in printed
    assert printed.count("power_") == len(SHARES_MA) + 1
    assert "spur_dbc = -60.00" in printed


def test_power_by_block_missing_share_fails(tail):
    with pytest.raises(MeasureError, match="sums to"):
        tail(locked_tail(SHARES_MA | {"switch": 0.0}))
    with pytest.raises(MeasureError, match="saved no"):
        tail(locked_tail({block: current for block, current in SHARES_MA.items() if block != "pump"}))

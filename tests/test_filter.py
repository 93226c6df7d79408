# ------------------------------------------------------------------
# test_filter.py  filter bench's loop figures
# ------------------------------------------------------------------
import importlib.util
from pathlib import Path

import pytest

from junrail import spread
from junrail.measure import MeasureError

ROOT = Path(__file__).resolve().parent.parent
TABLE = ROOT / "tb" / "tables" / "tt.txt"
N_VALUES = (12, 14, 16, 18)


def filter_bench():
    spec = importlib.util.spec_from_file_location("filter_bench", ROOT / "benches" / "filter.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_pump_currents_of_a_code_are_read():
    up, dn = spread.table_icp(TABLE, 15)
    assert 20e-6 < up < 40e-6
    assert 20e-6 < dn < 40e-6


def test_a_missing_code_is_refused(tmp_path):
    path = tmp_path / "table.txt"
    path.write_text("icp       1  2.1e-06  2.2e-06\n")
    with pytest.raises(MeasureError):
        spread.table_icp(path, 15)


# ---------------------------------------------------------------- loop
def test_the_drawn_filter_keeps_peaking_low():
    figures = filter_bench().loop_figures(TABLE, 7e3, 40e-12, 0.5e-12, N_VALUES, 250e6)
    assert sorted(figures) == list(N_VALUES)
    assert max(peaking for *_, peaking in figures.values()) < 2


def test_a_dropped_digit_in_c1_raises_peaking():
    figures = filter_bench().loop_figures(TABLE, 7e3, 4e-12, 0.5e-12, N_VALUES, 250e6)
    assert max(peaking for *_, peaking in figures.values()) > 2

# ------------------------------------------------------------------
# test_timedomain.py  loop tables and logic bench runs
# ------------------------------------------------------------------
from pathlib import Path

import pytest

from junrail import timedomain
from junrail.measure import MeasureError

CASES = Path(__file__).parent / "cases"
LINEAR = CASES / "logic_linear_tt.txt"


def test_start_wait_is_read_from_the_rtl():
    assert 16 <= timedomain.start_cycles() <= 500


def test_table_round_trip(tmp_path):
    path = tmp_path / "table.txt"
    points = {band: [(0.34, 3e9 + band * 1e8), (0.36, 3.1e9 + band * 1e8)] for band in range(8)}
    timedomain.write_table(path, 0.35, (7e3, 40e-12, 0.5e-12), 33e-12, 0.7, 300e-9, {14: (27e-6, 27.2e-6)}, points,
                           notes=["test table"])
    text = path.read_text()
    assert text.startswith("# test table\n")
    assert "icp      14" in text and text.count("point") == 16


def test_table_needs_two_points_a_band(tmp_path):
    with pytest.raises(MeasureError, match="band 3"):
        timedomain.write_table(tmp_path / "table.txt", 0.35, (7e3, 40e-12, 0.5e-12), 33e-12, 0.7, 300e-9, {},
                               {3: [(0.35, 3e9)]})


@pytest.fixture(scope="module")
def image(tmp_path_factory):
    return timedomain.compile_bench(tmp_path_factory.mktemp("logic"))


def test_cold_start_locks_with_a_linear_table(image, tmp_path):
    figures, failures = timedomain.run_case(image, tmp_path, "cold", LINEAR, 16)
    assert failures == []
    assert figures["failures"] == 0 and figures["reset_unknown"] == 0
    assert 0.5e3 < figures["lock_time_ns"] < 2e3


def test_lost_reference_is_flagged(image, tmp_path):
    figures, failures = timedomain.run_case(image, tmp_path, "reference_stop", LINEAR, 12)
    assert failures == []
    assert 3 < figures["lor_periods"] <= 8


def test_unknown_case_fails(image, tmp_path):
    with pytest.raises(MeasureError, match="did not finish"):
        timedomain.run_case(image, tmp_path, "nocase", LINEAR, 16)


def test_missing_table_fails(image, tmp_path):
    with pytest.raises(MeasureError, match="did not finish"):
        timedomain.run_case(image, tmp_path, "cold", tmp_path / "absent.txt", 16)

# ------------------------------------------------------------------
# test_spice.py  ngspice run checks of the command benches
# ------------------------------------------------------------------
from pathlib import Path

import pytest

from junrail import spice

CASES = Path(__file__).parent / "cases"


def deck(name):
    return (CASES / name).read_text()


def test_good_deck_writes_its_output(tmp_path):
    result = spice.run_deck(tmp_path, "rc", deck("spice_rc.sp"), ["spice_rc.txt"])
    assert (tmp_path / "spice_rc.txt").is_file()
    assert result.cpu_seconds >= 0


def test_missing_output_fails(tmp_path):
    with pytest.raises(spice.SpiceError, match="wrote no"):
        spice.run_deck(tmp_path, "rc", deck("spice_rc.sp"), ["other.txt"])


def test_stale_output_is_removed_first(tmp_path):
    (tmp_path / "spice_rc.txt").write_text("stale\n")
    with pytest.raises(spice.SpiceError):
        spice.run_deck(tmp_path, "bad", deck("spice_unknown_model.sp"), ["spice_rc.txt"])
    assert not (tmp_path / "spice_rc.txt").exists()


def test_deck_error_fails(tmp_path):
    with pytest.raises(spice.SpiceError):
        spice.run_deck(tmp_path, "bad", deck("spice_unknown_model.sp"), ["spice_rc.txt"])


def test_corner_needs_the_signoff_environment(monkeypatch):
    for name in ["SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"]:
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(spice.SpiceError, match="not run by the sign-off command"):
        spice.corner_from_env()


def test_corner_needs_its_files(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    monkeypatch.setenv("SIGNOFF_VDD", "0.7")
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(spice.SpiceError, match="missing"):
        spice.corner_from_env()


def test_kit_is_required(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(spice.SpiceError, match="missing"):
        spice.write_spiceinit(tmp_path)

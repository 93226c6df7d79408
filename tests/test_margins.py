# ------------------------------------------------------------------
# test_margins.py  wire-load margin table
# ------------------------------------------------------------------
import pytest

from junrail import margins
from junrail.measure import MeasureError

LIMITS = """
[[spec]]
name   = "range_low"
figure = "vco.fmin_ghz"
max    = 3.0
unit   = "GHz"

[[spec]]
name   = "band_overlap"
figure = "vco.overlap_min_pct"
min    = 10
unit   = "%"
"""


def write(tmp_path, name, text):
    path = tmp_path / name
    path.write_text(text)
    return path


def test_margin_sign_follows_the_bound():
    low = {"kind": "max", "bound": 3.0}
    overlap = {"kind": "min", "bound": 10.0}
    assert margins.margin(low, 1.7) == pytest.approx(1.3)
    assert margins.margin(low, 3.4) == pytest.approx(-0.4)
    assert margins.margin(overlap, 55.0) == pytest.approx(45.0)
    assert margins.margin(overlap, 8.0) == pytest.approx(-2.0)


def test_table_from_two_runs(tmp_path, capsys):
    limits = write(tmp_path, "limits.toml", LIMITS)
    single = write(tmp_path, "one.csv", "row,where,value,unit,netlist\nrange_low,tt,1.70,GHz,configured\n"
                                        "band_overlap,tt,60,%,configured\n")
    double = write(tmp_path, "two.csv", "row,where,value,unit,netlist\nrange_low,tt,1.60,GHz,configured\n"
                                        "band_overlap,tt,58,%,configured\n")
    assert margins.main([str(limits), str(single), str(double)]) == 0
    text = capsys.readouterr().out
    line = next(line for line in text.splitlines() if line.startswith("range_low"))
    assert "+1.3" in line and "+1.4" in line and "not run" in line
    assert "+50" in text and "+48" in text


def test_missing_or_garbled_run_fails(tmp_path):
    limits = write(tmp_path, "limits.toml", LIMITS)
    good = write(tmp_path, "one.csv", "row,where,value,unit,netlist\nrange_low,tt,1.70,GHz,configured\n")
    garbled = write(tmp_path, "two.csv", "row,where,value,unit,netlist\nrange_low,tt,fast,GHz,configured\n")
    assert margins.main([str(limits), str(good), str(tmp_path / "absent.csv")]) == 1
    assert margins.main([str(limits), str(good), str(garbled)]) == 1
    with pytest.raises(MeasureError):
        margins.values(write(tmp_path, "bad.csv", "a,b\n1,2\n"))


def test_own_rows_join_the_limits(tmp_path, capsys):
    limits = write(tmp_path, "limits.toml", LIMITS)
    own = write(tmp_path, "own.toml", '[[bench]]\nname = "duty"\n\n[[spec]]\nname = "duty_drift"\n'
                                      'figure = "duty.drift_max_pct"\nmax = 0.1\nunit = "%"\n')
    single = write(tmp_path, "one.csv", "row,where,value,unit,netlist\nduty_drift,ss,0.04,%,configured\n")
    double = write(tmp_path, "two.csv", "row,where,value,unit,netlist\nduty_drift,ss,0.07,%,configured\n")
    assert margins.main([str(limits), str(single), str(double), "--own", str(own)]) == 0
    line = next(line for line in capsys.readouterr().out.splitlines() if line.startswith("duty_drift"))
    assert "+0.06" in line and "+0.03" in line
    assert margins.main([str(limits), str(single), str(double), "--own", str(limits)]) == 1


def test_corner_of_a_run_with_settings(tmp_path):
    run = write(tmp_path, "two.csv", "row,where,value,unit,netlist\nrange_low,ss cwire=3e-16,1.50,GHz,configured\n")
    assert margins.values(run) == {("range_low", "ss"): 1.50}
    twice = write(tmp_path, "twice.csv", "row,where,value,unit,netlist\nrange_low,ss,1.50,GHz,configured\n"
                                         "range_low,ss cwire=3e-16,1.49,GHz,configured\n")
    with pytest.raises(MeasureError):
        margins.values(twice)

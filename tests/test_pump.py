# ------------------------------------------------------------------
# test_pump.py  pump headroom, mismatch and phase error figures
# ------------------------------------------------------------------
import numpy as np
import pytest

from junrail import pump
from junrail.measure import MeasureError

VDD = 0.70


# ---------------------------------------------------------------- headroom
def test_headroom_of_a_linear_current():
    nbias = np.linspace(0.20, 0.50, 31)
    current = 20e-6 * (1 + 0.1 * (nbias - 0.35))
    assert pump.headroom(nbias, current, 0.35) == pytest.approx(0.015, rel=1e-6)


@pytest.mark.parametrize("low_drop, high_drop", [(0.02, 0.07), (0.07, 0.02)])
def test_headroom_picks_the_worse_end(low_drop, high_drop):
    nbias = np.linspace(0.20, 0.50, 61)
    current = np.full_like(nbias, 10e-6)
    current[0] *= 1 - low_drop
    current[-1] *= 1 - high_drop
    assert pump.headroom(nbias, current, 0.35) == pytest.approx(0.07, rel=1e-9)


def test_headroom_refuses_a_short_range():
    nbias = np.linspace(0.25, 0.50, 26)
    with pytest.raises(MeasureError):
        pump.headroom(nbias, np.full_like(nbias, 1e-6), 0.35)


def test_headroom_refuses_garbled_arrays():
    with pytest.raises(MeasureError):
        pump.headroom([0.2, 0.35, 0.5], [1e-6, 1e-6], 0.35)
    with pytest.raises(MeasureError):
        pump.headroom([0.2, 0.5, 0.35], [1e-6, 1e-6, 1e-6], 0.35)


# ---------------------------------------------------------------- phase error
def test_phase_error_lags_when_dn_is_stronger():
    error = pump.static_phase_error(30e-12, 10e-6, 11e-6)
    assert error == pytest.approx(3e-12, rel=1e-9)
    # UP runs on-time plus the lag, DN the on-time: no net charge
    assert 10e-6 * (30e-12 + error) - 11e-6 * 30e-12 == pytest.approx(0, abs=1e-22)


def test_phase_error_leads_when_up_is_stronger():
    error = pump.static_phase_error(30e-12, 11e-6, 10e-6)
    assert error == pytest.approx(-3e-12, rel=1e-9)
    assert 11e-6 * 30e-12 - 10e-6 * (30e-12 - error) == pytest.approx(0, abs=1e-22)


def test_phase_error_refuses_bad_inputs():
    with pytest.raises(MeasureError):
        pump.static_phase_error(30e-12, 0.0, 10e-6)
    with pytest.raises(MeasureError):
        pump.static_phase_error(-1e-12, 10e-6, 10e-6)


def test_mismatch_is_a_share_of_the_mean():
    assert pump.mismatch(12e-6, 10e-6) == pytest.approx(2 / 11)
    assert pump.mismatch(10e-6, 12e-6) == pytest.approx(-2 / 11)


@pytest.mark.parametrize("values, key", [({101: 0.5, 102: -2.0}, 102), ({101: -2.0, 102: 0.5}, 101)])
def test_worst_keeps_the_sign(values, key):
    assert pump.worst(values) == (key, -2.0)


def test_worst_of_nothing_fails():
    with pytest.raises(MeasureError):
        pump.worst({})


# ---------------------------------------------------------------- readers
def point_lines(prefix="pt", vmid=VDD / 2):
    lines = []
    for state, sign in (("up", 1), ("dn", -1)):
        for k, level in enumerate(("low", "vmid", "high")):
            lines.append(f"{prefix} {state} {level} {sign * (20 + k) * 1e-6:.6e} {vmid:.6f}")
    return lines


def test_points_read_back(tmp_path):
    path = tmp_path / "pt.txt"
    path.write_text("\n".join(point_lines()) + "\n")
    currents = pump.read_points(path, "pt", VDD)
    assert currents[("up", "vmid")] == pytest.approx(21e-6)
    assert currents[("dn", "high")] == pytest.approx(22e-6)


@pytest.mark.parametrize("edit", ["drop", "garble", "sign", "vmid"])
def test_points_refuse_bad_files(tmp_path, edit):
    lines = point_lines()
    if edit == "drop":
        lines = lines[:-1]
    elif edit == "garble":
        lines[2] = "pt up high twenty 0.35"
    elif edit == "sign":
        lines[0] = lines[0].replace(" 2.000000e-05", " -2.000000e-05")
    else:
        lines = point_lines(vmid=0.30)
    path = tmp_path / "pt.txt"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError):
        pump.read_points(path, "pt", VDD)


def test_missing_points_fail(tmp_path):
    with pytest.raises(MeasureError):
        pump.read_points(tmp_path / "none.txt", "pt", VDD)


def write_sweep(path, sign, start=0.20, vmid=VDD / 2):
    nbias = np.arange(start, 0.5001, 0.01)
    rows = [" v-sweep i(Vout) v(vmid)"]
    rows += [f" {v:.6e} {sign * 20e-6 * (1 - 0.1 * (v - 0.35)):.6e} {vmid:.6e}" for v in nbias]
    path.write_text("\n".join(rows) + "\n")


def test_sweep_reads_magnitudes(tmp_path):
    write_sweep(tmp_path / "s.txt", -1)
    nbias, current = pump.read_sweep(tmp_path / "s.txt", VDD, "dn")
    assert current[0] == pytest.approx(20e-6 * 1.015)
    assert pump.headroom(nbias, current, VDD / 2) == pytest.approx(0.015, rel=1e-3)


@pytest.mark.parametrize("sign, start, vmid", [(1, 0.20, VDD / 2), (-1, 0.25, VDD / 2), (-1, 0.20, 0.33)])
def test_sweep_refuses_bad_files(tmp_path, sign, start, vmid):
    write_sweep(tmp_path / "s.txt", sign, start, vmid)
    with pytest.raises(MeasureError):
        pump.read_sweep(tmp_path / "s.txt", VDD, "dn")


# ---------------------------------------------------------------- on-time
def write_pulses(path, up_width, dn_width, extra=False):
    time = np.arange(0, 8.0e-9 + 0.5e-12, 1e-12)
    up = np.zeros_like(time)
    dn = np.zeros_like(time)
    for start in (2.0e-9, 6.0e-9):
        up[(time >= start) & (time < start + up_width)] = VDD
        dn[(time >= start) & (time < start + dn_width)] = VDD
    if extra:
        up[(time >= 7.0e-9) & (time < 7.1e-9)] = VDD
    rows = ["time v(up) v(dn)"] + [f"{t:.6e} {u:.4f} {d:.4f}" for t, u, d in zip(time, up, dn)]
    path.write_text("\n".join(rows) + "\n")


def test_on_times_of_the_last_cycle(tmp_path):
    write_pulses(tmp_path / "pfd.txt", 32e-12, 35e-12)
    up, dn = pump.on_times(tmp_path / "pfd.txt", VDD, period_ns=4.0, cycles=2)
    assert up == pytest.approx(32e-12, abs=1.5e-12)
    assert dn == pytest.approx(35e-12, abs=1.5e-12)


def test_on_times_refuse_two_pulses(tmp_path):
    write_pulses(tmp_path / "pfd.txt", 32e-12, 35e-12, extra=True)
    with pytest.raises(MeasureError):
        pump.on_times(tmp_path / "pfd.txt", VDD, period_ns=4.0, cycles=2)


def test_on_times_refuse_a_missing_file(tmp_path):
    with pytest.raises(MeasureError):
        pump.on_times(tmp_path / "none.txt", VDD)


def test_lock_code_must_be_single(monkeypatch):
    assert pump.lock_code() == 14
    monkeypatch.setattr(pump.registers, "PUMP_CODE", {12: 13, 16: 14})
    with pytest.raises(MeasureError):
        pump.lock_code()

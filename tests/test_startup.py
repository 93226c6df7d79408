# ------------------------------------------------------------------
# test_startup.py  known-answer cases for the start-up settling extractors
# ------------------------------------------------------------------
from pathlib import Path

import numpy as np
import pytest

from junrail import startup
from junrail.measure import MeasureError, read_wrdata

CASES = Path(__file__).parent / "cases"
NS = 1e-9


def exponential(t, final, step, tau):
    return final + step * np.exp(-t / tau)


def test_settling_exponential_matches_the_closed_form():
    # 0.3 V above 0.45 V with tau 50 ns enters 2 mV at tau ln(150)
    t = np.linspace(0, 1000 * NS, 20001)
    v = exponential(t, 0.45, 0.3, 50 * NS)
    settled, final = startup.settle_figure(t, v, 2e-3, 30 * NS)
    assert final == pytest.approx(0.45, abs=1e-6)
    assert settled == pytest.approx(50 * NS * np.log(0.3 / 2e-3), rel=1e-3)


def test_settling_with_a_fixed_target():
    t = np.linspace(0, 500 * NS, 5001)
    v = exponential(t, 0.0, -0.1, 40 * NS)
    settled, final = startup.settle_figure(t, v, 5e-3, 30 * NS, target=0.0)
    assert settled == pytest.approx(40 * NS * np.log(0.1 / 5e-3), rel=1e-3)


def test_waveform_inside_its_band_throughout_settles_at_its_start():
    t = np.linspace(10 * NS, 200 * NS, 1001)
    v = 0.35 + 1e-4 * np.sin(t / NS)
    settled, _ = startup.settle_figure(t, v, 2e-3, 30 * NS)
    assert settled == pytest.approx(10 * NS)


def test_late_excursion_counts():
    # a settled waveform with one excursion at 300 ns settles after it
    t = np.linspace(0, 600 * NS, 6001)
    v = np.full_like(t, 0.4)
    v[(t > 300 * NS) & (t < 310 * NS)] = 0.41
    settled = startup.settle_time(t, v, 0.4, 2e-3)
    assert 309.9 * NS <= settled <= 310 * NS


def test_tail_that_is_not_flat_fails():
    # tau 400 ns in a 600 ns run still moves by millivolts in the last 30 ns
    t = np.linspace(0, 600 * NS, 6001)
    v = exponential(t, 0.43, 0.27, 400 * NS)
    with pytest.raises(MeasureError, match="not flat"):
        startup.settle_figure(t, v, 2e-3, 30 * NS)


def test_slow_drift_that_the_tail_halves_miss_fails():
    # tau 1 us: the halves of the last 30 ns differ by only 0.16 mV, but
    # 11 mV are still to come, as with C1 pulling vmid
    t = np.linspace(0, 600 * NS, 6001)
    v = exponential(t, 0.35, -0.02, 1000 * NS)
    with pytest.raises(MeasureError, match="projects"):
        startup.settle_figure(t, v, 2e-3, 30 * NS)


def test_ramp_that_never_enters_its_band_fails():
    # a waveform that is still 0.1 V from its target at the end
    t = np.linspace(0, 600 * NS, 6001)
    v = 0.7 - 0.25e6 * t
    with pytest.raises(MeasureError, match="never stays within"):
        startup.settle_time(t, v, 0.43, 2e-3)


def test_offset_from_a_fixed_target_never_enters():
    t = np.linspace(0, 300 * NS, 3001)
    v = exponential(t, 8e-3, 0.1, 20 * NS)
    with pytest.raises(MeasureError, match="never stays within"):
        startup.settle_figure(t, v, 5e-3, 30 * NS, target=0.0)


def test_short_run_fails():
    t = np.linspace(0, 20 * NS, 201)
    with pytest.raises(MeasureError, match="shorter than"):
        startup.tail_value(t, np.zeros_like(t), 30 * NS, 1e-3)


def clock(t, frequency_of_t, vdd=0.7):
    """A sine clock whose phase is the integral of frequency_of_t."""
    f = frequency_of_t(t)
    phase = np.concatenate(([0.0], np.cumsum(0.5 * (f[1:] + f[:-1]) * np.diff(t))))
    return vdd / 2 + vdd / 2 * np.sin(2 * np.pi * phase)


def test_frequency_settling_of_an_exponential_chirp():
    # 4 GHz approached from 3 GHz with tau 20 ns enters 0.5 % near tau ln(1e9 / 20e6)
    t = np.arange(0, 300 * NS, 1e-12)
    v = clock(t, lambda t: 4e9 - 1e9 * np.exp(-t / (20 * NS)))
    t_end, frequency = startup.period_frequency(t, v, 0.35)
    settled, final = startup.frequency_settling(t_end, frequency, startup.FREQ_BAND, 30 * NS)
    assert final == pytest.approx(4e9, rel=1e-4)
    expected = 20 * NS * np.log(1e9 / (0.005 * 4e9))
    assert abs(settled - expected) < 0.5 * NS


def test_frequency_tail_that_is_not_flat_fails():
    t = np.arange(0, 200 * NS, 1e-12)
    v = clock(t, lambda t: 4e9 - 1e9 * np.exp(-t / (200 * NS)))
    t_end, frequency = startup.period_frequency(t, v, 0.35)
    with pytest.raises(MeasureError, match="not flat"):
        startup.frequency_settling(t_end, frequency, startup.FREQ_BAND, 30 * NS)


def test_ring_that_does_not_oscillate_fails():
    t = np.linspace(0, 100 * NS, 1001)
    with pytest.raises(MeasureError, match="does not oscillate"):
        startup.period_frequency(t, np.full_like(t, 0.35 + 1e-3), 0.35)


def synthetic_run(path, start_ns=400.0, band_ns=60.0, step=10e-12):
    """A run file in wrdata form: every node settles exponentially from the end of the ramp,
    pbias slowest (tau 30 ns from vdd), nbias 1 mV above vmid after 0.1 V below it, and
    the clock reaches 4 GHz, then steps to 3, 5 and 3.5 GHz at the band steps with tau 1 ns."""
    stop = (startup.RAMP_NS + start_ns + 3 * band_ns) * NS
    t = np.arange(0, stop + step / 2, step)
    after = np.clip(t - startup.RAMP_NS * NS, 0, None)
    steps = [time * NS for time, _ in startup.schedule(start_ns, band_ns)][1:]
    targets = [4e9, 3e9, 5e9, 3.5e9]

    def frequency(t):
        f = 4e9 - 1e9 * np.exp(-np.clip(t - startup.RAMP_NS * NS, 0, None) / (10 * NS))
        for begin, old, new in zip(steps, targets[:-1], targets[1:]):
            f = np.where(t >= begin, new + (old - new) * np.exp(-(t - begin) / NS), f)
        return f

    columns = {
        "v(vmid)": 0.35 - 0.35 * np.exp(-after / (20 * NS)),
        "v(nfix)": 0.30 - 0.30 * np.exp(-after / (20 * NS)),
        "v(pbias)": 0.43 + 0.27 * np.exp(-after / (30 * NS)),
        "v(pcp)": 0.40 + 0.30 * np.exp(-after / (20 * NS)),
        "v(xfilter.zero)": 0.35 - 0.35 * np.exp(-after / (20 * NS)),
        "v(xbias.vqtr)": 0.525 - 0.5 * np.exp(-after / (20 * NS)),
        "v(xbias.vcas)": 0.28 - 0.28 * np.exp(-after / (20 * NS)),
        "v(vco_clk)": clock(t, frequency),
    }
    columns["v(nbias)"] = columns["v(vmid)"] + 1e-3 - 0.1 * np.exp(-after / (20 * NS))
    names = list(startup.PROBES.values())
    data = np.column_stack([t] + [columns[name] for name in names])
    np.savetxt(path, data, fmt="%.9e", header=" ".join(["time"] + names), comments="")
    return path


def test_figures_of_a_synthetic_run_file(tmp_path):
    columns = read_wrdata(synthetic_run(tmp_path / "startup.txt"))
    result = startup.figures(columns, 0.7, start_ns=400.0, band_ns=60.0)
    assert result["slowest"] == "pbias"
    assert result["parts_ns"]["pbias"] == pytest.approx(30 * np.log(0.27 / 2e-3), abs=0.2)
    assert result["parts_ns"]["vmid"] == pytest.approx(20 * np.log(0.35 / 2e-3), abs=0.2)
    assert result["parts_ns"]["nbias"] == pytest.approx(20 * np.log(0.1 / 6e-3), abs=0.2)
    assert result["settle_ns"] == result["parts_ns"]["pbias"]
    assert result["band_freq_hz"] == pytest.approx([4e9, 3e9, 5e9, 3.5e9], rel=1e-3)
    # 1 ns time constants enter 0.5 % after a few nanoseconds
    assert 2 < result["band_step_ns"] < 8

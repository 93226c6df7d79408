# ------------------------------------------------------------------
# test_analog_loop.py  real-number loop model against the event model
# ------------------------------------------------------------------

import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from junrail.model import LoopParameters, fast_slow, step_events

ROOT    = Path(__file__).resolve().parents[1]
SOURCES = [ROOT / "tb" / "analog_loop.sv", ROOT / "tb" / "step_bench.sv"]
CASES   = ROOT / "tests" / "cases"

# design point at tt
FAST    = 0.62
TAU     = 3.4e-9
T_ON    = 35e-12
VMID    = 0.35
CYCLES  = 200
LOOP    = LoopParameters(icp=22e-6, r=7e3, c1=40e-12, c2=0.5e-12, n=16, kv=5.6e9,
                         dynamics=fast_slow(FAST, TAU))


def tool(name):
    path = shutil.which(name)
    assert path, f"{name} is not on the path"
    return path


def simulate(tmp_path, table, **settings):
    bench = tmp_path / "step_bench.vvp"
    build = subprocess.run(
        [tool("iverilog"), "-g2012", "-o", str(bench), *map(str, SOURCES)],
        capture_output=True, text=True,
    )
    assert build.returncode == 0, build.stdout + build.stderr

    plusargs = [f"+table={table}"] + [f"+{name}={value}" for name, value in settings.items()]
    return subprocess.run(
        [tool("vvp"), "-n", str(bench), *plusargs],
        cwd=tmp_path, capture_output=True, text=True, timeout=600,
    )


def write_table(path, p, up, down):
    # Each band is the line of slope Kv through the lock point at vmid.
    lock = p.n * p.f_ref
    lines = [
        f"vmid     {VMID!r}",
        f"r1       {p.r!r}",
        f"c1       {p.c1!r}",
        f"c2       {p.c2!r}",
        f"t_on     {T_ON!r}",
        f"fast     {FAST!r}",
        f"tau      {TAU!r}",
        "f_stall  1e8",
        f"icp      14  {up!r}  {down!r}",
    ]
    for band in range(8):
        for nbias in (VMID - 0.3, VMID + 0.3):
            lines.append(f"point    {band}  {nbias!r}  {lock + p.kv * (nbias - VMID)!r}")
    path.write_text("\n".join(lines) + "\n")


# ------------------------------------------------------------------
# Phase step against step_events
# ------------------------------------------------------------------

@pytest.mark.parametrize("step, mismatch, settle", [
    (50e-12, 0.0, 4),
    (-80e-12, 0.0, 4),
    (50e-12, 2e-6, 0),
])
def test_step_matches_the_event_model(tmp_path, step, mismatch, settle):
    # A mismatched pump leaks charge on every reset, so that run starts
    # on the step to begin at rest like the event model.
    table = tmp_path / "loop_line.txt"
    write_table(table, LOOP, LOOP.icp + mismatch / 2, LOOP.icp - mismatch / 2)
    output = tmp_path / "error.txt"
    run = simulate(tmp_path, table, step=step, cycles=CYCLES, settle=settle, out=output)
    assert run.returncode == 0 and "FATAL" not in run.stdout, run.stdout + run.stderr
    assert output.exists(), run.stdout

    cycle, error = np.loadtxt(output, unpack=True)
    assert np.array_equal(cycle, np.arange(CYCLES))
    expected = step_events(LOOP, step, CYCLES, t_on=T_ON, mismatch=mismatch).error
    worst = np.max(np.abs(error - expected))
    print(f"step {step * 1e12:+.0f} ps, mismatch {mismatch * 1e6:.0f} uA: "
          f"largest difference {worst * 1e15:.2f} fs, {100 * worst / abs(step):.4f} % of the step")
    # The two agree to the femtosecond time grid, so a slip of a few
    # percent in any loop constant shows at this bound.
    assert worst < 0.001 * abs(step)


# ------------------------------------------------------------------
# Table errors
# ------------------------------------------------------------------

@pytest.mark.parametrize("name, message", [
    ("loop_unknown_keyword.txt", "line 6: unknown keyword 'gain'"),
    ("loop_short_icp.txt",       "line 10: cannot parse icp"),
    ("loop_one_point.txt",       "line 11: band 3 has fewer than two points"),
    ("loop_falling_points.txt",  "line 13: band 4 points not in rising nbias order"),
    ("loop_absent.txt",          "cannot open table"),
])
def test_load_rejects_a_malformed_table(tmp_path, name, message):
    output = tmp_path / "error.txt"
    run = simulate(tmp_path, CASES / name, out=output)
    assert run.returncode != 0, run.stdout
    assert "FATAL" in run.stdout and name in run.stdout and message in run.stdout, run.stdout
    assert not output.exists()

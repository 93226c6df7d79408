# ------------------------------------------------------------------
# timedomain.py  real-number loop runs around the controller RTL
# ------------------------------------------------------------------
import re
import shutil
import subprocess
from pathlib import Path

from junrail.measure import MeasureError

ROOT = Path(__file__).resolve().parent.parent
BENCH_SOURCES = [ROOT / "tb" / "analog_loop.sv", ROOT / "tb" / "logic_bench.sv"]
F_REF = 250e6
T_REF = 1 / F_REF
FIGURE = re.compile(r"^([a-z_][a-z0-9_]*) = (\S+)$")


def rtl_sources():
    listing = ROOT / "rtl" / "sources.f"
    if not listing.is_file():
        raise MeasureError(f"{listing} is missing")
    return [ROOT / line for line in listing.read_text().split()]


def start_cycles():
    """The sequencer's start wait, read from the controller's top."""
    text = (ROOT / "rtl" / "junrail_ctrl.sv").read_text()
    match = re.search(r"parameter\s+int\s+START_CYCLES\s*=\s*(\d+)", text)
    if not match:
        raise MeasureError("rtl/junrail_ctrl.sv has no START_CYCLES parameter")
    return int(match.group(1))


# ---------------------------------------------------------------- table
def write_table(path, vmid, filter_values, t_on, fast, tau, currents, points, f_stall=1e8, notes=()):
    """The loop's table: filter, detector, replica dynamics, pump codes and f(nbias) per band.

    currents maps a pump code to its (UP, DN) current and points maps a
    band to its (nbias, frequency) pairs.
    """
    r, c1, c2 = filter_values
    lines = [f"# {note}" for note in notes]
    for name, value in (("vmid", vmid), ("r1", r), ("c1", c1), ("c2", c2), ("t_on", t_on), ("fast", fast),
                        ("tau", tau), ("f_stall", f_stall)):
        lines.append(f"{name:8s} {value:.6e}")
    for code in sorted(currents):
        up, dn = currents[code]
        lines.append(f"icp      {code:2d}  {up:.6e}  {dn:.6e}")
    for band in sorted(points):
        pairs = sorted(points[band])
        if len(pairs) < 2:
            raise MeasureError(f"band {band} has {len(pairs)} table points, at least two needed")
        for nbias, frequency in pairs:
            lines.append(f"point    {band}  {nbias:.5f}  {frequency:.6e}")
    Path(path).write_text("\n".join(lines) + "\n")


# ---------------------------------------------------------------- runs
def tool(name):
    path = shutil.which(name)
    if not path:
        raise MeasureError(f"{name} is not installed")
    return path


def compile_bench(folder):
    """The logic bench with the real-number loop, compiled once into the folder."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    image = folder / "logic_bench.vvp"
    image.unlink(missing_ok=True)
    sources = BENCH_SOURCES + rtl_sources()
    for path in sources:
        if not path.is_file():
            raise MeasureError(f"{path} is missing")
    result = subprocess.run([tool("iverilog"), "-g2012", "-s", "logic_bench", "-o", str(image), *map(str, sources)],
                            capture_output=True, text=True, timeout=300)
    if result.returncode != 0 or not image.is_file():
        raise MeasureError(f"iverilog failed:\n{result.stdout}{result.stderr}")
    return image


def run_case(image, folder, case, table=None, n=None, seed=1, timeout=1800, log_name=None, **plusargs):
    """One case of the logic bench; returns its figures and its FAIL lines."""
    folder = Path(folder)
    arguments = [tool("vvp"), "-n", str(image), f"+case={case}", f"+seed={seed}"]
    if table is not None:
        arguments.append(f"+table={table}")
    if n is not None:
        arguments.append(f"+n={n}")
    arguments += [f"+{key}={value}" for key, value in plusargs.items() if value is not None]
    try:
        result = subprocess.run(arguments, capture_output=True, text=True, timeout=timeout, cwd=folder)
    except subprocess.TimeoutExpired:
        raise MeasureError(f"case {case} ran past {timeout} s") from None
    text = result.stdout + result.stderr
    (folder / f"{log_name or case}.log").write_text(text)
    figures, failures = {}, []
    for line in text.splitlines():
        if line.startswith("FAIL "):
            failures.append(line)
            continue
        match = FIGURE.match(line.strip())
        if match:
            figures[match.group(1)] = float(match.group(2))
    if result.returncode != 0 or "failures" not in figures or "reset_unknown" not in figures:
        raise MeasureError(f"case {case} did not finish (exit {result.returncode}):\n{text[-2000:]}")
    if int(figures["failures"]) != len([line for line in failures if "output bit" not in line]):
        raise MeasureError(f"case {case}: failure count and FAIL lines disagree")
    return figures, failures

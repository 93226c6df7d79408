# ------------------------------------------------------------------
# spice.py  ngspice runs for the command benches
# ------------------------------------------------------------------
import os
import re
import subprocess
import sys
import time
from dataclasses import dataclass
from pathlib import Path

from junrail.mismatch import merged_units


class SpiceError(RuntimeError):
    pass


@dataclass
class Corner:
    name: str
    vdd: float
    header: Path
    netlist: Path
    folder: Path


# ---------------------------------------------------------------- corner
def corner_from_env():
    names = ["SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise SpiceError("not run by the sign-off command: " + ", ".join(missing) + " unset")
    corner = Corner(
        name=os.environ["SIGNOFF_CORNER"],
        vdd=float(os.environ["SIGNOFF_VDD"]),
        header=Path(os.environ["SIGNOFF_HEADER"]),
        netlist=Path(os.environ["SIGNOFF_NETLIST"]),
        folder=Path(os.environ["SIGNOFF_DIR"]),
    )
    for path in (corner.header, corner.netlist):
        if not path.is_file():
            raise SpiceError(f"{path} is missing")
    write_spiceinit(corner.folder)
    return corner


def write_spiceinit(folder):
    kit = os.environ.get("PDK_ROOT")
    if not kit:
        raise SpiceError("PDK_ROOT is unset, so the BSIM-CMG model can't be loaded")
    osdi = Path(kit) / "asap7" / "models" / "osdi" / "bsimcmg.osdi"
    if not osdi.is_file():
        raise SpiceError(f"{osdi} is missing")
    Path(folder).mkdir(parents=True, exist_ok=True)
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10", f"osdi {osdi}"]
    (Path(folder) / ".spiceinit").write_text("\n".join(lines) + "\n")


# ---------------------------------------------------------------- run
# A singular matrix or a failed gmin step during the operating point is
# only a warning when a later method converges, so the run's output files
# and their stop time decide those cases.
FATAL = re.compile(
    r"(?im)^\s*(error|fatal)|timestep too small|simulation\(s\) aborted|no simulations run"
)


@dataclass
class RunResult:
    log: Path
    cpu_seconds: float


def run_deck(folder, name, text, outputs=(), timeout=None, merge=False):
    """Run one deck in folder; fail on any ngspice error or a missing output file.

    merge joins the identical parallel units of every subcircuit into one
    device each (mismatch.merged_units), which a nominal deck may do.
    """
    folder = Path(folder)
    if merge:
        text, _ = merged_units(text, folder)
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    deck.write_text(text)
    for output in outputs:
        (folder / output).unlink(missing_ok=True)

    start = os.times()
    wall = time.monotonic()
    with open(log, "w") as handle:
        try:
            process = subprocess.run(
                ["ngspice", "-b", deck.name], cwd=folder, stdout=handle,
                stderr=subprocess.STDOUT, timeout=timeout,
            )
        except subprocess.TimeoutExpired as error:
            raise SpiceError(f"{deck} passed its {timeout} s limit") from error
    end = os.times()
    cpu = (end.children_user - start.children_user) + (end.children_system - start.children_system)

    text = log.read_text(errors="replace")
    if process.returncode != 0:
        raise SpiceError(f"ngspice exited {process.returncode} on {deck}, see {log}")
    match = FATAL.search(text)
    if match:
        raise SpiceError(f"ngspice reported '{match.group(0).strip()}' on {deck}, see {log}")
    for output in outputs:
        if not (folder / output).is_file():
            raise SpiceError(f"{deck} wrote no {output}, see {log}")
    return RunResult(log=log, cpu_seconds=cpu if cpu > 0 else time.monotonic() - wall)


def include_lines(corner):
    return f".include {corner.header}\n.include {corner.netlist}\n"


WRDATA = "set wr_singlescale\nset wr_vecnames\noption numdgt=10\n"


def bench(main, name):
    """Run a bench's main and exit non-zero, with the reason, when it can't give its figures."""
    from junrail.measure import MeasureError

    try:
        main()
    except (MeasureError, SpiceError) as error:
        print(f"{name} bench failed: {error}", file=sys.stderr)
        sys.exit(1)

    # the bench's own CPU, simulators included
    spent = os.times()
    print(f"bench_cpu_min = {(spent.user + spent.system + spent.children_user + spent.children_system) / 60:.2f}")

#!/usr/bin/env python3
# ------------------------------------------------------------------
# logic.py  controller testbench cases around the real-number loop
# ------------------------------------------------------------------
import os
import resource
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from junrail import timedomain  # noqa: E402
from junrail.measure import MeasureError  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
TABLES = ROOT / "tb" / "tables"
CORNERS = ("tt", "ss", "ff")
N_VALUES = (12, 14, 16, 18)
F_REF = 250e6


# ---------------------------------------------------------------- derived tables
def read_points(path):
    lines = Path(path).read_text().splitlines()
    points = {}
    for line in lines:
        fields = line.split()
        if fields and fields[0] == "point":
            points.setdefault(int(fields[1]), []).append((float(fields[2]), float(fields[3])))
    if not points:
        raise MeasureError(f"{path} has no oscillator points")
    return lines, points


def vmid_frequency(lines, points, band):
    vmid = next(float(line.split()[1]) for line in lines if line.startswith("vmid"))
    pairs = sorted(points[band])
    below = [pair for pair in pairs if pair[0] <= vmid][-1]
    above = [pair for pair in pairs if pair[0] >= vmid][0]
    if above[0] == below[0]:
        return below[1]
    return below[1] + (vmid - below[0]) * (above[1] - below[1]) / (above[0] - below[0])


def scaled_table(source, target, scale, note):
    """The source table with every frequency multiplied by scale."""
    lines, _ = read_points(source)
    out = [f"# {note}, from {source.name} with every frequency times {scale:.5f}"]
    for line in lines:
        fields = line.split()
        if fields and fields[0] == "point":
            line = f"point    {fields[1]}  {fields[2]}  {float(fields[3]) * scale:.6e}"
        out.append(line)
    target.write_text("\n".join(out) + "\n")
    return target


# ---------------------------------------------------------------- cases
def cases(folder):
    """Every named case: (name, case, table, N)."""
    tt = TABLES / "tt.txt"
    lines, points = read_points(tt)
    top = vmid_frequency(lines, points, 7)
    bottom = vmid_frequency(lines, points, 0)

    # An end band 5 % off the target at vmid, which the loop reaches
    # away from vmid, and a table 0.55 times as fast, whose top band
    # cannot reach 4.5 GHz at any nbias.
    reach_top = scaled_table(tt, folder / "reach_top.txt", 18 * F_REF / 1.05 / top, "target 5 % above band 7 at vmid")
    reach_bottom = scaled_table(tt, folder / "reach_bottom.txt", 12 * F_REF * 1.05 / bottom,
                                "target 5 % below band 0 at vmid")
    fast = scaled_table(tt, folder / "fast.txt", 12 * F_REF * 1.14 / bottom, "band 0 14 % fast at vmid")
    slow = scaled_table(tt, folder / "unreachable.txt", 0.55, "no band reaches 4.5 GHz")

    named = []
    for corner in CORNERS:
        for n in N_VALUES:
            named.append((f"cold_{corner}_n{n}", "cold", TABLES / f"{corner}.txt", n))
    for n in (12, 18):
        named.append((f"cold_ss_n{n}_lock_cfg7", "cold", TABLES / "ss.txt", n))
    for n in (12, 16, 18):
        named.append((f"reference_stop_tt_n{n}", "reference_stop", tt, n))
    named += [
        ("unreachable_n18", "unreachable", slow, 18),
        ("reachable_band7_n18", "reachable", reach_top, 18),
        ("reachable_band0_n12", "reachable", reach_bottom, 12),
        ("fast_14pct_n12", "fast", fast, 12),
        ("slow_error_n16", "slow_error", tt, 16),
        ("offsets", "offsets", tt, 16),
        ("restart_div_sel", "restart", tt, 16),
        ("reset_in_search", "reset_search", tt, 16),
    ]
    return named


# ---------------------------------------------------------------- main
def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "build/logic"))
    folder.mkdir(parents=True, exist_ok=True)
    for corner in CORNERS:
        if not (TABLES / f"{corner}.txt").is_file():
            raise MeasureError(f"{TABLES / corner}.txt is missing")
    image = timedomain.compile_bench(folder)

    named = cases(folder)
    failures, unknown, missed = 0, 0, []
    for name, case, table, n in named:
        band = (7 if "band7" in name else 0) if case == "reachable" else None
        lock_cfg = 7 if name.endswith("lock_cfg7") else None
        figures, lines = timedomain.run_case(image, folder, case, table, n, log_name=name, band=band,
                                             lock_cfg=lock_cfg)
        failures += int(figures["failures"])
        unknown += int(figures["reset_unknown"])
        state = "pass" if not lines else "FAIL"
        detail = " ".join(f"{key} {value:g}" for key, value in figures.items() if key not in ("failures", "reset_unknown"))
        print(f"# {name:24s} {state:4s} {detail}")
        for line in lines:
            print(f"#     {line}")
        if lines:
            missed.append(name)

    usage = resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = sum(part.ru_utime + part.ru_stime for part in usage)
    print(f"# cases missed: {', '.join(missed) if missed else 'none'}")
    print(f"cases = {len(named)}")
    print(f"failures = {failures}")
    print(f"reset_unknown = {unknown}")
    print(f"bench_cpu_min = {cpu / 60:.2f}")


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        print(f"logic bench: {error}", file=sys.stderr)
        sys.exit(1)

#!/usr/bin/env python3
# ------------------------------------------------------------------
# run_flow.py  controller through the stock OpenROAD flow
# ------------------------------------------------------------------
import json
import os
import re
import resource
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "config.mk"
SLACK_SCRIPT = ROOT / "flow" / "slack.tcl"
DESIGN = "junrail_ctrl"

# Slack is judged at each corner alone, with the platform's own lists.
CORNER_LIBRARIES = {"slow": "WC_NLDM_LIB_FILES", "fast": "BC_NLDM_LIB_FILES"}

# A slack this large means that no path was constrained.
UNCONSTRAINED_NS = 1e6


class FlowError(Exception):
    pass


# ---------------------------------------------------------------- reports
def route_violations(metrics_path, drc_report_path):
    """Detailed-route violations, from the metrics and the DRC report, which must agree."""
    metrics_path, drc_report_path = Path(metrics_path), Path(drc_report_path)
    if not metrics_path.is_file():
        raise FlowError(f"{metrics_path} is missing")
    if not drc_report_path.is_file():
        raise FlowError(f"{drc_report_path} is missing")
    try:
        metrics = json.loads(metrics_path.read_text())
    except json.JSONDecodeError as error:
        raise FlowError(f"{metrics_path} is not JSON: {error}") from error
    key = "detailedroute__route__drc_errors"
    if not isinstance(metrics.get(key), int):
        raise FlowError(f"{metrics_path} has no integer {key}")

    # Each violation opens with its type line; the box and layer lines follow it.
    reported = 0
    for line in drc_report_path.read_text().splitlines():
        text = line.strip()
        if not text:
            continue
        if text.startswith("violation type:"):
            reported += 1
        elif not re.match(r"(srcs:|comment:|bbox\s*=|\(|layer\s)", text):
            raise FlowError(f"{drc_report_path}: unparsed line: {text}")
    if reported != metrics[key]:
        raise FlowError(f"{drc_report_path} lists {reported} violations, the metrics {metrics[key]}")
    return reported


def corner_slack(log_text):
    """Setup and hold slack in ns from one run of slack.tcl."""
    slack = {}
    for line in log_text.splitlines():
        fields = line.split()
        if fields[:1] != ["slack"]:
            continue
        if len(fields) != 3 or fields[1] not in ("setup_ns", "hold_ns", "constrained"):
            raise FlowError(f"unparsed slack line: {line}")
        try:
            value = float(fields[2])
        except ValueError as error:
            raise FlowError(f"unparsed slack line: {line}") from error
        if fields[1] in slack:
            raise FlowError(f"slack {fields[1]} printed twice")
        if not abs(value) < UNCONSTRAINED_NS:
            raise FlowError(f"slack {fields[1]} is {value}: no path is constrained")
        slack[fields[1]] = value
    for name in ("setup_ns", "hold_ns", "constrained"):
        if name not in slack:
            raise FlowError(f"slack {name} is missing")
    if slack.pop("constrained") != 1:
        raise FlowError("check_setup found unconstrained endpoints, an unclocked register or a loop")
    return slack


def worst_slack(by_corner, name):
    """The least slack of one kind over the corners, with its corner."""
    if not by_corner:
        raise FlowError("no corner was timed")
    corner = min(by_corner, key=lambda key: by_corner[key][name])
    return by_corner[corner][name], corner


def design_size(metrics_path):
    """Standard cells (fill excluded) and their area in um2 after the last stage."""
    metrics_path = Path(metrics_path)
    if not metrics_path.is_file():
        raise FlowError(f"{metrics_path} is missing")
    try:
        metrics = json.loads(metrics_path.read_text())
        return (int(metrics["finish__design__instance__count__stdcell"]),
                float(metrics["finish__design__instance__area__stdcell"]))
    except (KeyError, TypeError, ValueError) as error:
        raise FlowError(f"{metrics_path} is garbled or lacks the cell count or area: {error}") from error


# ---------------------------------------------------------------- runs
def flow_make(work, environment, *targets, log=None):
    command = ["make", "-f", f"{environment['FLOW_HOME']}/Makefile", f"DESIGN_CONFIG={CONFIG}",
               f"WORK_HOME={work}", *targets]
    result = subprocess.run(command, cwd=work, env=environment, text=True, stdout=subprocess.PIPE,
                            stderr=subprocess.STDOUT)
    if log is not None:
        log.write_text(result.stdout)
    if result.returncode != 0:
        tail = "\n".join(result.stdout.splitlines()[-20:])
        raise FlowError(f"make {' '.join(targets) or 'all'} exited {result.returncode}\n{tail}")
    return result.stdout


def library_files(work, environment, variable):
    text = flow_make(work, environment, f"print-{variable}")
    for line in text.splitlines():
        if line.startswith(f"{variable}:"):
            files = line.split(":", 1)[1].split()
            if files and all(Path(name).is_file() for name in files):
                return files
    raise FlowError(f"the platform's {variable} is empty or names a missing file")


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "flow")).resolve()
    work = folder / "work"
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)

    flow_home = os.environ.get("FLOW_HOME", "")
    if not (Path(flow_home) / "Makefile").is_file():
        raise FlowError("FLOW_HOME does not hold the OpenROAD flow's Makefile")
    for tool in ("openroad", "yosys", "make"):
        if shutil.which(tool) is None:
            raise FlowError(f"missing tool: {tool}")

    # Yosys's abc stalls on a long TMPDIR. OpenMP threads that spin while
    # they wait burned 3 more core-minutes in global placement on a loaded
    # machine, so they sleep instead; the layout is the same.
    environment = dict(os.environ, TMPDIR="/tmp", NUM_CORES=str(os.cpu_count() or 1), FLOW_HOME=flow_home,
                       OMP_WAIT_POLICY="PASSIVE")
    flow_make(work, environment, log=folder / "flow.log")

    results = work / "results" / "asap7" / DESIGN / "base"
    logs = work / "logs" / "asap7" / DESIGN / "base"
    reports = work / "reports" / "asap7" / DESIGN / "base"
    for name in ("6_final.odb", "6_final.sdc", "6_final.spef", "6_final.gds"):
        if not (results / name).is_file():
            raise FlowError(f"the flow left no {name}")

    violations = route_violations(logs / "5_2_route.json", reports / "5_route_drc.rpt")
    cells, area = design_size(logs / "6_report.json")

    # ---------------------------------------------------------------- slack
    by_corner = {}
    for corner, variable in CORNER_LIBRARIES.items():
        libraries = library_files(work, environment, variable)
        corner_environment = dict(environment, FLOW_RESULTS=str(results), FLOW_LIBS=" ".join(libraries))
        result = subprocess.run(["openroad", "-no_init", "-exit", str(SLACK_SCRIPT)], cwd=work,
                                env=corner_environment, text=True, stdout=subprocess.PIPE,
                                stderr=subprocess.STDOUT)
        (folder / f"slack_{corner}.log").write_text(result.stdout)
        if result.returncode != 0:
            raise FlowError(f"slack.tcl at {corner} exited {result.returncode}")
        by_corner[corner] = corner_slack(result.stdout)

    setup, setup_corner = worst_slack(by_corner, "setup_ns")
    hold, hold_corner = worst_slack(by_corner, "hold_ns")
    for corner, slack in by_corner.items():
        print(f"# {corner:4s} setup {slack['setup_ns']:.4f} ns, hold {slack['hold_ns']:.4f} ns")
    print(f"# worst setup at {setup_corner}, worst hold at {hold_corner}")
    print(f"# layout {results / '6_final.gds'}")

    usage = resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = sum(part.ru_utime + part.ru_stime for part in usage)
    print(f"route_violations = {violations}")
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    for corner, slack in by_corner.items():
        print(f"setup_slack_{corner}_ns = {slack['setup_ns']:.4f}")
        print(f"hold_slack_{corner}_ns = {slack['hold_ns']:.4f}")
    print(f"cells = {cells}")
    print(f"area_um2 = {area:.2f}")
    print(f"bench_cpu_min = {cpu / 60:.2f}")


if __name__ == "__main__":
    try:
        main()
    except (FlowError, OSError) as error:
        print(f"flow: {error}", file=sys.stderr)
        sys.exit(1)

# ------------------------------------------------------------------
# test_rtl.py  lint, synthesis and reset values of the controller
# ------------------------------------------------------------------
import os
import re
import shutil
import subprocess
from pathlib import Path

from junrail import registers

ROOT = Path(__file__).resolve().parent.parent
SOURCES = [ROOT / line for line in (ROOT / "rtl" / "sources.f").read_text().split()]
TOP = "junrail_ctrl"
LATCHES = "t:$dlatch t:$adlatch t:$_DLATCH_* t:$_DLATCH_N_* t:$_DLATCH_P_* t:$sr t:$_SR_*"


def tool(name):
    path = shutil.which(name)
    assert path, f"{name} is not installed"
    return path


def test_every_source_exists():
    assert SOURCES
    for path in SOURCES:
        assert path.is_file(), path


def test_lint_is_clean():
    result = subprocess.run([tool("verilator"), "--lint-only", "-Wall", "--top-module", TOP, *map(str, SOURCES)],
                            capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stderr
    assert "%Warning" not in result.stderr and "%Error" not in result.stderr, result.stderr


def test_synthesis_leaves_no_latch(tmp_path):
    script = tmp_path / "synth.ys"
    script.write_text(f"read_slang {' '.join(map(str, SOURCES))} --top {TOP}\n"
                      f"synth -top {TOP}\n"
                      "check -assert\n"
                      f"select -assert-none {LATCHES}\n"
                      f"select -assert-min 100 t:$_DFF*\n")
    # abc can hang with a long TMPDIR and no usable TERM
    environment = os.environ | {"TMPDIR": "/tmp", "TERM": "xterm"}
    result = subprocess.run([tool("yosys"), "-q", "-s", str(script)], capture_output=True, text=True,
                            timeout=600, cwd=tmp_path, env=environment)
    assert result.returncode == 0, result.stdout + result.stderr


def parameter_defaults(path):
    text = path.read_text()
    return {name: int(value) for name, value in re.findall(r"parameter\s+logic\s*\[3:0\]\s*(PUMP_N\d+)\s*=\s*4'd(\d+)", text)}


def test_pump_codes_reset_to_the_table():
    for name in ("junrail_ctrl.sv", "junrail_registers.sv"):
        defaults = parameter_defaults(ROOT / "rtl" / name)
        assert defaults == {f"PUMP_N{n}": code for n, code in registers.PUMP_CODE.items()}, name


def test_div_sel_resets_to_n16():
    text = (ROOT / "rtl" / "junrail_registers.sv").read_text()
    match = re.search(r"div_sel\s*<=\s*2'd(\d)", text)
    assert match and int(match.group(1)) == registers.DIV_SEL[16]

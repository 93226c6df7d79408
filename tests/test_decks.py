# ------------------------------------------------------------------
# test_decks.py  whole-loop and settling-run decks
# ------------------------------------------------------------------
import re
from pathlib import Path

import pytest

from junrail import decks, mismatch, spice

OSCILLATOR = decks.Oscillator(nbias=0.39, frequency=4.0e9, kv=5.0e9, kv_fast=3.5e9, tau=300e-9, n=16)


def corner(tmp_path):
    for name in ("header.spice", "cells.spice"):
        (tmp_path / name).write_text("* stand-in\n")
    return spice.Corner(name="tt", vdd=0.7, header=tmp_path / "header.spice", netlist=tmp_path / "cells.spice",
                        folder=tmp_path)


def test_settling_subcircuit_keeps_the_loop_and_drops_the_oscillator():
    text = decks.settling_subcircuit(OSCILLATOR)
    instances = {line.split()[0].lower() for line in text.splitlines() if line[:1] in ("X", "x")}
    assert instances == {"xrefbuf", "xpfd", "xbias", "xpump", "xfilter"}
    assert ".subckt pll_settling " in text and text.rstrip().endswith(".ends pll_settling")
    assert "Cw_nbias" in text


def test_settling_equations_follow_the_oscillator():
    text = decks.settling_subcircuit(OSCILLATOR)
    assert "3.000000e+02" in text                       # tau / 1 nF
    assert "3.500000e+09*(v(nbias)-0.390000)" in text    # fast share on nbias
    assert "1.500000e+09*(v(slow)-0.390000)" in text     # the rest through the replica pole
    assert "6.250000e-11" in text                        # 1 nF / N


def test_settling_deck_starts_at_the_lock_point(tmp_path):
    text = decks.pll_settling(corner(tmp_path), "title", {"park": 0}, OSCILLATOR, 600.0, 0.875, "out.txt")
    assert "v(xpll.slow)=0.39000" in text and "v(xpll.cycles)=0.7500" in text
    assert "v(xpll.xpfd.fired_dn)=0.7000" in text and "armed_dn" not in text
    assert "pulse(0 0.7 0.87500n" in text and "4.000000n)" in text


def test_clear_pulses_only_when_asked(tmp_path):
    plain = decks.pll(corner(tmp_path), "title", {"park": 0}, 0.39, 10.0, 3.8, "out.txt")
    cleared = decks.pll(corner(tmp_path), "title", {"park": 0}, 0.39, 10.0, 3.8, "out.txt",
                        clears=[(0.06, 0.5), (1.12, 0.3)])
    assert "Vclear ref_k 0 0\n" in plain
    assert ("Vclear ref_k 0 pwl(0 0 0.06000n 0 0.08000n 0.7 0.58000n 0.7 0.60000n 0 "
            "1.12000n 0 1.14000n 0.7 1.44000n 0.7 1.46000n 0)") in cleared
    assert "v(xpll.xdiv2.q)=0.0000" in plain
    assert "print v(xpll.vco_clk)[0]" in plain


def test_start_values_join_the_ic_line(tmp_path):
    text = decks.pll(corner(tmp_path), "title", {"park": 0}, 0.39, 10.0, 3.8, "out.txt",
                     start_values={"xpll.dcc": 0.3512})
    assert "v(xpll.dcc)=0.35120" in text


def test_pll_without_its_subcircuit_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(decks, "ROOT", Path(tmp_path))
    (tmp_path / "circuits").mkdir()
    (tmp_path / "circuits" / "pll.sp").write_text("* empty\n")
    with pytest.raises(spice.SpiceError):
        decks.settling_subcircuit(OSCILLATOR)


BALANCE = {"dcc": 0.35, "xcorrector.avg": 0.3501, "xcorrector.ref": 0.35, "xcorrector.integ": 0.27,
           "xcorrector.zero": 0.35, "xbuffer.gate": 0.3501}


def test_corrector_starts_at_its_balance_with_gate_following_ph0():
    values = decks.corrector_start(BALANCE, 0.0, 0.7)
    assert values["xpll.xcorrector.integ"] == 0.27 and values["xpll.xcorrector.idle"] == 0.0
    assert values["xpll.xbuffer.gate"] == pytest.approx(0.3501 - decks.COUPLING * 0.35)
    assert decks.corrector_start(BALANCE, 0.7, 0.7)["xpll.xbuffer.gate"] > 0.6


def test_corrector_balance_missing_node_fails():
    with pytest.raises(KeyError):
        decks.corrector_start({key: value for key, value in BALANCE.items() if key != "dcc"}, 0.0, 0.7)


def with_cells(tmp_path):
    here = corner(tmp_path)
    here.netlist.write_text("".join(f".include {decks.ROOT / 'circuits' / name}\n"
                                    for name in ("out_buffer.sp", "duty_corrector.sp")))
    return here


def test_loop_deck_joins_units_unless_told_not_to(tmp_path):
    joined = decks.pll(with_cells(tmp_path), "title", {"park": 0}, 0.39, 10.0, 3.8, "out.txt")
    plain = decks.pll(with_cells(tmp_path), "title", {"park": 0}, 0.39, 10.0, 3.8, "out.txt", merge=False)
    assert "m=160" in joined and "pll.sp" not in joined
    assert "m=" not in plain and "pll.sp" in plain


def test_balance_deck_holds_the_activity_node_low(tmp_path):
    text = decks.corrector_balance(with_cells(tmp_path), "title")
    assert "Vidle xcorrector.idle 0 0" in text and "Eclk clk 0 value=" in text
    assert "print v(dcc) v(xcorrector.avg)" in text and "m=160" in text


# ---------------------------------------------------------------- supply by block
PLL_TEXT = (decks.ROOT / "circuits" / "pll.sp").read_text()
BLOCKS = ["refbuf", "pfd", "bias", "pump", "filter", "decoder", "pbias", "ring", "buffer", "corrector", "div2",
          "counter", "switch"]


def test_every_instance_gets_its_own_supply_source():
    text, blocks = decks.split_supply(PLL_TEXT)
    assert blocks == BLOCKS
    for block in blocks:
        assert f"vdd_{block} vss " in text
        assert re.search(rf"^Vsup_{block}\s+vdd_{block}\s+vdd 0$", text, re.MULTILINE)

    # only the vdd terminals change, and the sources come ahead of .ends
    added = [line for line in text.splitlines() if line.startswith("Vsup_") or "supply by block" in line]
    assert len(added) == len(blocks) + 1
    restored = [re.sub(r"vdd_\w+", "vdd", line) for line in text.splitlines() if line not in added]
    assert [line for line in restored if line.strip()] == [line for line in PLL_TEXT.splitlines() if line.strip()]
    assert text.splitlines()[-1] == ".ends pll"


@pytest.mark.parametrize("before, after", [
    ("vdd vss pfd", "vss vss pfd"),
    ("vco_clk                                       vdd vss out_buffer", "vco_clk vdd\n+ vss out_buffer"),
    ("Cw_ref     ref     vss", "Cw_ref     ref     vdd"),
    ("Cload      vco_clk vss", "Nload      vco_clk vss"),
    (".ends pll", "Vextra vdd vss 0\n.ends pll"),
    (".ends pll", ".ends pll\nRspare vdd vss 1k"),
    (".ends pll", ""),
])
def test_supply_split_refuses_what_it_does_not_know(before, after):
    assert before in PLL_TEXT
    with pytest.raises(spice.SpiceError):
        decks.split_supply(PLL_TEXT.replace(before, after))


def test_split_loop_deck_saves_every_block_and_keeps_its_offsets(tmp_path):
    here = corner(tmp_path)
    here.netlist.write_text("".join(f".include {path}\n" for path in sorted((decks.ROOT / "circuits").glob("*.sp"))
                                    if path.name not in ("pll.sp", "ring_vco.sp")))
    split = decks.pll(here, "title", {"park": 0}, 0.39, 10.0, 3.8, "out.txt", split=True)
    plain = decks.pll(here, "title", {"park": 0}, 0.39, 10.0, 3.8, "out.txt")
    columns = " ".join(decks.supply_column(block) for block in BLOCKS)
    assert f"i(vdd) {columns}\n" in split and re.search(r"^Vsup_ring\s+vdd_ring\s+vdd 0$", split, re.MULTILINE)
    assert "vsup" not in plain and split.count("m=160") == plain.count("m=160")

    # A seeded run draws the same offsets with the supply split.
    pump_path = ("charge_pump", "bias", "pfd")
    offsets = [mismatch.scatter(decks.pll(here, "title", {"park": 0}, 0.39, 10.0, 3.8, "out.txt", keep=pump_path,
                                          split=divided), pump_path, 120)[1] for divided in (False, True)]
    assert offsets[0] and offsets[0] == offsets[1]

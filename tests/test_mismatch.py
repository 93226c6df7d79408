# ------------------------------------------------------------------
# test_mismatch.py  per-instance threshold offsets
# ------------------------------------------------------------------
import numpy as np
import pytest

from junrail import mismatch
from junrail.measure import MeasureError

CELLS = """* cells
.subckt unit a b vdd vss
Nn  a b vss vss nmos_lvt l=20n nfin=2  $ comment
Np  a b vdd vdd pmos_lvt l=20n
+ nfin=3
R1  a vss {1k*rscale}
.ends unit
.subckt pair a b c vdd vss
X1 a b vdd vss unit
X2 b c vdd vss unit
.ends pair
.subckt top in out vdd vss
Xp in mid vdd vss pair
Xu mid out vdd vss unit
.ends top
"""


def deck(tmp_path, instances):
    (tmp_path / "cells.sp").write_text(CELLS)
    return f"title\n.include cells.sp\n{instances}\n.control\nrun\n.endc\n.end\n"


def test_every_instance_gets_its_own_offset(tmp_path):
    text, offsets = mismatch.scatter(deck(tmp_path, "Xa i o vdd 0 pair\nXb o z vdd 0 pair"), ["pair"], 101,
                                     folder=tmp_path)
    assert sorted(offsets) == sorted(f"{top}.{sub}.{device}" for top in ("xa", "xb")
                                     for sub in ("x1", "x2") for device in ("nn", "np"))
    assert len(set(offsets.values())) == 8
    assert text.count("delvtrand=") == 8
    assert "Xa i o vdd 0 pair__xa" in text and "R1 a vss {1k*rscale}" in text
    assert text.index("pair__xa") < text.index(".control")


def test_offsets_fixed_by_seed_and_path(tmp_path):
    text = deck(tmp_path, "Xa i o vdd 0 pair")
    _, first = mismatch.scatter(text, ["pair"], 101, folder=tmp_path)
    _, again = mismatch.scatter(text, ["pair"], 101, folder=tmp_path)
    _, other = mismatch.scatter(text, ["pair"], 102, folder=tmp_path)
    assert first == again
    assert all(first[key] != other[key] for key in first)


def test_nested_block_alone(tmp_path):
    text, offsets = mismatch.scatter(deck(tmp_path, "Xt i o vdd 0 top"), ["pair"], 101, folder=tmp_path)
    assert sorted(offsets) == ["xt.xp.x1.nn", "xt.xp.x1.np", "xt.xp.x2.nn", "xt.xp.x2.np"]
    assert "top__xt" in text and "unit__xt_xu" not in text


def test_draws_have_the_sigma():
    values = [mismatch.offset(seed, f"x.n{k}", 0.015) for seed in range(5) for k in range(400)]
    assert np.std(values) == pytest.approx(0.015, rel=0.05)
    assert abs(np.mean(values)) < 0.002


def test_missing_block_or_file_fails(tmp_path):
    text = deck(tmp_path, "Xa i o vdd 0 pair")
    with pytest.raises(MeasureError):
        mismatch.scatter(text, ["ring"], 101, folder=tmp_path)
    with pytest.raises(MeasureError):
        mismatch.scatter(text, ["top"], 101, folder=tmp_path)
    with pytest.raises(MeasureError):
        mismatch.scatter("title\n.include absent.sp\nXa i o vdd 0 pair\n.end\n", ["pair"], 101, folder=tmp_path)


# ---------------------------------------------------------------- merged units
UNITS = """* units
.subckt bank a b vdd vss
N1  a b vss vss nmos_lvt l=20n nfin=1  $ unit
N2  a b vss vss nmos_lvt l=20n nfin=1
N3  a b vss vss nmos_lvt
+ l=20n nfin=1
N4  a b vss vss nmos_lvt l=20n nfin=2
N5  b a vss vss nmos_lvt l=20n nfin=1
R1  a vss {1k*rscale}
.ends bank
"""


def merged(tmp_path, units=UNITS, top="Xb i o vdd 0 bank"):
    (tmp_path / "units.sp").write_text(units)
    text = f"* title line\n.include /models/asap7.pm\n.include units.sp\n{top}\n.end\n"
    return mismatch.merged_units(text, tmp_path)


def test_parallel_units_join_with_their_count(tmp_path):
    text, removed = merged(tmp_path)
    assert removed == 2
    assert "N1 a b vss vss nmos_lvt l=20n nfin=1 m=3" in text
    assert "N4 a b vss vss nmos_lvt l=20n nfin=2\n" in text
    assert "N5 b a vss vss nmos_lvt l=20n nfin=1\n" in text
    assert "N2 " not in text and "N3 " not in text


def test_title_models_and_other_lines_kept(tmp_path):
    text, _ = merged(tmp_path)
    lines = text.splitlines()
    assert lines[0] == "* title line"
    assert ".include /models/asap7.pm" in lines and "R1  a vss {1k*rscale}" in lines
    assert ".include units.sp" not in text
    assert text.index(".subckt bank") < text.index("Xb i o vdd 0 bank")


def test_offsets_refused(tmp_path):
    with pytest.raises(MeasureError, match="offsets"):
        merged(tmp_path, UNITS.replace("nfin=2", "nfin=2 delvtrand=0.01"))


def test_existing_multiplier_refused(tmp_path):
    with pytest.raises(MeasureError, match="multiplier"):
        merged(tmp_path, UNITS.replace("N5  b a vss vss nmos_lvt l=20n nfin=1", "N5  b a vss vss nmos_lvt l=20n m=2"))


TWO_BANKS = UNITS + UNITS.replace("bank", "spare").replace("* units\n", "")
TWO_TOPS = "* title\n.include units.sp\nXb i o vdd 0 bank\nXs i o vdd 0 spare\n.end\n"


def test_kept_subcircuit_stays_whole(tmp_path):
    (tmp_path / "units.sp").write_text(TWO_BANKS)
    _, removed = mismatch.merged_units(TWO_TOPS, tmp_path)
    assert removed == 4
    text, removed = mismatch.merged_units(TWO_TOPS, tmp_path, keep=["Spare"])
    assert removed == 2
    bank, spare = text.split(".subckt spare")
    assert "N1 a b vss vss nmos_lvt l=20n nfin=1 m=3" in bank and "N2 " not in bank
    assert "m=" not in spare and "N2  a b" in spare and "N3  a b" in spare


def test_kept_subcircuit_takes_offsets_afterwards(tmp_path):
    (tmp_path / "units.sp").write_text(TWO_BANKS)
    text, _ = mismatch.merged_units(TWO_TOPS, tmp_path, keep=["spare"])
    seeded, offsets = mismatch.scatter(text, ["spare"], 101)
    assert sorted(offsets) == [f"xs.n{k}" for k in range(1, 6)]
    assert len(set(offsets.values())) == 5
    assert seeded.count("delvtrand=") == 5 and "m=3" in seeded


def test_kept_block_offsets_as_in_the_full_deck(tmp_path):
    text = deck(tmp_path, "Xt i o vdd 0 top")
    kept, _ = mismatch.merged_units(text, tmp_path, keep=["pair"])
    _, offsets = mismatch.scatter(kept, ["pair"], 101)
    _, full = mismatch.scatter(text, ["pair"], 101, folder=tmp_path)
    assert offsets == full


def test_unknown_kept_subcircuit_fails(tmp_path):
    (tmp_path / "units.sp").write_text(UNITS)
    with pytest.raises(MeasureError, match="unmerged"):
        mismatch.merged_units("* title\n.include units.sp\nXb i o vdd 0 bank\n.end\n", tmp_path, keep=["ring"])


def test_missing_include_fails(tmp_path):
    with pytest.raises(MeasureError, match="missing"):
        mismatch.merged_units("* title\n.include nothing.sp\n.end\n", tmp_path)


def test_control_section_passes_as_written(tmp_path):
    (tmp_path / "units.sp").write_text(UNITS)
    deck = ("* title\n.include units.sp\nXb i o vdd 0 bank\n.control\nop\n"
            "echo \"icp 1 up $&i(Vout)\" >> icp.txt\n.endc\n.end\n")
    text, removed = mismatch.merged_units(deck, tmp_path)
    lines = text.splitlines()
    assert removed > 0
    assert 'echo "icp 1 up $&i(Vout)" >> icp.txt' in lines
    assert lines.index(".control") < lines.index(".endc") < lines.index(".end")
    with pytest.raises(MeasureError, match="endc"):
        mismatch.merged_units(deck.replace(".endc\n", ""), tmp_path)

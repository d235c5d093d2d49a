import os
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "layout"))
import merge_fingers as mf  # noqa: E402

HEAD = ["* cell, extracted by Magic", ".subckt cell a b c vdd vss"]


def test_fingers_merge_with_swapped_ends_and_mean_junction():
    lines = HEAD + [
        "X0 a b c vss sg13_lv_nmos ad=1p pd=2u as=3p ps=4u w=10u l=0.3u pre_layout=0",
        "X1 c b a vss sg13_lv_nmos ad=3p pd=4u as=1p ps=2u w=10u l=0.3u pre_layout=0",
        "Cw0 a vss 1e-15", ".ends cell"]
    out = mf.merge(lines)
    mos = [l for l in out if "sg13_lv_nmos" in l]
    assert len(mos) == 1
    p = mf.params(mos[0].split("sg13_lv_nmos", 1)[1])
    assert p["m"] == "2"
    assert mf.value(p["ad"]) == pytest.approx(2e-12)
    assert mf.value(p["ps"]) == pytest.approx(3e-6)
    assert "Cw0 a vss 1e-15" in out and out[-1] == ".ends cell"


@pytest.mark.parametrize("other", [
    "X1 a vdd c vss sg13_lv_nmos w=10u l=0.3u",   # another gate
    "X1 a b c vss sg13_lv_nmos w=10u l=0.2u",     # another length
    "X1 a b vdd vss sg13_lv_nmos w=10u l=0.3u",   # another source
    "X1 a b c vdd sg13_lv_pmos w=10u l=0.3u",     # another model
])
def test_different_transistors_stay_apart(other):
    out = mf.merge(HEAD + ["X0 a b c vss sg13_lv_nmos w=10u l=0.3u", other, ".ends cell"])
    assert sum("sg13_lv" in l for l in out) == 2
    assert all(" m=1 " in l for l in out if "sg13_lv" in l)


def test_counts_add_up_with_given_m():
    out = mf.merge(HEAD + ["X0 a b c vss sg13_lv_nmos w=10u l=0.3u m=3",
                           "X1 a b c vss sg13_lv_nmos w=10u l=0.3u", ".ends cell"])
    assert [l for l in out if "sg13_lv" in l][0].count(" m=4 ") == 1


@pytest.mark.parametrize("bad", ["X0 a b c vss sg13_lv_nmos w=10u l=abc",
                                 "X0 a b c vss sg13_lv_nmos w=10u",
                                 "X0 a b c vss sg13_lv_nmos w=10u l=0.3u junk"])
def test_garbled_transistor_fails(bad):
    with pytest.raises(mf.MergeError):
        mf.merge(HEAD + [bad, ".ends cell"])


def test_missing_or_empty_netlist_fails(tmp_path):
    script = os.path.join(ROOT, "layout", "merge_fingers.py")
    r = subprocess.run([sys.executable, script, str(tmp_path / "none.spice")], capture_output=True, text=True)
    assert r.returncode != 0
    empty = tmp_path / "empty.spice"
    empty.write_text("* nothing\n.subckt e a\n.ends e\n")
    r = subprocess.run([sys.executable, script, str(empty)], capture_output=True, text=True)
    assert r.returncode != 0
    assert not (tmp_path / "empty.merged.spice").exists()

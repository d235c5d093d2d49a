import os
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "layout"))
import merge_fingers as mf  # noqa: E402

HEAD = ["* cell, extracted by Magic", ".subckt cell a b c vdd vss"]


def merged_params(lines):
    out = mf.merge(HEAD + lines + [".ends cell"])
    mos = [l for l in out if "sg13_lv_nmos" in l]
    assert len(mos) == 1
    return mos[0].split()[1:5], mf.params(mos[0].split("sg13_lv_nmos", 1)[1])


def test_fingers_of_both_orientations_keep_each_end_junction():
    # net a has 1p on each finger (as its drain in X0, as its source in X1), net c has 3p
    nodes, p = merged_params([
        "X0 a b c vss sg13_lv_nmos ad=1p pd=2u as=3p ps=4u w=10u l=0.3u pre_layout=0",
        "X1 c b a vss sg13_lv_nmos ad=3p pd=4u as=1p ps=2u w=10u l=0.3u pre_layout=0",
        "Cw0 a vss 1e-15"])
    assert nodes == ["a", "b", "c", "vss"]
    assert p["m"] == "2"
    assert mf.value(p["ad"]) == pytest.approx(1e-12)
    assert mf.value(p["pd"]) == pytest.approx(2e-6)
    assert mf.value(p["as"]) == pytest.approx(3e-12)
    assert mf.value(p["ps"]) == pytest.approx(4e-6)


def test_first_finger_sets_the_ends_in_either_order():
    nodes, p = merged_params([
        "X1 c b a vss sg13_lv_nmos ad=3p pd=4u as=1p ps=2u w=10u l=0.3u",
        "X0 a b c vss sg13_lv_nmos ad=1p pd=2u as=3p ps=4u w=10u l=0.3u"])
    assert nodes == ["c", "b", "a", "vss"]
    assert mf.value(p["ad"]) == pytest.approx(3e-12)
    assert mf.value(p["as"]) == pytest.approx(1e-12)


def test_unequal_fingers_give_the_mean_of_each_end():
    _, p = merged_params([
        "X0 a b c vss sg13_lv_nmos ad=1p pd=2u as=2p ps=3u w=10u l=0.3u",
        "X1 a b c vss sg13_lv_nmos ad=3p pd=4u as=6p ps=5u w=10u l=0.3u",
        "X2 c b a vss sg13_lv_nmos ad=4p pd=9u as=2p ps=6u w=10u l=0.3u"])
    assert p["m"] == "3"
    assert mf.value(p["ad"]) == pytest.approx(2e-12)   # (1 + 3 + 2) / 3
    assert mf.value(p["as"]) == pytest.approx(4e-12)   # (2 + 6 + 4) / 3
    assert mf.value(p["pd"]) == pytest.approx(4e-6)    # (2 + 4 + 6) / 3
    assert mf.value(p["ps"]) == pytest.approx(17e-6 / 3)


def test_other_lines_pass_through():
    out = mf.merge(HEAD + ["X0 a b c vss sg13_lv_nmos w=10u l=0.3u", "Cw0 a vss 1e-15", ".ends cell"])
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

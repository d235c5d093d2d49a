import importlib.util
import os
import shutil
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches", "post"))
import mismatch as post  # noqa: E402
import shira_meas as sm  # noqa: E402

spec = importlib.util.spec_from_file_location("mismatch_bench", os.path.join(ROOT, "benches", "mismatch.py"))
mb = importlib.util.module_from_spec(spec)
spec.loader.exec_module(mb)

VDD = 1.08

# A behavioural stand-in for the stage (test only): ideal comparators at thr_hi and thr_lo and an
# ideal residue 2 vin - D Vref of the input held at the end of p1e, so the deck's bisection and points have known answers.
STAND_IN = """* behavioural stand-in for shira_stage
.subckt shira_stage vinp vinn vrefp vrefn vcm ibias p1 p1e p2 voutp voutn dhi dlo vdd vss
Rb ibias vss 10k
* input held at the end of p1e, as the stage samples it
Ein track vss vinp vinn 1
Shold track held p1e vss hold_switch
Chold held vss 1p
.model hold_switch sw vt=0.5 vh=0.1 ron=10 roff=1e12
Bhi dhi vss V = v(vdd)*(0.5 + 0.5*tanh((v(held) - {thr_hi})/5e-5))
Blo dlo vss V = v(vdd)*(0.5 + 0.5*tanh((v(held) - {thr_lo})/5e-5))
Bres res vss V = 2*v(held) - ((v(dhi) + v(dlo))/v(vdd) - 1)*(v(vrefp) - v(vrefn))
Bp voutp vss V = v(vcm) + v(res)/2
Bn voutn vss V = v(vcm) - v(res)/2
.ends shira_stage
"""


def run_deck(tmp_path, monkeypatch, thr_hi, thr_lo):
    """The bench's deck, run by the bench's own code, on the stand-in: its figures and log lines."""
    if not shutil.which("ngspice"):
        pytest.fail("ngspice is not on PATH")
    root = tmp_path / "root"
    (root / "benches").mkdir(parents=True)
    (root / "cells").mkdir()
    shutil.copy(os.path.join(ROOT, "benches", "mismatch.sp"), root / "benches")
    shutil.copy(os.path.join(ROOT, "benches", "stage_sources.sp"), root / "benches")
    (root / "cells" / "shira_stage.spice").write_text(STAND_IN)
    header = tmp_path / "header.spice"
    header.write_text(".param vdd=%g thr_hi=%g thr_lo=%g\n" % (VDD, thr_hi, thr_lo))
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* no leaf cells\n")
    run_dir = tmp_path / "run"
    run_dir.mkdir()
    monkeypatch.setattr(mb, "ROOT", str(root))
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    return mb.simulate("mismatch", str(run_dir))


def run_figures(tmp_path, monkeypatch, thr_hi, thr_lo):
    lines = run_deck(tmp_path, monkeypatch, thr_hi, thr_lo)
    return dict(post.figures(lines, VDD)), lines


def test_deck_finds_thresholds_and_converts_their_bounds(tmp_path, monkeypatch):
    figures, lines = run_figures(tmp_path, monkeypatch, 0.1303, -0.1117)
    assert post.thresholds(lines) == (pytest.approx(0.130), pytest.approx(-0.112))
    assert float(figures["threshold_error_mv"]) == pytest.approx(13.0)
    # -0.113 V (D = -1) gives the largest residue, 2 (-0.113) + 0.5 = 0.274 V
    assert float(figures["residue_peak_mv"]) == pytest.approx(274.0, abs=0.05)
    assert float(figures["residue_error_mv"]) < 0.05
    steps = [l for l in lines if l.startswith("STEP")]
    assert len(steps) == 17


def test_deck_converts_an_untested_window_edge(tmp_path, monkeypatch):
    # a high threshold just inside the window's top: every step decides 0, so the edge 0.189 V is
    # converted last, decides 1, and the reading saturates at 63 mV, above the 60 mV row
    figures, lines = run_figures(tmp_path, monkeypatch, 0.1885, -0.125 + 0.0005)
    assert post.thresholds(lines)[0] == pytest.approx(0.188)
    assert float(figures["threshold_error_mv"]) == pytest.approx(63.0)
    assert float(figures["residue_peak_mv"]) == pytest.approx(374.0, abs=0.05)   # 2 x 0.187 V, D = 0
    assert len([l for l in lines if l.startswith("STEP")]) == 18


def test_deck_converts_again_a_bound_of_the_first_conversions(tmp_path, monkeypatch):
    # 0.1245 V: conversion 1 at 0.125 V decides 1, every later step 0, so 0.125 V stays a bound and is
    # converted again at the end, where the start-up tail has gone
    figures, lines = run_figures(tmp_path, monkeypatch, 0.1245, -0.1117)
    assert post.thresholds(lines)[0] == pytest.approx(0.124)
    steps = [l for l in lines if l.startswith("STEP")]
    assert len(steps) == 18
    bound = [l for l in lines if l.startswith("SAMPLE edge") and abs(float(l.split()[3]) - 0.125) < 2e-4]
    assert len(bound) == 1 and bound[0].split()[2] == "17"


@pytest.mark.parametrize("thr_hi,thr_lo", [(0.200, -0.125 + 0.0005), (0.125 + 0.0005, -0.200)])
def test_deck_fails_a_comparator_75_mv_off(tmp_path, monkeypatch, thr_hi, thr_lo):
    # beyond the window the converted edge contradicts its bound, so no figure is given
    lines = run_deck(tmp_path, monkeypatch, thr_hi, thr_lo)
    with pytest.raises(sm.MeasError, match="not inside its bounds"):
        post.figures(lines, VDD)


def sample(k, vin, dhi, dlo, vres):
    return "SAMPLE edge %d %.9g %.9g %.9g %.9g" % (k, vin, dhi, dlo, vres)


def points_log(hi=0.130, lo=-0.112, drop=None, shift=None, flip=None):
    rows = [(13, 1 / 12, 0, VDD), (14, -1 / 12, 0, VDD), (15, 2 / 12, VDD, VDD), (16, -2 / 12, 0, 0),
            (5, hi - 1e-3, 0, VDD), (6, hi + 1e-3, VDD, VDD), (11, lo - 1e-3, 0, 0), (12, lo + 1e-3, 0, VDD)]
    out = ["THRESH hi %g" % hi, "THRESH lo %g" % lo]
    for i, (k, vin, dh, dl) in enumerate(rows):
        if i == drop:
            continue
        if i == flip:   # the bound's decision of the comparator it belongs to, inverted
            dh, dl = (VDD - dh, dl) if i in (4, 5) else (dh, VDD - dl)
        if i == shift:
            vin += 2e-3
        d = (dh > VDD / 2) + (dl > VDD / 2) - 1
        out.append(sample(k, vin, dh, dl, 2 * vin - d * 0.5))
    return out


def test_post_known_answer():
    figures = dict(post.figures(points_log(), VDD))
    assert float(figures["threshold_error_mv"]) == pytest.approx(13.0)
    assert float(figures["residue_peak_mv"]) == pytest.approx(274.0, abs=0.01)


@pytest.mark.parametrize("flip", [4, 5, 6, 7])
def test_post_refuses_a_bound_that_contradicts_its_decision(flip):
    with pytest.raises(sm.MeasError, match="not inside its bounds"):
        post.figures(points_log(flip=flip), VDD)


@pytest.mark.parametrize("case", [{"drop": 0}, {"drop": 5}, {"shift": 6}, {"shift": 1}])
def test_post_refuses_a_missing_or_misplaced_point(case):
    with pytest.raises(sm.MeasError):
        post.figures(points_log(**case), VDD)


@pytest.mark.parametrize("text,bad", [
    ("Note: Transient op started", True),
    ("Warning: Timestep too small; time = 1e-9", True),
    ("Error: no such vector v(x)", True),
    ("meas tran vres_k find vres at=1e-6 failed!", True),
    ("Undefined parameter [thr_hi]", True),
    ("Note: Starting dynamic gmin stepping", False),
    ("tran simulation interrupted", False),
    ("THRESH hi 0.125", False),
    ("SAMPLE edge 3 0.0833 0 1.08 0.1666", False),
])
def test_fatal_lines(text, bad):
    assert bool(mb.FATAL.search(text)) == bad


def test_command_without_signoff_environment_fails(tmp_path):
    env = {k: v for k, v in os.environ.items() if not k.startswith("SIGNOFF_")}
    env.update(SIGNOFF_DIR=str(tmp_path), SIGNOFF_VDD="1.08")          # no header, no netlist
    r = subprocess.run([sys.executable, os.path.join(ROOT, "benches", "mismatch.py")], capture_output=True,
                       text=True, env=env, cwd=ROOT)
    assert r.returncode != 0
    assert "SIGNOFF_HEADER" in r.stderr

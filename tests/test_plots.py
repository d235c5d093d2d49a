"""Readers of the datasheet plots (doc/plots/plots.py) on a small run folder in tests/cases/plots_run."""
import os
import shutil
import struct
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "doc", "plots"))
import plots  # noqa: E402

CASE = os.path.join(ROOT, "tests", "cases", "plots_run")
Error = plots.sm.MeasError


@pytest.fixture
def run(tmp_path):
    """A copy of the case run folder that a test may spoil."""
    dest = tmp_path / "run"
    shutil.copytree(CASE, dest)
    return dest


def edit(path, old, new):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new, 1))


# RESIDUE

def test_residue_points_and_signed_error():
    points, netlist = plots.read_residue(CASE)
    assert netlist == "OTA core extracted, other blocks schematic"
    assert [round(p[0] * 12) for p in points] == list(range(-6, 7))
    assert [p[1] for p in points] == [-1] * 5 + [0] * 3 + [1] * 5
    error_mv = dict(zip(range(-6, 7), plots.residue_error_mv(points)))
    assert error_mv[3] == pytest.approx(0.4, abs=2e-3)
    assert error_mv[-5] == pytest.approx(-0.2, abs=2e-3)
    assert max(abs(v) for k, v in error_mv.items() if k not in (3, -5)) < 2e-3


def test_residue_missing_conversion_fails(run):
    log = run / "spec/residue/typical/run.log"
    log.write_text("".join(l for l in log.read_text().splitlines(True) if not l.startswith("SAMPLE cyc 10 ")))
    with pytest.raises(Error):
        plots.read_residue(run)


def test_residue_garbled_line_fails(run):
    edit(run / "spec/residue/typical/run.log", "SAMPLE cyc 7 0.5", "SAMPLE cyc 7 0.5x")
    with pytest.raises(Error):
        plots.read_residue(run)


def test_residue_without_supply_fails(run):
    edit(run / "spec/residue/typical/run.sp", ".param vdd=1.2", "* no supply")
    with pytest.raises(Error):
        plots.read_residue(run)


def test_residue_missing_corner_fails():
    with pytest.raises(Error):
        plots.read_residue(CASE, "slow")


# TONE

def test_tone_sfdr_and_spectrum():
    held, sfdr, _ = plots.read_tone(CASE)
    assert len(held) == 32
    assert sfdr == pytest.approx(70.0, abs=0.1)
    level = plots.spectrum_dbc(held)
    assert level[15] == pytest.approx(0.0)
    assert level[13] == pytest.approx(-70.0, abs=0.1)   # third harmonic, aliased
    assert max(v for k, v in enumerate(level) if k not in (13, 15)) < -120


def test_tone_short_record_fails(run):
    log = run / "spec/tone/typical/run.log"
    log.write_text("".join(l for l in log.read_text().splitlines(True) if not l.startswith("SAMPLE tone 31 ")))
    with pytest.raises(Error):
        plots.read_tone(run)


def test_tone_garbled_line_fails(run):
    edit(run / "spec/tone/typical/run.log", "SAMPLE tone 4 ", "SAMPLE tone 4 nan ")
    with pytest.raises(Error):
        plots.read_tone(run)


def test_tone_undecided_decision_fails(run):
    edit(run / "spec/tone/typical/run.log", "SAMPLE tone 4 -0.2334374 0 0", "SAMPLE tone 4 -0.2334374 0.6 0")
    with pytest.raises(Error):
        plots.read_tone(run)


# MISMATCH

def test_thresholds_in_sample_order():
    found, netlist = plots.read_thresholds(CASE)
    assert netlist == "OTA core extracted, other blocks schematic"
    assert found == [(1, 0.1225, -0.1225), (2, 0.1555, -0.0945), (3, 0.1105, -0.1405)]


def test_thresholds_missing_line_fails(run):
    edit(run / "spec/mismatch/slow_sample_2/mismatch_search.log", "THRESH lo -0.0945\n", "")
    with pytest.raises(Error):
        plots.read_thresholds(run)


def test_thresholds_garbled_line_fails(run):
    edit(run / "spec/mismatch/slow_sample_3/mismatch_search.log", "THRESH hi 0.1105", "THRESH hi 0.11.05")
    with pytest.raises(Error):
        plots.read_thresholds(run)


def test_thresholds_missing_sample_fails(run):
    shutil.rmtree(run / "spec/mismatch/slow_sample_2")
    with pytest.raises(Error):
        plots.read_thresholds(run)


# LOOP

def test_loop_figures_by_corner():
    loop, _ = plots.read_loop(CASE)
    assert list(loop) == ["typical", "slow"]
    assert loop["typical"] == {"dc_gain_db": 86.2, "pm_deg": 78.6, "boost_pm_deg": 54.4, "cm_pm_deg": 88.4}
    assert loop["slow"]["boost_pm_deg"] == 50.4


def test_loop_missing_figure_fails(run):
    edit(run / "spec/loop/slow/run.log", "cm_pm_deg", "cm_pm")
    with pytest.raises(Error):
        plots.read_loop(run)


def test_loop_without_runs_fails(run):
    shutil.rmtree(run / "spec/loop")
    with pytest.raises(Error):
        plots.read_loop(run)


# NETLIST LABELS

def test_netlist_label_schematic_and_partial(run):
    cells = run / "spec/loop/slow/cells.spice"
    edit(cells, "* shira_cmfb, extracted by the project\n", "")
    assert plots.netlist_label(str(cells.parent)) == "shira_ota extracted, other blocks schematic"
    edit(cells, "* shira_ota, extracted by the project\n", "")
    assert plots.netlist_label(str(cells.parent)) == "schematic"
    with pytest.raises(Error):   # the two loop corners no longer ran the same netlist
        plots.read_loop(run)


def test_netlist_label_missing_cells_fails(run):
    os.remove(run / "spec/mismatch/slow_sample_2/cells.spice")
    with pytest.raises(Error):
        plots.read_thresholds(run)


# THE WHOLE GENERATOR

def png_size(path):
    with open(path, "rb") as f:
        head = f.read(24)
    assert head[:8] == b"\x89PNG\r\n\x1a\n"
    return struct.unpack(">II", head[16:24])


def test_generator_writes_four_small_pngs(tmp_path):
    plots.main([CASE, str(tmp_path), "--run", "test case"])
    names = ["residue_typical.png", "tone_spectrum_typical.png", "mismatch_thresholds.png", "loop_figures.png"]
    for name in names:
        path = tmp_path / name
        assert png_size(path) == (600, 400)
        assert path.stat().st_size < 60000

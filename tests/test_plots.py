import cmath
import math
import os
import shutil
import struct
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "doc", "plots"))
import plots  # noqa: E402
import test_loop_measure as loop_known  # noqa: E402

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


# MODEL RESIDUE

def test_model_residue_at_the_residue_points():
    points, _ = plots.read_residue(CASE)
    model, netlist = plots.read_model_residue(CASE, points)
    assert netlist == "OTA core extracted, other blocks schematic"
    assert [m[0] for m in model] == [p[0] for p in points]
    assert [m[1] for m in model] == [-1] * 5 + [0] * 3 + [1] * 5
    error_mv = dict(zip(range(-6, 7), plots.residue_error_mv(model)))
    assert error_mv[2] == pytest.approx(0.3, abs=2e-3)
    assert max(abs(v) for k, v in error_mv.items() if k != 2) < 2e-3


def test_model_residue_missing_log_fails(run):
    os.remove(run / "spec/model_fit/typical/fit/tb_fit.log")
    points, _ = plots.read_residue(run)
    with pytest.raises(plots.PlotError):
        plots.read_model_residue(run, points)


def test_model_residue_garbled_line_fails(run):
    edit(run / "spec/model_fit/typical/fit/tb_fit.log", "MODEL fit 0.250000000 1 ", "MODEL fit 0.250000000 1x ")
    points, _ = plots.read_residue(run)
    with pytest.raises(plots.PlotError):
        plots.read_model_residue(run, points)


def test_model_residue_missing_point_fails(run):
    log = run / "spec/model_fit/typical/fit/tb_fit.log"
    log.write_text("".join(l for l in log.read_text().splitlines(True) if not l.startswith("MODEL fit 0.0833")))
    points, _ = plots.read_residue(run)
    with pytest.raises(plots.PlotError):
        plots.read_model_residue(run, points)


def test_model_residue_other_netlist_fails(run, tmp_path):
    edit(run / "spec/model_fit/typical/cells.spice", "* shira_cmfb, extracted by the project\n", "")
    with pytest.raises(plots.PlotError):
        plots.main([str(run), str(tmp_path / "png"), "--run", "test case"])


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
    edit(run / "spec/mismatch/slow_sample_2/mismatch.log", "THRESH lo -0.0945\n", "")
    with pytest.raises(Error):
        plots.read_thresholds(run)


def test_thresholds_garbled_line_fails(run):
    edit(run / "spec/mismatch/slow_sample_3/mismatch.log", "THRESH hi 0.1105", "THRESH hi 0.11.05")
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


def write_curve(path, rows):
    path.write_text(" frequency         loop_mag_db       loop_phase_deg   \n"
                    + "".join(" %.10e  %.10e  %.10e \n" % row for row in rows))


def curve_rows():
    """|T| rises through 1 below 100 kHz, then is 100, 10, 2 and 0.5 (40 to -6 dB) from 1 MHz to 200 MHz:
    falls through 1 at 166.7 MHz, 2/3 of the way from 100 MHz, where the phase is -113.3 deg."""
    rows = [(1e4, -10.0, 0.0), (1e5, 40.0, -85.0), (1e6, 40.0, -88.0), (1e7, 20.0, -90.0),
            (1e8, 6.0206, -100.0), (2e8, -6.0206, -120.0)]
    return rows + [(2e8 * 1.1 ** k, -6.0206 - k, -120.0 - k) for k in range(1, 7)]


def test_loop_crossover_known_answer(tmp_path):
    path = tmp_path / "loop_gain.txt"
    write_curve(path, curve_rows())
    fc, pm = plots.loop_crossover(*plots.read_loop_curve(str(path)))
    assert fc == pytest.approx(1e8 + 2 / 3 * 1e8, rel=1e-4)
    assert pm == pytest.approx(180 - 100 - 2 / 3 * 20, abs=0.01)


def test_loop_curve_that_never_crosses_fails(tmp_path):
    path = tmp_path / "loop_gain.txt"
    write_curve(path, [(f, 1.0, p) for f, _, p in curve_rows()])
    with pytest.raises(plots.PlotError):
        plots.loop_crossover(*plots.read_loop_curve(str(path)))


def two_pole(t0, p1, p2):
    return lambda f: t0 / ((1 + 1j * f / p1) * (1 + 1j * f / p2))


def test_loop_curves_of_the_case():
    """The case's curves are t0 / ((1 + j f/p1)(1 + j f/p2)) at 20 points a decade from 1 kHz."""
    curves = plots.read_loop_curves(CASE)
    assert list(curves) == ["typical", "slow"]
    for corner, (t0, p1, p2) in (("typical", (6150.0, 20e3, 5.99244e8)), ("slow", (9650.0, 14e3, 6.64765e8))):
        t = two_pole(t0, p1, p2)
        fc = loop_known.crossing(t, lo=1e3, hi=1e10)
        freq, mag_db, phase_deg, found_fc, found_pm = curves[corner]
        assert freq[0] == pytest.approx(1e3) and mag_db[0] == pytest.approx(20 * math.log10(abs(t(1e3))))
        assert found_fc == pytest.approx(fc, rel=0.005)
        assert found_pm == pytest.approx(180 + math.degrees(cmath.phase(t(fc))), abs=0.1)


def test_loop_curve_of_the_known_deck(tmp_path):
    """The loop measurement's own curve file, from the known-answer circuit of tests/test_loop_measure.py."""
    figures = loop_known.measure(tmp_path)
    expected = loop_known.known_answer()
    freq, mag_db, phase_deg = plots.read_loop_curve(str(tmp_path / "loop_gain.txt"))
    fc, pm = plots.loop_crossover(freq, mag_db, phase_deg)
    assert fc / 1e6 == pytest.approx(expected["loop_ugf_mhz"], rel=0.02)
    assert pm == pytest.approx(expected["pm_deg"], abs=1.0)
    assert fc / 1e6 == pytest.approx(figures["loop_ugf_mhz"], rel=1e-4)
    assert pm == pytest.approx(figures["pm_deg"], abs=0.01)
    assert mag_db[freq.index(min(freq, key=lambda f: abs(f - 1e3)))] == pytest.approx(expected["t_db"], abs=0.5)


def _short_line(run):
    path = run / "spec/loop/typical/loop_gain.txt"
    lines = path.read_text().splitlines(True)
    lines[40] = " ".join(lines[40].split()[:2]) + "\n"
    path.write_text("".join(lines))


@pytest.mark.parametrize("spoil", [
    lambda run: os.remove(run / "spec/loop/slow/loop_gain.txt"),
    lambda run: edit(run / "spec/loop/typical/loop_gain.txt", " 1.0000000000e+03 ", " 1.0000000000e+03x "),
    _short_line,
    lambda run: edit(run / "spec/loop/typical/loop_gain.txt", "loop_mag_db", "loop_mag"),
    lambda run: edit(run / "spec/loop/slow/run.log", "pm_deg = 7.8700000000e+01", "pm_deg = 7.9700000000e+01"),
], ids=["missing file", "garbled line", "short line", "other columns", "unlike the printed margin"])
def test_loop_curve_spoiled_fails(run, spoil):
    spoil(run)
    with pytest.raises(plots.PlotError):
        plots.read_loop_curves(run)


# NETLIST LABELS

def test_netlist_label_schematic_and_partial(run):
    cells = run / "spec/loop/slow/cells.spice"
    edit(cells, "* shira_cmfb, extracted by the project\n", "")
    assert plots.netlist_label(str(cells.parent)) == "shira_ota extracted, other blocks schematic"
    edit(cells, "* shira_ota, extracted by the project\n", "")
    assert plots.netlist_label(str(cells.parent)) == "schematic"
    with pytest.raises(Error):   # the two loop corners no longer ran the same netlist
        plots.read_loop(run)


def test_netlist_label_names_every_drawn_block(run):
    cells = run / "spec/loop/slow/cells.spice"
    edit(cells, "* shira_cmfb, extracted by the project\n",
         "* shira_cmfb, extracted by the project\n* shira_comp, extracted by the project\n"
         "* shira_boost_n, extracted by the project\n")
    assert plots.netlist_label(str(cells.parent)) == "OTA core and comparators extracted, other blocks schematic"
    edit(cells, "* shira_comp,", "* shira_sc, extracted by the project\n* shira_comp,")
    assert plots.netlist_label(str(cells.parent)) == (
        "OTA core, MDAC network and comparators extracted, other blocks schematic")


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

import os
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "scripts"))
import crossings_tables as ct  # noqa: E402


def make_runs(top, bench, values, skip=None):
    """A run folder for each crossing whose run.log prints each figure with its corner's index added."""
    for n, corner in enumerate(ct.CORNERS):
        folder = top / "spec" / bench / corner
        folder.mkdir(parents=True)
        lines = ["Circuit: * run"] + ["%s = %g" % (name, value + n) for name, value in values.items()
                                      if not (name == skip and n == 4)]
        (folder / "run.log").write_text("\n".join(lines + ["note = text, not a figure"]) + "\n")


def loop_values():
    return {name: 10.0 * k for k, (name, _) in enumerate(ct.FIGURES["loop"])}


def test_table_places_each_corner_and_figure(tmp_path):
    make_runs(tmp_path, "loop", loop_values())
    lines = ct.table(str(tmp_path), "loop")
    assert lines[0].split(" | ")[2] == "ss_cold_hi" and lines[0].rstrip(" |").endswith("ff_pass_wcs")
    gain = [l for l in lines if l.startswith("| dc_gain_db ")][0].strip("| ").split(" | ")
    assert gain[1] == "ota_gain >= 78"
    assert gain[2:] == [str(n) for n in range(9)]   # dc_gain_db is the first figure: 0 + the corner's index
    pm = [l for l in lines if l.startswith("| pm_deg ")][0].strip("| ").split(" | ")
    assert pm[2] == "10" and pm[-1] == "18"


def test_last_printed_value_wins_and_post_log_counts(tmp_path):
    folder = tmp_path / "run"
    folder.mkdir()
    (folder / "run.log").write_text("error_mv = 0.5\nerror_mv = 0.25\n")
    (folder / "post.log").write_text("stress_v = 1.4\n")
    assert ct.figures(str(folder)) == {"error_mv": "0.25", "stress_v": "1.4"}


def test_a_missing_figure_or_log_fails(tmp_path):
    make_runs(tmp_path, "loop", loop_values(), skip="swing_gain_db")
    with pytest.raises(ct.TableError, match="sf_cold_lo printed no swing_gain_db"):
        ct.table(str(tmp_path), "loop")
    r = subprocess.run([sys.executable, os.path.join(ROOT, "scripts", "crossings_tables.py"), str(tmp_path / "none")],
                       capture_output=True, text=True)
    assert r.returncode != 0

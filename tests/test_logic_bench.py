import importlib.util
import os
import shutil
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SPEC = importlib.util.spec_from_file_location("logic_bench", os.path.join(ROOT, "benches", "logic.py"))
logic = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(logic)

CHECK_LOG = """conversion 17: vin 0.125001 out 640 expected 637
stimuli = 6123
checked = 6123
mismatches = 12
valid_errors = 3
failures = 15
benches/logic/tb_check.sv:111: $finish called at 306625000 (1ps)
"""

RESET_LOG = """edge 1: 10 unknown bits (out xxxxxxxxxx valid 0)
clocks_checked = 18
reset_unknowns = 10
"""


# PARSING
def test_check_figures_read_exactly():
    found = logic.check_figures(CHECK_LOG)
    assert found == {"stimuli": 6123, "checked": 6123, "mismatches": 12, "valid_errors": 3, "failures": 15}


def test_reset_figures_read_exactly():
    assert logic.reset_figures(RESET_LOG) == {"clocks_checked": 18, "reset_unknowns": 10}


@pytest.mark.parametrize("old, new", [
    ("failures = 15\n", ""),                          # missing
    ("failures = 15\n", "failures = 1x\n"),           # garbled
    ("failures = 15\n", "failures = \n"),             # empty
    ("failures = 15\n", "failures = -15\n"),          # not a count
    ("failures = 15\n", "failures = 15\nfailures = 0\n"),  # twice
    ("failures = 15\n", "xfailures = 15\n"),          # another name
    ("checked = 6123\n", "checked = 6122\n"),         # a stimulus not checked
    ("stimuli = 6123\nchecked = 6123\n", "stimuli = 0\nchecked = 0\n"),  # nothing checked
    ("failures = 15\n", "failures = 12\n"),           # not the sum of its parts
])
def test_check_figures_refuse_bad_logs(old, new):
    assert old in CHECK_LOG
    with pytest.raises(logic.BenchError):
        logic.check_figures(CHECK_LOG.replace(old, new))


@pytest.mark.parametrize("old, new", [
    ("reset_unknowns = 10\n", ""),
    ("reset_unknowns = 10\n", "reset_unknowns = x\n"),
    ("clocks_checked = 18\n", "clocks_checked = 0\n"),
])
def test_reset_figures_refuse_bad_logs(old, new):
    with pytest.raises(logic.BenchError):
        logic.reset_figures(RESET_LOG.replace(old, new))


# RUNS
def test_failed_compile_fails(tmp_path, monkeypatch, capsys):
    broken = tmp_path / "broken.sv"
    broken.write_text("module broken (;\nendmodule\n")
    monkeypatch.setattr(logic, "SOURCES", logic.SOURCES + [str(broken)])
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert logic.main() != 0
    assert "failures =" not in capsys.readouterr().out


def test_parameters_reach_the_model(tmp_path):
    # a residue offset of 3 mV is more than one back-end code, so the bench must see it
    found = logic.check_figures(logic.simulate("offset", "tb_check", {"v_os": 3e-3}, str(tmp_path)))
    assert found["mismatches"] > 1000


def test_delay_off_by_one_fails(tmp_path, monkeypatch):
    shutil.copytree(os.path.join(ROOT, "rtl"), tmp_path / "rtl")
    patch = os.path.join(ROOT, "tests", "faults", "align_delay_off_by_one.patch")
    subprocess.run(["patch", "-p1", "-s", "-i", patch], cwd=tmp_path, check=True)
    monkeypatch.setattr(logic, "SOURCES", [path if not path.startswith("rtl/") else str(tmp_path / path)
                                           for path in logic.SOURCES])
    found = logic.check_figures(logic.simulate("fault", "tb_check", {}, str(tmp_path)))
    assert found["mismatches"] > 100 and found["checked"] > 0


def test_real_bench_passes(tmp_path):
    done = subprocess.run([sys.executable, os.path.join(ROOT, "benches", "logic.py")], cwd=ROOT,
                          env=dict(os.environ, SIGNOFF_DIR=str(tmp_path)), capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    assert done.stdout.strip().split("\n")[-2:] == ["failures = 0", "reset_unknowns = 0"]

"""Tests of the mismatch command bench's own code (benches/mismatch.py): the guard that keeps the
search deck's mismatch draws equal to the whole stage's, the log check, and its refusal to run
without signoff's environment."""
import importlib.util
import os
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches", "post"))
import shira_meas as sm  # noqa: E402

spec = importlib.util.spec_from_file_location("mismatch_bench", os.path.join(ROOT, "benches", "mismatch.py"))
mb = importlib.util.module_from_spec(spec)
spec.loader.exec_module(mb)


def read(*parts):
    with open(os.path.join(ROOT, *parts)) as f:
        return f.read()


STAGE_FIRST = ".include h\nVdd vdd 0 1\nXdut a b c shira_stage\nXld d e shira_load\n"


def test_instances_reads_top_level_only():
    text = ".subckt shira_stage a b\nXph p1 p2 shira_phbuf\n.ends\nXdut n1\n+ n2 shira_stage\nXw a 0 cparasitic c=1f\n"
    assert mb.instances(text) == [("xdut", "n1", "n2", "shira_stage"), ("xw", "a", "0", "cparasitic")]


def test_draw_order_accepts_stage_first():
    mb.check_draw_order(STAGE_FIRST, STAGE_FIRST)


@pytest.mark.parametrize("other", [
    ".include h\nXld d e shira_load\nXdut a b c shira_stage\n",     # the load drawn before the stage
    ".include h\nXchi a b shira_comp\nXdut a b c shira_stage\n",    # a block of the stage outside it, first
    ".include h\nVdd vdd 0 1\n",                                     # no stage at all
])
def test_draw_order_refuses_another_first_instance(other):
    with pytest.raises(sm.MeasError):
        mb.check_draw_order(other, STAGE_FIRST)
    with pytest.raises(sm.MeasError):
        mb.check_draw_order(STAGE_FIRST, other)


def test_project_files_keep_the_draw_order():
    mb.check_draw_order(read("benches", "mismatch_search.sp"), read("benches", "mismatch_points.sp"))


@pytest.mark.parametrize("text,bad", [
    ("Note: Transient op started", True),
    ("Warning: Timestep too small; time = 1e-9", True),
    ("Error: no such vector v(x)", True),
    ("meas tran vres_k find vres at=1e-6 failed!", True),
    ("Undefined parameter [thr_hi]", True),
    ("Note: Starting dynamic gmin stepping", False),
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
    assert "SIGNOFF_HEADER" in r.stderr or "draws" in r.stderr

import os
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches", "post"))
sys.path.insert(0, os.path.join(ROOT, "scripts"))
import bench_times as bt  # noqa: E402
import cpu_time  # noqa: E402

TICK = os.sysconf("SC_CLK_TCK")


def stat(name, parent, utime, stime):
    # /proc/PID/stat: pid (comm) state ppid pgrp session tty tpgid flags minflt cminflt majflt cmajflt utime stime ...
    return "4242 (%s) S %d 1 1 0 -1 4194560 10 0 0 0 %d %d 0 0 20 0 1 0" % (name, parent, utime, stime)


def test_parse_stat_known_answer():
    name, parent, seconds = cpu_time.parse_stat(stat("ngspice", 17, 250 * TICK, 5 * TICK))
    assert (name, parent) == ("ngspice", 17)
    assert seconds == pytest.approx(255.0)
    # user and system are not swapped or dropped: each alone counts
    assert cpu_time.parse_stat(stat("ngspice", 1, 0, 3 * TICK))[2] == pytest.approx(3.0)
    # a name with spaces and brackets still parses
    assert cpu_time.parse_stat(stat("a (b) c", 9, TICK, 0))[:2] == ("a (b) c", 9)


@pytest.mark.parametrize("bad", ["", "4242 ngspice S 1", "4242 (ngspice) S x"])
def test_parse_stat_garbled_fails(bad):
    with pytest.raises(ValueError):
        cpu_time.parse_stat(bad)


def test_cpu_time_outside_ngspice_fails(tmp_path):
    r = subprocess.run([sys.executable, os.path.join(ROOT, "benches", "post", "cpu_time.py")], cwd=tmp_path,
                       capture_output=True, text=True)
    assert r.returncode != 0
    assert not (tmp_path / "cpu_seconds.txt").exists()


def make_run(top, config, bench, corner, cpu=None, command=False):
    folder = top / config / "spec" / bench / corner
    folder.mkdir(parents=True)
    start, end = ("header.spice", "command.log") if command else ("run.sp", "run.log")
    (folder / start).write_text("*\n")
    (folder / end).write_text("*\n")
    os.utime(folder / start, (1000, 1000))
    os.utime(folder / end, (1100, 1100))
    if cpu is not None:
        (folder / "cpu_seconds.txt").write_text(cpu)


def test_bench_times_sums_core_seconds(tmp_path):
    make_run(tmp_path, "shira", "residue", "slow", "250.5\n")
    make_run(tmp_path, "shira", "residue", "fast", "120\n")
    make_run(tmp_path, "shira", "mismatch", "slow_1", "80\n", command=True)
    make_run(tmp_path, "shira", "loop", "slow")                         # records no processor time
    lines = bt.table(list(bt.runs(str(tmp_path))))
    row = {l.split()[1]: l.split() for l in lines[1:-1]}
    assert row["residue"][2:] == ["2", "200", "100", "370", "0"]
    assert row["mismatch"][2:] == ["1", "100", "100", "80", "0"]
    assert row["loop"][2:] == ["1", "100", "100", "-", "1"]
    assert lines[-1].endswith(": 450")


def test_bench_times_garbled_record_fails(tmp_path):
    make_run(tmp_path, "shira", "residue", "slow", "12 s\n")
    r = subprocess.run([sys.executable, os.path.join(ROOT, "scripts", "bench_times.py"), str(tmp_path)],
                       capture_output=True, text=True)
    assert r.returncode != 0
    r = subprocess.run([sys.executable, os.path.join(ROOT, "scripts", "bench_times.py"), str(tmp_path / "none")],
                       capture_output=True, text=True)
    assert r.returncode != 0


def test_budget_in_mean_residue_runs(tmp_path):
    make_run(tmp_path, "shira", "residue", "slow", "500\n")
    make_run(tmp_path, "shira", "residue", "fast", "300\n")
    make_run(tmp_path, "shira", "tone", "slow", "900\n")
    line = bt.budget_line(12000, list(bt.runs(str(tmp_path))))
    assert "= 30.0 mean residue runs" in line
    assert "mean of 2 residue runs: 400 core-seconds" in line


@pytest.mark.parametrize("records", [[("tone", "900\n")], [("residue", "500\n"), ("residue", None)]])
def test_budget_without_residue_times_fails(tmp_path, records):
    for n, (bench, cpu) in enumerate(records):
        make_run(tmp_path, "shira", bench, "c%d" % n, cpu)
    r = subprocess.run([sys.executable, os.path.join(ROOT, "scripts", "bench_times.py"), str(tmp_path),
                        "--total", "1000"], capture_output=True, text=True)
    assert r.returncode != 0
    assert "residue" in r.stderr


def test_budget_total_garbled_fails(tmp_path):
    make_run(tmp_path, "shira", "residue", "slow", "500\n")
    r = subprocess.run([sys.executable, os.path.join(ROOT, "scripts", "bench_times.py"), str(tmp_path),
                        "--total", "12 ks"], capture_output=True, text=True)
    assert r.returncode != 0
    ok = subprocess.run([sys.executable, os.path.join(ROOT, "scripts", "bench_times.py"), str(tmp_path),
                         "--total", "5000"], capture_output=True, text=True)
    assert ok.returncode == 0 and "= 10.0 mean residue runs" in ok.stdout

import cmath
import math
import os
import re
import shutil
import subprocess

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
DECK = os.path.join(ROOT, "tests", "cases", "loop_known.sp")
SCRIPT = os.path.join(ROOT, "benches", "loop_measure.ngs")

# element values of tests/cases/loop_known.sp
GM1, R1, C1, GM2, R2, C2, CF, CS = 1e-3, 100e3, 100e-12, 10e-3, 10e3, 178e-15, 30e-15, 70e-15
GC1, RC, CC, GC2 = 1e-3, 100e3, 100e-12, 1e-3
BETA = CF / (CF + CS)
CSER = CF * CS / (CF + CS)  # the network seen from each output


def z(r, c, f):
    return r / (1 + 2j * math.pi * f * r * c)


def loop_dm(f):
    return GM1 * z(R1, C1, f) * GM2 * z(R2, C2 + CSER, f) * BETA


def loop_cm(f):
    return GC1 * z(RC, CC, f) * GC2 * z(R2, C2 + CSER, f)


def crossing(fn, level=1.0, lo=1e3, hi=1e10):
    """Frequency where |fn| falls through level, by bisection on a log scale."""
    for _ in range(200):
        mid = math.sqrt(lo * hi)
        if abs(fn(mid)) > level:
            lo = mid
        else:
            hi = mid
    return math.sqrt(lo * hi)


def phase_deg(value):
    return math.degrees(cmath.phase(value))


def known_answer():
    fc = crossing(loop_dm)
    fc_cm = crossing(loop_cm)
    fu = crossing(lambda f: loop_dm(f) / BETA)
    return {
        "beta": BETA,
        "t_db": 20 * math.log10(abs(loop_dm(1e3))),
        "dc_gain_db": 20 * math.log10(abs(loop_dm(1e3)) / BETA),
        "loop_ugf_mhz": fc / 1e6,
        "pm_deg": 180 + phase_deg(loop_dm(fc)),
        "ugf_mhz": fu / 1e6,
        "cm_t_db": 20 * math.log10(abs(loop_cm(10.0))),
        "cm_pm_deg": 180 + phase_deg(loop_cm(fc_cm)),
    }


def measure(tmp_path, script_text=None):
    """Run the known-answer deck with the project's script, or with a changed copy of it."""
    root = ROOT
    if script_text is not None:
        root = str(tmp_path / "root")
        os.makedirs(os.path.join(root, "benches"))
        with open(os.path.join(root, "benches", "loop_measure.ngs"), "w") as f:
            f.write(script_text)
    with open(DECK) as f:
        deck = f.read().replace("$ROOT", root)
    path = tmp_path / "loop_known.sp"
    path.write_text(deck)
    run = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True, timeout=120,
                         cwd=str(tmp_path))
    assert run.returncode == 0, run.stdout + run.stderr
    figures = {}
    for m in re.finditer(r"^(\w+) = (\S+)$", run.stdout, re.M):
        figures[m.group(1)] = float(m.group(2))
    return figures


def misses(figures, expected):
    """Names of figures outside 0.5 dB, 1 deg, 2% of frequency and 1% of beta of the known answer."""
    tolerance = {"beta": 0.01 * BETA, "t_db": 0.5, "dc_gain_db": 0.5, "cm_t_db": 0.5, "pm_deg": 1.0,
                 "cm_pm_deg": 1.0}
    out = []
    for name, value in expected.items():
        if name not in figures:
            out.append(name)
        elif name.endswith("_mhz"):
            if abs(figures[name] / value - 1) > 0.02:
                out.append(name)
        elif abs(figures[name] - value) > tolerance[name]:
            out.append(name)
    return out


needs_ngspice = pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not on PATH")


def test_known_answer_is_a_real_two_pole_loop():
    k = known_answer()
    # not a trivial case: T and A differ by beta, and both margins are well inside (0, 90) deg
    assert k["dc_gain_db"] - k["t_db"] == pytest.approx(-20 * math.log10(BETA), abs=1e-9)
    assert 50 < k["pm_deg"] < 75
    assert 70 < k["cm_pm_deg"] < 88
    assert abs(k["pm_deg"] - k["cm_pm_deg"]) > 5


@needs_ngspice
def test_measurement_gives_the_known_answer(tmp_path):
    figures = measure(tmp_path)
    assert misses(figures, known_answer()) == []


@needs_ngspice
@pytest.mark.parametrize("old,new", [
    ("alter vpn acmag=-1", "alter vpn acmag=1"),        # one probe of the pair in phase
    ("alter ipn acmag=-1", "alter ipn acmag=1"),        # one injection of the pair in phase
    ("let tvd = -(v(op)-v(on))", "let tvd = (v(op)-v(on))"),  # voltage ratio of the wrong sign
])
def test_swapped_probe_sign_misses(tmp_path, old, new):
    with open(SCRIPT) as f:
        text = f.read()
    assert old in text
    figures = measure(tmp_path, text.replace(old, new, 1))
    assert misses(figures, known_answer()) != []


@needs_ngspice
def test_beta_factor_two_misses(tmp_path):
    with open(SCRIPT) as f:
        text = f.read()
    old = "let bvec = (v(xp)-v(xn))/(v(outp)-v(outn))"
    assert old in text
    figures = measure(tmp_path, text.replace(old, "let bvec = 2*(v(xp)-v(xn))/(v(outp)-v(outn))", 1))
    assert "dc_gain_db" in misses(figures, known_answer())


def test_missing_figure_is_a_miss():
    k = known_answer()
    partial = dict(k)
    del partial["pm_deg"]
    assert misses(partial, k) == ["pm_deg"]

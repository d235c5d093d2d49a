import math
import os
import shutil
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches", "model"))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import shira_model as shm  # noqa: E402
import model_fit  # noqa: E402

MeasError = shm.MeasError


# SPECTRUM

def tone(n=4096, periods=1921, amplitude=400.0, sigma=0.0, harmonic=0.0, seed=3):
    k = np.arange(n)
    x = 512 + amplitude * np.sin(2 * np.pi * periods * k / n + 0.3)
    x += harmonic * np.sin(2 * np.pi * 3 * periods * k / n)
    x += np.random.default_rng(seed).normal(0.0, sigma, n) if sigma else 0.0
    return x


def test_sndr_of_a_noisy_sine():
    # SNR = A^2 / 2 / sigma^2 = 400^2 / 2 / 2^2: 43.01 dB; a factor of 2 in power is 3 dB
    sndr, _, enob = shm.spectrum_figures(tone(sigma=2.0), 1921)
    assert sndr == pytest.approx(43.01, abs=0.3)
    assert enob == pytest.approx((43.01 - 1.76) / 6.02, abs=0.05)


def test_sfdr_and_sndr_of_one_harmonic():
    # the third harmonic (bin 3 * 1921 aliased) at 1 % of the fundamental: 40 dB, the only spur
    sndr, sfdr, _ = shm.spectrum_figures(tone(harmonic=4.0), 1921)
    assert sfdr == pytest.approx(40.0, abs=0.01)
    assert sndr == pytest.approx(40.0, abs=0.01)


def test_spectrum_refuses_a_wrong_fundamental_and_a_short_record():
    with pytest.raises(MeasError):
        shm.spectrum_figures(tone(), 1000)
    with pytest.raises(MeasError):
        shm.spectrum_figures(tone()[:8], 1)


def test_codes_parse_and_fail():
    lines = ["CODE 0 17", "CODE 1 1023", "other"]
    assert shm.codes_of(lines, 2) == [17, 1023]
    with pytest.raises(MeasError):
        shm.codes_of(lines, 3)
    with pytest.raises(MeasError):
        shm.codes_of(["CODE 0 17", "CODE 1 x"], 2)
    with pytest.raises(MeasError):
        shm.codes_of(["CODE 1 17", "CODE 0 18"], 2)
    with pytest.raises(MeasError):
        shm.codes_of(["CODE 0 1024"], 1)


# STEP FIT

def slew_settle(t_ns, target, sr, tau):
    """Slewing at sr until sr * tau short of the target, then exponential with tau (from t = 0)."""
    size, sign = abs(target), math.copysign(1.0, target)
    t_slew = (size - sr * tau) / sr
    out = []
    for t in t_ns:
        if t <= 0:
            out.append(0.0)
        elif t_slew <= 0:
            out.append(target * (1 - math.exp(-t / tau)))
        elif t < t_slew:
            out.append(sign * sr * t)
        else:
            out.append(target - sign * sr * tau * math.exp(-(t - t_slew) / tau))
    return np.array(out)


@pytest.mark.parametrize("target", [-0.5, 0.5])
def test_step_fit_known_answer(target):
    t_ns = np.arange(0.0, 25.0, 0.005)
    v = slew_settle(t_ns - 1.25, target, sr=0.2, tau=1.5)
    sr, tau, v_final, size = shm.step_fit(t_ns * 1e-9, v, 1.25e-9)
    assert sr == pytest.approx(0.2, rel=0.02)
    assert tau == pytest.approx(1.5, rel=0.02)
    assert size == pytest.approx(target, rel=1e-3)


def test_step_fit_refuses_a_flat_waveform():
    t_ns = np.arange(0.0, 25.0, 0.005)
    with pytest.raises(MeasError):
        shm.step_fit(t_ns * 1e-9, np.zeros_like(t_ns), 1.25e-9)


def test_eps():
    assert shm.eps_of(6150.36) == pytest.approx(1.6257e-4, rel=1e-3)
    with pytest.raises(MeasError):
        shm.eps_of(0.0)


# COMPARATOR BISECTION

def bisection_lines(thr_hi, thr_lo, steps=7):
    """The STEP lines that the comparator deck prints for comparators with these thresholds."""
    lo_a, hi_a, lo_b, hi_b = 0.061, 0.189, -0.189, -0.061
    lines = []
    for k in range(steps):
        a, b = (lo_a + hi_a) / 2, (lo_b + hi_b) / 2
        da, db = int(a > thr_hi), int(b > thr_lo)
        lines.append("STEP %d %.6g %d %.6g %d" % (k, a, da, b, db))
        lo_a, hi_a = (lo_a, a) if da else (a, hi_a)
        lo_b, hi_b = (lo_b, b) if db else (b, hi_b)
    return lines


def test_offsets_known_answer():
    # thresholds 115.5 mV and -113.5 mV: off_hi -9.5 mV, off_lo +11.5 mV within the 1 mV resolution
    off_hi, off_lo = shm.offsets(bisection_lines(0.1155, -0.1135))
    assert off_hi == pytest.approx(-0.0095, abs=0.0006)
    assert off_lo == pytest.approx(0.0115, abs=0.0006)
    # and swapped in sign
    off_hi, off_lo = shm.offsets(bisection_lines(0.1345, -0.1365))
    assert off_hi == pytest.approx(0.0095, abs=0.0006)
    assert off_lo == pytest.approx(-0.0115, abs=0.0006)


def test_threshold_outside_the_window_fails():
    with pytest.raises(MeasError):
        shm.offsets(bisection_lines(0.3, -0.125))


def test_bisection_refuses_garbled_missing_and_inconsistent_steps():
    lines = bisection_lines(0.12, -0.12)
    with pytest.raises(MeasError):
        shm.offsets(lines[:2] + ["STEP 2 0.1 x -0.1 0"] + lines[3:])
    with pytest.raises(MeasError):
        shm.offsets(lines[:3] + lines[4:])
    with pytest.raises(MeasError):
        shm.threshold([(0.10, 1), (0.12, 0)], (0.061, 0.189))


# LOG RECORDS, OFFSET AND NOISE

def test_record_parse_and_fail():
    assert shm.record(["LOOP t 6150.36 beta 0.3"], "LOOP") == {"t": 6150.36, "beta": 0.3}
    with pytest.raises(MeasError):
        shm.record(["LOOP t 6150.36 beta"], "LOOP")
    with pytest.raises(MeasError):
        shm.record(["LOOP t six"], "LOOP")
    with pytest.raises(MeasError):
        shm.record(["nothing"], "LOOP")
    with pytest.raises(MeasError):
        shm.record(["LOOP t 1", "LOOP t 2"], "LOOP")


def test_residue_offset():
    lines = ["SAMPLE vos 0 0 0 1.2 -0.0223", "SAMPLE vos 1 0 0 1.2 0.000107", "SAMPLE vos 2 0 0 1.2 0.00004"]
    assert shm.residue_offset(lines, 1.2) == pytest.approx(4e-5)
    with pytest.raises(MeasError):
        shm.residue_offset(lines[:2], 1.2)
    with pytest.raises(MeasError):
        shm.residue_offset(lines[:2] + ["SAMPLE vos 2 0 1.2 1.2 0.00004"], 1.2)


def test_integrated_noise_known_answers():
    f = np.logspace(3, 11, 81)
    # white: d sqrt(band)
    assert shm.integrated_rms(f, np.full_like(f, 1e-9)) == pytest.approx(1e-9 * math.sqrt(1e11 - 1e3), rel=1e-6)
    # RC low-pass driven by the resistor's 4kTR: kT/C when integrated far above its pole (1.6 GHz here)
    kt, r, c = 1.380649e-23 * 300.0, 100.0, 1e-12
    density = np.sqrt(4 * kt * r / (1 + (2 * np.pi * f * r * c) ** 2))
    assert shm.integrated_rms(f, density) == pytest.approx(math.sqrt(kt / c), rel=0.01)
    with pytest.raises(MeasError):
        shm.integrated_rms(f[::-1], density)


# MODEL AGREEMENT

def fit_lines(points):
    lines = ["SAMPLE cyc %d 0 0 1.2 0 0 0 0" % k for k in range(3)]
    for k, (kind, vin) in enumerate(model_fit.sq.RESIDUE[3:model_fit.N_FIT], start=3):
        d = model_fit.shm.sm.ideal_decision(vin)
        hi, lo = (1.2 if d == 1 else 0.0), (0.0 if d == -1 else 1.2)
        r = points.get(round(vin, 6), 2 * vin - d * 0.5)
        lines.append("SAMPLE cyc %d %.9f %g %g %g %g %g %g" % (k, vin, hi, lo, r, r, r, r))
    return lines


def test_transistor_points_parse_and_fail():
    points = model_fit.transistor_points(fit_lines({}), 1.2)
    assert len(points) == 13 and points[0][0] == pytest.approx(-0.5) and points[0][1] == -1
    lines = fit_lines({})
    with pytest.raises(MeasError):
        model_fit.transistor_points(lines[:10] + lines[11:], 1.2)
    with pytest.raises(MeasError):
        model_fit.transistor_points(lines[:10] + ["SAMPLE cyc 10 0.1 1.2 1.2 0 0 0"] + lines[11:], 1.2)


def test_agreement_takes_the_worst_in_either_order():
    transistors = [(0.1, 0, [0.2, 0.2, 0.2, 0.2]), (0.2, 1, [-0.1, -0.1, -0.1, -0.1])]
    model = {0.1: (0, [0.201, 0.2, 0.2, 0.2]), 0.2: (1, [-0.1, -0.103, -0.1, -0.1002])}
    assert model_fit.agreement(transistors, model) == pytest.approx([1.0, 3.0, 0.0, 0.2])
    assert model_fit.agreement(transistors[::-1], model) == pytest.approx([1.0, 3.0, 0.0, 0.2])
    with pytest.raises(MeasError):
        model_fit.agreement(transistors, {0.1: model[0.1]})


def model_residues(params, tmp_path):
    """The agreement testbench's fitted and ideal residues at the sweep points, from Icarus."""
    if not shutil.which("iverilog") or not shutil.which("vvp"):
        pytest.fail("Icarus (iverilog, vvp) is not on PATH")
    with open(tmp_path / "points.txt", "w") as f:
        f.write("".join("%.9f\n" % v for v in model_fit.sq.SWEEP))
    lines, _ = shm.icarus("tb_fit", params, str(tmp_path))
    return model_fit.model_points(lines, "fit"), model_fit.model_points(lines, "ideal")


def test_an_ideal_model_misses_the_early_instants(tmp_path):
    # transistor residues recorded at typical, and the parameters that the block decks gave there
    lines = shm.sm.read_log(os.path.join(ROOT, "tests", "cases", "model_fit_typical.log"))
    transistors = model_fit.transistor_points(lines, 1.2)
    params = {"eps": 1.6257e-4, "tau_ns": 1.3982, "sr_v_per_ns": 0.18757, "off_hi": -0.0095,
              "off_lo": 0.0115, "v_os": 4.003e-5}
    fitted, ideal = model_residues(params, tmp_path)
    worst_fitted, worst_ideal = model_fit.agreement(transistors, fitted), model_fit.agreement(transistors, ideal)
    # at the read instant both pass the 0.3 mV row: that instant alone can't tell them apart
    assert worst_ideal[-1] < 0.3 and worst_fitted[-1] < 0.3
    # earlier in the amplify phase the ideal model misses by far more than the row, and the fitted one
    # comes closer at every early instant
    for early_ideal, early_fitted in zip(worst_ideal[:-1], worst_fitted[:-1]):
        assert early_ideal > 0.9
        assert early_fitted < 0.7 * early_ideal


def test_amp_failure_is_not_retried(monkeypatch, tmp_path):
    calls = []

    def simulate(name, run_dir):
        calls.append(name)
        raise MeasError("amp.sp failed (exit 0): Timestep too small; time = 3.6e-18")

    monkeypatch.setattr(shm, "simulate", simulate)
    with pytest.raises(MeasError):
        shm.block_parameters(str(tmp_path), 1.2)
    assert calls == ["amp"]


def test_amp_deck_names_one_method():
    with open(os.path.join(ROOT, "benches", "model", "amp.sp")) as f:
        deck = f.read().lower()
    assert deck.count("method=") == 1 and "method=%s" % shm.STEP_METHOD in deck


def _dc_path(tmp_path, analysis):
    """The amp deck's dc_path in series with 1 kOhm, driven by 1 V (AC 1) at its far end: the log."""
    if not shutil.which("ngspice"):
        pytest.fail("ngspice is not on PATH")
    with open(os.path.join(ROOT, "benches", "model", "amp.sp")) as f:
        deck = f.read()
    start = deck.index(".subckt dc_path")
    cell = deck[start:deck.index(".ends dc_path", start) + len(".ends dc_path")]
    (tmp_path / "path.sp").write_text("dc path test\n%s\nV1 a 0 dc 1 ac 1\nX1 a b dc_path\nR1 b 0 1k\n"
                                      ".control\n%s\n.endc\n.end\n" % (cell, analysis))
    done = subprocess.run(["ngspice", "-b", "path.sp"], cwd=tmp_path, capture_output=True, text=True)
    return done.stdout + done.stderr


def test_dc_path_is_a_short_at_dc_and_1e12_h_in_ac(tmp_path):
    log = _dc_path(tmp_path, "op\nlet drop = v(a) - v(b)\nprint drop\nac lin 1 1k 1k\n"
                             "let z = mag((v(a) - v(b))/(v(b)/1k))\nprint z")
    drop = float(log.split("drop =")[1].split()[0])
    z = float(log.split("z =")[1].split()[0])
    assert abs(drop) < 1e-9
    # 2 pi 1 kHz 1e12 H
    assert z == pytest.approx(2 * math.pi * 1e3 * 1e12, rel=0.01)


def test_residue_offset_settling_is_relative_only_for_large_offsets():
    large = ["SAMPLE vos 3 0 0 1.2 0.4989", "SAMPLE vos 4 0 0 1.2 0.5"]        # 1.1 mV apart at 0.5 V
    assert shm.residue_offset(large, 1.2) == pytest.approx(0.5)
    small = ["SAMPLE vos 3 0 0 1.2 0.0019", "SAMPLE vos 4 0 0 1.2 0.0008"]     # 1.1 mV apart at 0.8 mV
    with pytest.raises(MeasError):
        shm.residue_offset(small, 1.2)

import math
import os
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches", "post"))
sys.path.insert(0, os.path.join(ROOT, "benches", "stim"))
import sequences as sq  # noqa: E402
import shira_meas as sm  # noqa: E402

VDD = 1.2


def line(kind, cyc, vin, dhi, dlo, vres):
    return "SAMPLE %s %d %.9g %.9g %.9g %.9g" % (kind, cyc, vin, dhi, dlo, vres)


def test_parse_ignores_other_lines_and_reads_samples():
    s = sm.parse_samples(["noise", line("point", 3, 0.3, 1.2, 1.2, 0.1), '"SAMPLE pre 2 1e-3 0 0 0"'])
    assert s == [("point", 3, [0.3, 1.2, 1.2, 0.1]), ("pre", 2, [1e-3, 0.0, 0.0, 0.0])]


@pytest.mark.parametrize("bad", ["SAMPLE point x 1 2 3 4", "SAMPLE point 1 1.0 abc 2 3", "SAMPLE",
                                 "SAMPLE point 1 nan 1 1 1"])
def test_parse_garbled_fails(bad):
    with pytest.raises(sm.MeasError):
        sm.parse_samples([bad])


def test_ideal_decision_signs():
    assert sm.ideal_decision(0.3) == 1
    assert sm.ideal_decision(-0.3) == -1
    assert sm.ideal_decision(0.1) == 0
    assert sm.ideal_decision(-0.1) == 0


def test_residue_known_answer_positive_and_negative():
    # Vin = +0.3: D = +1, ideal residue 2*0.3 - 0.5 = +0.1; Vin = -0.3: D = -1, residue -0.1.
    s = sm.parse_samples([line("point", 1, 0.3, VDD, VDD, 0.1008),
                          line("point", 2, -0.3, 0.0, 0.0, -0.1)])
    f = sm.residue_figures(s, VDD)
    assert f["error_mv"] == pytest.approx(0.8, abs=1e-6)
    assert f["missed_points"] == 0


def test_residue_swapped_sign_is_missed():
    # a residue of the wrong sign (-0.1 for +0.3 in) is 200 mV off
    s = sm.parse_samples([line("point", 1, 0.3, VDD, VDD, -0.1)])
    f = sm.residue_figures(s, VDD)
    assert f["error_mv"] == pytest.approx(200.0, abs=1e-6)
    assert f["missed_points"] == 1


def test_residue_factor_two_is_caught():
    # a stage of gain 1 (residue Vin - D Vref/2 = 0.05) is 50 mV off, not within 10 mV
    s = sm.parse_samples([line("point", 1, 0.3, VDD, VDD, 0.05)])
    assert sm.residue_figures(s, VDD)["missed_points"] == 1


def test_residue_uses_own_decision_and_counts_wrong_decision():
    # Vin = 0.13 just above the threshold, stage says D = 0 and its residue fits D = 0 (0.26):
    # error 0 against its own D, but the decision is missed.
    s = sm.parse_samples([line("point", 1, 0.13, 0.0, VDD, 0.26)])
    f = sm.residue_figures(s, VDD)
    assert f["error_mv"] == pytest.approx(0.0, abs=1e-9)
    assert f["missed_points"] == 1


def test_residue_broken_thermometer_and_undecided_are_missed():
    s = sm.parse_samples([line("point", 1, 0.3, VDD, 0.0, 0.1),
                          line("point", 2, 0.3, 0.5 * VDD, VDD, 0.1)])
    assert sm.residue_figures(s, VDD)["missed_points"] == 2


@pytest.mark.parametrize("order", [(0.3, 0.8), (0.8, 0.3)])
def test_residue_worst_in_both_orders(order):
    s = sm.parse_samples([line("point", i, 0.0, 0.0, VDD, 1e-3 * e) for i, e in enumerate(order)])
    assert sm.residue_figures(s, VDD)["error_mv"] == pytest.approx(0.8, abs=1e-9)


def test_residue_missing_input_fails():
    with pytest.raises(sm.MeasError):
        sm.residue_figures([], VDD)
    with pytest.raises(sm.MeasError):
        sm.residue_figures(sm.parse_samples([line("pre", 1, 0.3, VDD, VDD, 0.1)]), VDD)


def tone(n=32, k=15, amp=0.5, spur_bin=None, spur_db=None):
    x = []
    for i in range(n):
        v = amp * math.sin(2 * math.pi * k * i / n + 0.3)
        if spur_bin is not None:
            v += amp * 10 ** (-spur_db / 20) * math.cos(2 * math.pi * spur_bin * i / n)
        x.append(v)
    return x


def test_sfdr_known_answer():
    assert sm.sfdr_db(tone(spur_bin=13, spur_db=70.0), 15) == pytest.approx(70.0, abs=0.05)
    # a spur twice as large reads 6 dB worse
    assert sm.sfdr_db(tone(spur_bin=13, spur_db=64.0), 15) == pytest.approx(64.0, abs=0.05)


@pytest.mark.parametrize("order", [(5, 70.0, 9, 80.0), (9, 80.0, 5, 70.0)])
def test_sfdr_worst_spur_in_both_orders(order):
    b1, d1, b2, d2 = order
    x = [a + b - c for a, b, c in zip(tone(spur_bin=b1, spur_db=d1), tone(spur_bin=b2, spur_db=d2),
                                      tone())]
    assert sm.sfdr_db(x, 15) == pytest.approx(70.0, abs=0.1)


def test_sfdr_bad_input_fails():
    with pytest.raises(sm.MeasError):
        sm.sfdr_db([0.0] * 4, 1)
    with pytest.raises(sm.MeasError):
        sm.sfdr_db(tone(), 16)
    with pytest.raises(sm.MeasError):
        sm.sfdr_db([0.0] * 32, 15)


def test_held_samples_recover_input():
    # Vin = 0.3: D = +1, Vres = 0.1 -> held (0.1 + 0.5) / 2 = 0.3; Vin = -0.3 -> -0.3
    s = sm.parse_samples([line("tone", 2, 0.3, VDD, VDD, 0.1), line("tone", 1, -0.3, 0, 0, -0.1)])
    assert sm.held_samples(s, VDD) == [pytest.approx(-0.3), pytest.approx(0.3)]
    with pytest.raises(sm.MeasError):
        sm.held_samples(sm.parse_samples([line("tone", 1, 0.3, 0.6, VDD, 0.1)]), VDD)


def start(cyc, ok):
    # alternating +-0.4 V inputs, ideal residues +-0.3 V; a bad cycle has a dead (zero) residue
    vin = 0.4 if cyc % 2 else -0.4
    d = (VDD, VDD) if vin > 0 else (0.0, 0.0)
    vres = (2 * vin - (0.5 if vin > 0 else -0.5)) if ok else 0.0
    return line("start", cyc, vin, d[0], d[1], vres)


def test_startup_known_answer():
    s = sm.parse_samples([start(c, c >= 6) for c in range(12)])
    assert sm.startup_cycles(s, VDD) == 6


def test_startup_relapse_counts_from_last_recovery():
    s = sm.parse_samples([start(c, c not in (1, 7)) for c in range(12)])
    assert sm.startup_cycles(s, VDD) == 8


def test_startup_never_settled_exceeds_run():
    s = sm.parse_samples([start(c, c < 11) for c in range(12)])
    assert sm.startup_cycles(s, VDD) == 13


def test_startup_dead_stage_is_never_settled():
    s = sm.parse_samples([start(c, False) for c in range(12)])
    assert sm.startup_cycles(s, VDD) == 13


def test_startup_final_run_shorter_than_hold_is_never_settled():
    # a run that stopped (or ended) with 3 right conversions in a row has not shown 4
    s = sm.parse_samples([start(c, c >= 9) for c in range(12)])
    assert sm.startup_cycles(s, VDD, hold=4) == 13
    assert sm.startup_cycles(s, VDD, hold=3) == 9


def test_startup_deck_and_post_hold_agree():
    import re
    import startup
    with open(os.path.join(ROOT, "benches", "startup.sp")) as f:
        deck = f.read()
    assert int(re.search(r"(?m)^let hold = (\d+)$", deck).group(1)) == startup.HOLD
    # a stage that settles at 2 and then stops after HOLD right ones reads 2
    s = sm.parse_samples([start(c, c >= 2) for c in range(2 + startup.HOLD)])
    assert sm.startup_cycles(s, VDD, hold=startup.HOLD) == 2


def test_startup_too_few_samples_fails():
    with pytest.raises(sm.MeasError):
        sm.startup_cycles(sm.parse_samples([start(0, True)]), VDD)


@pytest.mark.parametrize("hi,lo,want", [(0.150, -0.120, 25.0), (0.130, -0.165, 40.0),
                                        (0.100, -0.125, 25.0), (0.125, -0.085, 40.0)])
def test_threshold_error_both_orders(hi, lo, want):
    assert sm.worst_threshold_error_mv(hi, lo) == pytest.approx(want, abs=1e-9)


def test_threshold_missing_fails():
    with pytest.raises(sm.MeasError):
        sm.worst_threshold_error_mv(None, -0.125)


def test_residue_peak_picks_largest_magnitude():
    s = sm.parse_samples([line("edge", 1, 0.0, 0, VDD, -0.42), line("edge", 2, 0.0, 0, VDD, 0.3)])
    assert sm.residue_peak_mv(s) == pytest.approx(420.0)
    s = sm.parse_samples([line("edge", 1, 0.0, 0, VDD, 0.3), line("edge", 2, 0.0, 0, VDD, -0.42)])
    assert sm.residue_peak_mv(s) == pytest.approx(420.0)


def test_find_value():
    assert sm.find_value(["a = 1", "power_mw = 2.5e+00", "x"], "power_mw") == 2.5
    with pytest.raises(sm.MeasError):
        sm.find_value(["power_mw = abc"], "power_mw")


def run_post(script, log_text, env_extra=None, tmp=None):
    env = dict(os.environ)
    env.pop("SIGNOFF_DIR", None)
    if tmp is not None:
        with open(os.path.join(tmp, "run.log"), "w") as f:
            f.write(log_text)
        env["SIGNOFF_DIR"] = str(tmp)
    env["SIGNOFF_VDD"] = str(VDD)
    env.update(env_extra or {})
    return subprocess.run([sys.executable, os.path.join(ROOT, "benches", "post", script)],
                          capture_output=True, text=True, env=env)


def residue_log(seq, err_at=None, err_v=3e-4, cm_at=None, cm_v=0.0):
    lines = []
    for k, (kind, v) in enumerate(seq):
        d = sm.ideal_decision(v)
        hi, lo = (VDD if d == 1 else 0.0), (0.0 if d == -1 else VDD)
        vres = 2 * v - d * 0.5 + (err_v if k == err_at else 0.0)
        vocm = cm_v if k == cm_at else 1e-4
        lines.append(line("cyc", k, v, hi, lo, vres) + " %.9g" % vocm)
    return "\n".join(lines) + "\n"


def test_post_residue_end_to_end(tmp_path):
    k_point = [k for k, (kind, _) in enumerate(sq.RESIDUE) if kind == "point"][4]
    r = run_post("residue.py", residue_log(sq.RESIDUE, k_point), tmp=tmp_path)
    assert r.returncode == 0, r.stderr
    out = dict(l.split(" = ") for l in r.stdout.splitlines())
    assert float(out["error_mv"]) == pytest.approx(0.3, abs=1e-4)
    assert int(out["missed_points"]) == 0
    # an error on an over-range conversion counts in neither figure; on the point after it, in
    # overload_error_mv alone
    k_after = [k for k, (kind, _) in enumerate(sq.RESIDUE) if kind == "after"][1]
    r = run_post("residue.py", residue_log(sq.RESIDUE, k_after, 2e-4), tmp=tmp_path)
    out = dict(l.split(" = ") for l in r.stdout.splitlines())
    assert float(out["error_mv"]) == pytest.approx(0.0, abs=1e-4)
    assert float(out["overload_error_mv"]) == pytest.approx(0.2, abs=1e-4)


@pytest.mark.parametrize("kind,want", [("point", 7.0), ("after", 7.0), ("pre", 0.1), ("warm", 0.1)])
def test_post_residue_out_cm_counts_measured_conversions_only(kind, want, tmp_path):
    # -7 mV of output CM on one conversion: read on a sweep point or the point after an over-range
    # one, ignored on a worst-step predecessor or a warm-up (the others carry +0.1 mV)
    k = [k for k, (kk, _) in enumerate(sq.RESIDUE) if kk == kind][0]
    r = run_post("residue.py", residue_log(sq.RESIDUE, cm_at=k, cm_v=-7e-3), tmp=tmp_path)
    assert r.returncode == 0, r.stderr
    out = dict(l.split(" = ") for l in r.stdout.splitlines())
    assert float(out["out_cm_mv"]) == pytest.approx(want, abs=1e-6)


def test_post_residue_sample_without_cm_fails(tmp_path):
    text = residue_log(sq.RESIDUE).splitlines()
    text[-1] = text[-1].rsplit(" ", 1)[0]                     # last conversion loses its vocm
    r = run_post("residue.py", "\n".join(text) + "\n", tmp=tmp_path)
    assert r.returncode != 0


def cm_line(cyc, vocm, kind="point"):
    return line(kind, cyc, 0.0, 0.0, VDD, 0.0) + " %.9g" % vocm


@pytest.mark.parametrize("order", [(-4e-3, 2.5e-3), (2.5e-3, -4e-3)])
def test_out_cm_worst_in_both_orders(order):
    s = sm.parse_samples([cm_line(i, v) for i, v in enumerate(order)])
    assert sm.out_cm_mv(s) == pytest.approx(4.0, abs=1e-9)


def test_out_cm_missing_fails():
    with pytest.raises(sm.MeasError):
        sm.out_cm_mv(sm.parse_samples([line("point", 1, 0.0, 0.0, VDD, 0.0)]))   # no vocm value
    with pytest.raises(sm.MeasError):
        sm.out_cm_mv(sm.parse_samples([cm_line(1, 1e-3, "pre")]))                # no point at all
    with pytest.raises(sm.MeasError):
        sm.parse_samples(["SAMPLE cyc 1 0 0 1.2 0 1e-3x"])


def test_post_residue_missing_conversion_or_wrong_input_fails(tmp_path):
    text = residue_log(sq.RESIDUE).splitlines()
    r = run_post("residue.py", "\n".join(text[:-1]) + "\n", tmp=tmp_path)   # last one missing
    assert r.returncode != 0
    bad = residue_log([(k, -v) if k == "point" else (k, v) for k, v in sq.RESIDUE])
    assert run_post("residue.py", bad, tmp=tmp_path).returncode != 0        # inputs not the list's


def test_committed_stimulus_is_generated():
    r = subprocess.run([sys.executable, os.path.join(ROOT, "benches", "stim", "gen_stim.py"), "--check"],
                       capture_output=True, text=True)
    assert r.returncode == 0, r.stderr


@pytest.mark.parametrize("script", ["residue.py", "tone.py", "startup.py", "mismatch.py"])
def test_post_missing_or_garbled_input_fails(script, tmp_path):
    assert run_post(script, "", tmp=None).returncode != 0            # no SIGNOFF_DIR
    assert run_post(script, "", tmp=tmp_path).returncode != 0        # empty log
    assert run_post(script, "SAMPLE point 1 0.1 zz\n", tmp=tmp_path).returncode != 0


def mismatch_log(tmp, text):
    with open(os.path.join(tmp, "mismatch.log"), "w") as f:
        f.write(text)


def edge_lines(hi=0.140, lo=-0.100, n=8, peak=None, err_v=0.0):
    # the sweep points and each threshold +-1 mV, ideal residues; the first one's residue is -peak
    # and the last one carries err_v
    inputs = [1 / 12, -1 / 12, 2 / 12, -2 / 12, hi - 1e-3, hi + 1e-3, lo - 1e-3, lo + 1e-3][:n]
    out = []
    for i, vin in enumerate(inputs):
        d = (vin > hi) + (vin > lo) - 1
        vres = 2 * vin - d * 0.5 + (err_v if i == n - 1 else 0.0)
        if i == 0 and peak is not None:
            vres = -peak
        out.append(line("edge", 13 + i, vin, VDD if vin > hi else 0, VDD if vin > lo else 0, vres))
    return "\n".join(out) + "\n"


def test_post_mismatch_end_to_end(tmp_path):
    mismatch_log(tmp_path, "THRESH hi 0.140\nTHRESH lo -0.100\n" + edge_lines(peak=0.42, err_v=2e-3))
    r = run_post("mismatch.py", "", tmp=tmp_path)
    assert r.returncode == 0, r.stderr
    out = dict(l.split(" = ") for l in r.stdout.splitlines())
    assert float(out["threshold_error_mv"]) == pytest.approx(25.0)
    assert float(out["residue_peak_mv"]) == pytest.approx(420.0, abs=0.01)
    # the first point's residue (-0.42 V for an ideal +0.1667 V) is 586.7 mV off, the last one 2 mV
    assert float(out["residue_error_mv"]) == pytest.approx(586.7, abs=0.1)


@pytest.mark.parametrize("text", [
    "THRESH hi 0.140\n" + edge_lines(),                           # low threshold missing
    "THRESH hi 0.140\nTHRESH lo -0.1x\n" + edge_lines(),          # garbled threshold
    "THRESH hi 0.140\nTHRESH lo -0.100\n" + edge_lines(n=7),      # a residue point missing
    "THRESH hi 0.140\nTHRESH lo -0.100\n" + edge_lines(hi=0.150),  # points not at the threshold
    "THRESH hi 0.140\nTHRESH lo -0.100\n",                        # no residue points
])
def test_post_mismatch_missing_or_garbled_fails(text, tmp_path):
    mismatch_log(tmp_path, text)
    assert run_post("mismatch.py", "", tmp=tmp_path).returncode != 0


@pytest.mark.parametrize("bad_vdd", ["", "abc", "-1.2"])
def test_post_missing_or_garbled_supply_fails(bad_vdd, tmp_path):
    r = run_post("residue.py", residue_log(sq.RESIDUE), env_extra={"SIGNOFF_VDD": bad_vdd}, tmp=tmp_path)
    assert r.returncode != 0
    assert "SIGNOFF_VDD" in r.stderr

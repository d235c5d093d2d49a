import argparse
import importlib.util
import math
import os
import re
import subprocess
import sys
import textwrap
import tomllib

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
POST = os.path.join(ROOT, "benches", "post")
sys.path.insert(0, POST)
import shira_meas as sm  # noqa: E402

CORNERS = ("typical", "slow", "slow_hot", "fast")
LOOP_FIGURES = ("dc_gain_db", "pm_deg", "boost_pm_deg", "cm_pm_deg")
LOOP_CURVE = "loop_gain.txt"                                  # written by benches/loop_measure.ngs
LOOP_COLUMNS = ["frequency", "loop_mag_db", "loop_phase_deg"]
# the drawn blocks, each named once all of its cells are extracted
DRAWN = (("OTA core", ("shira_ota", "shira_cmfb")), ("MDAC network", ("shira_sc",)), ("comparators", ("shira_comp",)))
WIDTH_IN, HEIGHT_IN, DPI = 6.0, 4.0, 100   # 600 x 400 px


class PlotError(sm.MeasError):
    """A run folder that can't give a plot (missing, garbled or incomplete)."""


def _title(text):
    """A title with each line wrapped to fit the 600 px figure at 8 pt."""
    return "\n".join(textwrap.fill(line, 82) for line in text.split("\n"))


def _load(name, path):
    spec = importlib.util.spec_from_file_location(name, path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


# the benches' own post scripts, loaded under names of their own (tests import other modules named so)
residue_post = _load("shira_post_residue", os.path.join(POST, "residue.py"))
tone_post = _load("shira_post_tone", os.path.join(POST, "tone.py"))
mismatch_post = _load("shira_post_mismatch", os.path.join(POST, "mismatch.py"))
model_fit = _load("shira_bench_model_fit", os.path.join(ROOT, "benches", "model_fit.py"))


# READERS

def bench_dir(run_folder, bench, corner):
    path = os.path.join(run_folder, "spec", bench, corner)
    if not os.path.isdir(path):
        raise PlotError("no run of bench %s at %s in %s" % (bench, corner, run_folder))
    return path


def netlist_label(path):
    """What a bench run simulated, from the cell comments that signoff writes into its cells.spice."""
    extracted = set()
    for line in sm.read_log(os.path.join(path, "cells.spice")):
        m = re.match(r"^\*\s+(\w+), extracted\b", line)
        if m:
            extracted.add(m.group(1))
    if not extracted:
        return "schematic"
    names, rest = [], extracted - {"shira_boost_n", "shira_boost_p"}   # the boosters are inside shira_ota
    for name, cells in DRAWN:
        if all(cell in extracted for cell in cells):
            names.append(name)
            rest -= set(cells)
    names += sorted(rest)
    listed = names[0] if len(names) == 1 else ", ".join(names[:-1]) + " and " + names[-1]
    return "%s extracted, other blocks schematic" % listed


def read_vdd(run_sp):
    """The supply of a deck, from its first `.param vdd=X` line."""
    pat = re.compile(r"^\.param\s+vdd\s*=\s*(" + sm._NUM + r")\s*$", re.IGNORECASE)
    for line in sm.read_log(run_sp):
        m = pat.match(line.strip())
        if m:
            vdd = float(m.group(1))
            if not vdd > 0:
                raise PlotError("supply %g in %s is not positive" % (vdd, run_sp))
            return vdd
    raise PlotError("no .param vdd line in %s" % run_sp)


def read_residue(run_folder, corner="typical"):
    """The 13 sweep points of the residue bench, [(vin, D, vres)] with the stage's own D, and the netlist."""
    path = bench_dir(run_folder, "residue", corner)
    vdd = read_vdd(os.path.join(path, "run.sp"))
    labelled = residue_post.label(sm.parse_samples(sm.read_log(os.path.join(path, "run.log"))),
                                  residue_post.sq.RESIDUE)
    points = []
    for kind, k, vals in labelled:
        if kind != "point":
            continue
        d = sm.decision(vals[1], vals[2], vdd)
        if d is None:
            raise PlotError("conversion %d: undecided D" % k)
        points.append((vals[0], d, vals[3]))
    if len(points) != 13:
        raise PlotError("expected 13 sweep points, found %d" % len(points))
    return points, netlist_label(path)


def read_model_residue(run_folder, points, corner="typical"):
    """The stage model's residue at the read instant, [(vin, D, vres)], at the inputs of the residue
    points, from the agreement testbench's log of bench model_fit (fit/tb_fit.log), and the netlist
    of the block decks that gave its parameters."""
    path = bench_dir(run_folder, "model_fit", corner)
    try:
        model = model_fit.model_points(sm.read_log(os.path.join(path, "fit", "tb_fit.log")), "fit")
    except sm.MeasError as e:
        raise PlotError("model_fit at %s: %s" % (corner, e))
    read = model_fit.INSTANTS_NS.index(48.4)
    out = []
    for vin, _, _ in points:
        near = [key for key in model if abs(key - vin) < 1e-5]
        if len(near) != 1:
            raise PlotError("model_fit at %s gave %d residues at %g V" % (corner, len(near), vin))
        d, res = model[near[0]]
        out.append((vin, d, res[read]))
    return out, netlist_label(path)


def residue_error_mv(points):
    """Signed error Vres - (2 Vin - D Vref) of each sweep point, in mV."""
    return [1e3 * (vres - (2 * vin - d * sm.VREF)) for vin, d, vres in points]


def read_tone(run_folder, corner="typical"):
    """The held samples (Vres + D Vref)/2 of the tone bench, their SFDR in dB and the netlist."""
    path = bench_dir(run_folder, "tone", corner)
    vdd = read_vdd(os.path.join(path, "run.sp"))
    held = sm.held_samples(sm.parse_samples(sm.read_log(os.path.join(path, "run.log"))), vdd)
    if len(held) != tone_post.NSAMPLES:
        raise PlotError("expected %d held samples, found %d" % (tone_post.NSAMPLES, len(held)))
    return held, sm.sfdr_db(held, tone_post.FUND_BIN), netlist_label(path)


def spectrum_dbc(held):
    """Level of each bin 0..N/2 of the held samples (mean removed) in dB below the fundamental; the
    largest other bin must give the SFDR of benches/post/shira_meas.py."""
    import numpy
    x = numpy.asarray(held, dtype=float)
    power = numpy.abs(numpy.fft.rfft(x - x.mean())) ** 2
    fund = power[tone_post.FUND_BIN]
    if not fund > 0:
        raise PlotError("no power at the fundamental bin")
    level = 10 * numpy.log10(numpy.maximum(power, fund * 1e-20) / fund)
    spur = max(v for k, v in enumerate(level) if k not in (0, tone_post.FUND_BIN))
    if abs(spur + sm.sfdr_db(held, tone_post.FUND_BIN)) > 0.01:
        raise PlotError("the spectrum's largest spur disagrees with sfdr_db")
    return [float(v) for v in level]


def read_thresholds(run_folder):
    """[(sample, thr_hi_v, thr_lo_v)] of every mismatch sample (folders CORNER_sample_N), by sample,
    and the netlist, which must be the same in every sample."""
    top = os.path.join(run_folder, "spec", "mismatch")
    if not os.path.isdir(top):
        raise PlotError("no mismatch runs in %s" % run_folder)
    out, labels = [], set()
    for name in os.listdir(top):
        m = re.match(r"^\w+_sample_(\d+)$", name)
        if not m:
            continue
        hi, lo = mismatch_post.thresholds(sm.read_log(os.path.join(top, name, "mismatch.log")))
        out.append((int(m.group(1)), hi, lo))
        labels.add(netlist_label(os.path.join(top, name)))
    if not out:
        raise PlotError("no mismatch sample folders in %s" % top)
    out.sort()
    if [s for s, _, _ in out] != list(range(1, len(out) + 1)):
        raise PlotError("mismatch samples are not numbered 1..%d" % len(out))
    if len(labels) != 1:
        raise PlotError("the mismatch samples ran different netlists: %s" % "; ".join(sorted(labels)))
    return out, labels.pop()


def read_loop(run_folder):
    """{corner: {figure: value}} of the loop bench at each corner it ran (typical, slow, slow_hot, fast),
    and the netlist, which must be the same at every corner."""
    top = os.path.join(run_folder, "spec", "loop")
    found = [c for c in CORNERS if os.path.isdir(os.path.join(top, c))]
    if not found:
        raise PlotError("no loop runs in %s" % run_folder)
    out, labels = {}, set()
    for corner in found:
        lines = sm.read_log(os.path.join(top, corner, "run.log"))
        out[corner] = {name: sm.find_value(lines, name) for name in LOOP_FIGURES}
        labels.add(netlist_label(os.path.join(top, corner)))
    if len(labels) != 1:
        raise PlotError("the loop runs used different netlists: %s" % "; ".join(sorted(labels)))
    return out, labels.pop()


def read_loop_curve(path):
    """(frequency in Hz, |T| in dB, phase of T in deg) of a loop bench's curve file, frequency rising."""
    if not os.path.isfile(path):
        raise PlotError("no loop curve %s" % path)
    lines = [line for line in sm.read_log(path) if line.strip()]
    if not lines or lines[0].split() != LOOP_COLUMNS:
        raise PlotError("%s does not begin with the columns %s" % (path, " ".join(LOOP_COLUMNS)))
    freq, mag_db, phase_deg = [], [], []
    for line in lines[1:]:
        try:
            f, m, p = (float(w) for w in line.split())
        except ValueError:
            raise PlotError("garbled line in %s: %r" % (path, line))
        if not all(math.isfinite(v) for v in (f, m, p)) or not f > (freq[-1] if freq else 0):
            raise PlotError("bad or unordered point in %s: %r" % (path, line))
        freq.append(f)
        mag_db.append(m)
        phase_deg.append(p)
    if len(freq) < 10:
        raise PlotError("only %d points in %s" % (len(freq), path))
    return freq, mag_db, phase_deg


def loop_crossover(freq, mag_db, phase_deg):
    """Frequency where |T| first falls through 1 and the phase margin 180 + phase there, interpolated
    linearly in frequency as ngspice's meas does."""
    mag = [10 ** (m / 20) for m in mag_db]
    for k in range(1, len(freq)):
        if mag[k - 1] > 1 >= mag[k]:
            x = (mag[k - 1] - 1) / (mag[k - 1] - mag[k])
            fc = freq[k - 1] + x * (freq[k] - freq[k - 1])
            return fc, 180 + phase_deg[k - 1] + x * (phase_deg[k] - phase_deg[k - 1])
    raise PlotError("the loop gain never falls through 0 dB")


def read_loop_curves(run_folder):
    """{corner: (frequency, dB, deg, crossover Hz, phase margin deg)} of the loop bench's curve at each
    corner it ran; the crossover and margin must agree with the run's printed loop_ugf_mhz and pm_deg."""
    top = os.path.join(run_folder, "spec", "loop")
    found = [c for c in CORNERS if os.path.isdir(os.path.join(top, c))]
    if not found:
        raise PlotError("no loop runs in %s" % run_folder)
    out = {}
    for corner in found:
        path = os.path.join(top, corner)
        curve = read_loop_curve(os.path.join(path, LOOP_CURVE))
        fc, pm = loop_crossover(*curve)
        lines = sm.read_log(os.path.join(path, "run.log"))
        printed_fc, printed_pm = 1e6 * sm.find_value(lines, "loop_ugf_mhz"), sm.find_value(lines, "pm_deg")
        if abs(fc / printed_fc - 1) > 1e-3 or abs(pm - printed_pm) > 0.05:
            raise PlotError("%s: the curve crosses at %.4g Hz with %.2f deg, the run printed %.4g Hz and %.2f deg"
                            % (corner, fc, pm, printed_fc, printed_pm))
        out[corner] = curve + (fc, pm)
    return out


def limits():
    """{figure: (row, bound, 'min' or 'max')} of the binding rows of signoff/shira.limits.toml."""
    with open(os.path.join(ROOT, "signoff", "shira.limits.toml"), "rb") as f:
        rows = tomllib.load(f)["spec"]
    out = {}
    for row in rows:
        if row.get("stretch"):
            continue
        side = "min" if "min" in row else "max"
        out.setdefault(row["figure"], (row["name"], row[side], side))
    return out


def run_label(run_folder):
    """The commit of the repository holding the run folder ('run of abc1234', with a note of local changes)."""
    def git(*words):
        return subprocess.run(["git", "-C", run_folder] + list(words), capture_output=True, text=True,
                              check=True).stdout.strip()
    try:
        commit, changes = git("rev-parse", "--short", "HEAD"), git("status", "--porcelain")
    except (OSError, subprocess.CalledProcessError):
        return "run in %s" % os.path.basename(os.path.abspath(run_folder))
    return "run of %s%s" % (commit, " with local changes" if changes else "")


# PLOTS

def _figure(plt, rows=1, cols=1, **kw):
    return plt.subplots(rows, cols, figsize=(WIDTH_IN, HEIGHT_IN), dpi=DPI, **kw)


def _save(fig, path):
    import matplotlib.pyplot
    fig.savefig(path, dpi=DPI)
    matplotlib.pyplot.close(fig)
    return path


def plot_residue(plt, points, model, netlist, run, corner, path):
    vref, thr = sm.VREF, sm.THRESHOLD
    bound = limits()["residue.error_mv"][1]
    fig, (top, middle, bottom) = _figure(plt, 3, 1, sharex=True, gridspec_kw={"height_ratios": [2.2, 1, 1]})
    for d, lo, hi in ((-1, -0.5, -thr), (0, -thr, thr), (1, thr, 0.5)):
        top.plot([lo, hi], [2 * lo - d * vref, 2 * hi - d * vref], color="0.5", lw=1, ls="--",
                 label="2 Vin - D Vref" if d == 0 else None)
    vin = [p[0] for p in points]
    transistor_style = dict(marker="o", ms=6, mfc="none", ls="none", color="C0")
    model_style = dict(marker="+", ms=6, ls="none", color="C1")
    top.plot(vin, [p[2] for p in points], label="transistors, Vres at 48.4 ns", **transistor_style)
    top.plot(vin, [m[2] for m in model], label="model at 48.4 ns", **model_style)
    top.set_ylabel("Vres (V)", fontsize=8)
    top.legend(fontsize=6, loc="upper left")

    # error against the ideal, transistors and model
    middle.axhline(bound, color="C3", lw=0.8, label="+-%g mV (residue_error)" % bound)
    middle.axhline(-bound, color="C3", lw=0.8)
    middle.plot(vin, residue_error_mv(points), **transistor_style)
    middle.plot(vin, residue_error_mv(model), **model_style)
    middle.set_ylim(-1.3 * bound, 1.3 * bound)
    middle.set_ylabel("error (mV)", fontsize=7)
    middle.legend(fontsize=6, loc="lower left")

    diff_mv = [1e3 * (m[2] - p[2]) for p, m in zip(points, model)]
    worst = max(abs(v) for v in diff_mv)
    bottom.plot(vin, diff_mv, "o-", ms=3, lw=0.8, color="C2",
                label="model - transistors, at most %.3f mV" % worst)
    bottom.axhline(0, color="0.5", lw=0.6)
    bottom.set_ylim(-1.5 * worst - 1e-3, 1.5 * worst + 1e-3)
    bottom.set_ylabel("diff (mV)", fontsize=7)
    bottom.legend(fontsize=6, loc="lower center")
    bottom.set_xlabel("Vin, differential (V)", fontsize=8)
    for ax in (top, middle, bottom):
        ax.tick_params(labelsize=6)
        ax.grid(alpha=0.3)
    fig.suptitle(_title("Residue, 13-point sweep, %s: transistors against the stage model\n%s, transistors: %s"
                        % (corner, run, netlist)), fontsize=8)
    fig.tight_layout(h_pad=0.3)
    return _save(fig, path)


def plot_tone(plt, held, sfdr, netlist, run, corner, path):
    level = spectrum_dbc(held)
    fs_mhz = 20.0
    freq = [k * fs_mhz / len(held) for k in range(len(level))]
    fig, ax = _figure(plt)
    floor = max(-160.0, 20 * math.floor((min(level[1:]) - 5) / 20))
    ax.vlines(freq[1:], floor, level[1:], color="C0", lw=1.5)
    ax.plot(freq[1:], level[1:], "o", ms=3, color="C0")
    ax.axhline(-sfdr, color="C3", lw=0.8, ls="--", label="SFDR %.1f dB" % sfdr)
    ax.set_ylim(floor, 5)
    ax.set_xlabel("frequency (MHz), %d held samples at 20 MS/s" % len(held))
    ax.set_ylabel("dBc")
    ax.legend(fontsize=7, loc="upper left")
    ax.grid(alpha=0.3)
    ax.set_title(_title("Held samples (Vres + D Vref)/2, 9.375 MHz tone, %s\n%s, %s" % (corner, run, netlist)),
                 fontsize=8)
    fig.tight_layout()
    return _save(fig, path)


def plot_thresholds(plt, thresholds, netlist, run, path):
    window = limits()["mismatch.threshold_error_mv"][1]
    ideal = 1e3 * sm.THRESHOLD
    samples = [t[0] for t in thresholds]
    fig, ax = _figure(plt)
    for sign, index, name, colour in ((1, 1, "thr_hi", "C0"), (-1, 2, "thr_lo", "C1")):
        ax.axhspan(sign * ideal - window, sign * ideal + window, color="0.92")
        ax.axhline(sign * ideal, color="0.5", lw=0.8)
        ax.plot(samples, [1e3 * t[index] for t in thresholds], "o", ms=4, color=colour, label=name)
    ax.set_ylim(-ideal - 1.4 * window, ideal + 1.4 * window)
    ax.set_xlabel("mismatch sample (fixed seeds), slow corner, 1.08 V")
    ax.set_ylabel("threshold (mV, differential)")
    ax.legend(fontsize=7, loc="center right")
    ax.grid(alpha=0.3)
    ax.set_title(_title("Comparator thresholds of %d samples against +-%g mV (+-%g mV band)\n%s, %s"
                        % (len(thresholds), ideal, window, run, netlist)), fontsize=8)
    fig.tight_layout()
    return _save(fig, path)


def plot_loop(plt, curves, netlist, run, path):
    row, bound, _ = limits()["loop.pm_deg"]
    fig, (top, bottom) = _figure(plt, 2, 1, sharex=True)
    for k, (corner, (freq, mag_db, phase_deg, fc, pm)) in enumerate(curves.items()):
        # from 1 kHz, where T and beta are read (below it the bench's DC paths shape T)
        shown = [i for i, f in enumerate(freq) if f >= 1e3]
        colour = "C%d" % k
        top.semilogx([freq[i] for i in shown], [mag_db[i] for i in shown], color=colour, lw=1,
                     label="%s: %.0f MHz, PM %.1f deg" % (corner, fc / 1e6, pm))
        bottom.semilogx([freq[i] for i in shown], [phase_deg[i] for i in shown], color=colour, lw=1)
        top.plot([fc], [0], "o", ms=4, color=colour)
        bottom.plot([fc], [pm - 180], "o", ms=4, color=colour)
    top.axhline(0, color="0.5", lw=0.8)
    top.set_ylabel("|T| (dB)", fontsize=8)
    top.legend(fontsize=6, loc="lower left", title="crossover, phase margin", title_fontsize=6)
    top.grid(alpha=0.3)
    bottom.axhline(bound - 180, color="C3", lw=0.8, ls="--", label="PM %g deg (%s)" % (bound, row))
    bottom.set_ylabel("phase of T (deg)", fontsize=8)
    bottom.set_yticks([0, -90, -180, -270])
    bottom.set_xlabel("frequency (Hz)", fontsize=8)
    bottom.legend(fontsize=6, loc="lower left")
    bottom.grid(alpha=0.3)
    for ax in (top, bottom):
        ax.tick_params(labelsize=7)
    fig.suptitle(_title("Differential loop gain T of the loop bench, amplify phase\n%s, %s" % (run, netlist)),
                 fontsize=8)
    fig.tight_layout()
    return _save(fig, path)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Datasheet plots from a signoff run of signoff/shira.toml")
    parser.add_argument("run_folder", help="the run's build/signoff/shira folder")
    parser.add_argument("out_dir", help="where the PNGs go")
    parser.add_argument("--run", help="how the plots name the run (default: the commit of the run folder)")
    parser.add_argument("--corner", default="typical", help="corner of the residue and tone plots")
    args = parser.parse_args(argv)

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    run = args.run or run_label(args.run_folder)
    points, residue_netlist = read_residue(args.run_folder, args.corner)
    model, model_netlist = read_model_residue(args.run_folder, points, args.corner)
    if model_netlist != residue_netlist:
        raise PlotError("the residue and model_fit runs used different netlists: %s; %s"
                        % (residue_netlist, model_netlist))
    held, sfdr, tone_netlist = read_tone(args.run_folder, args.corner)
    thresholds, mismatch_netlist = read_thresholds(args.run_folder)
    _, loop_netlist = read_loop(args.run_folder)
    curves = read_loop_curves(args.run_folder)
    os.makedirs(args.out_dir, exist_ok=True)
    out = args.out_dir
    made = [
        plot_residue(plt, points, model, residue_netlist, run, args.corner,
                     os.path.join(out, "residue_%s.png" % args.corner)),
        plot_tone(plt, held, sfdr, tone_netlist, run, args.corner,
                  os.path.join(out, "tone_spectrum_%s.png" % args.corner)),
        plot_thresholds(plt, thresholds, mismatch_netlist, run, os.path.join(out, "mismatch_thresholds.png")),
        plot_loop(plt, curves, loop_netlist, run, os.path.join(out, "loop_figures.png")),
    ]
    for path in made:
        print("wrote %s (%d bytes)" % (path, os.path.getsize(path)))


if __name__ == "__main__":
    try:
        main()
    except sm.MeasError as e:
        print("plots: %s" % e, file=sys.stderr)
        sys.exit(1)

"""The datasheet's plots from the bench logs of a signoff run of signoff/shira.toml."""
import argparse
import importlib.util
import math
import os
import re
import subprocess
import sys
import tomllib

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
POST = os.path.join(ROOT, "benches", "post")
sys.path.insert(0, POST)
import shira_meas as sm  # noqa: E402

CORNERS = ("typical", "slow", "slow_hot", "fast")
LOOP_FIGURES = ("dc_gain_db", "pm_deg", "boost_pm_deg", "cm_pm_deg")
CORE = ("shira_ota", "shira_cmfb")
WIDTH_IN, HEIGHT_IN, DPI = 6.0, 4.0, 100   # 600 x 400 px


class PlotError(sm.MeasError):
    """A run folder that can't give a plot (missing, garbled or incomplete)."""


def _load(name, path):
    spec = importlib.util.spec_from_file_location(name, path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


# the benches' own post scripts, loaded under names of their own (tests import other modules named so)
residue_post = _load("shira_post_residue", os.path.join(POST, "residue.py"))
tone_post = _load("shira_post_tone", os.path.join(POST, "tone.py"))
mismatch_post = _load("shira_post_mismatch", os.path.join(POST, "mismatch.py"))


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
    if all(cell in extracted for cell in CORE):
        return "OTA core extracted, other blocks schematic"
    if extracted:
        return "%s extracted, other blocks schematic" % ", ".join(sorted(extracted))
    return "schematic"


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
        hi, lo = mismatch_post.thresholds(sm.read_log(os.path.join(top, name, "mismatch_search.log")))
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


def plot_residue(plt, points, netlist, run, corner, path):
    vref, thr = sm.VREF, sm.THRESHOLD
    bound = limits()["residue.error_mv"][1]
    fig, (top, bottom) = _figure(plt, 2, 1, sharex=True, gridspec_kw={"height_ratios": [2, 1]})
    for d, lo, hi in ((-1, -0.5, -thr), (0, -thr, thr), (1, thr, 0.5)):
        top.plot([lo, hi], [2 * lo - d * vref, 2 * hi - d * vref], color="0.6", lw=1.2,
                 label="2 Vin - D Vref" if d == 0 else None)
    vin = [p[0] for p in points]
    top.plot(vin, [p[2] for p in points], "o", ms=4, color="C0", label="Vres at 48.4 ns")
    top.set_ylabel("Vres (V)")
    top.legend(fontsize=7, loc="upper left")
    top.grid(alpha=0.3)
    error_mv = residue_error_mv(points)
    bottom.axhline(bound, color="C3", lw=0.8, label="+-%g mV (residue_error)" % bound)
    bottom.axhline(-bound, color="C3", lw=0.8)
    bottom.plot(vin, error_mv, "o-", ms=3, lw=0.8, color="C0")
    bottom.set_ylim(-1.2 * bound, 1.2 * bound)
    bottom.set_ylabel("error (mV)")
    bottom.legend(fontsize=6, loc="lower left")
    bottom.set_xlabel("Vin, differential (V)")
    bottom.grid(alpha=0.3)
    fig.suptitle("Residue, 13-point sweep, %s\n%s, %s" % (corner, run, netlist), fontsize=8)
    fig.tight_layout()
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
    ax.set_title("Held samples (Vres + D Vref)/2, 9.375 MHz tone, %s\n%s, %s" % (corner, run, netlist),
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
    ax.set_title("Comparator thresholds of %d samples against +-%g mV (+-%g mV band)\n%s, %s"
                 % (len(thresholds), ideal, window, run, netlist), fontsize=8)
    fig.tight_layout()
    return _save(fig, path)


def plot_loop(plt, loop, netlist, run, path):
    bounds = limits()
    corners = list(loop)
    fig, axes = _figure(plt, 2, 2, sharex=True)
    for ax, name in zip(axes.flat, LOOP_FIGURES):
        values = [loop[c][name] for c in corners]
        row, bound, _ = bounds["loop." + name]
        ax.plot(range(len(corners)), values, "o", ms=5, color="C0")
        ax.axhline(bound, color="C3", lw=0.8)
        for i, v in enumerate(values):
            ax.annotate("%.1f" % v, (i, v), textcoords="offset points", xytext=(0, 5), ha="center", fontsize=6)
        low, high = min(values + [bound]), max(values)
        ax.set_xlim(-0.5, len(corners) - 0.5)
        ax.set_ylim(low - 0.1 * (high - low) - 2, high + 0.25 * (high - low) + 2)
        ax.set_title("%s (%s >= %g)" % (name, row, bound), fontsize=7)
        ax.tick_params(labelsize=6)
        ax.grid(axis="y", alpha=0.3)
    for ax in axes[1]:
        ax.set_xticks(range(len(corners)), corners)
    fig.suptitle("Loop bench figures by corner\n%s, %s" % (run, netlist), fontsize=8)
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
    held, sfdr, tone_netlist = read_tone(args.run_folder, args.corner)
    thresholds, mismatch_netlist = read_thresholds(args.run_folder)
    loop, loop_netlist = read_loop(args.run_folder)
    os.makedirs(args.out_dir, exist_ok=True)
    out = args.out_dir
    made = [
        plot_residue(plt, points, residue_netlist, run, args.corner,
                     os.path.join(out, "residue_%s.png" % args.corner)),
        plot_tone(plt, held, sfdr, tone_netlist, run, args.corner,
                  os.path.join(out, "tone_spectrum_%s.png" % args.corner)),
        plot_thresholds(plt, thresholds, mismatch_netlist, run, os.path.join(out, "mismatch_thresholds.png")),
        plot_loop(plt, loop, loop_netlist, run, os.path.join(out, "loop_figures.png")),
    ]
    for path in made:
        print("wrote %s (%d bytes)" % (path, os.path.getsize(path)))


if __name__ == "__main__":
    try:
        main()
    except sm.MeasError as e:
        print("plots: %s" % e, file=sys.stderr)
        sys.exit(1)

import math
import os
import re
import resource
import subprocess
import sys

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(os.path.dirname(HERE))
sys.path.insert(0, os.path.join(ROOT, "benches", "post"))
import shira_meas as sm  # noqa: E402


def _mismatch_bench():
    """benches/mismatch.py under its own name (benches/post/mismatch.py holds the same module name)."""
    import importlib.util
    spec = importlib.util.spec_from_file_location("mismatch_bench", os.path.join(ROOT, "benches", "mismatch.py"))
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


# the log lines that void a run, as the mismatch bench judges its decks
FATAL = _mismatch_bench().FATAL

MeasError = sm.MeasError
VREF = sm.VREF
THRESHOLD = sm.THRESHOLD
T_AMP_NS = 25.0          # the model's residue leaves 0 here (p2 rises)
SETTLED_V = 1e-4         # v_os settling: the last two conversions at Vin = 0
# A large offset (10 mV is five back-end codes) ruins the model's figures at any precision, so it is
# settled once it holds to 1%.
SETTLED_REL = 0.01
MODEL_SOURCES = ["model/shira_stage.sv", "model/shira_backend.sv", "rtl/shira_align.sv"]

_NUM = sm._NUM


# RUNS

def child_seconds():
    """User + system time of every finished child process so far."""
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    return used.ru_utime + used.ru_stime


def run(command, cwd, log):
    """Run a command in cwd with its output in log; its lines and processor time, or MeasError if it
    failed (non-zero exit or a fatal line as signoff judges a plain deck)."""
    before = child_seconds()
    with open(log, "w") as out:
        done = subprocess.run(command, cwd=cwd, env=dict(os.environ, ROOT=ROOT), stdout=out,
                              stderr=subprocess.STDOUT)
    seconds = child_seconds() - before
    lines = sm.read_log(log)
    bad = [line.strip() for line in lines if FATAL.search(line)]
    if done.returncode != 0 or bad:
        raise MeasError("%s failed (exit %d): %s; see %s" % (os.path.basename(command[-1]), done.returncode,
                                                              "; ".join(bad[:2]) or "no message", log))
    return lines, seconds


def simulate(name, run_dir):
    """Run benches/model/NAME.sp in its own folder under run_dir: (its log's lines, its folder,
    its processor time)."""
    for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not os.environ.get(key):
            raise MeasError("%s is not set" % key)
    folder = os.path.join(run_dir, name)
    os.makedirs(folder, exist_ok=True)
    # stdout line-buffered, so that ngspice's notes on stderr can't split a printed line
    lines, seconds = run(["stdbuf", "-oL", "ngspice", "-b", os.path.join(HERE, name + ".sp")], folder,
                         os.path.join(folder, name + ".log"))
    return lines, folder, seconds


def icarus(top, params, folder, extra=()):
    """Compile the model, the back-end, the correction RTL and benches/model/TOP.sv with the given
    top-level parameters, run it in folder: (its output lines, processor time)."""
    out = os.path.join(folder, top + ".vvp")
    command = ["iverilog", "-g2012", "-s", top, "-o", out]
    for name, value in params.items():
        command.append("-P%s.%s=%s" % (top, name, repr(float(value)) if isinstance(value, float) else value))
    command += [os.path.join(ROOT, p) for p in MODEL_SOURCES] + list(extra)
    command.append(os.path.join(HERE, top + ".sv"))
    _, compile_seconds = run(command, folder, os.path.join(folder, top + ".compile.log"))
    lines, seconds = run(["vvp", "-n", out], folder, os.path.join(folder, top + ".log"))
    if any(line.startswith("ERROR") for line in lines):
        raise MeasError("%s: %s" % (top, [line for line in lines if line.startswith("ERROR")][0]))
    return lines, compile_seconds + seconds


# LOG RECORDS

def record(lines, tag):
    """The one line `TAG name value name value ...` of a log, as a dict of floats."""
    found = []
    for line in lines:
        s = line.strip().strip('"')
        if s.split()[:1] == [tag]:
            words = s.split()[1:]
            if not words or len(words) % 2:
                raise MeasError("garbled %s line: %r" % (tag, line.rstrip()))
            values = {}
            for name, value in zip(words[::2], words[1::2]):
                if not re.fullmatch(_NUM, value):
                    raise MeasError("garbled %s line: %r" % (tag, line.rstrip()))
                values[name] = float(value)
            if any(math.isnan(v) or math.isinf(v) for v in values.values()):
                raise MeasError("non-finite value in: %r" % line.rstrip())
            found.append(values)
    if len(found) != 1:
        raise MeasError("expected one %s line, found %d" % (tag, len(found)))
    return found[0]


def need(values, tag, *names):
    missing = [n for n in names if n not in values]
    if missing:
        raise MeasError("%s line lacks %s" % (tag, ", ".join(missing)))
    return [values[n] for n in names]


# EPS, TAU, SR

def eps_of(loop_gain):
    """Gain error of the closed loop from its loop gain T at DC: 1 / (1 + T)."""
    if not loop_gain > 0:
        raise MeasError("loop gain %r is not positive" % loop_gain)
    return 1.0 / (1.0 + loop_gain)


def read_columns(path, columns=2):
    """A wrdata file (header line, then columns of numbers) as a float array."""
    try:
        data = np.loadtxt(path, skiprows=1, ndmin=2)
    except (OSError, ValueError) as e:
        raise MeasError("can't read %s: %s" % (path, e))
    if data.shape[1] != columns or len(data) < 4 or not np.all(np.isfinite(data)):
        raise MeasError("%s does not hold %d finite columns" % (path, columns))
    return data


def step_fit(t_s, v, t_step_s, band=(0.05, 5e-4)):
    """(sr in V/ns, tau in ns, final value, step size) of a residue step that starts at t_step_s.

    sr is the steepest rate over 0.1 ns; tau comes from a straight-line fit of ln|v - v_final| against
    time over the points whose error lies between band[0] and band[1] of the step, after the
    steepest point (the settling that the early read instants see). v_final is the last value."""
    t_s, v = np.asarray(t_s, float), np.asarray(v, float)
    if len(t_s) < 20 or np.any(np.diff(t_s) <= 0):
        raise MeasError("step waveform has too few or unordered points")
    grid = np.arange(t_s[0], t_s[-1], 10e-12)
    vg = np.interp(grid, t_s, v)
    v0 = float(np.interp(t_step_s, t_s, v))
    v_final = float(v[-1])
    size = v_final - v0
    if abs(size) < 0.05:
        raise MeasError("no step in the waveform (%.3g V)" % size)
    sign = 1.0 if size > 0 else -1.0
    rate = sign * (vg[10:] - vg[:-10]) / (grid[10:] - grid[:-10])
    steepest = int(np.argmax(rate))
    sr = float(rate[steepest]) * 1e-9
    error = np.abs(vg - v_final)
    after = np.arange(len(grid)) > steepest + 5
    pick = after & (error < band[0] * abs(size)) & (error > band[1] * abs(size))
    if np.count_nonzero(pick) < 20:
        raise MeasError("too few settling points to fit tau")
    slope = np.polyfit(grid[pick], np.log(error[pick]), 1)[0]
    if not slope < 0:
        raise MeasError("the step does not settle")
    tau = -1e9 / slope
    return sr, tau, v_final, size


# COMPARATOR THRESHOLDS

_STEP = re.compile(r"^STEP\s+(\d+)\s+(" + _NUM + r")\s+(" + _NUM + r")\s+(" + _NUM + r")\s+(" + _NUM + r")\s*$")


def bisection_steps(lines):
    """[(k, vin_hi, d_hi, vin_lo, d_lo)] from the STEP lines of the comparator deck."""
    steps = []
    for line in lines:
        s = line.strip().strip('"')
        if s.startswith("STEP"):
            m = _STEP.match(s)
            if not m:
                raise MeasError("garbled step line: %r" % line.rstrip())
            k, a, da, b, db = int(m.group(1)), float(m.group(2)), float(m.group(3)), float(m.group(4)), float(m.group(5))
            if da not in (0.0, 1.0) or db not in (0.0, 1.0):
                raise MeasError("a decision is not 0 or 1: %r" % line.rstrip())
            steps.append((k, a, int(da), b, int(db)))
    if [s[0] for s in steps] != list(range(len(steps))) or len(steps) < 3:
        raise MeasError("bisection steps missing or out of order")
    return steps


def threshold(points, window):
    """The threshold of one comparator from its (vin, decision) points: midway between the highest
    input decided 0 and the lowest decided 1. Inputs decided 1 must all lie above those decided 0, and
    the threshold must lie inside the search window (lo, hi), not at its edge."""
    zeros = [v for v, d in points if d == 0]
    ones = [v for v, d in points if d == 1]
    if not zeros or not ones:
        raise MeasError("the threshold lies outside the search window %r" % (window,))
    below, above = max(zeros), min(ones)
    if above <= below:
        raise MeasError("decisions are not monotonic in the input (1 at %g, 0 at %g)" % (above, below))
    if below <= window[0] or above >= window[1]:
        raise MeasError("the threshold lies at the edge of the search window %r" % (window,))
    return 0.5 * (below + above)


def offsets(lines, half_window=0.064):
    """(off_hi, off_lo) in volts: each found threshold less its ideal +-Vref/4."""
    steps = bisection_steps(lines)
    hi = threshold([(a, da) for _, a, da, _, _ in steps], (THRESHOLD - half_window, THRESHOLD + half_window))
    lo = threshold([(b, db) for _, _, _, b, db in steps], (-THRESHOLD - half_window, -THRESHOLD + half_window))
    return hi - THRESHOLD, lo + THRESHOLD


# RESIDUE OFFSET

def residue_offset(lines, vdd):
    """v_os from the Vin = 0 deck: the residue of its last conversion, which must have D = 0 and agree
    with the one before within SETTLED_V, or SETTLED_REL of the residue where that is more."""
    samples = sorted((s for s in sm.parse_samples(lines) if s[0] == "vos"), key=lambda s: s[1])
    if len(samples) < 2:
        raise MeasError("the offset deck printed %d conversions" % len(samples))
    for _, cyc, vals in samples[-2:]:
        if len(vals) != 4:
            raise MeasError("an offset sample needs vin dhi dlo vres, got %d values" % len(vals))
        if abs(vals[0]) > 1e-6 or sm.decision(vals[1], vals[2], vdd) != 0:
            raise MeasError("conversion %d of the offset deck is not at Vin = 0 with D = 0" % cyc)
    last, before = samples[-1][2][3], samples[-2][2][3]
    if abs(last - before) > max(SETTLED_V, SETTLED_REL * abs(last)):
        raise MeasError("the residue at Vin = 0 has not settled (%.4g then %.4g V)" % (before, last))
    return last


# NOISE

def integrated_rms(freq, density):
    """rms of a noise density (V/sqrt(Hz)) over its frequencies: the power is integrated piecewise
    as a power law between points (exact for white and 1/f segments)."""
    f, s2 = np.asarray(freq, float), np.asarray(density, float) ** 2
    if len(f) < 2 or np.any(np.diff(f) <= 0) or np.any(f <= 0) or np.any(s2 <= 0):
        raise MeasError("noise density not positive on increasing frequencies")
    total = 0.0
    for f0, f1, p0, p1 in zip(f[:-1], f[1:], s2[:-1], s2[1:]):
        k = math.log(p1 / p0) / math.log(f1 / f0)
        if abs(k + 1.0) < 1e-9:
            total += p0 * f0 * math.log(f1 / f0)
        else:
            total += p0 * f0 / (k + 1.0) * ((f1 / f0) ** (k + 1.0) - 1.0)
    return math.sqrt(total)


# SPECTRUM

def spectrum_figures(codes, fund_bin):
    """(sndr_db, sfdr_db, enob) of a coherently sampled record of output codes (no window, DC
    excluded); the fundamental must be the largest bin."""
    x = np.asarray(codes, float)
    n = len(x)
    if n < 16 or n % 2:
        raise MeasError("a record of %d codes can't give a spectrum" % n)
    if not 0 < fund_bin < n // 2:
        raise MeasError("fundamental bin %d outside 1..%d" % (fund_bin, n // 2 - 1))
    power = np.abs(np.fft.rfft(x - x.mean())) ** 2
    power[1:n // 2] *= 2.0
    power = power[1:]
    signal = power[fund_bin - 1]
    if signal <= 0 or int(np.argmax(power)) != fund_bin - 1:
        raise MeasError("the largest bin is not the fundamental (bin %d)" % fund_bin)
    rest = np.delete(power, fund_bin - 1)
    noise = float(rest.sum())
    if noise <= 0:
        raise MeasError("no noise or distortion in the record")
    sndr = 10.0 * math.log10(signal / noise)
    sfdr = 10.0 * math.log10(signal / float(rest.max()))
    return sndr, sfdr, (sndr - 1.76) / 6.02


def codes_of(lines, count):
    """The output codes that the tone testbench printed (`CODE i value`), in order."""
    codes = []
    for line in lines:
        if line.startswith("CODE"):
            words = line.split()
            if len(words) != 3 or not words[1].isdigit() or not words[2].isdigit():
                raise MeasError("garbled code line: %r" % line.rstrip())
            if int(words[1]) != len(codes):
                raise MeasError("code %s out of order" % words[1])
            value = int(words[2])
            if value > 1023:
                raise MeasError("code %d beyond 10 bits" % value)
            codes.append(value)
    if len(codes) != count:
        raise MeasError("expected %d codes, found %d" % (count, len(codes)))
    return codes


# BLOCK DECKS

# the integration method of every analysis of benches/model/amp.sp (its .options line); a failed run is
# never retried with another
STEP_METHOD = "gear"


def block_parameters(run_dir, vdd, with_noise=True):
    """Run the block decks at this corner: (parameters, details, {deck: processor seconds})."""
    seconds = {}
    amp, amp_dir, seconds["amp"] = simulate("amp", run_dir)
    loop = record(amp, "LOOP")
    loop_gain, beta, loop_fc, out_err = need(loop, "LOOP", "t", "beta", "loop_fc_hz", "out_err_mv")
    if out_err > 20:
        raise MeasError("amplify-state outputs %.3g mV off vcm (more than 20 mV)" % out_err)
    info = record(amp, "STEPINFO")
    (t_step_ns,) = need(info, "STEPINFO", "t_step_ns")
    wave = read_columns(os.path.join(amp_dir, "step.txt"))
    sr, tau, v_final, size = step_fit(wave[:, 0], wave[:, 1], t_step_ns * 1e-9)
    params = {"eps": eps_of(loop_gain), "tau_ns": tau, "sr_v_per_ns": sr}
    details = {"loop_gain": loop_gain, "beta": beta, "loop_fc_hz": loop_fc, "step_v": size, "step_method": STEP_METHOD}

    comp, _, seconds["comp_thr"] = simulate("comp_thr", run_dir)
    params["off_hi"], params["off_lo"] = offsets(comp)

    vos, _, seconds["vos"] = simulate("vos", run_dir)
    params["v_os"] = residue_offset(vos, vdd)

    if with_noise:
        amp_noise = record(amp, "NOISE")
        (f_top,) = need(amp_noise, "NOISE", "f_top_hz")
        if f_top < 20 * loop_fc:
            raise MeasError("amplify noise integrated to %.3g Hz, below 20 times the crossover %.3g Hz" % (f_top, loop_fc))
        density = read_columns(os.path.join(amp_dir, "amp_noise.txt"))
        amp_v = integrated_rms(density[:, 0], density[:, 1])
        sample, sample_dir, seconds["noise_sample"] = simulate("noise_sample", run_dir)
        record(sample, "NOISE")
        density = read_columns(os.path.join(sample_dir, "sample_noise.txt"))
        sample_v = integrated_rms(density[:, 0], density[:, 1])
        params["noise_v"] = math.sqrt(amp_v ** 2 + sample_v ** 2)
        details.update(amp_noise_uv=1e6 * amp_v, sample_noise_uv=1e6 * sample_v)
    return params, details, seconds


def print_parameters(params):
    print("eps = %.6g" % params["eps"])
    print("tau_ns = %.5g" % params["tau_ns"])
    print("sr_v_per_ns = %.5g" % params["sr_v_per_ns"])
    print("off_hi_mv = %.4g" % (1e3 * params["off_hi"]))
    print("off_lo_mv = %.4g" % (1e3 * params["off_lo"]))
    print("v_os_mv = %.4g" % (1e3 * params["v_os"]))
    if "noise_v" in params:
        print("noise_uv = %.4g" % (1e6 * params["noise_v"]))


def write_cpu_seconds(run_dir):
    with open(os.path.join(run_dir, "cpu_seconds.txt"), "w") as f:
        f.write("%.2f\n" % child_seconds())

import math
import os
import re
import sys

VREF = 0.5          # V, differential reference (vrefp - vrefn)
THRESHOLD = 0.125   # V, ideal comparator thresholds at +-Vref/4
MISS_V = 0.010      # V, a residue farther than this from 2 Vin - D Vref is a missed point


class MeasError(Exception):
    """The input can't give a figure (missing, garbled or undecidable)."""


_NUM = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
# SAMPLE kind cycle vin dhi dlo vres [vocm], in volts; vres is read just before the next stage samples
# it, and vocm (residue bench only) is the output common mode less vcm
_SAMPLE = re.compile(r"^SAMPLE\s+(\w+)\s+(\d+)((?:\s+" + _NUM + r")+)\s*$")


def parse_samples(lines):
    """[(kind, cycle, [values])] of a deck's log; a SAMPLE line that doesn't parse raises."""
    out = []
    for line in lines:
        s = line.strip().strip('"')
        if not s.startswith("SAMPLE"):
            continue
        m = _SAMPLE.match(s)
        if not m:
            raise MeasError("garbled sample line: %r" % line.rstrip())
        vals = [float(v) for v in m.group(3).split()]
        if any(math.isnan(v) or math.isinf(v) for v in vals):
            raise MeasError("non-finite value in: %r" % line.rstrip())
        out.append((m.group(1), int(m.group(2)), vals))
    return out


def logic(v, vdd):
    """A decision output in volts as 0 or 1; None when it lies between 20% and 80% of vdd."""
    if v < 0.2 * vdd:
        return 0
    if v > 0.8 * vdd:
        return 1
    return None


def ideal_decision(vin):
    """D of an ideal 1.5-bit stage: +1 above +Vref/4, -1 below -Vref/4, else 0."""
    if vin > THRESHOLD:
        return 1
    if vin < -THRESHOLD:
        return -1
    return 0


def decision(dhi_v, dlo_v, vdd):
    """The stage's own D = dhi + dlo - 1 from its outputs; None if either is undecided or the
    thermometer code is broken (dhi without dlo)."""
    hi, lo = logic(dhi_v, vdd), logic(dlo_v, vdd)
    if hi is None or lo is None or (hi == 1 and lo == 0):
        return None
    return hi + lo - 1


def point_result(vin, dhi_v, dlo_v, vres, vdd):
    """(D, error_v, missed) of one conversion. error_v uses the stage's own D, or the ideal one where
    the stage's is undecided; a wrong or undecided D, or an error beyond MISS_V, is missed."""
    d = decision(dhi_v, dlo_v, vdd)
    di = ideal_decision(vin)
    used = di if d is None else d
    err = abs(vres - (2.0 * vin - used * VREF))
    missed = d is None or d != di or err > MISS_V
    return d, err, missed


def residue_figures(samples, vdd, kinds=("point",)):
    """error_mv (worst), missed_points, npoints over the samples of the given kinds."""
    pts = [s for s in samples if s[0] in kinds]
    if not pts:
        raise MeasError("no samples of kind %s" % "/".join(kinds))
    worst, missed = 0.0, 0
    for _, _, vals in pts:
        if len(vals) not in (4, 5):
            raise MeasError("a residue sample needs vin dhi dlo vres [vocm], got %d values" % len(vals))
        _, err, miss = point_result(vals[0], vals[1], vals[2], vals[3], vdd)
        worst = max(worst, err)
        missed += int(miss)
    return {"error_mv": 1e3 * worst, "missed_points": missed, "npoints": len(pts)}


def out_cm_mv(samples, kinds=("point",)):
    """Worst |output common mode - vcm| in mV over the samples of the given kinds, from the fifth
    value of their sample lines; a sample without it raises."""
    pts = [s for s in samples if s[0] in kinds]
    if not pts:
        raise MeasError("no samples of kind %s" % "/".join(kinds))
    worst = 0.0
    for _, cyc, vals in pts:
        if len(vals) != 5:
            raise MeasError("conversion %d has no output common mode (vin dhi dlo vres vocm)" % cyc)
        worst = max(worst, abs(vals[4]))
    return 1e3 * worst


def held_samples(samples, vdd, kind="tone"):
    """Held samples (Vres + D Vref) / 2 of the given kind, in cycle order; D undecided raises."""
    pts = sorted((s for s in samples if s[0] == kind), key=lambda s: s[1])
    out = []
    for _, cyc, vals in pts:
        if len(vals) != 4:
            raise MeasError("a tone sample needs vin dhi dlo vres, got %d values" % len(vals))
        d = decision(vals[1], vals[2], vdd)
        if d is None:
            raise MeasError("undecided D in cycle %d" % cyc)
        out.append((vals[3] + d * VREF) / 2.0)
    return out


def sfdr_db(x, fund_bin):
    """SFDR in dB of a coherently sampled record: fundamental power over the largest other bin
    (DC excluded), from a plain DFT (no window: the record holds a whole number of periods)."""
    n = len(x)
    if n < 8:
        raise MeasError("too few samples for a spectrum: %d" % n)
    if not 0 < fund_bin < n // 2:
        raise MeasError("fundamental bin %d outside 1..%d" % (fund_bin, n // 2 - 1))
    mean = sum(x) / n
    power = []
    for k in range(n // 2 + 1):
        re_ = sum((x[i] - mean) * math.cos(2 * math.pi * k * i / n) for i in range(n))
        im_ = sum((x[i] - mean) * math.sin(2 * math.pi * k * i / n) for i in range(n))
        power.append(re_ * re_ + im_ * im_)
    fund = power[fund_bin]
    spur = max(p for k, p in enumerate(power) if k not in (0, fund_bin))
    if fund <= 0:
        raise MeasError("no power at the fundamental bin")
    if spur <= 0:
        spur = fund * 1e-30
    return 10.0 * math.log10(fund / spur)


def startup_cycles(samples, vdd, limit_v=1e-3, kind="start", hold=1):
    """The first cycle from which every conversion has the ideal D and a residue within limit_v. A
    last conversion still wrong, or a final run of right ones shorter than hold (the deck stops once
    the figure is decided), gives the cycles run plus one (never settled)."""
    pts = sorted((s for s in samples if s[0] == kind), key=lambda s: s[1])
    if len(pts) < 4:
        raise MeasError("too few start-up samples: %d" % len(pts))
    first_good = None
    for _, cyc, vals in pts:
        if len(vals) != 4:
            raise MeasError("a start-up sample needs vin dhi dlo vres, got %d values" % len(vals))
        d, err, _ = point_result(vals[0], vals[1], vals[2], vals[3], vdd)
        ok = d is not None and d == ideal_decision(vals[0]) and err <= limit_v
        if ok and first_good is None:
            first_good = cyc
        elif not ok:
            first_good = None
    if first_good is None or pts[-1][1] - first_good + 1 < hold:
        return pts[-1][1] + 2
    return first_good


def worst_threshold_error_mv(thr_hi_v, thr_lo_v):
    """Worst distance of the two found thresholds from +-Vref/4, in mV."""
    for v in (thr_hi_v, thr_lo_v):
        if v is None or math.isnan(v):
            raise MeasError("a threshold was not found")
    return 1e3 * max(abs(thr_hi_v - THRESHOLD), abs(thr_lo_v + THRESHOLD))


def residue_peak_mv(samples, kind="edge"):
    """Largest |residue| over the samples of the given kind, in mV."""
    pts = [s for s in samples if s[0] == kind]
    if not pts:
        raise MeasError("no samples of kind %s" % kind)
    return 1e3 * max(abs(vals[3]) for _, _, vals in pts)


def read_log(path):
    try:
        with open(path) as f:
            return f.read().splitlines()
    except OSError as e:
        raise MeasError("can't read %s: %s" % (path, e))


def find_value(lines, name):
    """The last `name = number` printed in a log (as ngspice's print or echo writes it)."""
    pat = re.compile(r"^\s*" + re.escape(name) + r"\s*=\s*(" + _NUM + r")\s*$")
    val = None
    for line in lines:
        m = pat.match(line.strip().strip('"'))
        if m:
            val = float(m.group(1))
    if val is None:
        raise MeasError("%s not found in the log" % name)
    return val


def run_env():
    """The run folder and supply of the bench run a post script serves, from signoff's environment
    (SIGNOFF_DIR, SIGNOFF_VDD); either missing, or a supply that is not a positive number, raises."""
    run_dir = os.environ.get("SIGNOFF_DIR")
    if not run_dir:
        raise MeasError("SIGNOFF_DIR is not set")
    try:
        vdd = float(os.environ.get("SIGNOFF_VDD", "nan"))
    except ValueError:
        vdd = float("nan")
    if not vdd > 0:
        raise MeasError("SIGNOFF_VDD is not set or not a positive number")
    return run_dir, vdd


def main_guard(fn):
    """Run a post script's main; a MeasError prints its reason and exits non-zero."""
    try:
        fn()
    except MeasError as e:
        print("post: %s" % e, file=sys.stderr)
        sys.exit(1)

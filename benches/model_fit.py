import os
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "model"))
sys.path.insert(0, os.path.join(HERE, "stim"))
import shira_model as shm  # noqa: E402
import sequences as sq  # noqa: E402

INSTANTS_NS = (28.0, 31.0, 35.0, 48.4)   # as benches/model/residue_fit.sp and tb_fit.sv read
N_FIT = 29                               # conversions of the fit deck: warm-up and the 13 points


def transistor_points(lines, vdd, seq=sq.RESIDUE[:N_FIT]):
    """[(vin, D, [residue at each instant])] of the sweep points from the fit deck's sample lines
    (`SAMPLE cyc k vin dhi dlo v28 v31 v35 v48.4`), each conversion checked against the sequence."""
    by_cycle = {c: v for kind, c, v in shm.sm.parse_samples(lines) if kind == "cyc"}
    out = []
    for k, (kind, vin) in enumerate(seq):
        if k not in by_cycle:
            raise shm.MeasError("conversion %d was not printed" % k)
        vals = by_cycle[k]
        if len(vals) != 3 + len(INSTANTS_NS) or abs(vals[0] - vin) > 1e-5:
            raise shm.MeasError("conversion %d: %r does not match the sequence's input %g" % (k, vals, vin))
        if kind == "point":
            d = shm.sm.decision(vals[1], vals[2], vdd)
            if d is None:
                raise shm.MeasError("undecided D at conversion %d" % k)
            out.append((vin, d, vals[3:]))
    if len(out) != len(sq.SWEEP):
        raise shm.MeasError("expected %d sweep points, found %d" % (len(sq.SWEEP), len(out)))
    return out


def model_points(lines, kind):
    """{vin: (D, [residue at each instant])} of the agreement testbench's `MODEL kind vin D r...` lines."""
    out = {}
    for line in lines:
        words = line.split()
        if words[:2] == ["MODEL", kind]:
            try:
                vals = [float(w) for w in words[2:]]
            except ValueError:
                raise shm.MeasError("garbled model line: %r" % line.rstrip())
            if len(vals) != 2 + len(INSTANTS_NS):
                raise shm.MeasError("garbled model line: %r" % line.rstrip())
            out[round(vals[0], 6)] = (int(vals[1]), vals[2:])
    return out


def agreement(transistors, model):
    """Worst |model - transistor| residue in mV at each instant, over the sweep points."""
    worst = [0.0] * len(INSTANTS_NS)
    for vin, _, res in transistors:
        key = round(vin, 6)
        if key not in model:
            raise shm.MeasError("the model gave no residue at %g V" % vin)
        for i, (a, b) in enumerate(zip(model[key][1], res)):
            worst[i] = max(worst[i], 1e3 * abs(a - b))
    return worst


def main():
    run_dir, vdd = shm.sm.run_env()
    params, _, seconds = shm.block_parameters(run_dir, vdd, with_noise=False)
    lines, _, seconds["residue_fit"] = shm.simulate("residue_fit", run_dir)
    transistors = transistor_points(lines, vdd)

    fit_dir = os.path.join(run_dir, "fit")
    os.makedirs(fit_dir, exist_ok=True)
    with open(os.path.join(fit_dir, "points.txt"), "w") as f:
        f.write("".join("%.9f\n" % vin for vin, _, _ in transistors))
    # an ideal model as well, which the read instant alone can't tell from the fitted one
    model_lines, seconds["icarus"] = shm.icarus("tb_fit", params, fit_dir)
    fitted, ideal = model_points(model_lines, "fit"), model_points(model_lines, "ideal")
    worst, worst_ideal = agreement(transistors, fitted), agreement(transistors, ideal)
    shm.write_cpu_seconds(run_dir)

    print("max_diff_mv = %.4g" % worst[-1])
    for t, w in zip(INSTANTS_NS[:-1], worst[:-1]):
        print("diff_%dns_mv = %.4g" % (t, w))
    print("ideal_max_diff_mv = %.4g" % worst_ideal[-1])
    for t, w in zip(INSTANTS_NS[:-1], worst_ideal[:-1]):
        print("ideal_diff_%dns_mv = %.4g" % (t, w))
    shm.print_parameters(params)
    print("point: vin D_transistor D_model, residue in mV at %s ns: transistor / model" %
          " ".join("%g" % t for t in INSTANTS_NS))
    for vin, d, res in transistors:
        dm, rm = fitted[round(vin, 6)]
        print("point %+.4f %+d %+d  %s" % (vin, d, dm, "  ".join("%.3f/%.3f" % (1e3 * a, 1e3 * b)
                                                                 for a, b in zip(res, rm))))
    print("processor seconds: %s" % ", ".join("%s %.1f" % kv for kv in seconds.items()))


if __name__ == "__main__":
    shm.sm.main_guard(main)

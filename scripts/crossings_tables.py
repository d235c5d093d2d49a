import os
import re
import sys

CORNERS = ["ss_cold_hi", "ff_hot_lo", "ff_hot_hi", "sf_hot_lo", "sf_cold_lo", "fs_hot_lo", "fs_cold_lo",
           "ss_pass_bcs", "ff_pass_wcs"]
# (bench, figure, row) in the order of doc/crossings.md
FIGURES = {
    "residue": [("error_mv", "residue_error <= 1.0"), ("missed_points", "function <= 0"), ("overload_error_mv", ""),
                ("overload_missed", ""), ("out_cm_mv", ""), ("power_mw", ""), ("stress_v", "switch_stress <= 1.65")],
    "loop": [("dc_gain_db", "ota_gain >= 78"), ("pm_deg", "loop_pm >= 60"), ("boost_pm_deg", "boost_pm >= 45"),
             ("cm_pm_deg", "cm_pm >= 45"), ("boost_speed_ratio", "boost_speed >= 1.0"), ("swing_gain_db", ""),
             ("swing_sink_margin", ""), ("swing_cascode_margin", ""), ("swing_psource_margin", ""),
             ("swing_pcascode_margin", ""), ("op_ok", ""), ("sat_margin", ""), ("src_margin", ""),
             ("out_cm_err_mv", ""), ("beta", ""), ("t_db", ""), ("loop_ugf_mhz", ""),
             ("cm_t_db", ""), ("idd_ua", "")],
    "comp": [("thr_hi_mv", ""), ("thr_lo_mv", ""), ("threshold_error_mv", ""), ("wrong_decisions", ""),
             ("delay_ps", ""), ("dout_ps", ""), ("dac_delay_ps", ""), ("bbm_ps", ""), ("q2gate_ps", ""),
             ("kick_fc", ""), ("static_ua", ""), ("edge_ps", ""), ("skew_ps", ""), ("gate_max_v", "")],
    "switch": [("ron_ohm", ""), ("ron_or_ohm", ""), ("ron_lo_ohm", ""), ("ron_mid_ohm", ""), ("ron_hi_ohm", ""),
               ("stress_v", ""), ("gate_off_v", ""), ("off_err_mv", ""), ("boot_vgs_hi_v", ""),
               ("boot_vgs_lo_v", ""), ("fbron_ohm", ""), ("fb_ron_hi_ohm", ""), ("fb_ron_mid_ohm", ""),
               ("fb_ron_lo_ohm", ""), ("vcm_ron_ohm", ""), ("fb_gate_off_v", "")],
}
PRINTED = re.compile(r"^\s*([a-z_][a-z0-9_]*)\s+=\s+(\S+)\s*$")


class TableError(Exception):
    """A run's log is missing or lacks a figure."""


def figures(folder):
    """{name: text} of the last value printed under each name in a run's logs."""
    found = {}
    logs = [os.path.join(folder, name) for name in ("run.log", "post.log")]
    if not os.path.exists(logs[0]):
        raise TableError("%s has no run.log" % folder)
    for log in logs:
        if not os.path.exists(log):
            continue
        with open(log) as f:
            for line in f:
                match = PRINTED.match(line)
                if match:
                    try:
                        float(match.group(2))
                    except ValueError:
                        continue
                    found[match.group(1)] = match.group(2)
    return found


def cell(text):
    value = float(text)
    return "%d" % value if value == int(value) and abs(value) < 1e6 else "%.4g" % value


def table(top, bench):
    """The markdown table of one bench at the nine crossings."""
    runs = {corner: figures(os.path.join(top, "spec", bench, corner)) for corner in CORNERS}
    lines = ["| figure | row | " + " | ".join(CORNERS) + " |", "|---|---|" + "---|" * len(CORNERS)]
    for name, row in FIGURES[bench]:
        values = []
        for corner in CORNERS:
            if name not in runs[corner]:
                raise TableError("%s at %s printed no %s" % (bench, corner, name))
            values.append(cell(runs[corner][name]))
        lines.append("| %s | %s | %s |" % (name, row, " | ".join(values)))
    return lines


def main():
    if len(sys.argv) != 2:
        print("crossings_tables: give the run folder of make crossings (build/crossings)", file=sys.stderr)
        sys.exit(2)
    try:
        for bench in ("residue", "loop", "comp", "switch"):
            print("### %s\n" % bench)
            print("\n".join(table(sys.argv[1], bench)) + "\n")
    except (TableError, ValueError) as error:
        print("crossings_tables: %s" % error, file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()

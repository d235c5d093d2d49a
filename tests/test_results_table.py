import os
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "scripts"))
import results_table as rt  # noqa: E402

ROWS = [("residue_error", "residue.error_mv", "<= 1.0", "mV", False),
        ("sfdr", "tone.sfdr_db", ">= 66", "dB", False),
        ("model_sndr", "model.sndr_db", ">= 58", "dB", False),
        ("model_sndr_stretch", "model.sndr_db", ">= 60", "dB", True)]


def write(tmp_path, lines):
    p = tmp_path / "values.csv"
    p.write_text("row,where,value,unit,netlist\n" + "".join(l + "\n" for l in lines))
    return str(p)


def cell(lines, row, corner):
    line = next(l for l in lines if l.startswith("| %s " % row))
    return [c.strip() for c in line.strip("|").split("|")][2 + rt.CORNERS.index(corner)]


@pytest.mark.parametrize("order", [("0.3", "0.8"), ("0.8", "0.3")])
def test_max_row_takes_largest_min_row_least_in_both_orders(tmp_path, order):
    a, b = order
    got = rt.read_values(write(tmp_path, [
        "residue_error,slow sample 1,%s,mV,schematic" % a, "residue_error,slow sample 2,%s,mV,schematic" % b,
        "sfdr,typical,%s,dB,schematic" % ("7" + a), "sfdr,typical,%s,dB,schematic" % ("7" + b)]))
    lines = rt.table(got, ROWS, "")
    assert cell(lines, "residue_error", "slow") == "0.8 (2 samples)"
    assert cell(lines, "sfdr", "typical") == "70.3 (2 samples)"
    assert cell(lines, "residue_error", "typical") == ""


def test_not_built_only_where_pending_says_so(tmp_path):
    got = rt.read_values(write(tmp_path, ["sfdr,fast,97.2,dB,schematic"]))
    pend = "shira:spec:model_sndr   not built yet: the model\n"
    lines = rt.table(got, ROWS, pend)
    assert cell(lines, "model_sndr", "typical") == "not built"
    assert cell(lines, "model_sndr_stretch", "typical") == "not built"
    assert cell(lines, "residue_error", "typical") == "not measured"
    assert cell(lines, "sfdr", "fast") == "97.2"


@pytest.mark.parametrize("bad", ["sfdr,typical,abc,dB,schematic", "sfdr,nowhere,70,dB,schematic",
                                 "sfdr,typicalx,70,dB,schematic"])
def test_garbled_value_or_place_fails(tmp_path, bad):
    with pytest.raises(rt.TableError):
        rt.read_values(write(tmp_path, [bad]))


def test_missing_or_headless_input_fails(tmp_path):
    script = os.path.join(ROOT, "scripts", "results_table.py")
    r = subprocess.run([sys.executable, script, str(tmp_path / "none.csv")], capture_output=True, text=True)
    assert r.returncode != 0
    (tmp_path / "empty.csv").write_text("")
    r = subprocess.run([sys.executable, script, str(tmp_path / "empty.csv")], capture_output=True, text=True)
    assert r.returncode != 0


def test_netlist_column_and_second_configuration(tmp_path):
    main = write(tmp_path, ["sfdr,typical,91.3,dB,schematic"])
    other = tmp_path / "ota_values.csv"
    other.write_text("row,where,value,unit,netlist\nota_alone_gain,slow_hot,81.8,dB,layout\n"
                     "ota_alone_gain,typical,86.5,dB,layout\n")
    limits = tmp_path / "ota.limits.toml"
    limits.write_text('[[spec]]\nname = "ota_alone_gain"\nfigure = "ota.dc_gain_db"\nmin = 78\nunit = "dB"\n')
    pend = tmp_path / "pending"
    pend.write_text("")
    script = os.path.join(ROOT, "scripts", "results_table.py")
    r = subprocess.run([sys.executable, script, main, str(pend), "--also", str(limits), str(other)],
                       capture_output=True, text=True)
    assert r.returncode == 0, r.stderr
    lines = r.stdout.splitlines()
    assert cell(lines, "ota_alone_gain", "slow_hot") == "81.8"
    assert lines[-1].rstrip().endswith("| dB | transistors | layout |")
    assert next(l for l in lines if l.startswith("| sfdr ")).rstrip().endswith("| transistors | schematic |")
    assert next(l for l in lines if l.startswith("| model_sndr ")).rstrip().endswith("| dB | model |  |")
    assert next(l for l in lines if l.startswith("| logic_bench ")).rstrip().endswith("| RTL |  |")


def test_second_configuration_missing_fails(tmp_path):
    script = os.path.join(ROOT, "scripts", "results_table.py")
    main = write(tmp_path, ["sfdr,typical,91.3,dB,schematic"])
    r = subprocess.run([sys.executable, script, main, "--also", str(tmp_path / "x.toml")],
                       capture_output=True, text=True)
    assert r.returncode != 0
    r = subprocess.run([sys.executable, script, main, "signoff/pending", "--also", str(tmp_path / "x.toml"),
                        str(tmp_path / "none.csv")], capture_output=True, text=True, cwd=ROOT)
    assert r.returncode != 0


def test_spec_rows_of_a_configuration_stop_at_the_next_table(tmp_path):
    config = tmp_path / "c.toml"
    config.write_text('include = "x.limits.toml"\n\n[[spec]]\nname = "switch_stress"\nfigure = "residue.stress_v"\n'
                      'max = 1.65\nunit = "V"\n\n[[fault]]\nname = "a_fault"\npatch = "p.patch"\n'
                      'fails = "spec:x"\n')
    assert rt.spec_rows(str(config)) == [("switch_stress", "residue.stress_v", "<= 1.65", "V", False)]

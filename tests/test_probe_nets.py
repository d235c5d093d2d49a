import os
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "scripts"))
import probe_nets as pn  # noqa: E402

CELL = """* a drawn cell as extracted, flat
.subckt amp in out vdd vss
X0 out in mid vss sg13_lv_nmos w=1u l=0.13u
X1 mid bias vss vss sg13_lv_nmos w=1u l=0.13u
X2 xb1_t bias vss cap_cmim w=1u l=1u
.ends amp
"""
PARENT = """* a parent of the cell
.subckt top a b vdd vss
Xamp a b vdd vss amp
Cw a vss 1f
.ends top
"""


@pytest.fixture
def project(tmp_path, monkeypatch):
    (tmp_path / "cells").mkdir()
    (tmp_path / "benches").mkdir()
    (tmp_path / "build").mkdir()
    (tmp_path / "build" / "amp.merged.spice").write_text(CELL)
    (tmp_path / "cells" / "amp.spice").write_text(CELL.replace("mid", "m0"))   # the schematic's own names
    (tmp_path / "cells" / "top.spice").write_text(PARENT)
    (tmp_path / "cells" / "shira_stage.spice").write_text("* none\n")
    (tmp_path / "cells" / "shira_load.spice").write_text("* none\n")
    (tmp_path / "c.toml").write_text('[library]\ncells = ["amp"]\nschematic = "cells/{cell}.spice"\n'
                                     '[[cell]]\nname = "amp"\nextracted = "build/amp.merged.spice"\n'
                                     '[spice]\ninclude = ["cells/top.spice"]\n'
                                     '[[bench]]\nname = "b"\ndeck = "benches/b.sp"\n')
    monkeypatch.setattr(pn, "ROOT", str(tmp_path))
    return tmp_path


def misses(project, deck):
    (project / "benches" / "b.sp").write_text("* bench\n" + deck)
    return [(probe, reason) for _, probe, reason in pn.check(str(project / "c.toml"))]


def test_known_nets_pass_and_a_missing_one_is_named(project):
    found = misses(project, "Xt p n vdd 0 top\n.save v(xt.xamp.mid) xt.xamp.bias\n.control\n"
                            "let a = v(xt.xamp.m0)\n.endc\n")
    # mid is in the extracted netlist that is simulated, m0 only in the schematic
    assert found == [("xt.xamp.m0", "amp has no net m0")]


def test_flat_extraction_names_an_inner_instance_net(project):
    assert misses(project, "Xt p n vdd 0 top\nIb 0 xt.xamp.xb1.t dc 0\n") == []
    assert misses(project, "Xt p n vdd 0 top\nIb 0 xt.xamp.xb2.t dc 0\n")[0][0] == "xt.xamp.xb2.t"


def test_foreach_words_expand_and_blocks_inside_keep_the_loop(project):
    deck = ("Xt p n vdd 0 top\n.control\nforeach net mid bias nope\n  if 1 = 1\n    echo x\n  end\n"
            "  let a = v(xt.xamp.{$net})\nend\n.endc\n")
    assert misses(project, deck) == [("xt.xamp.nope", "amp has no net nope")]


def test_unknown_instance_and_comments(project):
    found = misses(project, "* v(xq.mid) in a comment is not a probe\nXt p n vdd 0 top\n.save v(xq.mid)\n")
    assert found == [("xq.mid", "no instance xq in the deck")]


def test_unexpandable_name_fails(project):
    with pytest.raises(pn.ProbeError):
        misses(project, "Xt p n vdd 0 top\n.save v(xt.xamp.{$net})\n")


def test_missing_netlist_or_deck_fails(project):
    (project / "build" / "amp.merged.spice").unlink()
    with pytest.raises(pn.ProbeError):
        misses(project, "Xt p n vdd 0 top\n")
    r = subprocess.run([sys.executable, os.path.join(ROOT, "scripts", "probe_nets.py"),
                        str(project / "none.toml")], capture_output=True, text=True)
    assert r.returncode != 0


def test_command_fails_on_a_miss(project):
    (project / "benches" / "b.sp").write_text("* bench\nXt p n vdd 0 top\n.save v(xt.xamp.m0)\n")
    (project / "scripts").mkdir()
    script = project / "scripts" / "probe_nets.py"
    script.write_text(open(os.path.join(ROOT, "scripts", "probe_nets.py")).read())
    r = subprocess.run([sys.executable, str(script), "c.toml"], cwd=project, capture_output=True, text=True)
    assert r.returncode == 1
    assert "xt.xamp.m0" in r.stderr


def test_cells_of_an_included_file_count(project):
    config = project / "c.toml"
    text = config.read_text()
    cell = '[[cell]]\nname = "amp"\nextracted = "build/amp.merged.spice"\n'
    config.write_text('include = ["shared.toml"]\n' + text.replace(cell, ""))
    (project / "shared.toml").write_text(cell)
    # mid is a net of the extraction only
    assert misses(project, "Xt p n vdd 0 top\n.save v(xt.xamp.mid)\n") == []
    (project / "shared.toml").unlink()
    with pytest.raises(pn.ProbeError):
        misses(project, "Xt p n vdd 0 top\n")

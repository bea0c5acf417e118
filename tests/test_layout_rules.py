import json
import os
import pathlib
import subprocess
import sys

import klayout.db as db
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "scripts" / "layout_rules.py"

sys.path.insert(0, str(ROOT / "scripts"))
import layout_rules  # noqa: E402
from drawn import LayoutError  # noqa: E402
from layout_rules import RuleError  # noqa: E402

# the values of the SG13G2 layout rules of the kit, sections 5.16 (Metal1), 5.17 (Metal(n)) and 7.2 (Latch-up)
VALUES = {"LU_b": 20.0, "M1_e": 0.22, "M1_e_w": 0.3, "M1_e_cr": 1.0, "M1_f": 0.6, "M1_f_w": 10.0,
          "M1_f_cr": 10.0, "Mn_e": 0.24, "Mn_e_w": 0.39, "Mn_e_cr": 1.0, "Mn_f": 0.6, "Mn_f_w": 10.0, "Mn_f_cr": 10.0}


def drawn(boxes, path=None):
    """A cell 'block' of boxes (layer name, left, bottom, right, top in um), or its GDS file when path is given."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("block")
    for name, *corners in boxes:
        cell.shapes(layout.layer(*layout_rules.LAYERS[name])).insert(db.DBox(*corners))
    if path is None:
        return layout_rules.violations(layout, cell, VALUES)
    layout.write(str(path))
    return path


def nmos(length):
    """An n+ active 0.3 um tall from x = 0 to length, with a p+ tie 0.78 um wide ending 0.5 um left of it."""
    return [("activ", 0, 0, length, 0.3), ("activ", -1.28, -1, -0.5, 1.3), ("psd", -1.31, -1.03, -0.47, 1.33)]


def count(found, rule):
    return len(found[rule])


# latch-up: every part of an active within 20 um of a tie

@pytest.mark.parametrize("length, errors", [(19.4, 0), (19.6, 1), (40.0, 1)])
def test_lu_b_far_end_of_an_active(length, errors):
    # the far end lies length + 0.5 um from the tie, so only the part past 20 um counts
    assert count(drawn(nmos(length)), "LU.b") == errors


def test_lu_b_counts_the_part_beyond_the_reach_of_a_tie_it_touches():
    # the kit's reading passes an active that any part of reaches the tie; the rule bounds every part
    found = drawn(nmos(30.0))
    assert found["LU.b"] == [(24.75, 0.15)]


def test_lu_b_ties_at_both_ends_of_a_long_active():
    # ties 0.5 um beyond each end of 40.68 um leave the middle 1.68 um more than 20 um from both
    far = nmos(40.68) + [("activ", 41.18, -1, 41.96, 1.3), ("psd", 41.15, -1.03, 41.99, 1.33)]
    assert drawn(far)["LU.b"] == [(20.34, 0.15)]
    near = far + [("activ", 0, 1.0, 40.68, 1.78), ("psd", -0.03, 0.97, 40.71, 1.81)]
    assert count(drawn(near), "LU.b") == 0


def test_lu_b_leaves_out_the_n_well():
    # a long n+ active inside an n-well is a well tie, not a device in the p-well, and the n-well rule is sign-off's
    well = [("nwell", -3, -3, 40, 3), ("activ", 0, 0, 25.0, 0.3)]
    found = drawn(well)
    assert found["LU.b"] == [] and "LU.a" not in found


# spacing beside wide metal

def metal1_pair(wide, narrow, space, run=5.0):
    return [("metal1", 0, 0, run, wide), ("metal1", 0, wide + space, run, wide + space + narrow)]


@pytest.mark.parametrize("wide, narrow, space, errors", [
    (0.5, 0.16, 0.21, 1),   # beside a wide line
    (0.5, 0.6, 0.21, 1),    # two wide lines, which the kit's shielded check reports nothing between
    (0.6, 0.5, 0.21, 1),    # the same, the other way up
    (0.5, 0.16, 0.22, 0),   # at the rule
    (0.3, 0.3, 0.21, 0),    # neither wider than 0.3 um
])
def test_m1_e(wide, narrow, space, errors):
    assert count(drawn(metal1_pair(wide, narrow, space)), "M1.e") == errors


@pytest.mark.parametrize("run, errors", [(0.9, 0), (1.1, 1)])
def test_m1_e_parallel_run(run, errors):
    assert count(drawn(metal1_pair(0.5, 0.16, 0.21, run)), "M1.e") == errors


def test_m1_e_location():
    assert drawn(metal1_pair(0.5, 0.16, 0.21))["M1.e"] == [(2.5, 0.605)]


def test_metal2_has_its_own_values():
    # Mn.e: 0.24 um beside lines wider than 0.39 um, so 0.23 beside 0.4 fails and beside 0.39 passes
    wide = [("metal2", 0, 0, 5, 0.4), ("metal2", 0, 0.63, 5, 0.83)]
    narrow = [("metal2", 0, 0, 5, 0.39), ("metal2", 0, 0.62, 5, 0.82)]
    assert count(drawn(wide), "M2.e") == 1 and count(drawn(narrow), "M2.e") == 0
    assert count(drawn(wide), "M1.e") == 0


def test_m1_f_beside_a_very_wide_line():
    found = drawn([("metal1", 0, 0, 20, 11), ("metal1", 0, 11.5, 20, 11.8)])
    assert count(found, "M1.f") == 1 and count(found, "M1.e") == 0


# the figure lines

@pytest.mark.parametrize("order", [1, -1])
def test_blocks_in_either_order(order):
    results = [("dda", {"LU.b": [(1, 1)], "M1.e": []}), ("idac", {"LU.b": [(0, 0)] * 3, "M2.e": [(2, 2)]})][::order]
    lines = layout_rules.summary(results)
    assert sorted(lines[:-1]) == ["errors_dda = 1", "errors_idac = 4"]
    assert lines[-1] == "errors = 5"


def test_drawn_blocks_leave_out_the_renderer():
    blocks = layout_rules.drawn_blocks()
    assert {"dda", "idac", "vsw"} <= set(blocks) and "render" not in blocks


def test_no_layout_script(tmp_path):
    (tmp_path / "layout").mkdir()
    (tmp_path / "layout" / "render.py").write_text("")
    with pytest.raises(LayoutError, match="holds no layout script"):
        layout_rules.drawn_blocks(tmp_path)


# missing, stale or garbled inputs

def test_missing_layout(tmp_path):
    with pytest.raises(LayoutError, match="no layout"):
        layout_rules.check("block", tmp_path / "block.gds", VALUES)


def test_garbled_layout(tmp_path):
    path = tmp_path / "block.gds"
    path.write_text("not a layout\n")
    with pytest.raises(RuleError, match="not a readable layout"):
        layout_rules.check("block", path, VALUES)


def test_layout_without_the_cell(tmp_path):
    path = drawn(nmos(10), tmp_path / "block.gds")
    with pytest.raises(RuleError, match="no cell other"):
        layout_rules.check("other", path, VALUES)


def test_layout_older_than_its_script(tmp_path):
    path = drawn(nmos(10), tmp_path / "block.gds")
    (tmp_path / "layout").mkdir()
    (tmp_path / "layout" / "block.py").write_text("")
    os.utime(path, (1, 1))
    with pytest.raises(LayoutError, match="older than layout/block.py"):
        layout_rules.check("block", path, VALUES, tmp_path)


def test_file_round_trip(tmp_path):
    path = drawn(nmos(25.0), tmp_path / "block.gds")
    assert count(layout_rules.check("block", path, VALUES), "LU.b") == 1


def kit(tmp_path, table):
    path = tmp_path / layout_rules.TECH
    path.parent.mkdir(parents=True)
    path.write_text(table if isinstance(table, str) else json.dumps(table))
    return tmp_path


def test_rule_values_from_the_technology_file(tmp_path):
    assert layout_rules.rule_values(kit(tmp_path, {"drc_rules": VALUES})) == VALUES


@pytest.mark.parametrize("table, message", [
    (None, "no such technology file"),
    ("{", "no table of DRC rules"),
    ({"rules": VALUES}, "no table of DRC rules"),
    ({"drc_rules": {key: value for key, value in VALUES.items() if key != "LU_b"}}, "no value for LU_b"),
    ({"drc_rules": {key: value for key, value in VALUES.items() if key != "Mn_e_cr"}}, "no value for Mn_e_cr"),
    ({"drc_rules": VALUES | {"M1_e": "wide"}}, "not a number"),
])
def test_bad_technology_file(tmp_path, table, message):
    root = tmp_path if table is None else kit(tmp_path, table)
    with pytest.raises(RuleError, match=message):
        layout_rules.rule_values(root)


def test_command_fails_on_a_kit_that_is_not_there(tmp_path):
    result = subprocess.run([sys.executable, str(SCRIPT), "--layouts", str(tmp_path)], capture_output=True, text=True,
                            env=os.environ | {"PDK_ROOT": str(tmp_path / "nokit")})
    assert result.returncode == 1 and "no such technology file" in result.stderr and "errors =" not in result.stdout


def test_command_fails_on_a_missing_layout(tmp_path):
    result = subprocess.run([sys.executable, str(SCRIPT), "--layouts", str(tmp_path)], capture_output=True, text=True)
    assert result.returncode == 1 and "no layout" in result.stderr and "errors =" not in result.stdout

"""Tests of the project's own LU.b and wide-metal measurement (tools/layout_rules.py)."""

import os
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

TOOLS = Path(__file__).resolve().parent.parent / "tools"
sys.path.insert(0, str(TOOLS))
import layout_rules  # noqa: E402

LAYERS = layout_rules.kit_layers()

# substrate tie far from everything, so that every test layout carries Activ, Metal1 and Metal2
FAR_TIE = {"Activ": [(500, 500, 501, 501)], "pSD": [(499.8, 499.8, 501.2, 501.2)], "Cont": [(500.42, 500.42, 500.58, 500.58)],
           "Metal1": [(500, 500, 501, 501)], "Metal2": [(500, 500, 501, 501)]}


def write_gds(path, shapes, top=None, base=FAR_TIE):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(top or Path(path).stem)
    for name in set(shapes) | set(base):
        index = layout.layer(*LAYERS[name])
        for box in base.get(name, []) + shapes.get(name, []):
            cell.shapes(index).insert(db.DBox(*box))
    layout.write(str(path))
    return path


def counts(tmp_path, shapes, **options):
    found, _ = layout_rules.measure(write_gds(tmp_path / "block.gds", shapes, **options), LAYERS)
    return found


def run_script(*args, env=None):
    return subprocess.run([sys.executable, str(TOOLS / "layout_rules.py"), *map(str, args)],
                          capture_output=True, text=True, env=env)


def test_kit_layer_map():
    assert LAYERS["Activ"] == (1, 0) and LAYERS["pSD"] == (14, 0) and LAYERS["nSD_block"] == (7, 21)
    assert LAYERS["NWell"] == (31, 0) and LAYERS["PWell_block"] == (46, 21) and LAYERS["Cont"] == (6, 0)
    assert [LAYERS[f"Metal{n}"] for n in range(1, 6)] == [(8, 0), (10, 0), (30, 0), (50, 0), (67, 0)]
    assert LAYERS["TopMetal2"] == (134, 0) and LAYERS["IND"] == (27, 0)


# ---- LU.b ----------------------------------------------------------------------------------

def tie(x, y, contact=True):
    shapes = {"Activ": [(x, y, x + 1, y + 1)], "pSD": [(x - 0.2, y - 0.2, x + 1.2, y + 1.2)]}
    if contact:
        shapes["Cont"] = [(x + 0.42, y + 0.42, x + 0.58, y + 0.58)]
    return shapes


def merge(*parts):
    shapes = {}
    for part in parts:
        for name, boxes in part.items():
            shapes.setdefault(name, []).extend(boxes)
    return shapes


def nplus(*boxes):
    return {"Activ": list(boxes)}


@pytest.mark.parametrize("gap, expected", [(19.0, 0), (21.0, 1)])
def test_lu_b_gap(tmp_path, gap, expected):
    # tie at 0..1 um, N+ area 0.5 um wide starting gap um to the right of it
    found = counts(tmp_path, merge(tie(0, 0), nplus((1 + gap, 0, 1.5 + gap, 0.5))))
    assert found["lu_b_violations"] == expected


@pytest.mark.parametrize("far_side", ["left", "right"])
def test_lu_b_two_areas_either_order(tmp_path, far_side):
    # one area at 19 um and one at 21 um, on either side of the tie: exactly the far one counts
    near, far = (1 + 19, 0, 1.5 + 19, 0.5), (-21 - 0.5, 0, -21, 0.5)
    if far_side == "right":
        near, far = (-19 - 0.5, 0, -19, 0.5), (1 + 21, 0, 1.5 + 21, 0.5)
    assert counts(tmp_path, merge(tie(0, 0), nplus(near, far)))["lu_b_violations"] == 1


@pytest.mark.parametrize("offset, expected", [(13.5, 0), (14.5, 1)])
def test_lu_b_is_euclidean(tmp_path, offset, expected):
    # on the diagonal: far corner at 13.7 * sqrt(2) = 19.4 um passes; near corner at
    # 14.5 * sqrt(2) = 20.5 um fails although both axes are under 20 um
    box = (1 + offset, 1 + offset, 1.2 + offset, 1.2 + offset)
    assert counts(tmp_path, merge(tie(0, 0), nplus(box)))["lu_b_violations"] == expected


def test_lu_b_flags_an_area_partly_out_of_reach(tmp_path):
    assert counts(tmp_path, merge(tie(0, 0), nplus((16, 0, 26, 0.5))))["lu_b_violations"] == 1


def test_lu_b_tie_needs_contact_and_pwell(tmp_path):
    area = nplus((6, 0, 6.5, 0.5))
    assert counts(tmp_path, merge(tie(0, 0, contact=False), area))["lu_b_violations"] == 1
    in_nwell = merge(tie(0, 0), {"NWell": [(-2, -2, 3, 3)]}, area)
    assert counts(tmp_path, in_nwell)["lu_b_violations"] == 1
    in_block = merge(tie(0, 0), {"PWell_block": [(-2, -2, 3, 3)]}, area)
    assert counts(tmp_path, in_block)["lu_b_violations"] == 1


def test_lu_b_ignores_nwell_and_blocked_active(tmp_path):
    shapes = merge(nplus((50, 0, 51, 1), (60, 0, 61, 1)), {"NWell": [(49, -1, 52, 2)], "nSD_block": [(59.8, -0.2, 61.2, 1.2)]})
    assert counts(tmp_path, shapes)["lu_b_violations"] == 0


# ---- wide metal ----------------------------------------------------------------------------

def lines(layer, width_left, width_right, space, length, shift=0.0, x=0.0, y=10.0):
    """Two parallel vertical lines; the right one is shifted up by shift."""
    left = (x, y, x + width_left, y + length)
    right = (x + width_left + space, y + shift, x + width_left + space + width_right, y + shift + length)
    return {layer: [left, right]}


def only(found, name, expected):
    """The named rule has the expected count and every other rule none."""
    return found[name] == expected and sum(found.values()) == expected


@pytest.mark.parametrize("width, space, expected", [(0.31, 0.21, 1), (0.31, 0.23, 0), (0.29, 0.21, 0)])
def test_metal1_wide(tmp_path, width, space, expected):
    assert only(counts(tmp_path, lines("Metal1", width, width, space, 2.0)), "wide_metal1_violations", expected)


@pytest.mark.parametrize("widths", [(0.31, 0.16), (0.16, 0.31)])
def test_metal1_wide_beside_narrow_either_order(tmp_path, widths):
    assert only(counts(tmp_path, lines("Metal1", *widths, 0.21, 2.0)), "wide_metal1_violations", 1)


@pytest.mark.parametrize("run, expected", [(0.9, 0), (1.1, 1)])
def test_metal1_wide_run(tmp_path, run, expected):
    # 3 um lines overlapping by run
    found = counts(tmp_path, lines("Metal1", 0.31, 0.31, 0.21, 3.0, shift=3.0 - run))
    assert only(found, "wide_metal1_violations", expected)


@pytest.mark.parametrize("width, space, expected", [(0.4, 0.23, 1), (0.4, 0.25, 0), (0.38, 0.23, 0)])
def test_metal2_wide(tmp_path, width, space, expected):
    assert only(counts(tmp_path, lines("Metal2", width, width, space, 2.0)), "wide_metal2_violations", expected)


@pytest.mark.parametrize("metal", ["Metal1", "Metal3"])
@pytest.mark.parametrize("width, length, space, expected", [
    (11, 12, 0.59, 1), (11, 12, 0.61, 0), (11, 9, 0.59, 0), (9.9, 12, 0.59, 0)])
def test_wide10(tmp_path, metal, width, length, space, expected):
    found = counts(tmp_path, lines(metal, width, width, space, length))
    assert only(found, f"wide10_{metal.lower()}_violations", expected)


@pytest.mark.parametrize("widths", [(6, 3), (3, 6)])
@pytest.mark.parametrize("space, length, expected", [(4.9, 60, 1), (5.1, 60, 0), (4.9, 40, 0)])
def test_topmetal2_wide(tmp_path, widths, space, length, expected):
    found = counts(tmp_path, lines("TopMetal2", *widths, space, length))
    assert only(found, "wide_topmetal2_violations", expected)


def test_topmetal2_narrow_and_inductor(tmp_path):
    assert only(counts(tmp_path, lines("TopMetal2", 4.9, 4.9, 4.9, 60)), "wide_topmetal2_violations", 0)
    inductor = merge(lines("TopMetal2", 6, 3, 4.9, 60), {"IND": [(-1, 9, 7, 71)]})
    assert only(counts(tmp_path, inductor), "wide_topmetal2_violations", 0)


# ---- the command and its failures ----------------------------------------------------------

def test_command_exit_codes(tmp_path):
    clean = write_gds(tmp_path / "clean.gds", tie(0, 0))
    done = run_script(clean)
    assert done.returncode == 0 and "lu_b_violations = 0" in done.stdout and "wide_metal1_violations = 0" in done.stdout
    failing = write_gds(tmp_path / "failing.gds", lines("Metal2", 0.4, 0.4, 0.23, 2.0))
    done = run_script(clean, failing)
    assert done.returncode == 1 and "wide_metal2_violations = 1" in done.stdout


@pytest.mark.parametrize("layer", ["Activ", "Metal1", "Metal2"])
def test_missing_layer_fails(tmp_path, layer):
    base = {name: boxes for name, boxes in FAR_TIE.items() if name != layer}
    path = write_gds(tmp_path / "block.gds", {}, base=base)
    with pytest.raises(layout_rules.LayoutError, match=layer):
        layout_rules.measure(path, LAYERS)
    done = run_script(path)
    assert done.returncode == 2 and "_violations" not in done.stdout


@pytest.mark.parametrize("content", [b"", b"\x00\x06\x00\x02\x02\x58garbled" * 40, b"not a layout\n"])
def test_unreadable_gds_fails(tmp_path, content):
    path = tmp_path / "block.gds"
    path.write_bytes(content)
    with pytest.raises(layout_rules.LayoutError):
        layout_rules.measure(path, LAYERS)
    assert run_script(path).returncode == 2


def test_truncated_gds_fails(tmp_path):
    path = write_gds(tmp_path / "block.gds", lines("Metal1", 0.31, 0.31, 0.21, 2.0))
    path.write_bytes(path.read_bytes()[:200])
    done = run_script(path)
    assert done.returncode == 2 and "_violations" not in done.stdout


def test_missing_file_and_top_cell_fail(tmp_path):
    assert run_script(tmp_path / "none.gds").returncode == 2
    path = write_gds(tmp_path / "block.gds", {})
    assert run_script(path, "--top", "other").returncode == 2
    layout = db.Layout()
    layout.read(str(path))
    layout.create_cell("second")
    layout.write(str(tmp_path / "two_tops.gds"))
    assert run_script(tmp_path / "two_tops.gds").returncode == 2


def test_fails_without_the_kit(tmp_path):
    path = write_gds(tmp_path / "block.gds", {})
    env = {key: value for key, value in os.environ.items() if key != "PDK_ROOT"}
    assert run_script(path, env=env).returncode == 2
    env["PDK_ROOT"] = str(tmp_path / "nokit")
    assert run_script(path, env=env).returncode == 2

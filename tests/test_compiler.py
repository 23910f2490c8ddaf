import re
import shutil
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from botrell import rules
from botrell.compiler.compile import build, compile_array, leaf_cells
from botrell.compiler.netlist import netlist
from botrell.compiler.plan import CORE, DUMMY, STRAP, column_kinds, plan
from botrell.layout import DrawError

CELLS = Path(__file__).resolve().parents[1] / "cells"
DEVICES = {CORE: 6, DUMMY: 6, STRAP: 0}


@pytest.fixture(scope="module")
def leaves():
    return leaf_cells()


def expected(rows, cols):
    """Instance counts worked out by hand from the floorplan rules."""
    straps = 2 + (cols - 1) // 8
    return {CORE: rows * cols, DUMMY: 2 * (cols + 2) + 2 * rows, STRAP: (rows + 2) * straps}


def array_body(text, name):
    lines = re.sub(r"\n\+", " ", text).splitlines()
    start = lines.index(next(line for line in lines if line.startswith(f".subckt {name} ")))
    end = lines.index(f".ends {name}")
    return lines[start], lines[start + 1:end]


def flat(gds, name):
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.cell(name)
    return layout, top, lambda layer: db.Region(top.begin_shapes_rec(layout.layer(*layer))).merged()


@pytest.mark.parametrize("rows, cols", [(4, 12), (12, 4)])
def test_counts_follow_the_plan(tmp_path, rows, cols):
    floorplan, paths = compile_array(rows, cols, tmp_path)
    counts = expected(rows, cols)
    assert {cell: floorplan.count(cell) for cell in counts} == counts

    # netlist: instances of each leaf, and devices once flattened
    header, body = array_body(paths[1].read_text(), floorplan.name)
    used = {cell: sum(1 for line in body if line.split()[-1] == cell) for cell in counts}
    assert used == counts
    assert sum(DEVICES[cell] * number for cell, number in used.items()) == 6 * (rows * cols + counts[DUMMY])
    assert header.split()[2:] == [port.name for port in floorplan.ports]

    # layout: references of each leaf, and channels once flattened
    _, top, region = flat(paths[0], floorplan.name)
    placed = {}
    for instance in top.each_inst():
        placed[instance.cell.name] = placed.get(instance.cell.name, 0) + 1
    assert placed == counts
    channels = (region(rules.ACTIV) & region(rules.GATPOLY)).count()
    assert channels == 6 * (rows * cols + counts[DUMMY])


def test_unequal_sides_are_not_swapped(leaves):
    tall, wide = plan(12, 4, leaves), plan(4, 12, leaves)
    assert (tall.rows, tall.cols) == (12, 4) and (wide.rows, wide.cols) == (4, 12)
    assert tall.height > wide.height and tall.width < wide.width
    assert [pin.name for pin in tall.pins if pin.name.startswith("WL[")][-1] == "WL[11]"
    assert [pin.name for pin in wide.pins if pin.name.startswith("BL[")][-1] == "BL[11]"


def test_straps_for_a_width_that_is_no_multiple_of_eight(tmp_path, leaves):
    assert column_kinds(12) == ["strap", "dummy", *range(8), "strap", *range(8, 12), "dummy", "strap"]
    assert column_kinds(8) == ["strap", "dummy", *range(8), "dummy", "strap"]
    assert column_kinds(17).count("strap") == 4

    floorplan, paths = compile_array(3, 12, tmp_path)
    strap_width, core_width = leaves[STRAP].width, leaves[CORE].width
    margin = floorplan.column_x[0]
    lefts = [margin, margin + strap_width + 9 * core_width, margin + 2 * strap_width + 14 * core_width]
    _, top, _ = flat(paths[0], floorplan.name)
    found = sorted({round(instance.dcplx_trans.disp.x, 3) for instance in top.each_inst() if instance.cell.name == STRAP})
    assert found == [round(x, 3) for x in lefts]
    assert floorplan.width == pytest.approx(2 * margin + 3 * strap_width + 14 * core_width)


@pytest.mark.parametrize("rows, cols, words", [
    (1, 8, "rows = 1"), (33, 8, "rows = 33"), (8, 1, "columns = 1"), (8, 33, "columns = 33"),
    (8.0, 8, "whole number"), (True, 8, "whole number"), (8, "8", "whole number"),
])
def test_refused_sizes(leaves, rows, cols, words):
    with pytest.raises(DrawError, match=words):
        plan(rows, cols, leaves)


def test_missing_leaf_schematic(tmp_path):
    folder = tmp_path / "cells"
    shutil.copytree(CELLS, folder)
    (folder / "brl_dummy.spice").unlink()
    out = tmp_path / "out"
    with pytest.raises(DrawError, match="brl_dummy.spice"):
        compile_array(2, 2, out, folder)
    assert not out.exists()


def test_leaf_without_its_subcircuit(tmp_path):
    folder = tmp_path / "cells"
    shutil.copytree(CELLS, folder)
    (folder / "brl_strap.spice").write_text("* brl_strap\n.subckt brl_tap VDDC VSS WL\n.ends\n")
    with pytest.raises(DrawError, match="no .subckt brl_strap"):
        build(2, 2, folder)


def test_every_net_of_a_grid_cell(leaves):
    floorplan = plan(2, 3, leaves)
    by_place = {(place.grid_row, place.grid_col): place for place in floorplan.places}
    corner, edge_row, edge_col, core = by_place[0, 1], by_place[0, 2], by_place[1, 1], by_place[2, 4]
    assert corner.nets == {"VDDC": "VDDC", "VSS": "VSS", "WL": "VSS", "BL": "VSS", "BLB": "VSS"}
    assert edge_row.nets["WL"] == "VSS" and edge_row.nets["BL"] == "BL[0]"
    assert edge_col.nets["WL"] == "WL[0]" and edge_col.nets["BLB"] == "VSS"
    assert (core.cell, core.nets["WL"], core.nets["BL"], core.nets["BLB"]) == (CORE, "WL[1]", "BL[2]", "BLB[2]")
    assert [place.mirrored for place in floorplan.places if place.grid_col == 0] == [False, True, False, True]


def test_netlist_lines_and_header(leaves):
    floorplan = plan(32, 32, leaves)
    text = netlist(floorplan, CELLS, "python -m botrell compile --rows 32 --cols 32")
    assert text.splitlines()[0] == "* generated by python -m botrell compile --rows 32 --cols 32"
    assert max(len(line) for line in text.splitlines()) <= 100
    header, body = array_body(text, "brl_array32")
    assert len(header.split()) == 2 + 32 + 2 * 32 + 2
    assert len(body) == len(floorplan.places)


def test_dummy_ties_in_the_top_cell(tmp_path):
    floorplan, paths = compile_array(3, 2, tmp_path)
    _, top, region = flat(paths[0], floorplan.name)
    metal1, metal2, via1 = region(rules.METAL1), region(rules.METAL2), region(rules.VIA1)
    height, margin = floorplan.row_height, floorplan.column_x[0]

    # each dummy row's word line track and its VSS rail are one piece of Metal1
    for grid_row in (0, len(floorplan.row_kinds) - 1):
        bottom = floorplan.row_y(grid_row)
        wl = 0.365 if grid_row % 2 == 0 else height - 0.365
        rail = 0.0 if grid_row % 2 == 0 else height
        probe = db.Region([db.Box(round((margin + 0.4) * 1000), round((bottom + y) * 1000), round((margin + 0.41) * 1000),
                                  round((bottom + y) * 1000) + 10) for y in (wl, rail)])
        touched = [piece for piece in metal1.each() if probe.interacting(db.Region(piece)).count() == 2]
        assert len(touched) == 1

    # each dummy column's bitlines land on the lower rail through Via1
    rail = db.Region(db.Box(0, round((floorplan.row_y(0) - 0.105) * 1000), round(floorplan.width * 1000), round((floorplan.row_y(0) + 0.105) * 1000)))
    landed = via1 & rail
    assert landed.count() == 4 + floorplan.column_kinds.count("strap")
    assert metal2.interacting(landed).count() >= 4


def test_pins_lie_on_their_metal_and_edges(tmp_path):
    floorplan, paths = compile_array(2, 9, tmp_path)
    _, top, region = flat(paths[0], floorplan.name)
    for one in floorplan.pins:
        box = db.Box(*(round(value * 1000) for value in one.box))
        assert (db.Region(box) - region(one.layer)).is_empty(), one.name
        assert box.left == 0 or box.bottom == 0, one.name
    labels = {shape.text.string for layer in (rules.METAL1_TEXT, rules.METAL2_TEXT, rules.METAL3_TEXT)
              for shape in top.shapes(top.layout().layer(*layer)).each() if shape.is_text()}
    assert labels == {port.name for port in floorplan.ports}


def test_lef_lists_every_port_and_blocks_the_rest(tmp_path):
    floorplan, paths = compile_array(2, 3, tmp_path)
    text = paths[2].read_text()
    assert text.startswith("# generated by python -m botrell compile --rows 2 --cols 3\n")
    assert re.findall(r"^  PIN (\S+)$", text, re.M) == [port.name for port in floorplan.ports]
    assert f"SIZE {floorplan.width:g} BY {floorplan.height:g} ;" in text
    assert "CLASS BLOCK ;" in text and "SITE" not in text

    # obstructions and pins tile the outline of every metal
    section = text.split("  OBS\n")[1].split("  END\n")[0]
    for name, layer in (("Metal1", rules.METAL1), ("Metal2", rules.METAL2), ("Metal3", rules.METAL3)):
        rows = section.split(f"LAYER {name} ;")[1].split("LAYER")[0]
        boxes = [db.Box(*(round(float(value) * 1000) for value in line.split()[1:5])) for line in rows.splitlines() if "RECT" in line]
        pins = [db.Box(*(round(value * 1000) for value in one.box)) for one in floorplan.pins if one.layer == layer]
        outline = db.Region(db.Box(0, 0, round(floorplan.width * 1000), round(floorplan.height * 1000)))
        assert (db.Region(boxes + pins) ^ outline).is_empty()
        assert (db.Region(boxes) & db.Region(pins)).is_empty()


def run(*argv, cwd=None):
    return subprocess.run([sys.executable, "-m", "botrell", "compile", *argv], capture_output=True, text=True, cwd=cwd)


@pytest.mark.parametrize("argv, words", [
    (["--rows", "1", "--cols", "8"], "rows = 1"),
    (["--rows", "8", "--cols", "33"], "columns = 33"),
    (["--rows", "8x", "--cols", "8"], "not a whole number"),
    (["--rows", "8", "--cols", ""], "not a whole number"),
    (["--cols", "8"], "--rows"),
])
def test_command_refuses_and_writes_nothing(tmp_path, argv, words):
    out = tmp_path / "out"
    result = run(*argv, "--out", str(out))
    assert result.returncode != 0
    assert words in result.stderr
    assert not out.exists()


def test_command_refuses_a_folder_it_cannot_make(tmp_path):
    blocker = tmp_path / "taken"
    blocker.write_text("")
    for out in (blocker, blocker / "below"):
        result = run("--rows", "2", "--cols", "2", "--out", str(out))
        assert result.returncode == 1 and "is not a folder" in result.stderr
    assert blocker.read_text() == ""
    assert sorted(path.name for path in tmp_path.iterdir()) == ["taken"]


def test_command_refuses_a_views_folder_that_is_a_file(tmp_path):
    (tmp_path / "lef").write_text("")
    result = run("--rows", "2", "--cols", "2", "--out", str(tmp_path))
    assert result.returncode == 1 and "lef is not a folder" in result.stderr
    assert sorted(path.name for path in tmp_path.iterdir()) == ["lef"]


def test_command_writes_the_three_views(tmp_path):
    result = run("--rows", "8", "--cols", "8", "--out", str(tmp_path))
    assert result.returncode == 0, result.stderr
    written = sorted(path.relative_to(tmp_path).as_posix() for path in tmp_path.rglob("*") if path.is_file())
    assert written == ["gds/brl_array8.gds", "lef/brl_array8.lef", "spice/brl_array8.spice"]
    committed = Path(__file__).resolve().parents[1] / "views"
    for kind in ("lef", "spice"):
        assert (tmp_path / kind / f"brl_array8.{kind}").read_text() == (committed / f"brl_array8.{kind}").read_text()

import re
import shutil
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from botrell import rules
from botrell.cells.bitcell import bitcell
from botrell.cells.dummy import dummy
from botrell.cells.equaliser import equaliser
from botrell.cells.precharge import precharge
from botrell.cells.strap import strap
from botrell.cells.vtswitch import vtswitch
from botrell.compiler import tiler
from botrell.compiler.compile import build, compile_array, leaf_cells
from botrell.compiler.netlist import netlist
from botrell.compiler.plan import (CORE, DUMMY, EQUALISER, MARGIN, PERIPHERY, PRECHARGE, RAIL_SPACE, RING_WIDTH, STRAP,
                                   VTSWITCH, WELL_GAP, bit_kinds, bit_nets, flipped, leaf, plan, turned, word_kinds)
from botrell.layout import DrawError
from netprobe import probe_nets

CELLS = Path(__file__).resolve().parents[1] / "cells"
DEVICES = {CORE: 6, DUMMY: 6, STRAP: 0, VTSWITCH: 4, PRECHARGE: 2, EQUALISER: 1}
EVEN = {"pd_q": 0.30, "pd_qb": 0.30, "pg_q": 0.30, "pg_qb": 0.30, "pu_q": 0.30, "pu_qb": 0.30}


@pytest.fixture(scope="module")
def leaves():
    return leaf_cells()


def expected(rows, cols):
    """Instance counts worked out by hand from the floorplan rules."""
    straps = 2 + (rows - 1) // 8
    return {CORE: rows * (cols + 2), DUMMY: 2 * (cols + 2), STRAP: straps * (cols + 2), VTSWITCH: cols, PRECHARGE: cols,
            EQUALISER: cols}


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


def in_place(place, cells, x, y):
    """A point of a leaf cell moved to where the plan puts it."""
    drawn = cells[place.cell]
    x = drawn.width - x if place.turned else x
    y = drawn.height - y if place.flipped else y
    return round(place.x + x, 3), round(place.y + y, 3)


def dbu_box(box):
    return db.Box(*(round(value * 1000) for value in box))


@pytest.mark.parametrize("rows, cols", [(4, 12), (12, 4)])
def test_counts_follow_the_plan(tmp_path, rows, cols):
    floorplan, paths = compile_array(rows, cols, tmp_path)
    counts = expected(rows, cols)
    assert {cell: floorplan.count(cell) for cell in counts} == counts

    # netlist counts
    header, body = array_body(paths[1].read_text(), floorplan.name)
    used = {cell: sum(1 for line in body if line.split()[-1] == cell) for cell in counts}
    assert used == counts
    assert sum(DEVICES[cell] * number for cell, number in used.items()) == 6 * (rows + 2) * (cols + 2) + 7 * cols
    assert header.split()[2:] == [port.name for port in floorplan.ports]

    # layout counts
    _, top, region = flat(paths[0], floorplan.name)
    placed = {}
    for instance in top.each_inst():
        placed[instance.cell.name] = placed.get(instance.cell.name, 0) + 1
    assert placed == counts
    channels = (region(rules.ACTIV) & region(rules.GATPOLY)).count()
    assert channels == 6 * (rows + 2) * (cols + 2) + 7 * cols


def test_unequal_sides_are_not_swapped(leaves):
    words, bits = plan(12, 4, leaves), plan(4, 12, leaves)
    assert (words.rows, words.cols) == (12, 4) and (bits.rows, bits.cols) == (4, 12)

    # grid columns are word lines
    assert words.width > bits.width and words.height < bits.height
    assert (len(words.word_kinds), len(words.bit_kinds)) == (12 + 5, 4 + 2)
    assert (len(bits.word_kinds), len(bits.bit_kinds)) == (4 + 4, 12 + 2)
    assert [pin.name for pin in words.pins if pin.name.startswith("WL[")][-1] == "WL[11]"
    assert [pin.name for pin in bits.pins if pin.name.startswith("BL[")][-1] == "BL[11]"


def test_even_sized_arrays():
    core = bitcell(**EVEN)
    cells = {CORE: core, DUMMY: dummy(**EVEN), STRAP: strap(core.frame), VTSWITCH: vtswitch(rows=core.frame),
             PRECHARGE: precharge(rows=core.frame), EQUALISER: equaliser(rows=core.frame)}
    # grid plus 1.545 um a side (ring edge 0.185, ring 1.0, gap 0.36), then 1.8 + 2.55 + 2.05 um of periphery
    for size, outline in ((8, (22.33, 40.69)), (16, (31.81, 70.77))):
        floorplan = plan(size, size, cells)
        assert (floorplan.width, floorplan.height) == outline


def test_straps_after_every_eighth_word_line(tmp_path, leaves):
    assert word_kinds(2) == ["strap", "dummy", 0, 1, "dummy", "strap"]
    assert word_kinds(8) == ["strap", "dummy", *range(8), "dummy", "strap"]
    assert word_kinds(9) == ["strap", "dummy", *range(8), "strap", 8, "dummy", "strap"]
    assert word_kinds(12) == ["strap", "dummy", *range(8), "strap", *range(8, 12), "dummy", "strap"]
    assert word_kinds(16).count("strap") == 3
    assert word_kinds(17).count("strap") == 4
    assert word_kinds(32).count("strap") == 5
    assert bit_kinds(2) == ["dummy", 0, 1, "dummy"]

    floorplan, paths = compile_array(12, 3, tmp_path)
    strap_width, core_width = leaves[STRAP].width, leaves[CORE].width
    margin = floorplan.column_x[0]
    lefts = [margin, margin + strap_width + 9 * core_width, margin + 2 * strap_width + 14 * core_width]
    _, top, _ = flat(paths[0], floorplan.name)
    found = sorted({round(instance.dcplx_trans.disp.x, 3) for instance in top.each_inst() if instance.cell.name == STRAP})
    assert found == [round(x, 3) for x in lefts]
    periphery = leaves[VTSWITCH].width + leaves[PRECHARGE].width + leaves[EQUALISER].width
    assert floorplan.width == pytest.approx(2 * margin + 3 * strap_width + 14 * core_width + periphery)


@pytest.mark.parametrize("rows, cols, words", [
    (1, 8, "rows = 1"), (33, 8, "rows = 33"), (8, 1, "columns = 1"), (8, 33, "columns = 33"),
    (8.0, 8, "whole number"), (True, 8, "whole number"), (8, "8", "whole number"), (None, 8, "whole number"),
])
def test_refused_sizes(leaves, rows, cols, words):
    with pytest.raises(DrawError, match=words):
        plan(rows, cols, leaves)


def test_refused_leaf_cells(leaves):
    with pytest.raises(DrawError, match="brl_strap"):
        plan(2, 2, {name: drawn for name, drawn in leaves.items() if name != STRAP})
    with pytest.raises(DrawError, match="share one height"):
        plan(2, 2, {**leaves, STRAP: strap(bitcell(pu_q=1.0).frame)})
    with pytest.raises(DrawError, match="outline of brl_bitcell"):
        plan(2, 2, {**leaves, DUMMY: dummy(**{**leaves[CORE].sizes, "pd_q": 0.15})})
    narrow = vtswitch()
    narrow.width = 1.7
    with pytest.raises(DrawError, match="must fill the 1.8 um well gap"):
        plan(2, 2, {**leaves, VTSWITCH: narrow})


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
    (folder / "brl_strap.spice").write_text("* brl_strap\n.subckt brl_tap BL BLB VDDC VSS\n.ends\n")
    with pytest.raises(DrawError, match="no .subckt brl_strap"):
        build(2, 2, folder)


def test_leaf_with_a_port_the_plan_lacks(tmp_path):
    folder = tmp_path / "cells"
    shutil.copytree(CELLS, folder)
    (folder / "brl_dummy.spice").write_text("* brl_dummy\n.subckt brl_dummy BL BLB WL VDDC VSS\n.ends\n")
    with pytest.raises(DrawError, match="brl_dummy no net for WL"):
        build(2, 2, folder)


def test_every_net_of_a_grid_cell(leaves):
    floorplan = plan(3, 2, leaves)
    assert floorplan.bit_kinds == ["dummy", 0, 1, "dummy"]
    assert floorplan.word_kinds == ["strap", "dummy", 0, 1, 2, "dummy", "strap"]
    by_place = {(place.grid_row, place.grid_col): place for place in floorplan.places}
    supplies = {"VDDC": "VDDC", "VSS": "VSS"}

    # dummy grid rows
    assert (by_place[0, 2].cell, by_place[0, 2].nets) == (CORE, {**supplies, "BL": "VDDC", "BLB": "VSS", "WL": "WL[0]"})
    assert (by_place[3, 4].cell, by_place[3, 4].nets) == (CORE, {**supplies, "BL": "VDDC", "BLB": "VSS", "WL": "WL[2]"})

    # dummy grid columns
    assert (by_place[0, 1].cell, by_place[0, 1].nets) == (DUMMY, {**supplies, "BL": "VDDC", "BLB": "VSS"})
    assert (by_place[1, 5].cell, by_place[1, 5].nets) == (DUMMY, {**supplies, "BL": "BL[0]", "BLB": "BLB[0]"})
    assert (by_place[2, 0].cell, by_place[2, 0].nets) == (STRAP, {**supplies, "BL": "BL[1]", "BLB": "BLB[1]"})
    assert (by_place[2, 4].cell, by_place[2, 4].nets) == (CORE, {**supplies, "BL": "BL[1]", "BLB": "BLB[1]", "WL": "WL[2]"})

    # periphery column
    shared = {"PCH_B": "PCH_B", "VDD": "VDD"}
    switch = {"VT": "VT", "TPCH": "TPCH", "TPCH_B": "TPCH_B", "VSS": "VSS"}
    assert (by_place[1, 7].cell, by_place[1, 7].nets) == (VTSWITCH, {**switch, "BL": "BL[0]", "BLB": "BLB[0]"})
    assert (by_place[1, 8].cell, by_place[1, 8].nets) == (PRECHARGE, {**shared, "BL": "BL[0]", "BLB": "BLB[0]"})
    assert (by_place[2, 9].cell, by_place[2, 9].nets) == (EQUALISER, {**shared, "BL": "BL[1]", "BLB": "BLB[1]"})

    for place in floorplan.places:
        bit = floorplan.bit_kinds[place.grid_row]
        assert (place.nets["BL"], place.nets["BLB"]) == bit_nets(bit)
        if place.grid_col >= len(floorplan.word_kinds):
            assert place.cell == PERIPHERY[place.grid_col - len(floorplan.word_kinds)]
            continue
        word = floorplan.word_kinds[place.grid_col]
        assert place.cell == leaf(word)
        assert place.nets.get("WL") == (f"WL[{word}]" if place.cell == CORE else None)
    assert (bit_nets("dummy"), bit_nets(7)) == (("VDDC", "VSS"), ("BL[7]", "BLB[7]"))
    assert (leaf("strap"), leaf("dummy"), leaf(0), leaf(31)) == (STRAP, DUMMY, CORE, CORE)


def test_cells_beside_each_strap_start_unturned(leaves):
    floorplan = plan(9, 2, leaves)
    kinds = floorplan.word_kinds
    assert kinds == ["strap", "dummy", *range(8), "strap", 8, "dummy", "strap"]
    assert [turned(kinds, grid_col) for grid_col in range(len(kinds))] == \
        [False, False, True, False, True, False, True, False, True, False, False, False, True, False]
    assert [turned(word_kinds(2), grid_col) for grid_col in range(6)] == [False, False, True, False, True, False]
    for grid_col, kind in enumerate(kinds):
        if kind != "strap" and kinds[grid_col - 1] == "strap":
            assert not turned(kinds, grid_col)
        if kind != "strap" and kinds[grid_col - 1] != "strap":
            assert turned(kinds, grid_col) != turned(kinds, grid_col - 1)

    # flipped grid rows
    assert [flipped(grid_row) for grid_row in range(4)] == [False, True, False, True]
    for place in floorplan.places:
        turn = turned(kinds, place.grid_col) if place.grid_col < len(kinds) else False
        assert (place.flipped, place.turned) == (flipped(place.grid_row), turn), place.name


@pytest.mark.parametrize("rows, cols", [(4, 12), (12, 4)])
def test_periphery_on_every_core_bit_column(leaves, rows, cols):
    floorplan = plan(rows, cols, leaves)
    periphery = [place for place in floorplan.places if place.cell in PERIPHERY]
    assert len(periphery) == 3 * cols
    assert all(floorplan.bit_kinds[place.grid_row] != "dummy" for place in periphery)
    for bit in range(cols):
        grid_row = floorplan.bit_kinds.index(bit)
        found = sorted((place.name, place.cell, place.nets["BL"], place.nets["BLB"])
                       for place in periphery if place.grid_row == grid_row)
        assert found == [(f"xr{grid_row}p0", VTSWITCH, f"BL[{bit}]", f"BLB[{bit}]"),
                         (f"xr{grid_row}p1", PRECHARGE, f"BL[{bit}]", f"BLB[{bit}]"),
                         (f"xr{grid_row}p2", EQUALISER, f"BL[{bit}]", f"BLB[{bit}]")]

    # the switches in the well gap, then the precharge
    grid_right = MARGIN + sum(floorplan.column_width)
    assert WELL_GAP == leaves[VTSWITCH].width == 1.8
    offset = {VTSWITCH: 0, PRECHARGE: WELL_GAP, EQUALISER: WELL_GAP + leaves[PRECHARGE].width}
    for place in periphery:
        left = grid_right + offset[place.cell]
        assert round(place.x - left, 3) == 0, place.name
        assert place.y == pytest.approx(floorplan.row_y(place.grid_row))
        assert (place.flipped, place.turned) == (flipped(place.grid_row), False)


def test_tiler_places_each_cell_as_planned(tmp_path, leaves):
    floorplan, paths = compile_array(9, 2, tmp_path)
    _, top, _ = flat(paths[0], floorplan.name)
    by_box = {}
    for place in floorplan.places:
        drawn = leaves[place.cell]
        by_box[round(place.x, 3), round(place.y, 3), round(place.x + drawn.width, 3), round(place.y + drawn.height, 3)] = place
    instances = list(top.each_inst())
    assert len(instances) == len(floorplan.places)

    # two probe points a leaf
    for instance in instances:
        outline = instance.dbbox(instance.cell.layout().layer(*rules.PR_BOUNDARY))
        place = by_box[round(outline.left, 3), round(outline.bottom, 3), round(outline.right, 3), round(outline.top, 3)]
        assert instance.cell.name == place.cell
        for x, y in ((0.1, 0.42), (0.3, 1.0)):
            moved = instance.dcplx_trans * db.DPoint(x, y)
            assert (round(moved.x, 3), round(moved.y, 3)) == in_place(place, leaves, x, y), place.name


def test_netlist_lines_and_header(leaves):
    floorplan = plan(32, 32, leaves)
    text = netlist(floorplan, CELLS, "python -m botrell compile --rows 32 --cols 32")
    assert text.splitlines()[0] == "* generated by python -m botrell compile --rows 32 --cols 32"
    assert max(len(line) for line in text.splitlines()) <= 100
    header, body = array_body(text, "brl_array32")
    assert len(header.split()) == 2 + 32 + 2 * 32 + 7
    assert len(body) == len(floorplan.places)


def test_netlist_follows_the_leaf_ports(leaves):
    floorplan = plan(3, 2, leaves)
    _, body = array_body(netlist(floorplan, CELLS, "test"), floorplan.name)
    lines = {line.split()[0]: line for line in body}
    assert lines["xr0c2"] == "xr0c2 VDDC VSS WL[0] VDDC VSS brl_bitcell"
    assert lines["xr2c4"] == "xr2c4 BL[1] BLB[1] WL[2] VDDC VSS brl_bitcell"
    assert lines["xr1c1"] == "xr1c1 BL[0] BLB[0] VDDC VSS brl_dummy"
    assert lines["xr3c6"] == "xr3c6 VDDC VSS VDDC VSS brl_strap"


def test_dummy_ties_in_the_top_cell(tmp_path):
    floorplan, paths = compile_array(9, 2, tmp_path)
    layout, top, _ = flat(paths[0], floorplan.name)
    straps = [grid_col for grid_col, kind in enumerate(floorplan.word_kinds) if kind == "strap"]
    assert len(straps) == 3
    strap_boxes = [db.DBox(floorplan.column_x[grid_col], 0, floorplan.column_x[grid_col] + floorplan.column_width[grid_col],
                           floorplan.height) for grid_col in straps]
    dummy_rows = [db.DBox(0, floorplan.row_y(grid_row), floorplan.width, floorplan.row_y(grid_row) + floorplan.row_height)
                  for grid_row in (0, len(floorplan.bit_kinds) - 1)]

    def own(layer):
        return [shape.dbbox() for shape in top.shapes(layout.layer(*layer)).each()]

    # dummy bitline ties, then the ring's ties outside the grid
    grid_box = db.DBox(0, floorplan.row_y(0), floorplan.width, floorplan.row_y(len(floorplan.bit_kinds)))
    via2 = [box for box in own(rules.VIA2) if grid_box.contains(box.center())]
    join = [box for box in via2 if box.center().x > floorplan.grid_right]
    assert len(join) == 2
    assert {round(box.center().y, 3) for box in join} == {round(floorplan.row_y(0) + floorplan.row_height / 2, 3)}
    via2 = [box for box in via2 if box not in join]
    assert len(via2) == 2 * 2 * len(straps)
    for box in via2:
        assert any(one.contains(box.center()) for one in strap_boxes), box
        assert any(one.contains(box.center()) for one in dummy_rows), box
    x0, y0, x1, y1 = floorplan.ring
    sides = [db.DBox(x0, y0, x1, y0 + RING_WIDTH), db.DBox(x0, y1 - RING_WIDTH, x1, y1)]
    left = floorplan.periphery_x[VTSWITCH]
    switches = db.DBox(left, 0, left + floorplan.periphery_width[VTSWITCH], floorplan.row_y(0))
    for layer in (rules.VIA1, rules.VIA2):
        ties = [box for box in own(layer) if not grid_box.contains(box.center())]
        assert len(ties) == 2 * 2 * len(straps) + 2
        for side, extra in zip(sides, (2, 0)):
            assert sum(1 for box in ties if box.inside(side)) == 2 * len(straps) + extra
        for box in ties:
            assert any(one.contains(box.center()) for one in strap_boxes + [switches]), box

    # rails onto strap lines
    via3 = own(rules.VIA3)
    rails = [db.DBox(*one.box) for one in floorplan.pins if one.name in ("VSS", "VDDC")]
    on_rails = [box for box in via3 if any(box.inside(rail) for rail in rails)]
    assert len(on_rails) == 2 * 2 * len(straps) + 2
    for rail, switches in zip(rails, (2, 0)):
        assert sum(1 for box in via3 if box.inside(rail)) == 2 * len(straps) + switches
    supply = next(db.DBox(*one.box) for one in floorplan.pins if one.name == "VDD")
    assert all(box.inside(supply) for box in via3 if box not in on_rails)


def test_every_leaf_pin_on_its_planned_net(tmp_path, leaves):
    floorplan, paths = compile_array(9, 3, tmp_path)
    layout, top, _ = flat(paths[0], floorplan.name)
    probe = probe_nets(layout, top)

    # array pins
    found = {}
    for one in floorplan.pins:
        found.setdefault(one.name, set()).add(probe(one.layer, (one.box[0] + one.box[2]) / 2, (one.box[1] + one.box[3]) / 2))
    assert sorted(found) == sorted(port.name for port in floorplan.ports)
    assert all(len(net) == 1 and None not in net for net in found.values()), found
    net_of = {name: next(iter(net)) for name, net in found.items()}
    assert len(set(net_of.values())) == len(net_of)

    # every leaf pin
    for place in floorplan.places:
        for one in leaves[place.cell].pins:
            point = in_place(place, leaves, (one.box[0] + one.box[2]) / 2, (one.box[1] + one.box[3]) / 2)
            assert probe(one.layer, *point) == net_of[place.nets[one.name]], (place.name, one.name, point)


def test_pins_lie_on_their_metal_and_edges(tmp_path, leaves):
    floorplan, paths = compile_array(9, 3, tmp_path)
    _, top, region = flat(paths[0], floorplan.name)
    for one in floorplan.pins:
        assert (db.Region(dbu_box(one.box)) - region(one.layer)).is_empty(), one.name
    labels = {shape.text.string for layer in (rules.METAL1_TEXT, rules.METAL2_TEXT, rules.METAL3_TEXT, rules.METAL4_TEXT)
              for shape in top.shapes(top.layout().layer(*layer)).each() if shape.is_text()}
    assert labels == {port.name for port in floorplan.ports}
    assert sorted(one.name for one in floorplan.pins) == sorted(port.name for port in floorplan.ports)

    # word line pins
    strip = next(one.box for one in leaves[CORE].pins if one.name == "WL")
    for grid_col, kind in enumerate(floorplan.word_kinds):
        if isinstance(kind, int):
            one = next(pin for pin in floorplan.pins if pin.name == f"WL[{kind}]")
            left = floorplan.column_x[grid_col]
            assert (one.layer, one.box[1], one.box[3]) == (rules.METAL3, 0, MARGIN)
            assert (round(one.box[0] - left, 3), round(one.box[2] - left, 3)) == (strip[0], strip[2])

    # bitline pins
    for grid_row, kind in enumerate(floorplan.bit_kinds):
        if isinstance(kind, int):
            for port in ("BL", "BLB"):
                one = next(pin for pin in floorplan.pins if pin.name == f"{port}[{kind}]")
                line = next(pin.box for pin in leaves[CORE].pins if pin.name == port)
                bottom = floorplan.row_y(grid_row)
                y0, y1 = (floorplan.row_height - line[3], floorplan.row_height - line[1]) if grid_row % 2 else (line[1], line[3])
                assert (one.layer, one.box[0], one.box[2]) == (rules.METAL2, 0, MARGIN)
                assert (round(one.box[1] - bottom, 3), round(one.box[3] - bottom, 3)) == (round(y0, 3), round(y1, 3))

    # supply rails, VSS up to the switches' right edge less the space to the VDD strap
    vss_end = floorplan.periphery_x[PRECHARGE] - RAIL_SPACE
    for name, grid_row, end in (("VSS", 0, vss_end), ("VDDC", len(floorplan.bit_kinds) - 1, floorplan.width)):
        one = next(pin for pin in floorplan.pins if pin.name == name)
        middle = floorplan.row_y(grid_row) + floorplan.row_height / 2
        assert one.layer == rules.METAL4
        assert one.box == pytest.approx((0, middle - 0.5, end, middle + 0.5))


def test_periphery_well_clears_the_strap_well(tmp_path):
    floorplan, paths = compile_array(9, 3, tmp_path)
    _, _, region = flat(paths[0], floorplan.name)
    boxes = [piece.bbox() for piece in region(rules.NWELL).each()]
    grid_right = round((MARGIN + sum(floorplan.column_width)) * 1000)
    inner = [box for box in boxes if box.right <= grid_right]
    outer = [box for box in boxes if box.right > grid_right]
    assert inner and outer
    assert min(box.left for box in outer) - max(box.right for box in inner) >= 1800


def test_periphery_lines_reach_the_lower_edge(tmp_path, leaves):
    floorplan, paths = compile_array(9, 3, tmp_path)
    layout, top, region = flat(paths[0], floorplan.name)
    pins = {one.name: one for one in floorplan.pins}
    for name, layer in (("VDD", rules.METAL4), ("PCH_B", rules.METAL3), ("TPCH", rules.METAL3), ("TPCH_B", rules.METAL3),
                        ("VT", rules.METAL3)):
        assert (pins[name].layer, pins[name].box[1]) == (layer, 0), name
        assert (db.Region(dbu_box(pins[name].box)) - region(layer)).is_empty(), name
    assert pins["VDD"].box[3] == pytest.approx(floorplan.row_y(floorplan.core_rows[-1] + 1))

    # every periphery cell's lines on the nets at the edge
    probe = probe_nets(layout, top)
    edge = {name: probe(pins[name].layer, (pins[name].box[0] + pins[name].box[2]) / 2, 0.05)
            for name in ("VDD", "PCH_B", "TPCH", "TPCH_B", "VT")}
    edge["VSS"] = probe(rules.METAL4, 0.05, (pins["VSS"].box[1] + pins["VSS"].box[3]) / 2)
    assert None not in edge.values() and len(set(edge.values())) == len(edge)
    switch_lines = [one.box for one in pins.values() if one.name in ("TPCH", "TPCH_B", "VT")]
    assert all(floorplan.periphery_x[VTSWITCH] < box[0] < box[2] < floorplan.periphery_x[PRECHARGE] for box in switch_lines)
    for place in floorplan.places:
        if place.cell not in PERIPHERY:
            continue
        for one in leaves[place.cell].pins:
            if one.name in edge:
                point = in_place(place, leaves, (one.box[0] + one.box[2]) / 2, (one.box[1] + one.box[3]) / 2)
                assert probe(one.layer, *point) == edge[one.name], (place.name, one.name)


def test_vt_runs_beside_no_gate_line(tmp_path):
    floorplan, paths = compile_array(9, 3, tmp_path)
    layout, top, region = flat(paths[0], floorplan.name)
    probe = probe_nets(layout, top)
    pins = {one.name: one for one in floorplan.pins}

    def centre(box):
        return (box[0] + box[2]) / 2, (box[1] + box[3]) / 2

    # lower edge: TPCH_B, TPCH, VT from the left, VT the rightmost switch pin
    order = sorted(("TPCH_B", "TPCH", "VT"), key=lambda name: pins[name].box[0])
    assert order == ["TPCH_B", "TPCH", "VT"]

    # every Metal3 within one pitch of VT, from its pin up to the last bit column, is on VSS or VDD
    metal = region(rules.METAL3)
    vt = metal.interacting(db.Region(dbu_box(pins["VT"].box)))
    assert vt.count() == 1
    band = vt.sized(410)
    near = (metal - vt).interacting(band)
    supplies = {probe(rules.METAL4, *centre(pins[name].box)) for name in ("VSS", "VDD")}
    assert len(supplies) == 2 and near.count() == 2
    for piece in near.each():
        inside = (db.Region(piece) & band).each().__next__().decompose_trapezoids()[0].bbox().center()
        assert probe(rules.METAL3, inside.x / 1000, inside.y / 1000) in supplies, piece.bbox()


def test_lef_lists_every_port_and_blocks_the_rest(tmp_path):
    floorplan, paths = compile_array(2, 3, tmp_path)
    text = paths[2].read_text()
    assert text.startswith("# generated by python -m botrell compile --rows 2 --cols 3\n")
    assert re.findall(r"^  PIN (\S+)$", text, re.M) == [port.name for port in floorplan.ports]
    assert f"SIZE {floorplan.width:g} BY {floorplan.height:g} ;" in text
    assert "CLASS BLOCK ;" in text and "SITE" not in text
    for name, layer in (("WL[0]", "Metal3"), ("BL[0]", "Metal2"), ("PCH_B", "Metal3"), ("TPCH", "Metal3"), ("TPCH_B", "Metal3"),
                        ("VT", "Metal3"), ("VSS", "Metal4"), ("VDDC", "Metal4"), ("VDD", "Metal4")):
        block = text.split(f"  PIN {name}\n")[1].split(f"  END {name}\n")[0]
        assert re.findall(r"LAYER (\S+) ;", block) == [layer], name

    # obstructions and pins tile the outline of every metal
    section = text.split("  OBS\n")[1].split("  END\n")[0]
    for name, layer in (("Metal1", rules.METAL1), ("Metal2", rules.METAL2), ("Metal3", rules.METAL3), ("Metal4", rules.METAL4)):
        rows = section.split(f"LAYER {name} ;")[1].split("LAYER")[0]
        boxes = [db.Box(*(round(float(value) * 1000) for value in line.split()[1:5])) for line in rows.splitlines() if "RECT" in line]
        pins = [dbu_box(one.box) for one in floorplan.pins if one.layer == layer]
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


@pytest.mark.parametrize("rows", [2, 9])
def test_strap_edges_leave_the_flat_layout_unchanged(tmp_path, monkeypatch, rows):
    floorplan, paths = compile_array(rows, 3, tmp_path / "edges")
    layout, top, region = flat(paths[0], floorplan.name)
    x0, y0, x1, y1 = floorplan.ring
    band = db.Region(dbu_box((x0, y0, x1, y1))) - db.Region(dbu_box((x0 + RING_WIDTH, y0 + RING_WIDTH, x1 - RING_WIDTH, y1 - RING_WIDTH)))
    drawn = db.Region(top.shapes(layout.layer(*rules.ACTIV))) - band

    # only inside straps, on both sides of each strap that has a row cell there
    straps = [grid_col for grid_col, kind in enumerate(floorplan.word_kinds) if kind == "strap"]
    boxes = db.Region()
    for grid_col in straps:
        left, width = floorplan.column_x[grid_col], floorplan.column_width[grid_col]
        for grid_row in range(len(floorplan.bit_kinds)):
            bottom = floorplan.row_y(grid_row)
            box = dbu_box((left, bottom, left + width, bottom + floorplan.row_height))
            boxes.insert(box)
            for side, inner in ((grid_col - 1, (left, bottom, left + width / 2, bottom + floorplan.row_height)),
                                (grid_col + 1, (left + width / 2, bottom, left + width, bottom + floorplan.row_height))):
                if 0 <= side < len(floorplan.word_kinds):
                    assert not (drawn & db.Region(dbu_box(inner))).is_empty(), (grid_row, grid_col, side)
    assert (drawn - boxes).is_empty()

    monkeypatch.setattr(tiler, "strap_edges", lambda *args: None)
    _, bare = compile_array(rows, 3, tmp_path / "bare")
    bare_layout, bare_top, bare_region = flat(bare[0], floorplan.name)
    assert (db.Region(bare_top.shapes(bare_layout.layer(*rules.ACTIV))) - band).is_empty()
    for layer in (rules.ACTIV, rules.GATPOLY, rules.CONT, rules.METAL1, rules.PSD, rules.NWELL):
        assert (region(layer) ^ bare_region(layer)).is_empty(), layer

import ast
import re
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from botrell import rules, spice
from botrell.cells.bitcell import bitcell
from botrell.cells.dummy import dummy
from botrell.cells.equaliser import equaliser
from botrell.cells.frame import frame
from botrell.cells.precharge import precharge
from botrell.cells.strap import strap
from botrell.cells.vtswitch import vtswitch
from botrell.layout import DrawError, write_gds
from netprobe import probe_nets

ROOT = Path(__file__).resolve().parents[1]
EVEN = {"pd_q": 0.30, "pd_qb": 0.30, "pg_q": 0.30, "pg_qb": 0.30, "pu_q": 0.30, "pu_qb": 0.30}
PERIPHERY = {"brl_precharge": precharge, "brl_equaliser": equaliser}


def read_back(drawn, tmp_path):
    path = write_gds([drawn.cell], tmp_path / f"{drawn.cell.name}.gds")
    layout = db.Layout()
    layout.read(str(path))
    return layout, layout.cell(drawn.cell.name)


def regions(drawn, tmp_path):
    layout, top = read_back(drawn, tmp_path)
    return lambda layer: db.Region(top.begin_shapes_rec(layout.layer(*layer))).merged()


def channels(region):
    """(x, y, width) of every channel, in um."""
    found = []
    for piece in (region(rules.ACTIV) & region(rules.GATPOLY)).each():
        box = piece.bbox()
        found.append((round(box.center().x / 1000, 3), round(box.center().y / 1000, 3), round(box.height() / 1000, 3)))
    return found


def devices(drawn, tmp_path):
    """{device: (x, y, width)} of every channel, named by its half and band."""
    height, p_bottom = drawn.height, drawn.frame.p_bottom
    halves = {"q": [], "qb": []}
    for one in channels(regions(drawn, tmp_path)):
        halves["q" if one[1] < height / 2 else "qb"].append(one)
    named = {}
    for side, found in halves.items():
        # the qb half is the q half turned, so its pass gate is the n band device furthest right
        n_band = sorted((one for one in found if (one[1] < p_bottom if side == "q" else one[1] > height - p_bottom)),
                        reverse=side == "qb")
        p_band = [one for one in found if one not in n_band]
        assert len(n_band) == 2 and len(p_band) == 1, found
        named.update({f"pg_{side}": n_band[0], f"pd_{side}": n_band[1], f"pu_{side}": p_band[0]})
    return named


def widths(drawn, tmp_path):
    return {name: width for name, (_, _, width) in devices(drawn, tmp_path).items()}


def nets(drawn, tmp_path):
    return probe_nets(*read_back(drawn, tmp_path))


def centre(box):
    return round((box[0] + box[2]) / 2, 3), round((box[1] + box[3]) / 2, 3)


def test_even_cell_size():
    drawn = bitcell(**EVEN)
    assert (drawn.width, drawn.height) == (1.02, 3.76)
    assert drawn.area == pytest.approx(3.8352)
    assert {one.name for one in drawn.pins} == {"BL", "BLB", "WL", "VDDC", "VSS"}


def test_defaults_match_the_schematics():
    sizes = bitcell().sizes
    assert dummy().sizes == sizes
    for name in ("brl_bitcell", "brl_dummy"):
        lines = [line.split() for line in (ROOT / "cells" / f"{name}.spice").read_text().splitlines() if line.startswith("xp")]
        written = {words[0][1:]: (words[6], words[7]) for words in lines}
        assert written == {device: (f"w={sizes[device]:.2f}u", f"l={sizes['length']:.2f}u") for device in EVEN}, name


def strip_of(drawn):
    """The Metal3 strip centred on the cell: the word line, or the dummy's tied one."""
    return next(one for one in drawn.pins if one.layer == rules.METAL3 and round(one.box[0] + one.box[2], 3) == drawn.width)


def test_lines_and_word_line_strip():
    drawn = bitcell()
    full = [one for one in drawn.pins if one.layer == rules.METAL2 and (one.box[0], one.box[2]) == (0, drawn.width)]
    lines = [(one.name, centre(one.box)[1]) for one in full]
    assert lines == drawn.frame.lines()
    assert [name for name, _ in lines] == ["BL", "VSS", "VDDC", "VDDC", "VSS", "BLB"]
    assert all(round(one.box[3] - one.box[1], 3) == 0.2 for one in full)

    # word line strip
    strip = [one for one in drawn.pins if one.name == "WL"]
    assert len(strip) == 1 and strip[0].layer == rules.METAL3 and strip[0].direction == "INPUT"
    x0, y0, x1, y1 = strip[0].box
    assert (round(x1 - x0, 3), round(x0 + x1, 3)) == (0.38, drawn.width)
    assert (y0, y1) == (-0.145, round(drawn.height + 0.145, 3))


def test_supply_lines_joined_in_the_cell():
    drawn = bitcell()
    supply = [y for net, y in drawn.frame.lines() if net == "VDDC"]
    jumper = [one.box for one in drawn.pins if one.name == "VDDC" and one.layer == rules.METAL2 and one.box[0] > 0]
    assert jumper == [(round(drawn.width / 2 - 0.1, 3), round(supply[0] - 0.1, 3), round(drawn.width / 2 + 0.1, 3),
                       round(supply[1] + 0.1, 3))]
    edge = [one.box for one in drawn.pins if one.name == "VSS" and one.layer == rules.METAL3]
    assert edge == [(round(drawn.width - 0.1, 3), 0, round(drawn.width + 0.1, 3), drawn.height)]


def test_drawn_widths_follow_the_sizes(tmp_path):
    assert widths(bitcell(**EVEN), tmp_path) == EVEN
    sizes = {"pd_q": 0.5, "pd_qb": 0.45, "pg_q": 0.35, "pg_qb": 0.4, "pu_q": 0.2, "pu_qb": 0.25}
    assert widths(bitcell(**sizes), tmp_path) == sizes


def test_halves_lie_either_side_of_the_middle(tmp_path):
    drawn = bitcell(**EVEN)
    found = devices(drawn, tmp_path)
    for device in ("pg", "pd", "pu"):
        x_q, y_q, _ = found[f"{device}_q"]
        x_qb, y_qb, _ = found[f"{device}_qb"]
        assert y_q < drawn.height / 2 < y_qb
        assert (round(x_q + x_qb, 3), round(y_q + y_qb, 3)) == (drawn.width, drawn.height), device


@pytest.mark.parametrize("sizes", [{"pd_q": 0.15}, {"pu_q": 1.0}, {"pd_qb": 0.15}, {"pg_qb": 0.2}, {"pu_qb": 0.6}])
def test_one_device_changes_alone(tmp_path, sizes):
    assert widths(bitcell(**{**EVEN, **sizes}), tmp_path) == {**EVEN, **sizes}


def test_narrow_device_widens_the_pitch():
    even = bitcell(**EVEN)
    for sizes in ({"pd_q": 0.15}, {"pg_qb": 0.295}, {"pu_q": 0.295}):
        assert bitcell(**{**EVEN, **sizes}).width > even.width, sizes
    assert bitcell(**{**EVEN, "pd_q": 0.35}).width == even.width

    # either half wider
    pull_down, pull_up = bitcell(**{**EVEN, "pd_q": 0.15}).width, bitcell(**{**EVEN, "pu_q": 0.15}).width
    assert pull_down > pull_up > even.width
    assert bitcell(**{**EVEN, "pu_q": 0.15, "pd_qb": 0.15}).width == pull_down
    assert bitcell(**{**EVEN, "pd_q": 0.15, "pu_qb": 0.15}).width == pull_down


@pytest.mark.parametrize("sizes, band", [
    ({"pd_q": 0.6, "pg_qb": 0.5}, "n"), ({"pd_q": 0.5, "pg_qb": 0.6}, "n"),
    ({"pg_q": 0.6, "pd_qb": 0.5}, "n"), ({"pg_q": 0.5, "pd_qb": 0.6}, "n"),
    ({"pu_q": 0.6, "pu_qb": 0.5}, "p"), ({"pu_q": 0.5, "pu_qb": 0.6}, "p"),
])
def test_widest_device_sets_its_band(sizes, band):
    rows = bitcell(**{**EVEN, **sizes}).frame
    bottom, top = (rows.n_bottom, rows.n_top) if band == "n" else (rows.p_bottom, rows.p_top)
    assert round(top - bottom, 3) == 0.6


def test_strap_follows_the_row_frame():
    wide = bitcell(pu_q=1.0)
    assert wide.height > bitcell().height
    assert strap(wide.frame).height == wide.height
    assert strap().height == bitcell().height
    assert strap().width == 1.32


def test_strap_lines_pass_through():
    drawn = strap()
    lines = [(one.name, centre(one.box)[1]) for one in drawn.pins if one.layer == rules.METAL2]
    assert lines == drawn.frame.lines()
    for one in drawn.pins:
        if one.layer == rules.METAL2:
            assert (one.box[0], one.box[2]) == (0, drawn.width), one.name


def test_strap_supply_lines_join_both_of_their_lines(tmp_path):
    drawn = strap()
    upright = {one.name: one.box for one in drawn.pins if one.layer == rules.METAL3}
    assert {name: centre(box)[0] for name, box in upright.items()} == {"VSS": 0.455, "VDDC": 0.865}
    for box in upright.values():
        assert (box[1], box[3]) == (0, drawn.height)

    # nets of the lines
    probe = nets(drawn, tmp_path)
    by_name = {}
    for net, y in drawn.frame.lines():
        by_name.setdefault(net, set()).add(probe(rules.METAL2, 0.05, y))
        by_name.setdefault(net, set()).add(probe(rules.METAL2, drawn.width - 0.05, y))
    for net, box in upright.items():
        by_name[net].add(probe(rules.METAL3, *centre(box)))
    assert all(len(found) == 1 for found in by_name.values()), by_name
    assert len({next(iter(found)) for found in by_name.values()}) == 4


def test_well_runs_edge_to_edge(tmp_path):
    for drawn in (bitcell(), dummy(), strap()):
        well = regions(drawn, tmp_path)(rules.NWELL)
        assert well.count() == 1
        box = well.bbox()
        assert box.left <= 0 and box.right >= round(drawn.width * 1000)


@pytest.mark.parametrize("sizes, words", [
    ({"pd_q": 0.145}, "under the least 0.15"),
    ({"pg_qb": -0.4}, "under the least"),
    ({"pu_q": "0.15"}, "must be a number"),
    ({"pd_qb": float("nan")}, "finite"),
    ({"pu_qb": True}, "must be a number"),
    ({"pg_q": 0.4025}, "off the 0.005 um grid"),
    ({"length": 0.135}, "minimum length"),
    ({"length": 0.125}, "under the least 0.13"),
])
def test_bad_requests_fail(sizes, words):
    with pytest.raises(DrawError, match=words):
        bitcell(**sizes)
    with pytest.raises(DrawError, match=words):
        dummy(**sizes)


def test_least_sizes_are_drawn():
    # bands never drop under the contact region, so the least sizes keep the height
    drawn = bitcell(**{name: 0.15 for name in EVEN})
    assert drawn.height == bitcell(**EVEN).height


def test_frame_refuses_a_narrow_device():
    with pytest.raises(DrawError):
        frame(pd=(0.10, 0.80))
    with pytest.raises(DrawError):
        frame(pu=(0.30, 0.145))


def run_cells(*argv):
    return subprocess.run([sys.executable, "-m", "botrell.cells", *argv], capture_output=True, text=True)


@pytest.mark.parametrize("argv, words", [
    (["bitcell", "--pd-q", "0.145"], "pd_q = 0.145 um is under the least 0.15"),
    (["bitcell", "--pu-qb", "-1"], "under the least"),
    (["bitcell", "--pg-q", "wide"], "'wide' is not a size in um"),
    (["bitcell", "--pd-q", ""], "is not a size in um"),
    (["bitcell", "--pd-q", "0.801"], "off the 0.005 um grid"),
    (["dummy", "--length", "0.135"], "minimum length"),
    (["strap", "--pd-q", "0.3"], "unrecognized arguments"),
    (["widget"], "invalid choice: 'widget'"),
    ([], "required"),
])
def test_command_writes_nothing_on_a_bad_request(tmp_path, argv, words):
    out = tmp_path / "out"
    result = run_cells(*argv, "--out", str(out)) if argv else run_cells()
    assert result.returncode != 0
    assert words in result.stderr
    assert not out.exists()


def test_command_draws_a_good_request(tmp_path):
    result = run_cells("bitcell", "--pd-q", "0.7", "--out", str(tmp_path))
    assert result.returncode == 0, result.stderr
    gds, lef = tmp_path / "gds" / "brl_bitcell.gds", tmp_path / "lef" / "brl_bitcell.lef"
    assert result.stdout.split() == [str(gds), str(lef)]
    expected = bitcell(pd_q=0.7)
    assert expected.height != bitcell().height
    assert f"SIZE {expected.width:g} BY {expected.height:g} ;" in lef.read_text()

    # read back
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.cell("brl_bitcell")
    drawn = channels(lambda layer: db.Region(top.begin_shapes_rec(layout.layer(*layer))).merged())
    assert sorted(width for _, _, width in drawn) == sorted(widths(expected, tmp_path).values())
    assert widths(expected, tmp_path)["pd_q"] == 0.7


@pytest.mark.parametrize("name", ["dummy", "strap", "vtswitch"])
def test_command_draws_each_cell(tmp_path, name):
    result = run_cells(name, "--out", str(tmp_path))
    assert result.returncode == 0, result.stderr
    written = sorted(path.relative_to(tmp_path).as_posix() for path in tmp_path.rglob("*") if path.is_file())
    assert written == [f"gds/brl_{name}.gds", f"lef/brl_{name}.lef"]


def test_generators_do_not_import_the_views():
    # views imports every generator, so a generator that imports views closes an import circle
    for path in sorted((ROOT / "src" / "botrell" / "cells").glob("*.py")):
        if path.name == "__main__.py":
            continue
        for node in ast.walk(ast.parse(path.read_text())):
            if isinstance(node, ast.Import):
                names = [alias.name for alias in node.names]
            elif isinstance(node, ast.ImportFrom):
                base = node.module or ""
                names = [base] + [f"{base}.{alias.name}".lstrip(".") for alias in node.names]
                if node.level == 2:
                    names = [f"botrell.{name}".rstrip(".") for name in names]
                elif node.level == 1:
                    names = [f"botrell.cells.{name}".rstrip(".") for name in names]
            else:
                continue
            assert not any(name == "botrell.views" or name.startswith("botrell.views.") for name in names), path.name

    loaded = subprocess.run([sys.executable, "-c", "import sys, botrell.cells.bitcell, botrell.cells.dummy, botrell.cells.strap; "
                             "print('botrell.views' in sys.modules)"], capture_output=True, text=True)
    assert loaded.stdout.strip() == "False", loaded.stderr


def test_dummy_has_the_bitcell_outline_and_devices(tmp_path):
    core, edge = bitcell(), dummy()
    assert (edge.width, edge.height, edge.site) == (core.width, core.height, core.site)
    renamed = [("VSS" if one.name == "WL" else one.name, one.layer, one.box) for one in core.pins]
    assert [(one.name, one.layer, one.box) for one in edge.pins] == renamed
    assert devices(edge, tmp_path) == devices(core, tmp_path)


def test_dummy_follows_the_bitcell_sizes():
    wide = bitcell(pu_q=1.0)
    assert dummy(**wide.sizes).height == wide.height
    assert dummy(**wide.sizes).sizes == wide.sizes


def test_dummy_strip_is_labelled_vss(tmp_path):
    for drawn, name in ((bitcell(), "WL"), (dummy(), "VSS")):
        layout, top = read_back(drawn, tmp_path)
        labels = [shape.text.string for shape in top.shapes(layout.layer(*rules.METAL3_TEXT)).each() if shape.is_text()]
        assert sorted(labels) == sorted([name, "VSS"])
        assert strip_of(drawn).name == name
    assert "WL" not in {one.name for one in dummy().pins}
    assert strip_of(dummy()).use == "GROUND"


def test_dummy_strip_ties_to_the_ground_lines(tmp_path):
    for drawn, ties in ((bitcell(), 0), (dummy(), 2)):
        grounds = [y for net, y in drawn.frame.lines() if net == "VSS"]
        region = regions(drawn, tmp_path)
        x0, _, x1, _ = strip_of(drawn).box
        on_ground = db.Region([db.Box(round(x0 * 1000), round((y - 0.1) * 1000), round(x1 * 1000), round((y + 0.1) * 1000))
                               for y in grounds])
        assert (region(rules.VIA2) & on_ground).count() == ties, drawn.cell.name


def test_dummy_pass_gates_and_qb_are_tied(tmp_path):
    for drawn in (bitcell(), dummy()):
        probe = nets(drawn, tmp_path)
        gate = {name: probe(rules.GATPOLY, x, y) for name, (x, y, _) in devices(drawn, tmp_path).items()}
        strip = probe(rules.METAL3, *centre(strip_of(drawn).box))
        lines = [(net, probe(rules.METAL2, 0.05, y)) for net, y in drawn.frame.lines()]
        ground = {found for net, found in lines if net == "VSS"}
        supply = [found for net, found in lines if net == "VDDC"]

        # pd_q's gate is qb, pd_qb's gate is q
        assert gate["pg_q"] == gate["pg_qb"] == strip
        q, qb = gate["pd_qb"], gate["pd_q"]
        assert q != qb
        assert len(ground) == 1 and supply[0] == supply[1]
        if drawn.cell.name == "brl_dummy":
            assert ground == {strip}
            assert qb == supply[0]
            assert q not in {*ground, *supply}
        else:
            assert strip not in {*ground, *supply}
            assert {q, qb}.isdisjoint({*ground, *supply})


@pytest.mark.parametrize("process, temp", [("tt", 27), ("ff", 125)])
def test_dummy_holds_one_state_without_nodeset(tmp_path, process, temp):
    schematic = (ROOT / "cells" / "brl_dummy.spice").read_text()
    ports, _ = spice.subcircuit(schematic, "brl_dummy")
    assert ports == ["BL", "BLB", "VDDC", "VSS"]
    deck = "\n".join([
        "edge dummy operating point", spice.corner_header(process, temp), schematic,
        "x1 bl blb vddc 0 brl_dummy", "vdd vddc 0 1.2", "vbl bl 0 1.2", "vblb blb 0 1.2",
        ".control", "op", "print v(x1.q)", "print -i(vdd)", ".endc", ".end", ""])
    log = spice.run(tmp_path, "dummy", deck)
    values = spice.printed(log, ["v(x1.q)", "-i(vdd)"])
    assert abs(values["v(x1.q)"]) < 0.01
    assert 0 < values["-i(vdd)"] < 20e-9


# periphery

def schematic_channels(name):
    """(w, l) of every device in cells/NAME.spice."""
    text = (ROOT / "cells" / f"{name}.spice").read_text()
    return sorted((float(w), float(l)) for w, l in re.findall(r"^x\S+ .* w=([\d.]+)u l=([\d.]+)u", text, re.M))


def periphery_channels(drawn, tmp_path):
    """(width, length) of every channel, whose gate runs along x."""
    region = regions(drawn, tmp_path)
    boxes = [piece.bbox() for piece in (region(rules.ACTIV) & region(rules.GATPOLY)).each()]
    return sorted((round(box.width() / 1000, 3), round(box.height() / 1000, 3)) for box in boxes)


@pytest.mark.parametrize("name", PERIPHERY)
def test_periphery_widths_follow_the_schematic(tmp_path, name):
    draw = PERIPHERY[name]
    found = schematic_channels(name)
    assert len(found) == (2 if name == "brl_precharge" else 1)
    assert periphery_channels(draw(), tmp_path) == found
    assert periphery_channels(draw(width=0.8), tmp_path) == [(0.8, 0.13)] * len(found)


@pytest.mark.parametrize("width, words", [
    (0.295, "under the least"), (3.005, "at most 3 um"), ("1.5", "must be a number"), (True, "must be a number"),
])
@pytest.mark.parametrize("name", PERIPHERY)
def test_periphery_refuses_a_bad_width(name, width, words):
    with pytest.raises(DrawError, match=words):
        PERIPHERY[name](width=width)


def test_precharge_least_width():
    assert precharge(width=0.5).sizes == {"width": 0.5}
    with pytest.raises(DrawError, match="under the least 0.5 um"):
        precharge(width=0.495)


@pytest.mark.parametrize("name", PERIPHERY)
def test_periphery_follows_the_row_frame(name):
    rows = bitcell(**EVEN).frame
    drawn = PERIPHERY[name](rows=rows)
    assert drawn.height == rows.height
    lines = sorted(one.box[1] + 0.1 for one in drawn.pins if one.name in ("BL", "BLB"))
    assert [round(y, 3) for y in lines] == [rows.bitline, round(rows.height - rows.bitline, 3)]


@pytest.mark.parametrize("name", PERIPHERY)
def test_periphery_pins_on_their_metals(tmp_path, name):
    drawn = PERIPHERY[name]()
    assert drawn.site == ""
    found = {one.name: one for one in drawn.pins}
    assert len(drawn.pins) == 4 and sorted(found) == ["BL", "BLB", "PCH_B", "VDD"]
    for port, y in (("BL", 0.42), ("BLB", 3.94)):
        one = found[port]
        assert (one.layer, one.box[0], one.box[2], centre(one.box)[1]) == (rules.METAL2, 0, drawn.width, y), port
    for port in ("VDD", "PCH_B"):
        assert (found[port].layer, found[port].box[1], found[port].box[3]) == (rules.METAL3, 0, drawn.height), port
    assert (found["VDD"].use, found["PCH_B"].direction) == ("POWER", "INPUT")

    # drawn, and on four nets
    region = regions(drawn, tmp_path)
    for one in drawn.pins:
        box = db.Box(*(round(value * 1000) for value in one.box))
        assert (db.Region(box) - region(one.layer)).is_empty(), one.name
    probe = nets(drawn, tmp_path)
    assert len({probe(one.layer, *centre(one.box)) for one in drawn.pins}) == 4


@pytest.mark.parametrize("name", PERIPHERY)
def test_periphery_well_covers_the_p_diffusion(tmp_path, name):
    drawn = PERIPHERY[name]()
    region = regions(drawn, tmp_path)
    well = region(rules.NWELL)
    assert (well ^ db.Region(db.Box(0, 0, round(drawn.width * 1000), round(drawn.height * 1000)))).is_empty()
    diffusion = region(rules.ACTIV) & region(rules.PSD)
    assert not diffusion.is_empty()
    assert (diffusion.sized(round(rules.NW_C * 1000)) - well).is_empty()

    # n+ tie inside
    tie = region(rules.ACTIV) - region(rules.PSD)
    assert not tie.is_empty() and (tie - well).is_empty()


# test switches

def test_vtswitch_fills_the_well_gap():
    drawn = vtswitch()
    assert (drawn.width, drawn.height, drawn.site) == (rules.NW_B1, bitcell().height, "")
    assert drawn.area == pytest.approx(7.848)
    assert vtswitch(rows=bitcell(**EVEN).frame).height == bitcell(**EVEN).height


def test_vtswitch_pins_on_their_metals(tmp_path):
    drawn = vtswitch()
    found = {one.name: one for one in drawn.pins}
    assert [one.name for one in drawn.pins] == ["BL", "BLB", "VT", "TPCH", "TPCH_B", "VSS"]
    for port, y in (("BL", 0.42), ("BLB", 3.94)):
        one = found[port]
        assert (one.layer, one.box[0], one.box[2], centre(one.box)[1]) == (rules.METAL2, 0, drawn.width, y), port
    lines = sorted((found[port].box for port in ("VT", "TPCH", "TPCH_B", "VSS")))
    assert sorted(("VT", "TPCH", "TPCH_B", "VSS"), key=lambda port: found[port].box[0]) == ["TPCH_B", "TPCH", "VSS", "VT"]
    for box in lines:
        assert (round(box[2] - box[0], 3), box[1], box[3]) == (0.2, 0, drawn.height)
    assert all(round(right[0] - left[2], 3) >= rules.MN_B for left, right in zip(lines, lines[1:]))
    assert [(found[port].direction, found[port].use) for port in ("VT", "TPCH", "TPCH_B", "VSS")] == [
        ("INOUT", "SIGNAL"), ("INPUT", "SIGNAL"), ("INPUT", "SIGNAL"), ("INOUT", "GROUND")]

    # drawn, and on six nets
    region = regions(drawn, tmp_path)
    for one in drawn.pins:
        box = db.Box(*(round(value * 1000) for value in one.box))
        assert (db.Region(box) - region(one.layer)).is_empty(), one.name
    probe = nets(drawn, tmp_path)
    assert len({probe(one.layer, *centre(one.box)) for one in drawn.pins}) == 6


@pytest.mark.parametrize("sizes", [{}, {"main": 0.55, "dummy": 0.55}, {"main": 0.15}])
def test_vtswitch_keeps_clear_of_the_neighbours_wells(tmp_path, sizes):
    drawn = vtswitch(**sizes)
    region = regions(drawn, tmp_path)
    assert region(rules.NWELL).is_empty()
    tie = region(rules.ACTIV) & region(rules.PSD)
    devices = region(rules.ACTIV) - region(rules.PSD)
    assert not tie.is_empty() and not devices.is_empty()
    for found, space in ((devices, rules.NW_D), (tie, rules.NW_F)):
        box = found.bbox()
        assert box.left / 1000 >= space and drawn.width - box.right / 1000 >= space


def test_vtswitch_widths_follow_the_schematic(tmp_path):
    found = schematic_channels("brl_vtswitch")
    assert found == [(0.15, 0.13), (0.15, 0.13), (0.35, 0.13), (0.35, 0.13)]
    assert periphery_channels(vtswitch(), tmp_path) == found
    assert vtswitch().sizes == {"main": 0.35, "dummy": 0.15}
    assert periphery_channels(vtswitch(main=0.55, dummy=0.55), tmp_path) == [(0.55, 0.13)] * 4
    assert periphery_channels(vtswitch(main=0.3, dummy=0.2), tmp_path) == [(0.2, 0.13)] * 2 + [(0.3, 0.13)] * 2


@pytest.mark.parametrize("sizes, words", [
    ({"main": 0.145}, "under the least 0.15"), ({"dummy": 0.555}, "at most 0.55 um"), ({"main": "0.25"}, "must be a number"),
])
def test_vtswitch_refuses_a_bad_width(sizes, words):
    with pytest.raises(DrawError, match=words):
        vtswitch(**sizes)

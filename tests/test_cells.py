import subprocess
from pathlib import Path
import sys

import klayout.db as db
import pytest

from botrell import rules, spice
from botrell.cells.bitcell import bitcell
from botrell.cells.dummy import dummy
from botrell.cells.frame import frame
from botrell.cells.strap import strap
from botrell.layout import DrawError, write_gds


def regions(drawn, tmp_path):
    path = write_gds([drawn.cell], tmp_path / "cell.gds")
    layout = db.Layout()
    layout.read(str(path))
    top = layout.cell(drawn.cell.name)
    return lambda layer: db.Region(top.begin_shapes_rec(layout.layer(*layer))).merged()


def gate_widths(drawn, tmp_path):
    """(x centre, width along the gate) of every channel, in um."""
    region = regions(drawn, tmp_path)
    gates = region(rules.ACTIV) & region(rules.GATPOLY)
    return sorted((round(box.center().x / 1000, 3), round(box.height() / 1000, 3)) for box in (one.bbox() for one in gates.each()))


def test_nominal_cell_size():
    drawn = bitcell()
    assert (drawn.width, drawn.height) == (2.55, 3.005)
    assert drawn.area == pytest.approx(7.66275)
    assert {one.name for one in drawn.pins} == {"BL", "BLB", "WL", "VDDC", "VSS"}


def test_drawn_widths_follow_the_sizes(tmp_path):
    widths = [width for _, width in gate_widths(bitcell(), tmp_path)]
    assert sorted(widths) == [0.15, 0.15, 0.4, 0.4, 0.8, 0.8]


@pytest.mark.parametrize("sizes, side, expected", [({"pd_q": 0.15}, "q", 0.15), ({"pu_q": 1.0}, "q", 1.0), ({"pd_qb": 0.15}, "qb", 0.15)])
def test_one_device_changes_alone(tmp_path, sizes, side, expected):
    drawn = bitcell(**sizes)
    widths = gate_widths(drawn, tmp_path)
    middle = drawn.width / 2
    mine = [width for x, width in widths if (x < middle) == (side == "q")]
    theirs = [width for x, width in widths if (x < middle) != (side == "q")]
    assert expected in mine
    assert sorted(theirs) == [0.15, 0.4, 0.8]


def test_strap_follows_the_row_frame():
    wide = bitcell(pu_q=1.0)
    assert wide.height > bitcell().height
    assert strap(wide.frame).height == wide.height
    assert strap().height == bitcell().height
    assert strap().width == 0.8


def test_well_runs_edge_to_edge(tmp_path):
    for drawn in (bitcell(), strap()):
        well = regions(drawn, tmp_path)(rules.NWELL)
        assert well.count() == 1
        box = well.bbox()
        assert box.left <= 0 and box.right >= round(drawn.width * 1000)


@pytest.mark.parametrize("sizes, words", [
    ({"pd_q": 0.145}, "under the least 0.15"),
    ({"pg_qb": -0.4}, "under the least"),
    ({"pu_q": "0.15"}, "must be a number"),
    ({"pd_qb": float("nan")}, "finite"),
    ({"pg_q": 0.4025}, "off the 0.005 um grid"),
    ({"length": 0.2}, "minimum length"),
])
def test_bad_requests_fail(sizes, words):
    with pytest.raises(DrawError, match=words):
        bitcell(**sizes)


def test_frame_refuses_a_narrow_device():
    with pytest.raises(DrawError):
        frame(pd=(0.10, 0.80))


@pytest.mark.parametrize("argv", [["--pd-q", "0.1"], ["--pu-qb", "-1"], ["--pg-q", "wide"], ["--pd-q", "0.801"]])
def test_command_writes_nothing_on_a_bad_request(tmp_path, argv):
    out = tmp_path / "out"
    result = subprocess.run([sys.executable, "-m", "botrell.cells.bitcell", *argv, "--out", str(out)], capture_output=True, text=True)
    assert result.returncode != 0
    assert result.stderr.strip()
    assert not out.exists()


def test_command_draws_a_good_request(tmp_path):
    result = subprocess.run([sys.executable, "-m", "botrell.cells.bitcell", "--pd-q", "0.7", "--out", str(tmp_path)], capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert (tmp_path / "gds" / "brl_bitcell.gds").stat().st_size > 0
    assert "SIZE 2.55 BY 3.005 ;" in (tmp_path / "lef" / "brl_bitcell.lef").read_text()


def test_dummy_has_the_bitcell_outline_and_devices(tmp_path):
    core, edge = bitcell(), dummy()
    assert (edge.width, edge.height, edge.site) == (core.width, core.height, core.site)
    assert [(one.name, one.box) for one in edge.pins] == [(one.name, one.box) for one in core.pins]
    assert gate_widths(edge, tmp_path) == gate_widths(core, tmp_path)


def test_dummy_follows_the_bitcell_sizes():
    wide = bitcell(pu_q=1.0)
    assert dummy(**wide.sizes).height == wide.height
    assert dummy(**wide.sizes).sizes == wide.sizes


def test_dummy_word_line_reaches_no_gate(tmp_path):
    for drawn, contacts in ((bitcell(), 2), (dummy(), 0)):
        region = regions(drawn, tmp_path)
        line = [one.box for one in drawn.pins if one.name == "WL"][0]
        track = db.Region(db.Box(*(round(value * 1000) for value in line)))
        assert (region(rules.CONT) & track).count() == contacts


def test_dummy_pass_gates_and_qb_are_tied(tmp_path):
    drawn = dummy()
    region = regions(drawn, tmp_path)
    rails = {one.name: db.Region(db.Box(*(round(value * 1000) for value in one.box))) for one in drawn.pins if one.layer == rules.METAL1}

    # both pass gates' poly runs to a contact in the VSS rail on a cell edge
    poly = region(rules.GATPOLY)
    in_rail = region(rules.CONT).interacting(rails["VSS"])
    tied = poly.interacting(in_rail)
    assert tied.count() == 2
    assert sorted(round(piece.bbox().center().x / 1000, 3) for piece in in_rail.each()) == [0.0, 1.275, 2.55]
    assert (tied & region(rules.ACTIV)).count() == 2

    # the qb spine is one piece with the VDDC rail, the q spine is not
    metal = region(rules.METAL1)
    rail = metal.interacting(rails["VDDC"])
    spines = [piece for piece in (region(rules.CONT) & region(rules.ACTIV)).each() if 2.3 < piece.bbox().center().y / 1000 < 2.6]
    joined = [rail.interacting(db.Region(piece)).count() == 1 for piece in sorted(spines, key=lambda one: one.bbox().left)]
    assert joined == [False, True]


@pytest.mark.parametrize("process, temp", [("tt", 27), ("ff", 125)])
def test_dummy_holds_one_state_without_nodeset(tmp_path, process, temp):
    schematic = (Path(__file__).resolve().parents[1] / "cells" / "brl_dummy.spice").read_text()
    deck = "\n".join([
        "edge dummy operating point", spice.corner_header(process, temp), schematic,
        "x1 bl blb wl vddc 0 brl_dummy", "vdd vddc 0 1.2", "vbl bl 0 1.2", "vblb blb 0 1.2", "vwl wl 0 1.2",
        ".control", "op", "print v(x1.q)", "print -i(vdd)", ".endc", ".end", ""])
    log = spice.run(tmp_path, "dummy", deck)
    values = spice.printed(log, ["v(x1.q)", "-i(vdd)"])
    assert abs(values["v(x1.q)"]) < 0.01
    assert 0 < values["-i(vdd)"] < 20e-9

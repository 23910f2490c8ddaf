import re
from pathlib import Path

import klayout.db as db
import pytest

from botrell import rules
from botrell.cells import tvgen
from botrell.layout import DrawError, write_gds

ROOT = Path(__file__).resolve().parents[1]


@pytest.fixture(scope="module")
def drawn():
    return tvgen.tvgen()


@pytest.fixture(scope="module")
def layout(drawn, tmp_path_factory):
    path = write_gds([drawn.cell], tmp_path_factory.mktemp("tvgen") / "brl_tvgen.gds")
    found = db.Layout()
    found.read(str(path))
    return found, found.cell(tvgen.NAME)


def elements(text):
    """(name, nodes, model, params) of every device line."""
    found = []
    for line in text.splitlines():
        if line.startswith("x"):
            words = line.split()
            model = next(n for n, word in enumerate(words) if word in ("rppd", "sg13_lv_nmos", "sg13_lv_pmos"))
            found.append((words[0], words[1:model], words[model], dict(w.split("=") for w in words[model + 1:])))
    return found


# schematic

def test_committed_schematic_is_the_generated_one():
    assert (ROOT / "cells/brl_tvgen.spice").read_text() == tvgen.netlist()


def test_ladder_is_one_chain_of_equal_units_from_vddt_to_the_enable():
    units = [e for e in elements(tvgen.netlist()) if e[2] == "rppd" and e[1][0] != e[1][1]]
    assert len(units) == 64
    assert {(e[3]["w"], e[3]["l"]) for e in units} == {("10u", "0.5u")}
    below = {e[1][0]: e[1][1] for e in units}
    node, count = "VDDT", 0
    while node in below:
        node, count = below[node], count + 1
    assert (node, count) == ("tap0", 64)
    enable = [e for e in elements(tvgen.netlist()) if e[0].startswith("xenable")]
    assert {tuple(e[1]) for e in enable} == {("tap0", "ten", "VSST", "VSS")}
    assert sum(float(e[3]["w"][:-1]) for e in enable) == pytest.approx(720)


def test_every_code_reaches_its_tap_in_its_mode():
    text = tvgen.netlist()
    for mode, taps in (("cs", tvgen.CELL_TAPS), ("bl", tvgen.BITLINE_TAPS)):
        for code, tap in enumerate(taps):
            gates = [e for e in elements(text) if e[0].startswith(f"xtg_{mode}{code}_")]
            assert {e[1][0] for e in gates} == {f"tap{tap}"} and {e[1][2] for e in gates} == {"VT"}


def test_decoder_inputs_follow_the_code_bits():
    assert tvgen.code_inputs(0) == ["cb0", "cb1", "cb2"]
    assert tvgen.code_inputs(5) == ["CODE[0]", "cb1", "CODE[2]"]
    assert tvgen.code_inputs(6) == ["cb0", "CODE[1]", "CODE[2]"]


def test_no_device_ties_vsst_or_vddt_to_a_body():
    for name, nodes, model, _ in elements(tvgen.netlist()):
        assert nodes[-1] in ("VSS", "VDD"), name


def test_the_sizes_are_parameters():
    text = tvgen.netlist(tvgen.Sizes(enable_fingers=10))
    assert len([e for e in elements(text) if e[0].startswith("xenable")]) == 10


# layout

def test_pins_on_their_metals_and_edges(drawn):
    assert [one.name for one in drawn.pins] == list(tvgen.PORTS)
    by_name = {one.name: one for one in drawn.pins}
    assert by_name["VDDT"].layer == rules.METAL4 and by_name["VDDT"].box[1] == 0
    assert by_name["VSST"].layer == rules.METAL3 and by_name["VSST"].box[1] == 0
    for name in ("CODE[0]", "TEST", "MODE", "VT", "VDDC", "VDD"):
        assert by_name[name].box[3] == pytest.approx(drawn.height)
    assert by_name["VSS"].layer == rules.METAL1


def test_vsst_has_no_substrate_tie(layout):
    found, top = layout
    region = lambda layer: db.Region(top.begin_shapes_rec(found.layer(*layer))).merged()
    # every p+ tie lies in the ring or under a VSS rail, none under the VSST pin's strap
    ties = region(rules.ACTIV) & region(rules.PSD) - region(rules.GATPOLY)
    strap = db.Region(db.Box(23000, 0, 45000, 3200))
    assert (ties & strap - db.Region(db.Box(0, 0, 68000, 1200))).is_empty()


def test_outline_and_area(drawn):
    assert (drawn.width, drawn.height) == pytest.approx((72.53, 105.035))
    (x0, y0), (x1, y1) = drawn.cell.bounding_box()
    assert (x0, y0, x1, y1) == pytest.approx((0, 0, drawn.width, drawn.height))


def test_lines_too_close_are_refused():
    found = [("TEST", 10.0, 80.0), ("MODE", 10.4, 80.0)]
    with pytest.raises(DrawError, match="too close"):
        tvgen.check_lines(found, 105.0)
    tvgen.check_lines([("TEST", 10.0, 80.0), ("MODE", 10.41, 80.0)], 105.0)


def test_lines_of_one_net_may_meet():
    tvgen.check_lines([("VT", 10.0, 80.0), ("VT", 10.2, 80.0)], 105.0)


@pytest.mark.parametrize("taken", [[1.0, 2.0, 5.0], [5.0, 2.0, 1.0]])
def test_gaps_widest_first_in_either_order(taken):
    assert tvgen.gaps(taken, 0.5, 8.0) == [6.8, 3.5]


def test_gaps_under_the_least_are_left_out():
    assert tvgen.gaps([1.0, 2.1], 0.5, 2.6, least=1.2) == []


def test_a_shared_row_too_long_is_refused(monkeypatch):
    monkeypatch.setattr(tvgen, "MISC_GAP", 1.0)
    with pytest.raises(DrawError, match="shared row"):
        tvgen.tvgen()


def test_ladder_layers_match_the_kit_device(layout):
    found, top = layout
    body = db.Region(top.begin_shapes_rec(found.layer(*tvgen.POLYRES))).merged()
    assert body.count() == 68
    assert {(b.bbox().width(), b.bbox().height()) for b in body.each()} == {(10000, 500)}
    salblock = db.Region(top.begin_shapes_rec(found.layer(*tvgen.SALBLOCK))).merged()
    assert (body - salblock).is_empty()

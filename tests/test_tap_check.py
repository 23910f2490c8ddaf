from pathlib import Path

import gdstk
import pytest

from botrell import rules
from botrell.cells.strap import strap
from botrell.checks.tap import CheckError, check, main
from botrell.layout import write_gds

COMMITTED = Path(__file__).resolve().parents[1] / "cells" / "brl_strap.spice"
SCHEMATIC = ".subckt brl_strap BL BLB VDDC VSS\n.ends brl_strap\n"


def build(tmp_path, change=None, schematic=SCHEMATIC):
    drawn = strap()
    if change:
        change(drawn)
    gds = write_gds([drawn.cell], tmp_path / "strap.gds")
    spice = tmp_path / "strap.spice"
    spice.write_text(schematic)
    return gds, spice


def box(cell, layer, *corners):
    cell.add(gdstk.rectangle(corners[:2], corners[2:], layer=layer[0], datatype=layer[1]))


def remove(cell, layer, keep):
    """Drop the polygons of layer whose lower-left corner keep() refuses."""
    dropped = [one for one in cell.polygons if (one.layer, one.datatype) == layer and not keep(*one.bounding_box()[0])]
    cell.remove(*dropped)
    return dropped


def lines(drawn, net):
    return [y for name, y in drawn.frame.lines() if name == net]


def upright(drawn, net):
    """Centre x of the strap's Metal3 line of net."""
    x0, _, x1, _ = next(one.box for one in drawn.pins if one.layer == rules.METAL3 and one.name == net)
    return (x0 + x1) / 2


def test_drawn_strap_passes(tmp_path):
    gds, spice = build(tmp_path)
    assert check(gds, "brl_strap", spice) == []
    assert main([str(gds), "brl_strap", str(spice)]) == 0
    assert check(gds, "brl_strap", COMMITTED) == []


def test_swapped_ports_fail(tmp_path):
    gds, spice = build(tmp_path)
    faults = check(gds, "brl_strap", spice, substrate="VDDC", well="VSS")
    assert any("substrate tie" in fault and "is on VSS" in fault for fault in faults)
    assert any("n-well tie" in fault and "is on VDDC" in fault for fault in faults)


def test_short_fails(tmp_path):
    def bridge(drawn):
        middle = drawn.width / 2
        box(drawn.cell, rules.METAL1, middle - 0.1, lines(drawn, "VSS")[0], middle + 0.1, lines(drawn, "VDDC")[0])
    gds, spice = build(tmp_path, bridge)
    assert any("shorted" in fault for fault in check(gds, "brl_strap", spice))


def test_open_rail_fails(tmp_path):
    # lower VSS line cut either side of the tie's Via1, the left piece still on the Metal3 line
    def cut(drawn):
        y = lines(drawn, "VSS")[0]
        remove(drawn.cell, rules.METAL2, lambda x0, y0: abs(y0 + 0.1 - y) > 1e-6)
        drawn.cell.remove(*[one for one in drawn.cell.labels if one.text == "VSS" and abs(one.origin[1] - y) < 1e-6])
        box(drawn.cell, rules.METAL2, 0.0, y - 0.1, 0.55, y + 0.1)
        box(drawn.cell, rules.METAL2, 0.8, y - 0.1, drawn.width, y + 0.1)
        text = rules.METAL2_TEXT
        drawn.cell.add(gdstk.Label("VSS", (0.1, y), layer=text[0], texttype=text[1]),
                       gdstk.Label("VSS", (1.2, y), layer=text[0], texttype=text[1]))
    gds, spice = build(tmp_path, cut)
    faults = check(gds, "brl_strap", spice)
    assert any("VSS is open" in fault for fault in faults)
    assert any("substrate tie" in fault for fault in faults)
    assert any("Via1" in fault and "does not join Metal1 to Metal2" in fault for fault in faults)


@pytest.mark.parametrize("net, which, words", [
    ("VSS", [0], "the port VSS is open"),
    ("VSS", [1], "the port VSS is open"),
    ("VDDC", [0, 1], "the port VDDC is open"),
])
def test_strap_without_its_via2_is_open(tmp_path, net, which, words):
    def unvia(drawn):
        x = upright(drawn, net)
        ys = [lines(drawn, net)[n] for n in which]
        gone = remove(drawn.cell, rules.VIA2, lambda x0, y0: not any(abs(x0 + 0.095 - x) < 1e-6 and abs(y0 + 0.095 - y) < 1e-6 for y in ys))
        assert len(gone) == len(which)
    gds, spice = build(tmp_path, unvia)
    faults = check(gds, "brl_strap", spice)
    assert any(words in fault for fault in faults), faults


def test_one_supply_via2_is_not_the_only_path(tmp_path):
    # the n-well tie's Metal1 joins both VDDC lines, so one Via2 off the VDDC line leaves it whole
    def unvia(drawn):
        x, y = upright(drawn, "VDDC"), lines(drawn, "VDDC")[0]
        remove(drawn.cell, rules.VIA2, lambda x0, y0: abs(x0 + 0.095 - x) > 1e-6 or abs(y0 + 0.095 - y) > 1e-6)
    gds, spice = build(tmp_path, unvia)
    assert check(gds, "brl_strap", spice) == []


def test_strap_without_its_via1_is_open(tmp_path):
    def unvia(drawn):
        remove(drawn.cell, rules.VIA1, lambda x0, y0: y0 > lines(drawn, "VSS")[0])
    gds, spice = build(tmp_path, unvia)
    assert any("substrate tie" in fault and "an unlabelled net" in fault for fault in check(gds, "brl_strap", spice))


@pytest.mark.parametrize("layer, corners, fault", [
    (rules.METAL2, lambda drawn: (0.1, lines(drawn, "VSS")[0], 0.3, lines(drawn, "VDDC")[0]), "the ports VDDC and VSS are shorted"),
    (rules.METAL2, lambda drawn: (1.0, lines(drawn, "BL")[0], 1.2, lines(drawn, "VSS")[0]), "the ports BL and VSS are shorted"),
    (rules.METAL3, lambda drawn: (upright(drawn, "VSS"), 1.8, upright(drawn, "VDDC"), 2.0), "the ports VDDC and VSS are shorted"),
])
def test_bridge_shorts_two_ports(tmp_path, layer, corners, fault):
    gds, spice = build(tmp_path, lambda drawn: box(drawn.cell, layer, *corners(drawn)))
    assert [one for one in check(gds, "brl_strap", spice) if "shorted" in one] == [fault]


@pytest.mark.parametrize("where, words", [
    (lambda drawn: (1.1, lines(drawn, "BL")[0]), "does not join Metal2 to Metal3"),
    (lambda drawn: (upright(drawn, "VSS"), 1.88), "does not join Metal2 to Metal3"),
])
def test_stray_via2_fails(tmp_path, where, words):
    def stray(drawn):
        x, y = where(drawn)
        box(drawn.cell, rules.VIA2, x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    gds, spice = build(tmp_path, stray)
    faults = check(gds, "brl_strap", spice)
    assert any(words in fault and fault.startswith("the Via2") for fault in faults), faults


def test_label_off_its_metal_fails(tmp_path):
    def label(drawn):
        text = rules.METAL3_TEXT
        drawn.cell.add(gdstk.Label("VSS", (0.1, 1.88), layer=text[0], texttype=text[1]))
    gds, spice = build(tmp_path, label)
    assert any("label VSS at (0.1, 1.88) is on no Metal3" in fault for fault in check(gds, "brl_strap", spice))


def test_missing_label_fails(tmp_path):
    gds, spice = build(tmp_path, schematic=".subckt brl_strap BL BLB VDDC VSS WL\n.ends\n")
    assert any("WL has no label on metal" in fault for fault in check(gds, "brl_strap", spice))


def test_label_without_its_port_fails(tmp_path):
    gds, spice = build(tmp_path, schematic=".subckt brl_strap BL VDDC VSS\n.ends\n")
    assert "the label BLB names no port of the schematic" in check(gds, "brl_strap", spice)


@pytest.mark.parametrize("shapes, words", [
    ([(rules.ACTIV, 0.05, 0.62, 0.35, 0.86), (rules.CONT, 0.12, 0.65, 0.28, 0.81), (rules.METAL1, 0.1, 0.63, 0.3, 0.83)],
     "N+ in the substrate"),
    ([(rules.ACTIV, 0.05, 1.8, 0.35, 2.1), (rules.CONT, 0.12, 1.87, 0.28, 2.03), (rules.METAL1, 0.1, 1.85, 0.3, 2.05)],
     "P+ in the n-well"),
])
def test_junction_contact_fails(tmp_path, shapes, words):
    def junction(drawn):
        for layer, *corners in shapes:
            box(drawn.cell, layer, *corners)
    gds, spice = build(tmp_path, junction)
    assert any(words in fault for fault in check(gds, "brl_strap", spice))


def test_gate_fails(tmp_path):
    def gate(drawn):
        box(drawn.cell, rules.GATPOLY, 0.4, 0.1, 0.53, 0.7)
    gds, spice = build(tmp_path, gate)
    assert any("gate" in fault for fault in check(gds, "brl_strap", spice))


def test_no_tie_fails(tmp_path):
    gds, spice = build(tmp_path, lambda drawn: remove(drawn.cell, rules.CONT, lambda x0, y0: False))
    faults = check(gds, "brl_strap", spice)
    assert "no substrate tie reaches VSS" in faults and "no n-well tie reaches VDDC" in faults


@pytest.mark.parametrize("schematic, words", [
    ("* nothing here\n", "no .subckt brl_strap"),
    (".subckt brl_strap BL BLB VDDC VSS\nxm a b c d sg13_lv_nmos w=1u l=0.13u\n.ends\n", "holds no element"),
    (".subckt brl_strap BL BLB VDDC VSS\n", "no .ends"),
    (".subckt brl_strap\n.ends\n", "no plain port list"),
    (".subckt brl_strap BL BLB VDDC\n.ends\n", "VSS is no port"),
])
def test_garbled_schematic_cannot_run(tmp_path, schematic, words):
    gds, spice = build(tmp_path, schematic=schematic)
    with pytest.raises(CheckError, match=words):
        check(gds, "brl_strap", spice)


def test_missing_inputs_cannot_run(tmp_path):
    gds, spice = build(tmp_path)
    with pytest.raises(CheckError, match="cannot read"):
        check(tmp_path / "none.gds", "brl_strap", spice)
    with pytest.raises(CheckError, match="no cell"):
        check(gds, "brl_other", spice)
    with pytest.raises(CheckError, match="cannot read the schematic"):
        check(gds, "brl_strap", tmp_path / "none.spice")
    with pytest.raises(CheckError, match="GND is no port"):
        check(gds, "brl_strap", spice, substrate="GND")
    (tmp_path / "junk.gds").write_bytes(b"not a layout")
    with pytest.raises(CheckError):
        check(tmp_path / "junk.gds", "brl_strap", spice)
    assert main([str(tmp_path / "none.gds"), "brl_strap", str(spice)]) == 2

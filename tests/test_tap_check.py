import gdstk
import pytest

from botrell import rules
from botrell.cells.strap import strap
from botrell.checks.tap import CheckError, check, main
from botrell.layout import write_gds

SCHEMATIC = ".subckt brl_strap VDDC VSS WL\n.ends brl_strap\n"


def build(tmp_path, change=None, schematic=SCHEMATIC):
    drawn = strap()
    if change:
        change(drawn.cell)
    gds = write_gds([drawn.cell], tmp_path / "strap.gds")
    spice = tmp_path / "strap.spice"
    spice.write_text(schematic)
    return gds, spice


def box(cell, layer, *corners):
    cell.add(gdstk.rectangle(corners[:2], corners[2:], layer=layer[0], datatype=layer[1]))


def test_drawn_strap_passes(tmp_path):
    gds, spice = build(tmp_path)
    assert check(gds, "brl_strap", spice) == []
    assert main([str(gds), "brl_strap", str(spice)]) == 0


def test_swapped_ports_fail(tmp_path):
    gds, spice = build(tmp_path)
    faults = check(gds, "brl_strap", spice, substrate="VDDC", well="VSS")
    assert any("substrate tie" in fault and "is on VSS" in fault for fault in faults)
    assert any("n-well tie" in fault and "is on VDDC" in fault for fault in faults)


def test_short_fails(tmp_path):
    gds, spice = build(tmp_path, lambda cell: box(cell, rules.METAL1, 0.05, 0.0, 0.15, 0.40))
    assert any("shorted" in fault for fault in check(gds, "brl_strap", spice))


def test_open_rail_fails(tmp_path):
    def cut(cell):
        kept = [one for one in cell.polygons if (one.layer, one.datatype) != rules.METAL1 or one.bounding_box()[0][1] > 0]
        cell.remove(*cell.polygons)
        cell.add(*kept)
        box(cell, rules.METAL1, 0.0, -0.1, 0.3, 0.1)
        box(cell, rules.METAL1, 0.5, -0.1, 0.8, 0.1)
        cell.add(gdstk.Label("VSS", (0.7, 0.0), layer=8, texttype=25), gdstk.Label("VSS", (0.1, 0.0), layer=8, texttype=25))
    gds, spice = build(tmp_path, cut)
    faults = check(gds, "brl_strap", spice)
    assert any("VSS is open" in fault for fault in faults)
    assert any("substrate tie" in fault for fault in faults)


def test_strap_without_its_via_is_open(tmp_path):
    def unvia(cell):
        kept = [one for one in cell.polygons if (one.layer, one.datatype) != rules.VIA1 or one.bounding_box()[0][1] > 1]
        cell.remove(*cell.polygons)
        cell.add(*kept)
    gds, spice = build(tmp_path, unvia)
    assert any("VSS is open" in fault for fault in check(gds, "brl_strap", spice))


def test_via_short_between_straps_fails(tmp_path):
    def bridge(cell):
        box(cell, rules.METAL2, 0.2, 1.0, 0.6, 1.2)
    gds, spice = build(tmp_path, bridge)
    assert any("VSS and VDDC are shorted" in fault or "VDDC and VSS are shorted" in fault for fault in check(gds, "brl_strap", spice))


def test_missing_label_fails(tmp_path):
    gds, spice = build(tmp_path, schematic=".subckt brl_strap VDDC VSS WL BL\n.ends\n")
    assert any("BL has no label on metal" in fault for fault in check(gds, "brl_strap", spice))


def test_junction_contact_fails(tmp_path):
    def junction(cell):
        box(cell, rules.ACTIV, 0.25, 0.6, 0.55, 0.9)
        box(cell, rules.CONT, 0.32, 0.67, 0.48, 0.83)
        box(cell, rules.METAL1, 0.3, 0.65, 0.5, 0.85)
    gds, spice = build(tmp_path, junction)
    assert any("N+ in the substrate" in fault for fault in check(gds, "brl_strap", spice))


def test_gate_fails(tmp_path):
    def gate(cell):
        box(cell, rules.GATPOLY, 0.335, -0.3, 0.465, 0.3)
    gds, spice = build(tmp_path, gate)
    assert any("gate" in fault for fault in check(gds, "brl_strap", spice))


def test_no_tie_fails(tmp_path):
    def strip(cell):
        kept = [one for one in cell.polygons if (one.layer, one.datatype) != rules.CONT]
        cell.remove(*cell.polygons)
        cell.add(*kept)
    gds, spice = build(tmp_path, strip)
    faults = check(gds, "brl_strap", spice)
    assert "no substrate tie reaches VSS" in faults and "no n-well tie reaches VDDC" in faults


@pytest.mark.parametrize("schematic, words", [
    ("* nothing here\n", "no .subckt brl_strap"),
    (".subckt brl_strap VDDC VSS WL\nxm a b c d sg13_lv_nmos w=1u l=0.13u\n.ends\n", "holds no element"),
    (".subckt brl_strap VDDC VSS WL\n", "no .ends"),
    (".subckt brl_strap\n.ends\n", "no plain port list"),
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
    (tmp_path / "junk.gds").write_bytes(b"not a layout")
    with pytest.raises(CheckError):
        check(tmp_path / "junk.gds", "brl_strap", spice)
    assert main([str(tmp_path / "none.gds"), "brl_strap", str(spice)]) == 2

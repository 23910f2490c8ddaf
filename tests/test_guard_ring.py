import gdstk
import pytest

from botrell import rules
from botrell.cells.ring import ring
from botrell.checks.guard_ring import check, main
from botrell.checks.tap import CheckError
from botrell.compiler import tiler
from botrell.compiler.compile import compile_array
from botrell.layout import DrawError, write_gds

OUTER = (0.0, 0.0, 6.0, 6.0)
SAYS = "no closed pSD Activ ring"


def box(cell, layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))


def label(cell, text, layer, x, y):
    cell.add(gdstk.Label(text, (x, y), layer=layer[0], texttype=layer[1]))


def cut(cell, layers, x0, y0, x1, y1):
    """Take a box out of every polygon on layers."""
    for layer in layers:
        kept = [one for one in cell.polygons if (one.layer, one.datatype) == layer]
        cell.remove(*kept)
        hole = gdstk.rectangle((x0, y0), (x1, y1))
        cell.add(*gdstk.boolean(kept, hole, "not", layer=layer[0], datatype=layer[1]))


def device(cell, x=2.5, y=2.0):
    box(cell, rules.ACTIV, x, y, x + 1.0, y + 2.0)
    box(cell, rules.GATPOLY, x + 0.435, y - 0.2, x + 0.565, y + 2.2)


def build(tmp_path, *draws, name="blk"):
    cell = gdstk.Cell(name)
    for draw in draws:
        draw(cell)
    return write_gds([cell], tmp_path / f"{name}.gds")


def good(cell):
    ring(cell, OUTER)
    device(cell)


def faults_of(tmp_path, *draws, **options):
    faults, _ = check(build(tmp_path, *draws), "blk", **options)
    return faults


def test_good_ring_passes(tmp_path, capsys):
    gds = build(tmp_path, good)
    faults, summary = check(gds, "blk")
    assert faults == []
    assert "narrowest 1 um" in summary and "on VSS" in summary and "around 1 Activ shapes" in summary
    assert main([str(gds), "blk"]) == 0
    assert "guard ring: blk: PASS" in capsys.readouterr().out


def test_ring_with_a_gap_fails_where_it_is_open(tmp_path):
    def gap(cell):
        cut(cell, (rules.ACTIV, rules.PSD, rules.METAL1, rules.CONT), -0.1, 2.5, 1.1, 3.0)
    faults = faults_of(tmp_path, good, gap)
    assert faults == [f"{SAYS}: the ring around (0, 0)-(6, 6) is open at (0, 2.5)-(1, 3)"]


def test_ring_with_a_gap_in_its_implant_fails(tmp_path):
    def gap(cell):
        cut(cell, (rules.PSD,), 4.0, 4.5, 4.5, 6.1)
    faults = faults_of(tmp_path, good, gap)
    assert faults == [f"{SAYS}: the ring around (0, 0)-(6, 6) is open at (4, 5)-(4.5, 6)"]


def test_ring_just_too_narrow_fails(tmp_path):
    def narrow(cell):
        ring(cell, OUTER, width=0.95)
        device(cell)
    faults = faults_of(tmp_path, narrow)
    assert len(faults) == 1 and "the ring is 0.95 um wide at" in faults[0] and "under 1 um" in faults[0]


def test_ring_at_the_least_width_of_a_stricter_limit_fails(tmp_path):
    faults = faults_of(tmp_path, good, width=1.05)
    assert len(faults) == 1 and "the ring is 1 um wide" in faults[0]


def unequal(left, right):
    """A ring whose left and right sides differ in width."""
    def draw(cell):
        x0, y0, x1, y1 = OUTER
        for layer in (rules.ACTIV, rules.METAL1):
            box(cell, layer, x0, y0, x1, y0 + 1.2)
            box(cell, layer, x0, y1 - 1.2, x1, y1)
            box(cell, layer, x0, y0, x0 + left, y1)
            box(cell, layer, x1 - right, y0, x1, y1)
        box(cell, rules.PSD, x0 - 0.03, y0 - 0.03, x1 + 0.03, y1 + 0.03)
        for x in (x0 + left / 2, x1 - right / 2):
            for y in (1.0, 3.0, 5.0):
                box(cell, rules.CONT, x - 0.08, y - 0.08, x + 0.08, y + 0.08)
        label(cell, "VSS", rules.METAL1_TEXT, x0 + left / 2, 3.0)
        device(cell)
    return draw


@pytest.mark.parametrize("left, right, side", [(0.95, 1.1, "left"), (1.1, 0.95, "right")])
def test_narrowest_of_unequal_sides_is_reported(tmp_path, left, right, side):
    faults = faults_of(tmp_path, unequal(left, right))
    where = "(0, 1.2)-(0.95, 4.8)" if side == "left" else "(5.05, 1.2)-(6, 4.8)"
    assert faults == [f"the ring is 0.95 um wide at {where}, under 1 um"]


@pytest.mark.parametrize("left, right", [(1.0, 1.2), (1.2, 1.0)])
def test_unequal_sides_over_the_limit_pass_with_the_narrowest(tmp_path, left, right):
    faults, summary = check(build(tmp_path, unequal(left, right)), "blk")
    assert faults == [] and "narrowest 1 um" in summary


def test_ring_on_the_wrong_net_fails(tmp_path):
    def wrong(cell):
        ring(cell, OUTER, net="VDDC")
        device(cell)
    assert faults_of(tmp_path, wrong) == ["the ring is on VDDC, not VSS (label at (3, 0.5))"]


def test_ring_shorted_to_another_net_fails(tmp_path):
    def short(cell):
        box(cell, rules.VIA1, 0.405, 2.905, 0.595, 3.095)
        box(cell, rules.METAL2, 0.3, 2.8, 2.0, 3.2)
        label(cell, "VDDC", rules.METAL2_TEXT, 1.5, 3.0)
    faults = faults_of(tmp_path, good, short)
    assert faults == ["the ring's net carries VSS and VDDC, a short (label VDDC at (1.5, 3))"]


def test_ring_without_a_label_fails(tmp_path):
    def bare(cell):
        cell.remove(*cell.labels)
    assert faults_of(tmp_path, good, bare) == ["the ring's Metal1 reaches no label of blk; it must carry VSS"]


def test_label_of_a_subcell_does_not_name_the_ring(tmp_path):
    cell, inner = gdstk.Cell("blk"), gdstk.Cell("sub")
    good(cell)
    cell.remove(*cell.labels)
    label(inner, "VSS", rules.METAL1_TEXT, 3.0, 0.5)
    cell.add(gdstk.Reference(inner))
    gds = write_gds([cell, inner], tmp_path / "blk.gds")
    faults, _ = check(gds, "blk")
    assert faults == ["the ring's Metal1 reaches no label of blk; it must carry VSS"]


def test_ring_without_contacts_fails(tmp_path):
    def bare(cell):
        cell.remove(*[one for one in cell.polygons if (one.layer, one.datatype) == rules.CONT])
    assert faults_of(tmp_path, good, bare) == ["the ring has no contact"]


def test_ring_contacts_without_metal_fail(tmp_path):
    def bare(cell):
        cut(cell, (rules.METAL1,), -0.1, 2.0, 1.1, 4.0)
    faults = faults_of(tmp_path, good, bare)
    assert len(faults) == 1 and faults[0].startswith("ring contacts have no Metal1 over them at (0.08, 1.9)-(0.24, 2.06), ")


def test_device_outside_the_ring_fails(tmp_path):
    def outside(cell):
        box(cell, rules.ACTIV, 7.0, 1.0, 8.0, 2.0)
    assert faults_of(tmp_path, good, outside) == ["Activ lies outside the ring at (7, 1)-(8, 2)"]


def test_activ_touching_the_ring_without_implant_fails(tmp_path):
    def spur(cell):
        box(cell, rules.ACTIV, 6.0, 2.0, 6.5, 2.5)
    assert faults_of(tmp_path, good, spur) == ["Activ lies outside the ring at (6.03, 2)-(6.5, 2.5)"]


def test_ring_in_n_well_fails(tmp_path):
    def well(cell):
        box(cell, rules.NWELL, 4.0, -0.5, 6.5, 1.5)
    faults = faults_of(tmp_path, good, well)
    assert faults == ["the ring lies in n-well at (4, 0)-(6, 1.5), where pSD Activ ties no substrate"]


@pytest.mark.parametrize("outer_first", [True, False])
def test_nested_rings_count_the_outer_one(tmp_path, outer_first):
    def rings(cell):
        order = [(-3.0, -3.0, 9.0, 9.0), OUTER]
        for one in order if outer_first else order[::-1]:
            ring(cell, one)
        device(cell)
    faults, summary = check(build(tmp_path, rings), "blk")
    assert faults == [] and summary.startswith("ring (-3, -3)-(9, 9)")


@pytest.mark.parametrize("big_first", [True, False])
def test_two_rings_side_by_side_fail(tmp_path, big_first):
    def rings(cell):
        order = [OUTER, (7.0, 0.0, 12.5, 5.5)]
        for one in order if big_first else order[::-1]:
            ring(cell, one)
        device(cell)
    faults = faults_of(tmp_path, rings)
    assert faults == ["Activ lies outside the ring at (7, 0)-(12.5, 5.5)"]


def test_no_ring_fails(tmp_path):
    assert faults_of(tmp_path, device) == [f"{SAYS}: there is no pSD Activ at all"]


def test_ties_that_enclose_nothing_fail(tmp_path):
    def tie(cell):
        device(cell)
        box(cell, rules.ACTIV, 0.0, 0.0, 1.0, 1.0)
        box(cell, rules.PSD, -0.03, -0.03, 1.03, 1.03)
    assert faults_of(tmp_path, tie) == [f"{SAYS}: no pSD Activ encloses the Activ, which spans (0, 0)-(3.5, 4)"]


def test_missing_file_fails(tmp_path, capsys):
    assert main([str(tmp_path / "none.gds"), "blk"]) == 2
    assert "cannot run: cannot read" in capsys.readouterr().err


def test_missing_cell_fails(tmp_path, capsys):
    gds = build(tmp_path, good)
    assert main([str(gds), "nocell"]) == 2
    assert "has no cell nocell" in capsys.readouterr().err


def test_garbled_file_fails(tmp_path, capsys):
    gds = tmp_path / "blk.gds"
    gds.write_bytes(b"\x00\x06\x00\x02\x02\x58" + b"not a layout" * 8)
    assert main([str(gds), "blk"]) == 2
    assert "cannot run" in capsys.readouterr().err


def test_layout_without_activ_fails(tmp_path):
    def metal(cell):
        box(cell, rules.METAL1, 0.0, 0.0, 1.0, 1.0)
    with pytest.raises(CheckError, match="holds no Activ"):
        check(build(tmp_path, metal), "blk")


def test_compiled_array_passes_and_fails_without_its_ring(tmp_path, monkeypatch):
    floorplan, paths = compile_array(2, 3, tmp_path / "ring")
    faults, summary = check(paths[0], floorplan.name)
    assert faults == [] and "narrowest 1 um" in summary
    monkeypatch.setattr(tiler, "guard_ring", lambda *args: None)
    _, bare = compile_array(2, 3, tmp_path / "bare")
    faults, _ = check(bare[0], floorplan.name)
    assert len(faults) == 1 and faults[0].startswith(SAYS)


def test_local_notch_is_found_and_a_tab_is_not(tmp_path):
    def notch(cell):
        cut(cell, (rules.ACTIV,), 2.0, 0.8, 2.3, 1.1)
    faults = faults_of(tmp_path, good, notch)
    assert faults == ["the ring is 0.8 um wide at (2, 0)-(2.3, 0.8), under 1 um"]

    def tab(cell):
        box(cell, rules.ACTIV, 2.0, -0.5, 2.3, 0.0)
        box(cell, rules.PSD, 1.97, -0.53, 2.33, 0.0)
    faults, summary = check(build(tmp_path, good, tab), "blk")
    assert faults == [] and "narrowest 1 um" in summary


def test_ring_contacts_follow_the_pitch(tmp_path):
    # 6 um ring, 1 um sides: 3 x 17 on each upright side, 3 x 11 between them above and below
    _, summary = check(build(tmp_path, good), "blk")
    assert f"{2 * 3 * 17 + 2 * 3 * 11} contacts" in summary


@pytest.mark.parametrize("box, width, net, words", [
    (OUTER, 0.25, "VSS", "holds no contact"),
    ((0.0, 0.0, 2.1, 6.0), 1.0, "VSS", "no room inside"),
    (OUTER, 1.0, "V SS", "no net name"),
    (OUTER, 1.0025, "VSS", "off the"),
])
def test_ring_refuses(box, width, net, words):
    with pytest.raises(DrawError, match=words):
        ring(gdstk.Cell("blk"), box, width, net)

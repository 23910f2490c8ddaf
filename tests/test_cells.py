import subprocess
import sys

import klayout.db as db
import pytest

from botrell import rules
from botrell.cells.bitcell import bitcell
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

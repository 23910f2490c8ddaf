import os
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay
import pytest

from botrell.render import render

SOURCE = Path(__file__).resolve().parents[1] / "src"
WHITE = 0xFFFFFFFF


@pytest.fixture(autouse=True)
def pdk():
    root = os.environ.get("PDK_ROOT")
    assert root, "PDK_ROOT must be set to run the render tests"
    assert Path(root, "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp").is_file()


@pytest.fixture
def gds(tmp_path):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("top")
    layout.create_cell("empty")
    active = layout.layer(1, 0)
    metal = layout.layer(8, 0)

    # metal sits in a child cell, so it only shows with the hierarchy expanded
    child = layout.create_cell("child")
    child.shapes(metal).insert(db.DBox(0.2, 1.0, 1.8, 1.4))
    child.shapes(metal).insert(db.DText("A", db.DTrans(db.DVector(1.0, 1.2))))
    top.insert(db.DCellInstArray(child.cell_index(), db.DTrans()))
    top.shapes(active).insert(db.DBox(0, 0, 2.0, 3.0))

    path = tmp_path / "cell.gds"
    layout.write(str(path))
    return path


def test_draws_png(gds, tmp_path):
    png = tmp_path / "top.png"
    render(str(gds), "top", str(png), width=400)

    image = lay.PixelBuffer.read_png(str(png))
    assert image.width() == 400
    assert 400 < image.height() < 700
    colours = {image.pixel(x, y) for x in range(0, 400, 4) for y in range(0, image.height(), 4)}
    assert len(colours - {WHITE}) >= 2
    assert [entry.name for entry in tmp_path.iterdir() if entry.suffix == ".png"] == ["top.png"]


@pytest.mark.parametrize("cell, reason", [("missing", "is not in"), ("empty", "has no shapes")])
def test_bad_cell(gds, tmp_path, cell, reason):
    with pytest.raises(ValueError, match=reason):
        render(str(gds), cell, str(tmp_path / "out.png"))
    assert not list(tmp_path.glob("*.png"))


def test_missing_gds(tmp_path):
    with pytest.raises(ValueError, match="does not exist"):
        render(str(tmp_path / "none.gds"), "top", str(tmp_path / "out.png"))
    assert not list(tmp_path.glob("*.png"))


def test_missing_pdk(gds, tmp_path, monkeypatch):
    monkeypatch.delenv("PDK_ROOT")
    with pytest.raises(ValueError, match="PDK_ROOT"):
        render(str(gds), "top", str(tmp_path / "out.png"))
    assert not list(tmp_path.glob("*.png"))


def test_command(gds, tmp_path):
    environment = dict(os.environ, PYTHONPATH=str(SOURCE))
    command = [sys.executable, "-m", "botrell.render", str(gds)]

    good = subprocess.run(command + ["top", str(tmp_path / "top.png"), "--width", "300"],
                          env=environment, capture_output=True, text=True)
    assert good.returncode == 0, good.stderr
    assert lay.PixelBuffer.read_png(str(tmp_path / "top.png")).width() == 300

    bad = subprocess.run(command + ["missing", str(tmp_path / "bad.png")],
                         env=environment, capture_output=True, text=True)
    assert bad.returncode != 0
    assert bad.stderr.strip() == f"render: cell missing is not in {gds}."
    assert not (tmp_path / "bad.png").exists()

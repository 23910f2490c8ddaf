import os
import shutil
import subprocess
from pathlib import Path

import klayout.db as db
import pytest

from botrell import rules
from botrell.requirements import RequirementsError, main, requirements

ROOT = Path(__file__).resolve().parents[1]
SKIP = shutil.ignore_patterns(".git", "build", "__pycache__", ".pytest_cache", "*.egg-info")


def link_or_copy(source, target):
    try:
        os.link(source, target)
    except OSError:
        shutil.copy2(source, target)


def channel_widths(gds, cell):
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.cell(cell)
    region = [db.Region(top.begin_shapes_rec(layout.layer(*layer))).merged() for layer in (rules.ACTIV, rules.GATPOLY)]
    return sorted(round(piece.bbox().height() * layout.dbu, 3) for piece in (region[0] & region[1]).each())


def test_patched_copy_builds_its_own_sources(tmp_path):
    # the copy as signoff makes it: the tree and its environment, then the patch, then make views
    assert (ROOT / ".venv" / "bin" / "python").exists(), "make views has not made the environment"
    copy = tmp_path / "copy"
    shutil.copytree(ROOT, copy, symlinks=True, ignore=SKIP, copy_function=link_or_copy)
    patch = ROOT / "tests" / "faults" / "narrowed_pulldown.patch"
    applied = subprocess.run(["git", "apply", str(patch)], cwd=copy, capture_output=True, text=True)
    assert applied.returncode == 0, applied.stderr

    environment = {key: value for key, value in os.environ.items() if not key.startswith(("PYTHON", "MAKE", "MFLAGS"))}
    built = subprocess.run(["make", "views"], cwd=copy, env=environment, capture_output=True, text=True)
    assert built.returncode == 0, built.stderr[-2000:]

    # botrell is not installed in the environment, and resolves inside the copy
    python = str(copy / ".venv" / "bin" / "python")
    where = "import importlib.util; spec = importlib.util.find_spec('botrell'); print(spec and spec.origin)"
    alone = subprocess.run([python, "-c", where], cwd=tmp_path, env=environment, capture_output=True, text=True)
    assert alone.stdout.strip() == "None"
    inside = subprocess.run([python, "-c", where], cwd=copy, env={**environment, "PYTHONPATH": "src"},
                            capture_output=True, text=True)
    assert Path(inside.stdout.strip()).resolve().is_relative_to(copy.resolve()), inside.stdout

    # the patched width is drawn in the copy's GDS and not in this tree's
    assert channel_widths(copy / "build" / "gds" / "brl_bitcell.gds", "brl_bitcell") == [0.15, 0.15, 0.15, 0.3, 0.3, 0.6]
    assert channel_widths(ROOT / "build" / "gds" / "brl_bitcell.gds", "brl_bitcell") == [0.15, 0.15, 0.3, 0.3, 0.6, 0.6]


# package list

PROJECT = """[project]
name = "x"
dependencies = ["gdstk>=1.0", "numpy"]
[project.optional-dependencies]
test = ["pytest>=8"]
"""


def test_requirements_with_extras(tmp_path):
    path = tmp_path / "pyproject.toml"
    path.write_text(PROJECT)
    assert requirements(path) == ["gdstk>=1.0", "numpy"]
    assert requirements(path, ["test"]) == ["gdstk>=1.0", "numpy", "pytest>=8"]
    assert requirements(ROOT / "pyproject.toml", ["test"])[-1].startswith("pytest")


@pytest.mark.parametrize("text, extras, words", [
    (None, [], "no "), ("[project\nname", [], "not TOML"), ("[tool.x]\na = 1\n", [], "no \\[project\\]"),
    (PROJECT, ["plot"], "no extra 'plot'"), ('[project]\nname = "x"\n', [], "names no package"),
])
def test_requirements_refused(tmp_path, text, extras, words):
    path = tmp_path / "pyproject.toml"
    if text is not None:
        path.write_text(text)
    with pytest.raises(RequirementsError, match=words):
        requirements(path, extras)


def test_requirements_command(tmp_path, capsys):
    path = tmp_path / "pyproject.toml"
    path.write_text(PROJECT)
    assert main([str(path), "test"]) == 0
    assert capsys.readouterr().out.split() == ["gdstk>=1.0", "numpy", "pytest>=8"]
    assert main([str(path), "nope"]) == 1
    assert main([]) == 2

import os
import subprocess
import sys
from pathlib import Path

import pytest

from botrell.checks.kit_lvs import kit_netlist
from botrell.studies import sizes as study

CATEGORIES = """<categories>
  <category><name>M1.b</name><description>metal1 space</description><categories></categories></category>
  <category><name>LU.b</name><description>substrate tie reach</description><categories></categories></category>
 </categories>"""


def item(rule, cell="brl_bitcell", shape="edge-pair: (0.1,0.2;0.1,0.6)|(0.25,0.2;0.25,0.6)"):
    return (f"<item><tags/><category>'{rule}'</category><cell>{cell}</cell><visited>false</visited>"
            f"<multiplicity>1</multiplicity><values><value>{shape}</value></values></item>")


def report(tmp_path, items, categories=CATEGORIES):
    path = tmp_path / "array_full.lyrdb"
    path.write_text("<?xml version='1.0' encoding='utf-8'?>\n<report-database>\n"
                    " <description>DRC</description>\n <top-cell>brl_array2</top-cell>\n"
                    f" {categories}\n <cells></cells>\n <items>{''.join(items)}</items>\n</report-database>\n")
    return path


def test_clean_report(tmp_path):
    assert study.drc_items(report(tmp_path, [])) == []


@pytest.mark.parametrize("order", [["M1.b", "LU.b", "M1.b", "M1.b"], ["LU.b", "M1.b", "M1.b", "M1.b"]])
def test_counts_in_any_order(tmp_path, order):
    items = study.drc_items(report(tmp_path, [item(rule) for rule in order]))
    tally = study.counts(items)
    assert tally == {"M1.b": 3, "LU.b": 1}
    assert len(items) == 4
    assert study.worst(tally) == ("M1.b", 3)
    assert items[0][1] == "brl_bitcell"
    assert items[0][2] == pytest.approx((0.175, 0.4))


def test_worst_among_equals_is_first_by_name():
    assert study.worst({"M1.b": 2, "LU.b": 2, "Cnt.a": 1}) == ("LU.b", 2)


def test_nested_category(tmp_path):
    categories = ("<categories><category><name>density</name><categories>"
                  "<category><name>M1.j</name><categories></categories></category>"
                  "</categories></category></categories>")
    items = [item("x", shape="polygon: (0,0;0,2;4,2;4,0)").replace("'x'", "density.'M1.j'")]
    assert study.counts(study.drc_items(report(tmp_path, items, categories))) == {"density.M1.j": 1}


@pytest.mark.parametrize("damage", [
    lambda text: text[: len(text) // 2],
    lambda text: text.replace("<items>", "").replace("</items>", ""),
    lambda text: text.replace("report-database", "netlist"),
    lambda text: text.replace("'LU.b'", "'LU.a'"),
    lambda text: text.replace("'LU.b'", ""),
])
def test_garbled_report_fails(tmp_path, damage):
    path = report(tmp_path, [item("M1.b"), item("LU.b")])
    path.write_text(damage(path.read_text()))
    with pytest.raises(study.StudyError):
        study.drc_items(path)


def test_missing_report_fails(tmp_path):
    with pytest.raises(study.StudyError, match="no DRC report"):
        study.drc_items(tmp_path / "none.lyrdb")


NETLIST = (Path(__file__).parent / "cases" / "two_cell_array.spice").read_text()


def test_census():
    assert study.census(NETLIST, "top") == (3, 4)
    assert study.census(kit_netlist(NETLIST)[0], "top") == (3, 4)


def test_census_of_an_unknown_call_fails():
    with pytest.raises(study.StudyError, match="rppd"):
        study.census(NETLIST.replace("sg13_lv_pmos", "rppd"), "top")


def outcome(label, **fields):
    return study.Outcome(label, Path("/study") / label, **fields)


def test_table():
    clean = outcome("2x2", cells=24, devices=96, area=166.656, converted=12,
                    seconds={"compile": 0.52, "drc": 17.94, "lvs": 5.5}, drc=[], lvs=True)
    failed = outcome("4x12", cells=84, devices=396, area=500.0, converted=12,
                     seconds={"compile": 0.6, "drc": 20.0, "lvs": 7.25},
                     drc=[("M1.b", "brl_bitcell", (0.175, 0.4)), ("LU.b", "brl_array4x12", None),
                          ("M1.b", "brl_bitcell", (1.0, 2.0))],
                     lvs=False, lvs_summary="nets 2")
    broken = outcome("8x8", errors={"compile": "the compiler exited with 1: botrell: no cells"})
    text = study.table([clean, failed, broken], Path("/study"), 61.2)
    lines = text.splitlines()

    borders = [number for number, line in enumerate(lines) if set(line.strip()) == {"=", " "}]
    assert len(borders) == 3
    assert lines[borders[0]] == lines[borders[1]] == lines[borders[2]]
    assert lines[borders[0] + 1].split()[0] == "size"
    for header in ("cells in grid", "devices", "area um2", "compile s", "DRC result", "DRC s", "LVS result", "LVS s"):
        assert header in lines[borders[0] + 1]
    assert lines[0] == "Array size sweep"
    assert any(line.startswith(".. table::") and "deep" in line for line in lines)

    rows = {line.split()[0]: line for line in lines[borders[1] + 1: borders[2]]}
    assert rows["2x2"].split() == ["2x2", "24", "96", "166.7", "0.5", "clean", "17.9", "match", "5.5"]
    assert "3 in 2 rules, worst M1.b 2" in rows["4x12"] and "mismatch" in rows["4x12"]
    assert rows["8x8"].split() == ["8x8", "-", "-", "-", "miss", "not", "run", "-", "not", "run", "-"]

    misses = text[text.index("Misses"):]
    assert "4x12 drc: LU.b 1, M1.b 2. First M1.b at (0.175, 0.400) um in brl_bitcell" in misses
    assert "4x12 lvs: mismatch, nets 2" in misses
    assert "8x8 compile: the compiler exited with 1" in misses
    assert "2x2" not in misses
    assert clean.missed is False and failed.missed and broken.missed


@pytest.mark.parametrize("sizes", ["1x4", "33x2", "4xz", "4x4,4x4", "", "4x"])
def test_bad_size_refused(tmp_path, sizes, capsys):
    with pytest.raises(SystemExit) as stop:
        study.main(["--out", str(tmp_path / "study"), "--sizes", sizes])
    assert stop.value.code == 2
    assert "--sizes" in capsys.readouterr().err
    assert not (tmp_path / "study").exists()


def test_good_sizes_read():
    assert study.size_list("2x2,4x12,32x32") == [(2, 2), (4, 12), (32, 32)]


def test_study_runs_from_the_root_with_the_readme_pythonpath(tmp_path):
    # the compiler runs in the size's folder, where a relative PYTHONPATH=src names nothing
    root = Path(__file__).resolve().parents[1]
    result = subprocess.run([sys.executable, "-m", "botrell.studies.sizes", "--out", str(tmp_path / "study"),
                             "--sizes", "2x2"], cwd=root, env={**os.environ, "PYTHONPATH": "src"},
                            capture_output=True, text=True, timeout=600)
    row = next((line.split() for line in result.stdout.splitlines() if line.split()[:1] == ["2x2"]), None)
    assert result.returncode == 0, result.stdout + result.stderr
    assert row[:3] == ["2x2", "30", "110"] and "clean" in row and "match" in row

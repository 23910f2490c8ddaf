import sys
import textwrap
from pathlib import Path

import pytest

from botrell.checks import kit_lvs
from botrell.compiler import tiler
from botrell.compiler.compile import compile_array, leaf_cells
from botrell.compiler.plan import plan, turned

NETLIST = (Path(__file__).parent / "cases" / "two_cell_array.spice").read_text()

DECK_LOG = """2026-01-01 00:00:01 +0000: Memory Usage (400000K) : Starting SG13G2 LVS Comparison in strict port mode.
2026-01-01 00:00:02 +0000: Memory Usage (400000K) : {verdict}
2026-01-01 00:00:02 +0000: Memory Usage (400000K) : LVS Total Run time 1.3 seconds
"""
MATCH = "INFO : Congratulations! Netlists match."
MISMATCH = "ERROR : Netlists don't match"


# netlist and reports

def test_kit_devices_become_m_elements():
    text, converted = kit_lvs.kit_netlist(NETLIST)
    assert converted == 2
    assert "Mxpg BL WL q VSS sg13_lv_nmos w=0.40u l=0.13u" in text.splitlines()
    assert "xr0c1 BL[1] WL[0]\n+ VDDC VSS cell" in text


@pytest.mark.parametrize("change, words", [(("sg13_lv_pmos", "rppd"), "rppd"),
                                           (("q VSS sg13_lv_nmos", "sg13_lv_nmos"), "not 4")])
def test_unknown_or_short_kit_call_fails(change, words):
    with pytest.raises(kit_lvs.KitError, match=words):
        kit_lvs.kit_netlist(NETLIST.replace(*change))


@pytest.mark.parametrize("verdict, result", [(MATCH, True), (MISMATCH, False)])
def test_lvs_verdict(tmp_path, verdict, result):
    log = tmp_path / "brl_array2.log"
    log.write_text(DECK_LOG.format(verdict=verdict))
    assert kit_lvs.lvs_verdict(log) is result


@pytest.mark.parametrize("verdict", ["Starting SG13G2 LVS Alignment", f"{MATCH}\n{MISMATCH}"])
def test_lvs_log_without_one_verdict_fails(tmp_path, verdict):
    log = tmp_path / "brl_array2.log"
    log.write_text(DECK_LOG.format(verdict=verdict))
    with pytest.raises(kit_lvs.KitError):
        kit_lvs.lvs_verdict(log)


def test_missing_lvs_log_fails(tmp_path):
    with pytest.raises(kit_lvs.KitError, match="no LVS log"):
        kit_lvs.lvs_verdict(tmp_path / "brl_array2.log")


def test_lvs_summary(tmp_path):
    database = tmp_path / "brl_array2.lvsdb"
    database.write_text("#%lvsdb-klayout\nJ(\n N(2 17 0)\n)\nZ(\n X(brl_array2 BRL_ARRAY2 0\n  L(\n"
                        "   M(E B('Port mismatch \\'WL,WL[0]\\' vs. \\'WL[0]\\''))\n  )\n"
                        "  Z(\n   N(2 17 0)\n   N(3 18 1)\n   D(4 () 0)\n  )\n )\n)\n")
    summary = kit_lvs.lvs_summary(database)
    assert "circuits 1, nets 1, devices 1" in summary
    assert "Port mismatch 'WL,WL[0]' vs. 'WL[0]'" in summary


EXTRACTED = """* Extracted by KLayout
.SUBCKT top VSS WL[0]
M$1 a WL[0] b VSS sg13_lv_nmos L=0.13U W=0.3U
M$2 c WL[0]
+ d VSS sg13_lv_nmos L=0.13U W=0.3U
X$3 VSS leaf
.ENDS top
.SUBCKT leaf VSS
{leaf}
.ENDS leaf
"""


@pytest.mark.parametrize("leaf, counts", [("", (2, {})), ("M$1 VSS VSS VSS VSS sg13_lv_pmos L=0.13U W=0.15U", (2, {"leaf": 1}))])
def test_extracted_devices_by_circuit(tmp_path, leaf, counts):
    path = tmp_path / "top_extracted.cir"
    path.write_text(EXTRACTED.format(leaf=leaf))
    assert kit_lvs.extracted_devices(path, "top") == counts


@pytest.mark.parametrize("text, words", [("* nothing\n", "holds no device"),
                                         ("M$1 a b c d sg13_lv_nmos\n", "outside every subcircuit")])
def test_extracted_netlist_without_devices_fails(tmp_path, text, words):
    path = tmp_path / "top_extracted.cir"
    path.write_text(text)
    with pytest.raises(kit_lvs.KitError, match=words):
        kit_lvs.extracted_devices(path, "top")
    with pytest.raises(kit_lvs.KitError, match="no extracted netlist"):
        kit_lvs.extracted_devices(tmp_path / "none.cir", "top")


# the runner

RUNNER = """
import os, pathlib, sys, time
options = dict(word[2:].split("=", 1) for word in sys.argv[1:] if "=" in word)
folder, top, mode = pathlib.Path(options["run_dir"]), options["topcell"], os.environ["FAKE_MODE"]
folder.mkdir(parents=True, exist_ok=True)
if mode == "crash":
    print("Traceback: klayout died")
    sys.exit(3)
if mode == "slow":
    time.sleep(30)
verdict = {{"match": "{match}", "below": "{match}", "block": "{match}", "mismatch": "{mismatch}", "silent": "done"}}[mode]
(folder / f"{{top}}.log").write_text(verdict + "\\n")
(folder / f"{{top}}.lvsdb").write_text("Z(\\n X(top TOP 0\\n  Z(\\n   N(2 17 0)\\n  )\\n )\\n)\\n")
leaf = "M$9 VSS VSS VSS VSS sg13_lv_pmos" if mode in ("below", "block") else ""
name = "brl_precharge" if mode == "block" else "leaf"
(folder / f"{{top}}_extracted.cir").write_text(
    f".SUBCKT {{top}} VSS\\nM$1 a b c VSS sg13_lv_nmos\\nX$2 VSS {{name}}\\n.ENDS {{top}}\\n"
    f".SUBCKT {{name}} VSS\\n{{leaf}}\\n.ENDS {{name}}\\n")
"""


@pytest.fixture
def fake_kit(tmp_path, monkeypatch):
    root = tmp_path / "pdk"
    script = root / "ihp-sg13g2/libs.tech/klayout/tech/lvs/run_lvs.py"
    script.parent.mkdir(parents=True)
    script.write_text(textwrap.dedent(RUNNER.format(match=MATCH, mismatch=MISMATCH)))
    monkeypatch.setenv("PDK_ROOT", str(root))
    monkeypatch.setenv("PYTHON_EXE", sys.executable)
    layout = tmp_path / "top.gds"
    layout.write_bytes(b"not read by the fake runner")
    netlist = tmp_path / "top.spice"
    netlist.write_text(NETLIST)

    def run(mode, **options):
        monkeypatch.setenv("FAKE_MODE", mode)
        return kit_lvs.compare(layout, netlist, "top", tmp_path / "run", **options)
    return run


@pytest.mark.parametrize("mode, result", [("match", True), ("mismatch", False), ("below", False), ("block", True)])
def test_verdicts_of_a_run(fake_kit, mode, result):
    match, detail, converted = fake_kit(mode)
    assert (match, converted) == (result, 2)
    if mode == "below":
        assert "1 devices extracted below top in leaf" in detail
    if mode == "block":
        assert detail == "2 devices after the deck combines parallel ones, 1 extracted in top and 1 in its blocks"
    if mode == "match":
        assert detail == "1 devices after the deck combines parallel ones, all extracted in top"


@pytest.mark.parametrize("mode, words", [("crash", "exited with 3: Traceback: klayout died"), ("silent", "no verdict")])
def test_crash_and_unread_log_fail(fake_kit, mode, words):
    with pytest.raises(kit_lvs.KitError, match=words):
        fake_kit(mode)


def test_time_out_fails(fake_kit):
    with pytest.raises(kit_lvs.KitError, match="did not finish in 1 s"):
        fake_kit("slow", run=lambda command, folder, step: kit_lvs.run_tool(command, folder, step, limit=1))


@pytest.mark.parametrize("name, value, words", [("PDK_ROOT", "empty", "run_lvs.py is missing"),
                                                 ("PYTHON_EXE", "", "PYTHON_EXE is not set")])
def test_missing_runner_fails(fake_kit, tmp_path, monkeypatch, name, value, words):
    if value:
        (tmp_path / value).mkdir()
        value = str(tmp_path / value)
    monkeypatch.setenv(name, value)
    with pytest.raises(kit_lvs.KitError, match=words):
        fake_kit("match")


def test_command_exit_codes(fake_kit, tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("FAKE_MODE", "match")
    argv = [str(tmp_path / "top.gds"), str(tmp_path / "top.spice"), "--out", str(tmp_path / "out")]
    assert kit_lvs.main(argv) == 0
    monkeypatch.setenv("FAKE_MODE", "mismatch")
    assert kit_lvs.main(argv) == 1
    monkeypatch.setenv("FAKE_MODE", "crash")
    assert kit_lvs.main(argv) == 2
    assert kit_lvs.main([str(tmp_path / "none.gds"), *argv[1:]]) == 2
    assert kit_lvs.main([argv[0], str(tmp_path / "none.spice"), *argv[2:]]) == 2
    out = capsys.readouterr()
    assert "top: PASS" in out.out and "top: FAIL" in out.out
    assert "no layout at" in out.err and "no netlist at" in out.err


# the kit's deck on compiled arrays

def right_end_turned(rows):
    floorplan = plan(rows, 2, leaf_cells())
    return turned(floorplan.word_kinds, len(floorplan.word_kinds) - 2)


@pytest.mark.parametrize("rows, cols", [(2, 2), (9, 9)])
def test_turned_right_dummy_matches(tmp_path, rows, cols):
    assert right_end_turned(rows)
    floorplan, paths = compile_array(rows, cols, tmp_path / "views")
    match, detail, _ = kit_lvs.compare(paths[0], paths[1], floorplan.name, tmp_path / "run")
    assert match, detail
    assert f"extracted in {floorplan.name} and 7 in its blocks" in detail


def test_without_strap_edges_the_deck_misses(tmp_path, monkeypatch):
    monkeypatch.setattr(tiler, "strap_edges", lambda *args: None)
    floorplan, paths = compile_array(9, 9, tmp_path / "views")
    match, detail, _ = kit_lvs.compare(paths[0], paths[1], floorplan.name, tmp_path / "run")
    assert not match
    assert detail.startswith("unmatched")

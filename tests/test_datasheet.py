import json
import re
import shutil
from pathlib import Path

import pytest

from botrell.checks import datasheet
from botrell.checks.datasheet import SheetError, array_faults, bitcell_faults, main
from botrell.compiler.compile import compile_array

ROOT = Path(__file__).resolve().parents[1]
CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot")
NAMES = ("hold_snm_mv", "read_snm_mv", "write_trip_mv", "wwtv_mv", "svnm_mv", "sinm_ua", "leakage_pa")

# figures of the sign-off run on commit 4269285 (doc/bitcell.rst), one list a figure in corner order
RUN = {"hold_snm_mv": [471.9, 516.5, 458.3, 471.9, 408.5], "read_snm_mv": [256, 289.8, 245.5, 259.2, 198.3],
       "write_trip_mv": [377, 335, 395, 371, 428], "wwtv_mv": [367, 320, 385, 369, 430],
       "svnm_mv": [454.2, 474.6, 448.3, 455.3, 418.3], "sinm_ua": [160.13, 154.14, 113.12, 200.27, 126.06],
       "leakage_pa": [37.62, 2.8, 168.76, 45.7, 8435.79]}

# three samples a figure; mean, deviation, mean - 3 sigma, least and greatest worked out by hand
SAMPLES = {"hold_snm_mv": [460, 470, 480], "read_snm_mv": [240, 250, 260], "write_trip_mv": [350, 370, 390],
           "wwtv_mv": [340, 350, 360], "svnm_mv": [430, 440, 450], "sinm_ua": [150, 155, 160],
           "leakage_pa": [40, 44, 48]}
SPREAD = {"hold_snm_mv": "470.0  10.00  440.0  460  480", "read_snm_mv": "250.0  10.00  220.0  240  260",
          "write_trip_mv": "370.0  20.00  310.0  350  390", "wwtv_mv": "350.0  10.00  320.0  340  360",
          "svnm_mv": "440.0  10.00  410.0  430  450", "sinm_ua": "155.0  5.00  140.0  150  160",
          "leakage_pa": "44.0  4.00  32.0  40  48"}
TITLES = {"hold_snm_mv": "hold SNM (mV)", "read_snm_mv": "read SNM (mV)", "write_trip_mv": "write trip (mV)",
          "wwtv_mv": "WWTV (mV)", "svnm_mv": "SVNM (mV)", "sinm_ua": "SINM (uA)", "leakage_pa": "leakage (pA)"}

# sizes of the two arrays worked out by hand, with a precharge and an equaliser (three devices) on each bit column
# past the 1.8 um well gap, and wiring figures that only feed doc_run
SIZES = {"grid (rows x columns)": ("10 x 12", "18 x 21"), "bitcells": ("64", "256"), "edge cells": ("36", "68"),
         "strap cells": ("20", "54"), "periphery cells": ("24", "48"), "devices": ("656", "2056"),
         "outline (um)": ("22.63 x 46.69", "32.35 x 81.57"), "area (um2)": ("1056.6", "2638.8"),
         "bitcell share": ("28 %", "44 %"), "wiring capacitance": ("375.0 fF", "1224.1 fF"),
         "wiring resistors": ("6652", "22015")}


def write_runs(folder, run=RUN, samples=SAMPLES):
    for index, corner in enumerate(CORNERS):
        (folder / corner).mkdir(parents=True)
        (folder / corner / "command.log").write_text("".join(f"{name} = {run[name][index]}\n" for name in NAMES))
    for number in range(len(samples["hold_snm_mv"])):
        one = folder / f"tt_sample_{number + 1}"
        one.mkdir()
        (one / "command.log").write_text("".join(f"{name} = {samples[name][number]}\n" for name in NAMES))
    return folder


def bitcell_doc(path, run=RUN):
    rule = "===============  " + "  ".join(["======="] * 5) + "  ======="
    corner_rows = [f"{TITLES[name]:<15}  " + "  ".join(f"{value:<7g}" for value in run[name]) + "  -" for name in NAMES]
    spread_rule = "===============  =====  =====  ==============  =====  ========"
    spread_rows = []
    for name in NAMES:
        mean, sigma, low, least, greatest = SPREAD[name].split()
        spread_rows.append(f"{TITLES[name]:<15}  {mean:<5}  {sigma:<5}  {low:<14}  {least:<5}  {greatest}")
    path.write_text("\n".join([
        "Bitcell", "=======", "", "Results", "~~~~~~~", "", "Run: a test.", "", rule,
        f"{'Figure':<15}  " + "  ".join(f"{corner:<7}" for corner in CORNERS) + "  Spec", rule, *corner_rows, rule, "",
        "Over three samples:", "", spread_rule, "Figure           mean   sigma  mean - 3 sigma  least  greatest",
        spread_rule, *spread_rows, spread_rule, "", "Checks of the method", "~~~~~~~~~~~~~~~~~~~~", "", "text", ""]))
    return path


@pytest.fixture
def cell_case(tmp_path):
    return bitcell_doc(tmp_path / "bitcell.rst"), write_runs(tmp_path / "cell")


def changed(run, name, corner, value):
    copy = {key: list(values) for key, values in run.items()}
    copy[name][CORNERS.index(corner)] = value
    return copy


# bitcell

def test_doc_that_equals_its_run_passes(cell_case):
    assert bitcell_faults(*cell_case) == []


@pytest.mark.parametrize("name, corner, documented, run, caught", [
    ("hold_snm_mv", "tt", 471.9, 472.41, True), ("hold_snm_mv", "tt", 471.9, 471.39, True),
    ("hold_snm_mv", "tt", 471.9, 472.39, False), ("read_snm_mv", "ff_hot", 198.3, 197.79, True),
    ("write_trip_mv", "ss_cold", 335, 335.51, True), ("write_trip_mv", "ss_cold", 335, 334.49, True),
    ("write_trip_mv", "ss_cold", 335, 334.51, False),
    ("leakage_pa", "tt", 37.62, 37.62 * 1.0102, True), ("leakage_pa", "tt", 37.62, 37.62 / 1.0102, True),
    ("leakage_pa", "tt", 37.62, 37.62 * 1.0098, False), ("sinm_ua", "ff_cold", 200.27, 200.27 * 1.011, True),
])
def test_each_tolerance_from_both_sides(tmp_path, name, corner, documented, run, caught):
    doc = bitcell_doc(tmp_path / "bitcell.rst")
    runs = write_runs(tmp_path / "cell", changed(RUN, name, corner, run))
    faults = bitcell_faults(doc, runs)
    assert bool(faults) is caught, faults
    if caught:
        assert f"{TITLES[name]} at {corner} is {documented:g}" in faults[0]


def test_sample_statistic_off_is_caught(tmp_path):
    samples = {**SAMPLES, "read_snm_mv": [240, 250, 261]}
    faults = bitcell_faults(bitcell_doc(tmp_path / "bitcell.rst"), write_runs(tmp_path / "cell", samples=samples))
    assert any("sample table: read SNM (mV) at greatest is 260" in one for one in faults)
    assert any("at mean" in one for one in faults)


@pytest.mark.parametrize("order", [[40, 44, 48], [48, 40, 44], [44, 48, 40]])
def test_least_and_greatest_in_any_order(tmp_path, order):
    samples = {**SAMPLES, "leakage_pa": order}
    assert bitcell_faults(bitcell_doc(tmp_path / "bitcell.rst"), write_runs(tmp_path / "cell", samples=samples)) == []


@pytest.mark.parametrize("draw, figures", [
    ("pull-up over qb at 0.30 um", {"write_trip_mv": 308, "leakage_pa": 49.96}),
    ("q-side pass gate at 0.15 um", {"write_trip_mv": 317}),
])
def test_review_draws_as_run_figures_fail(tmp_path, draw, figures):
    run = RUN
    for name, figure in figures.items():
        run = changed(run, name, "tt", figure)
    faults = bitcell_faults(bitcell_doc(tmp_path / "bitcell.rst"), write_runs(tmp_path / "cell", run))
    assert len(faults) == len(figures), draw
    assert "write trip (mV) at tt is 377" in faults[0]


def test_figure_missing_from_the_run_fails(cell_case):
    doc, runs = cell_case
    log = runs / "ff_cold" / "command.log"
    log.write_text(log.read_text().replace("wwtv_mv", "wwtv"))
    with pytest.raises(SheetError, match="ff_cold"):
        bitcell_faults(doc, runs)


@pytest.mark.parametrize("remove", ["ss_hot", "tt_sample_1"])
def test_missing_run_folder_fails(cell_case, remove):
    doc, runs = cell_case
    shutil.rmtree(runs / remove)
    if remove == "ss_hot":
        with pytest.raises(SheetError, match="ss_hot"):
            bitcell_faults(doc, runs)
    else:
        assert bitcell_faults(doc, runs)


def test_no_samples_fails(cell_case):
    doc, runs = cell_case
    for folder in runs.glob("tt_sample_*"):
        shutil.rmtree(folder)
    with pytest.raises(SheetError, match="no mismatch samples"):
        bitcell_faults(doc, runs)


@pytest.mark.parametrize("damage, words", [
    (lambda text: text.replace("Results\n~~~~~~~", "Figures\n~~~~~~~"), "headings 'Results'"),
    (lambda text: text.replace("471.9", "47l.9", 1), "not a number"),
    (lambda text: text.replace("ss_hot ", "hot_ss ", 1), "lacks a corner"),
    (lambda text: text.replace("WWTV (mV)", "WWTV (V) "), "no bench prints"),
    (lambda text: re.sub(r"\nSVNM \(mV\)[^\n]*", "", text, count=1), "lacks the rows SVNM"),
    (lambda text: text[:text.index("Over three samples")] + text[text.index("Checks of the method"):], "1 tables"),
    (lambda text: text.replace("=======\nFigure", "=======\n\nFigure", 1), "blank line"),
    (lambda text: text.replace("mean - 3 sigma", "mean-3sigma   "), "header"),
])
def test_garbled_table_fails(cell_case, damage, words):
    doc, runs = cell_case
    doc.write_text(damage(doc.read_text()))
    with pytest.raises(SheetError, match=words):
        bitcell_faults(doc, runs)


def test_short_row_fails(cell_case):
    doc, runs = cell_case
    text = doc.read_text()
    line = next(one for one in text.splitlines() if one.startswith("read SNM (mV)") and "289.8" in one)
    doc.write_text(text.replace(line, line[:52]))
    with pytest.raises(SheetError, match="no ff_hot figure for read SNM"):
        bitcell_faults(doc, runs)


# array

# the arrays' ports as the plan gives them
PORTS = ["=========  =========  ======  ======", "Port       Direction  Use     Layer",
         "=========  =========  ======  ======", "WL[R-1:0]  input      signal  Metal3",
         "BL[C-1:0]  inout      signal  Metal2", "BLB[C-1:0] inout      signal  Metal2",
         "PCH_B      input      signal  Metal3", "TPCH       input      signal  Metal3",
         "TPCH_B     input      signal  Metal3", "VT         inout      signal  Metal3", "VDDC       inout      power   Metal4",
         "VDD        inout      power   Metal4", "VSS        inout      ground  Metal4",
         "=========  =========  ======  ======"]


def array_doc(path, sizes=SIZES):
    rule = "======================  ================  ================"
    rows = [f"{label:<22}  {small:<16}  {large}" for label, (small, large) in sizes.items()]
    path.write_text("\n".join(["Array", "=====", "", "Ports", "-----", "", *PORTS, "", "Sizes", "-----", "", rule,
                               f"{'Figure':<22}  {'brl_array8':<16}  brl_array16", rule, *rows, rule, ""]))
    return path


def sizes_table(doc):
    found = datasheet.tables(datasheet.section(Path(doc).read_text(), "Sizes", doc), doc)
    return {row[0]: row[1:] for row in found[0]}


@pytest.fixture(scope="module")
def views(tmp_path_factory):
    out = tmp_path_factory.mktemp("views")
    for size in (8, 16):
        compile_array(size, size, out)
    from botrell.views import write_views
    write_views(out)
    return out


def fake_run(folder, capacitance, resistors):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "netlists").mkdir(exist_ok=True)
    figures = {}
    for name in capacitance:
        figures[f"{name}.wiring_fF"] = capacitance[name]
        (folder / "netlists" / f"{name}.spice").write_text("* x\n" + "".join(f"R{n} a b 1\n" for n in range(resistors[name])))
    (folder / "report.json").write_text(json.dumps({"figures": figures}))
    return folder


def doc_run(tmp_path, doc=ROOT / "doc" / "array.rst"):
    """A run that gives the wiring figures the datasheet prints, so only the compiled figures are tested."""
    table = sizes_table(doc)
    names = table["Figure"]
    capacitance = {name: float(table["wiring capacitance"][index].split()[0]) for index, name in enumerate(names)}
    resistors = {name: int(table["wiring resistors"][index]) for index, name in enumerate(names)}
    return fake_run(tmp_path / "run", capacitance, resistors)


def test_array_datasheet_equals_the_compiled_arrays(tmp_path, views):
    assert array_faults(ROOT / "doc" / "array.rst", views, doc_run(tmp_path)) == []


def test_grown_array_fails(tmp_path, views):
    grown = tmp_path / "views"
    shutil.copytree(views, grown)
    lef = grown / "lef" / "brl_array16.lef"
    # 4.5 % more area at the height of brl_array16
    lef.write_text(re.sub(r"SIZE \S+ BY (\S+) ;", lambda found: f"SIZE {2757.5 / float(found[1]):.3f} BY {found[1]} ;",
                          lef.read_text(), count=1))
    faults = array_faults(ROOT / "doc" / "array.rst", grown, doc_run(tmp_path))
    assert any("area (um2) of brl_array16 is 2638.8, the compiled array gives 2757.5" in one for one in faults)
    assert any("outline (um) of brl_array16" in one for one in faults)


@pytest.mark.parametrize("label, column, shown, caught", [
    ("devices", 1, "657", True), ("devices", 2, "2055", True), ("strap cells", 1, "21", True),
    ("periphery cells", 1, "23", True), ("periphery cells", 2, "49", True),
    ("outline (um)", 1, "22.63 x 46.70", True), ("outline (um)", 2, "32.35 x 81.56", True),
    ("grid (rows x columns)", 1, "12 x 10", True), ("area (um2)", 1, "1056.7", True), ("bitcell share", 2, "43 %", True),
    ("wiring capacitance", 1, "486.3 fF", True), ("wiring capacitance", 1, "476.5 fF", True),
    ("wiring capacitance", 1, "486.2 fF", False), ("wiring resistors", 2, "21006", True),
])
def test_size_just_off_is_caught(tmp_path, views, label, column, shown, caught):
    run = fake_run(tmp_path / "run", {"brl_array8": 481.4, "brl_array16": 1430.3}, {"brl_array8": 6558, "brl_array16": 21007})
    doc = tmp_path / "array.rst"
    text = (ROOT / "doc" / "array.rst").read_text()
    table = sizes_table(ROOT / "doc" / "array.rst")
    old = table[label][column - 1]
    line = next(one for one in text.splitlines() if one.startswith(label) and old in one)
    start = line.index(old, len(label) if column == 1 else line.index(table[label][0]) + len(table[label][0]))
    doc.write_text(text.replace(line, line[:start] + shown.ljust(len(old)) + line[start + len(old):]))
    faults = array_faults(doc, views, run)
    assert bool([one for one in faults if label in one]) is caught, faults


def test_sizes_worked_out_by_hand_pass(tmp_path, views):
    doc = array_doc(tmp_path / "array.rst")
    assert array_faults(doc, views, doc_run(tmp_path, doc)) == []


@pytest.mark.parametrize("label, shown", [
    ("periphery cells", ("24", "47")), ("devices", ("600", "2056")), ("edge cells", ("52", "68")),
    ("grid (rows x columns)", ("10 x 14", "18 x 21")),
])
def test_periphery_counted_apart_from_the_grid(tmp_path, views, label, shown):
    doc = array_doc(tmp_path / "array.rst", {**SIZES, label: shown})
    faults = array_faults(doc, views, doc_run(tmp_path, doc))
    assert len(faults) == 1 and faults[0].startswith(f"sizes table: {label} of "), faults


def test_unknown_instance_is_refused(tmp_path, views):
    copy = tmp_path / "views"
    shutil.copytree(views, copy)
    spice = copy / "spice" / "brl_array8.spice"
    spice.write_text(spice.read_text().replace("xr1p0 ", "xr1q0 "))
    with pytest.raises(SheetError, match="xr1q0 is not a placed leaf cell"):
        datasheet.compiled(copy, "brl_array8")


def test_resistors_are_r_lines_only(tmp_path):
    run = fake_run(tmp_path / "run", {"brl_array8": 369.4}, {"brl_array8": 3})
    netlist = run / "netlists" / "brl_array8.spice"
    netlist.write_text(netlist.read_text() + "\n\nC1 a b 1f\n+ r=1\nr4 a b 2\n")
    assert datasheet.extracted(run, "brl_array8") == (369.4, 4)


@pytest.mark.parametrize("report", ["[]", '{"figures": []}', '{"figures": {"brl_array8.wiring_fF": "369.4"}}', "{}"])
def test_report_without_the_figure_fails(tmp_path, report):
    run = fake_run(tmp_path / "run", {"brl_array8": 369.4}, {"brl_array8": 3})
    (run / "report.json").write_text(report)
    with pytest.raises(SheetError, match="no brl_array8.wiring_fF"):
        datasheet.extracted(run, "brl_array8")


def test_array_run_without_report_fails(tmp_path, views):
    with pytest.raises(SheetError, match="report.json"):
        array_faults(array_doc(tmp_path / "array.rst"), views, tmp_path / "nothing")


def test_array_without_views_fails(tmp_path):
    doc = array_doc(tmp_path / "array.rst")
    with pytest.raises(SheetError, match="no compiled view"):
        array_faults(doc, tmp_path, doc_run(tmp_path, doc))


def test_command_exit_codes(tmp_path, cell_case, views, capsys):
    doc, runs = cell_case
    run = runs.parent / "signoff"
    shutil.copytree(runs, run / "spec" / "cell")
    sheet = array_doc(tmp_path / "array.rst")
    doc_run(tmp_path, sheet)
    shutil.copytree(tmp_path / "run" / "netlists", run / "netlists")
    shutil.copy(tmp_path / "run" / "report.json", run / "report.json")
    argv = ["--run", str(run), "--views", str(views), "--bitcell", str(doc), "--array", str(sheet)]
    assert main(argv) == 0
    log = run / "spec" / "cell" / "tt" / "command.log"
    log.write_text(log.read_text().replace("write_trip_mv = 377", "write_trip_mv = 308"))
    assert main(argv) == 1
    (run / "report.json").write_text("{garbled")
    assert main(argv) == 2
    out = capsys.readouterr()
    assert out.out.splitlines()[0] == "datasheet check: PASS"
    assert "write trip (mV) at tt is 377, the run gives 308" in out.out
    assert "cannot run" in out.err


# ports

def pin_block(lef, pin):
    return re.search(rf"  PIN {re.escape(pin)}\n.*?  END {re.escape(pin)}\n", lef, re.S)[0]


def views_with(tmp_path, views, edit, name="brl_array8"):
    copy = tmp_path / "views"
    shutil.copytree(views, copy)
    lef = copy / "lef" / f"{name}.lef"
    lef.write_text(edit(lef.read_text()))
    return copy


def doc_with(tmp_path, edit):
    doc = tmp_path / "array.rst"
    doc.write_text(edit((ROOT / "doc" / "array.rst").read_text()))
    return doc


def port_line(text, port):
    return next(line for line in text.splitlines() if re.match(rf"{re.escape(port)} +(input|inout) ", line))


def test_ports_table_equals_both_arrays(views):
    assert datasheet.port_faults(ROOT / "doc" / "array.rst", views, datasheet.ARRAYS) == []


@pytest.mark.parametrize("pin, old, new, words", [
    ("PCH_B", "DIRECTION INPUT", "DIRECTION INOUT", "pin PCH_B of brl_array8 is INOUT SIGNAL on Metal3, the table gives INPUT"),
    ("WL[3]", "DIRECTION INPUT", "DIRECTION OUTPUT", "pin WL[3] of brl_array8 is OUTPUT"),
    ("VDD", "USE POWER", "USE SIGNAL", "pin VDD of brl_array8 is INOUT SIGNAL"),
    ("VSS", "USE GROUND", "USE POWER", "pin VSS of brl_array8 is INOUT POWER"),
    ("BLB[7]", "LAYER Metal2", "LAYER Metal3", "pin BLB[7] of brl_array8 is INOUT SIGNAL on Metal3"),
])
def test_pin_unlike_its_row_fails(tmp_path, views, pin, old, new, words):
    def edit(lef):
        block = pin_block(lef, pin)
        return lef.replace(block, block.replace(old, new))
    faults = datasheet.port_faults(ROOT / "doc" / "array.rst", views_with(tmp_path, views, edit), datasheet.ARRAYS)
    assert len(faults) == 1 and words in faults[0], faults


def test_row_unlike_its_pin_fails(tmp_path, views):
    def edit(text):
        line = port_line(text, "PCH_B")
        return text.replace(line, line.replace("input   ", "inout   ", 1))
    faults = datasheet.port_faults(doc_with(tmp_path, edit), views, datasheet.ARRAYS)
    assert [one.split(" of ")[1][:11] for one in faults] == ["brl_array8 ", "brl_array16"], faults
    assert all("pin PCH_B" in one and "the table gives INOUT SIGNAL" in one for one in faults)


def test_pin_missing_from_the_table_fails(tmp_path, views):
    doc = doc_with(tmp_path, lambda text: text.replace(port_line(text, "PCH_B") + "\n", "").replace(
        "                                            line\nVDDC", "VDDC"))
    faults = datasheet.port_faults(doc, views, datasheet.ARRAYS)
    assert faults == ["ports table: pin PCH_B of brl_array8 is not in the table",
                      "ports table: pin PCH_B of brl_array16 is not in the table"]


def renamed(pin, name):
    def edit(lef):
        block = pin_block(lef, pin)
        return lef.replace(block, block.replace(pin, name))
    return edit


@pytest.mark.parametrize("pin, name, faults", [
    ("VDDC", "VDDX", ["ports table: port VDDC of brl_array8's netlist has no LEF pin",
                      "ports table: pin VDDX of brl_array8 is no port of its netlist",
                      "ports table: pin VDDX of brl_array8 is not in the table",
                      "ports table: VDDC of the table is no pin of brl_array8"]),
    ("BL[2]", "BL", ["ports table: port BL[2] of brl_array8's netlist has no LEF pin",
                     "ports table: pin BL of brl_array8 is no port of its netlist",
                     "ports table: pin BL of brl_array8 is not in the table",
                     "ports table: BL of the table is no whole bus of pins of brl_array8"]),
])
def test_renamed_pin_fails_both_ways(tmp_path, views, pin, name, faults):
    copy = views_with(tmp_path, views, renamed(pin, name))
    assert datasheet.port_faults(ROOT / "doc" / "array.rst", copy, ("brl_array8",)) == faults


@pytest.mark.parametrize("pin, gap", [("WL[0]", True), ("WL[3]", True), ("WL[7]", False)])
def test_bus_with_a_pin_missing_fails(tmp_path, views, pin, gap):
    copy = views_with(tmp_path, views, lambda lef: lef.replace(pin_block(lef, pin), ""))
    faults = datasheet.port_faults(ROOT / "doc" / "array.rst", copy, ("brl_array8",))
    expected = [f"ports table: port {pin} of brl_array8's netlist has no LEF pin"]
    if gap:
        expected.append("ports table: WL of the table is no whole bus of pins of brl_array8")
    assert faults == expected


def test_pin_that_the_netlist_lacks_fails(tmp_path, views):
    copy = tmp_path / "views"
    shutil.copytree(views, copy)
    spice = copy / "spice" / "brl_array16.spice"
    spice.write_text(spice.read_text().replace(" PCH_B TPCH TPCH_B VT VDDC VDD VSS\n", " TPCH TPCH_B VT VDDC VDD VSS\n", 1))
    faults = datasheet.port_faults(ROOT / "doc" / "array.rst", copy, datasheet.ARRAYS)
    assert faults == ["ports table: pin PCH_B of brl_array16 is no port of its netlist"]


@pytest.mark.parametrize("damage, words", [
    (lambda text: text.replace("Port            Direction  Use ", "Port            Dir        Use ", 1), "header"),
    (lambda text: text.replace(port_line(text, "VDD"), port_line(text, "VDD").replace("power ", "supply")), "not one of"),
    (lambda text: text.replace(port_line(text, "VSS"), port_line(text, "VSS").replace("inout", "     ")), "lacks"),
    (lambda text: text.replace(port_line(text, "VSS"), port_line(text, "VSS").replace("VSS", "VDD")), "twice"),
    (lambda text: text.replace("WL[R-1:0]", "WL[R-1]  "), "no port name"),
    (lambda text: text.replace("\nPorts\n-----\n", "\nPins\n----\n"), "headings 'Ports'"),
    (lambda text: text.replace("Port            Direction", "                Direction"), "without its first cell"),
])
def test_garbled_ports_table_fails(tmp_path, views, damage, words):
    with pytest.raises(SheetError, match=words):
        datasheet.port_faults(doc_with(tmp_path, damage), views, datasheet.ARRAYS)


@pytest.mark.parametrize("damage, words", [
    (lambda lef: lef.replace("    DIRECTION INPUT ;\n", "", 1), "one DIRECTION"),
    (lambda lef: lef.replace("  END PCH_B", "  END PCH"), "ends as"),
    (lambda lef: lef.replace("MACRO brl_array8", "MACRO brl_array9"), "no MACRO brl_array8"),
])
def test_garbled_lef_fails(tmp_path, views, damage, words):
    with pytest.raises(SheetError, match=words):
        datasheet.port_faults(ROOT / "doc" / "array.rst", views_with(tmp_path, views, damage), datasheet.ARRAYS)


@pytest.mark.parametrize("kind", ["lef", "spice"])
def test_ports_without_a_view_fail(tmp_path, views, kind):
    copy = tmp_path / "views"
    shutil.copytree(views, copy)
    (copy / kind / f"brl_array16.{kind}").unlink()
    with pytest.raises(SheetError, match=f"no compiled view .*brl_array16.{kind}"):
        datasheet.port_faults(ROOT / "doc" / "array.rst", copy, datasheet.ARRAYS)


def test_continued_row_joins_the_row_above(tmp_path):
    rows = datasheet.port_rows(ROOT / "doc" / "array.rst")
    assert rows["VDD"] == (False, "INOUT", "POWER", "Metal4") and rows["WL"] == (True, "INPUT", "SIGNAL", "Metal3")
    lines = ["=====  =====", "A      B", "=====  =====", "x      one", "       two", "=====  ====="]
    assert datasheet.tables(lines, "t") == [[["A", "B"], ["x", "one two"]]]
    with pytest.raises(SheetError, match="without its first cell"):
        datasheet.tables(["=====  =====", "A      B", "=====  =====", "       two", "=====  ====="], "t")

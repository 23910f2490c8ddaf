import csv
from pathlib import Path

import numpy as np
import pytest

from botrell import spice
from botrell.studies import windows as study
from botrell.studies.cell_sizing import StudyError

ROOT = Path(__file__).resolve().parents[1]
SCHEMATIC = ROOT / "cells" / "brl_bitcell.spice"
NETLISTS = {name: ROOT / "cells" / f"{name}.spice" for name in study.HOLD_PATH}
EARLIER = ROOT / "tests" / "cases" / "windows_flips_488defd.csv"
VDD = 1200.0
WINDOW = study.window(49, VDD, 64)    # 918.75 to 787.5 mV


def point(q, qb, bl, blb):
    return study.Point(q, qb, bl, blb)


# ladder and codes
def test_window_targets():
    assert WINDOW == (918.75, 900.0, 881.25, 862.5, 843.75, 825.0, 806.25, 787.5)
    assert study.window(28, VDD, 32) == (1050.0, 1012.5, 975.0, 937.5, 900.0, 862.5, 825.0, 787.5)
    assert study.bitline_window(VDD) == (525.0, 487.5, 450.0, 412.5, 375.0, 337.5, 300.0, 262.5)
    for top, units in ((6, 32), (33, 32), (65, 64)):
        with pytest.raises(StudyError, match="cannot start at tap"):
            study.window(top, VDD, units)
    with pytest.raises(StudyError, match="cannot start at tap 13 of 64"):
        study.window(13, VDD, 64, stride=2)


@pytest.mark.parametrize("flip, code", [(825.1, 5), (824.9, 6), (825.0, 5), (787.4, None), (918.75, 0),
                                        (1000.0, 0), (None, None)])
def test_flip_code_either_side_of_a_boundary(flip, code):
    assert study.flip_code(flip, WINDOW) == code


def test_grid_runs_from_top_to_floor():
    assert study.grid(1200.0, 500.0, 2.5)[:3] == (1200.0, 1197.5, 1195.0)
    assert len(study.grid(1200.0, 500.0, 2.5)) == 281 and study.grid(750.0, 0.0, 12.5)[-1] == 0.0
    assert study.chunks((1, 2, 3, 4, 5), 2) == [(0, (1, 2)), (2, (3, 4)), (4, (5,))]


# placing the cell-supply window
@pytest.mark.parametrize("units, worst, top", [
    (64, 777.5, 49), (64, 777.51, 50),    # tap 42, 787.5 mV, just met and just missed
    (64, 758.75, 48), (64, 758.76, 49),    # tap 41, 768.75 mV
    (32, 777.5, 28), (32, 777.51, 29),    # tap 21, 787.5 mV
])
def test_window_placed_just_past_the_ten_millivolt_rule(units, worst, top):
    found = study.place(worst, VDD, units)
    assert found == top
    assert study.window(found, VDD, units)[-1] - worst >= study.HELD_BELOW - 1e-9
    assert study.tap_mv(found - study.CODES, VDD, units) - worst < study.HELD_BELOW


def test_no_window_off_the_ladder_or_without_a_held_limit():
    assert study.place(1190.0, VDD, 64) is None
    assert study.place(None, VDD, 64) is None
    assert study.place(0.0, VDD, 64) == 8    # tap 1 is 18.75 mV, 10 mV over 0 mV


@pytest.mark.parametrize("order", [0, 1])
def test_worst_corner_in_either_order(order):
    held = [("tt", 740.0), ("ss_cold", 777.5), ("ff_hot", None)]
    held = dict(held if order else reversed(held))
    assert study.worst_corner(held) == (777.5, "ss_cold")
    assert study.worst_corner({"tt": None}) == (study.HELD_FLOOR, "tt")
    assert study.worst_corner({}) is None


# the earlier run's flip points on both ladders
def earlier():
    """({corner: {offset: weak flip}}, {corner: held limit}) of the run on 488defd."""
    flips, held = {}, {}
    with open(EARLIER) as handle:
        rows = [row for row in csv.DictReader(line for line in handle if not line.startswith("#"))]
    assert len(rows) == 40
    by = {}
    for row in rows:
        held[row["corner"]] = float(row["held_mv"])
        by.setdefault(row["corner"], {})[float(row["offset_mv"]), row["state"]] = study.Flip(
            float(row["flip_mv"]) if row["flip_mv"] else None)
    for corner, cells in by.items():
        flips[corner] = study.weak_flips(cells)
    return flips, held


@pytest.mark.parametrize("units, top, spans, codes_tt", [
    # doc/tvgen.rst, Pre-study: taps 28 to 21 of 32
    (32, 28, [2, 0, 2, 2, 3], (None, 7, 7, 6)),
    # the plan's table of the 64-unit ladder on the same flip points
    (64, 49, [4, 0, 4, 3, 5], (None, 7, 6, 4)),
])
def test_ladder_reproduces_the_earlier_run(units, top, spans, codes_tt):
    flips, held = earlier()
    worst = study.worst_corner(held)
    assert worst == (777.5, "ss_cold")
    found = study.ladder(units, worst[0], flips, VDD)
    assert found.top == top
    assert [found.spans[corner] for corner in ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot")] == spans
    assert found.codes["tt"] == codes_tt


@pytest.mark.parametrize("state_order", [("q=1", "q=0"), ("q=0", "q=1")])
def test_weak_flips_take_the_higher_state(state_order):
    cells = {}
    for offset in study.OFFSETS:
        for state in state_order:
            cells[offset, state] = study.Flip(800.0 + offset if state == "q=0" else 700.0)
    assert study.weak_flips(cells) == {0.0: 800.0, 30.0: 830.0, 60.0: 860.0, 100.0: 900.0}


# fail rule
@pytest.mark.parametrize("split, fails", [(0.0501, False), (0.0499, True), (-0.3, True)])
def test_normal_read_needs_fifty_millivolts_of_the_right_sign(split, fails):
    assert study.failed(point(1.2, 0.0, 1.0 + split, 1.0), "q=1", 1.2) is fails
    assert study.failed(point(0.0, 1.2, 1.0, 1.0 + split), "q=0", 1.2) is fails


@pytest.mark.parametrize("difference, fails", [(0.0801, False), (0.0799, True)])
def test_collapse_is_a_tenth_of_the_cell_supply(difference, fails):
    # a right read afterwards does not save a cell that collapsed as the word line fell
    assert study.failed(point(0.4 + difference, 0.4, 1.2, 0.2), "q=1", 0.8) is fails
    assert study.failed(point(0.4, 0.4 + difference, 0.2, 1.2), "q=0", 0.8) is fails


def test_flip_point_is_the_highest_failing_point():
    outcomes = {900.0: False, 850.0: False, 800.0: True, 750.0: True, 700.0: True}
    assert study.flip_point(outcomes) == study.Flip(800.0)
    assert study.flip_point({900.0: False, 850.0: False}) == study.Flip(None)
    flip = study.flip_point({900.0: True, 850.0: True})
    assert flip.point == 900.0 and flip.top
    flip = study.flip_point({900.0: False, 850.0: True, 800.0: False, 750.0: True})
    assert flip.point == 850.0 and flip.passes_below == (800.0,) and not flip.monotone
    with pytest.raises(StudyError, match="no points"):
        study.flip_point({})


@pytest.mark.parametrize("order", [("q=1", "q=0"), ("q=0", "q=1")])
def test_weaker_state_in_either_order(order):
    flips = {"q=1": 790.0, "q=0": 845.0}
    assert study.weaker({state: flips[state] for state in order}) == (845.0, "q=0")
    never = {"q=1": None, "q=0": 700.0}
    assert study.weaker({state: never[state] for state in order}) == (700.0, "q=0")
    assert study.weaker({state: None for state in order}) == (None, order[0])


def test_span_counts_codes_that_sort_weak_from_nominal():
    assert study.span(WINDOW, None, 845.0) == 4
    assert study.span(WINDOW, None, 843.7) == 3
    assert study.span(WINDOW, 830.0, 845.0) == 1
    assert study.span(WINDOW, 850.0, 845.0) == 0
    assert study.span(WINDOW, None, None) == 0


# held limit
GRID = 1.2 - 0.0025 * np.arange(281)


def held_table(path, limit):
    """A held.txt with v(high) and v(low) of one sweep, held down to limit in mV."""
    held = np.ones(len(GRID), bool) if limit is None else GRID * 1e3 >= limit - 1e-6
    np.savetxt(path, np.column_stack([GRID, np.where(held, GRID, 0.6 * GRID), GRID,
                                      np.where(held, 0.1 * GRID, 0.6 * GRID)]), fmt="%.6e")
    return path


@pytest.mark.parametrize("limit", [742.5, None])
def test_held_limit_of_a_sweep(tmp_path, limit):
    assert study.read_held(held_table(tmp_path / "held.txt", limit), 1.2, 281) == limit


def test_rule_takes_the_hold_path_not_the_source_at_vdd():
    limits = {("path", "q=1"): 740.0, ("path", "q=0"): 742.5, ("vdd", "q=1"): 745.0, ("vdd", "q=0"): None}
    assert study.path_limit(limits) == (742.5, ("path", "q=0"))


def test_held_deck_sweeps_one_cell(tmp_path):
    deck, points = study.held_deck("probe", tmp_path / "h.spice", NETLISTS, 1.2, "path", "q=0")
    lines = deck.splitlines()
    assert points == 281 and sum(line.split()[-1:] == ["brl_bitcell"] for line in lines) == 1
    assert "vpch pch_b 0 0" in lines and "xpch0 bl blb pch_b vdd brl_precharge" in lines
    assert "wrdata held.txt v(x0.qb) v(x0.q)" in lines and ".nodeset v(x0.q)=0 v(x0.qb)=1.2" in lines
    deck, _ = study.held_deck("probe", tmp_path / "h.spice", NETLISTS, 1.2, "vdd", "q=1")
    assert "x0 vdd vdd wl vddc 0 brl_bitcell" in deck and "pch_b" not in deck
    with pytest.raises(StudyError, match="no held condition step"):
        study.held_deck("probe", tmp_path / "h.spice", NETLISTS, 1.2, "step", "q=1")


@pytest.mark.parametrize("damage, reason", [("missing", "was not written"), ("short", "holds 280 points"),
                                            ("text", "cannot be read")])
def test_damaged_held_table_fails(tmp_path, damage, reason):
    path = held_table(tmp_path / "held.txt", 745.0)
    if damage == "missing":
        path.unlink()
    elif damage == "short":
        path.write_text("\n".join(path.read_text().splitlines()[:-1]) + "\n")
    else:
        path.write_text(path.read_text().replace("e-01", "e-0x", 1))
    with pytest.raises(StudyError, match=reason):
        study.read_held(path, 1.2, 281)


@pytest.mark.parametrize("order", [0, 1])
def test_worst_held_in_either_order(order):
    limits = [(("path", "q=1"), 775.0), (("path", "q=0"), 777.5), (("vdd", "q=0"), None)]
    limits = dict(limits if order else reversed(limits))
    assert study.worst_held(limits) == (777.5, ("path", "q=0"))
    assert study.path_limit(limits) == (777.5, ("path", "q=0"))


# results of a run
def log_lines(points, count, width=4, skip=None, extra=None):
    lines = ["Circuit: probe", "Doing analysis at TEMP = 27"]
    for mv in points:
        for index in range(count):
            if (mv, index) != skip:
                lines.append(f"point {mv / 1e3:g} {index} " + " ".join(["0.5"] * width))
    return "\n".join(lines + ([extra] if extra else [])) + "\n"


def test_results_parse_and_bitline_extras():
    found = study.parse_points(log_lines([800.0, 787.5], 2), [800.0, 787.5], 2)
    assert found[787.5, 1] == point(0.5, 0.5, 0.5, 0.5)
    found = study.parse_points(log_lines([300.0], 1, width=8), [300.0], 1, extras=True)
    assert found[300.0, 0].settled == pytest.approx(0.2) and found[300.0, 0].drift == pytest.approx(0.2)


@pytest.mark.parametrize("damage, reason", [
    ({"skip": (787.5, 1)}, "no result for 787.5 mV, cell 1"),
    ({"extra": "point 0.8 0 0.5 0.5 0.5 0.5"}, "two results"),
    ({"extra": "point 0.8 0 0.5 0.5 $&mbl0 0.5"}, "garbled"),
    ({"extra": "point 0.8 0 0.5 0.5 0.5"}, "garbled"),
    ({"width": 3}, "garbled"),
])
def test_damaged_results_fail(damage, reason):
    with pytest.raises(StudyError, match=reason):
        study.parse_points(log_lines([800.0, 787.5], 2, **damage), [800.0, 787.5], 2)


def test_a_run_that_fails_gives_an_error_and_no_result(tmp_path, monkeypatch):
    def broken(folder, name, deck, timeout=0):
        raise spice.SpiceError("ngspice exited with 1")

    monkeypatch.setattr(spice, "run", broken)
    job = study.Job(("supply", "tt", 0), tmp_path / "tt", "* deck\n.end\n", lambda log, run: {})
    results, errors = study.run_jobs([job], 1)
    assert results == {} and errors == ["tt: ngspice exited with 1"]


def test_runs_gathered_only_when_all_gave_points():
    jobs = [study.Job(("supply", "tt", start), Path("x"), "", None) for start in (0, 48)]
    results = {("supply", "tt", 0): {(1200.0, 0): 1}, ("supply", "tt", 48): {(1080.0, 0): 2}}
    assert study.gathered(jobs, results, ("supply", "tt")) == {(1200.0, 0): 1, (1080.0, 0): 2}
    del results["supply", "tt", 48]
    assert study.gathered(jobs, results, ("supply", "tt")) is None
    assert study.gathered(jobs, results, ("supply", "ss_cold")) is None


# netlists
CELL_TEXT = SCHEMATIC.read_text()


def test_pulldown_of_q_in_the_schematic():
    _, found = study.devices(CELL_TEXT, "brl_bitcell")
    assert study.pulldown(found, "q", "qb") == "xpd_q"
    assert study.pulldown(found, "qb", "q") == "xpd_qb"


@pytest.mark.parametrize("change, count", [("xpd_q q qb VSS VSS", 0), ("xpd_qb qb q VSS VSS", 2)])
def test_pulldown_must_be_single(change, count):
    text = CELL_TEXT.replace("xpd_q q qb VSS VSS", "xpd_q q qb VDDC VSS") if count == 0 else CELL_TEXT.replace(
        "xpd_qb qb q VSS VSS", "xpd_qb q qb VSS VSS")
    _, found = study.devices(text, "brl_bitcell")
    with pytest.raises(StudyError, match=f"{count} pull-downs of q"):
        study.pulldown(found, "q", "qb")


ARRAY_TEXT = """* two columns
.subckt tiny WL[0] WL[1] BL[0] BL[1] BLB[0] BLB[1] VDDC VSS
X0 BL[0] WL[1] xr1c3_q VSS sg13_lv_nmos w=0.3u l=0.13u
X1 xr1c3_qb WL[1] BLB[0] VSS sg13_lv_nmos w=0.3u l=0.13u
X2 xr2c3_q WL[1] BL[1] VSS sg13_lv_nmos w=0.3u l=0.13u
X3 BLB[1] WL[1] xr2c3_qb VSS sg13_lv_nmos w=0.3u l=0.13u
X4 VSS xr2c3_qb xr2c3_q VSS sg13_lv_nmos w=0.6u l=0.13u
X5 BL[0] WL[0] xr1c2_q VSS sg13_lv_nmos w=0.3u l=0.13u
.ends tiny
"""


def test_cells_of_a_word_line_from_their_pass_gates():
    ports, found = study.devices(ARRAY_TEXT, "tiny")
    assert study.column_cells(found, 1, 2) == {0: "xr1c3", 1: "xr2c3"}
    assert study.pulldown(found, "xr2c3_q", "xr2c3_qb") == "x4"
    assert [study.net(port) for port in ports][-2:] == ["vddc", "0"]
    with pytest.raises(StudyError, match="bit column 0 has no single cell on WL\\[0\\]"):
        study.column_cells(found, 0, 2)


def test_hold_path_needs_every_netlist(tmp_path):
    assert study.hold_path(NETLISTS) == NETLISTS
    missing = {name: path for name, path in NETLISTS.items() if name != study.PRECHARGE}
    with pytest.raises(StudyError, match="no brl_precharge netlist"):
        study.hold_path(missing)
    with pytest.raises(StudyError, match="no brl_precharge netlist"):
        study.hold_path({**NETLISTS, study.PRECHARGE: tmp_path / "brl_precharge.spice"})
    other = tmp_path / "brl_precharge.spice"
    other.write_text(NETLISTS[study.EQUALISER].read_text())
    with pytest.raises(StudyError, match="no .subckt brl_precharge"):
        study.hold_path({**NETLISTS, study.PRECHARGE: other})
    other.write_text(NETLISTS[study.PRECHARGE].read_text().replace("BL BLB PCH_B VDD", "BLB BL PCH_B VDD", 1))
    with pytest.raises(StudyError, match="has ports BLB BL PCH_B VDD"):
        study.hold_path({**NETLISTS, study.PRECHARGE: other})


@pytest.mark.parametrize("build", ["supply", "held", "limit", "ramp"])
def test_hold_path_decks_refuse_a_missing_precharge_netlist(tmp_path, build):
    netlists = {name: path for name, path in NETLISTS.items() if name != study.PRECHARGE}
    header = tmp_path / "h.spice"
    with pytest.raises(StudyError, match="no brl_precharge netlist"):
        if build in ("supply", "held"):
            study.cell_deck("probe", header, netlists, "xpd_q", 1.2, [800.0], mode=build)
        elif build == "limit":
            study.held_deck("probe", header, netlists, 1.2, "path", "q=1")
        else:
            study.ramp_deck("probe", header, netlists, 1.2, "q=0")


def test_offset_copy_lowers_the_gate():
    text = study.offset_copy(CELL_TEXT, "brl_bitcell", "xpd_q", 60.0)
    lines = text.splitlines()
    index = next(number for number, line in enumerate(lines) if line.startswith("xpd_q "))
    assert lines[index].split()[:5] == ["xpd_q", "q", "gate_offset", "VSS", "VSS"]
    assert lines[index + 1] == "voffset gate_offset qb -0.06"
    with pytest.raises(StudyError, match="0 lines of xpd_z"):
        study.offset_copy(CELL_TEXT, "brl_bitcell", "xpd_z", 60.0)


def ramp_table(path, supply, high, low, state):
    q, qb = (high, low) if state == "q=1" else (low, high)
    time = np.arange(len(supply)) * 1e-10
    np.savetxt(path, np.column_stack([time, supply, time, q, time, qb]), fmt="%.6e")
    return path


@pytest.mark.parametrize("state", ["q=1", "q=0"])
def test_ramp_flip_is_where_the_high_node_comes_within_a_tenth(tmp_path, state):
    supply = np.linspace(1.2, 0.5, 701)
    high = np.where(supply > 0.8105, supply, 0.3)
    low = np.where(supply > 0.8105, 0.0, 0.7)
    assert study.ramp_flip(ramp_table(tmp_path / "ramp.txt", supply, high, low, state), state) == pytest.approx(811.0)
    assert study.ramp_flip(ramp_table(tmp_path / "ramp.txt", supply, supply, 0 * supply, state), state) is None
    with pytest.raises(StudyError, match="does not hold its state at the start"):
        study.ramp_flip(ramp_table(tmp_path / "ramp.txt", supply, high, low, state), "q=0" if state == "q=1" else "q=1")
    (tmp_path / "ramp.txt").unlink()
    with pytest.raises(StudyError, match="was not written"):
        study.ramp_flip(tmp_path / "ramp.txt", state)


@pytest.mark.parametrize("other, agree", [(820.0, True), (820.1, False), (799.9, False), (800.0, True), (None, False)])
def test_check_tolerance(other, agree):
    assert study.agrees(810.0, other) is agree
    assert not study.agrees(None, 810.0)


def test_array_grid_about_the_flip_inside_the_supply_grid():
    points = study.array_grid(812.5)
    assert points[0] == 832.5 and points[-1] == 792.5 and len(points) == 17
    assert study.array_grid(1190.0)[0] == 1200.0 and study.array_grid(510.0)[-1] == 500.0


@pytest.mark.parametrize("text, reason", [("40,-1", "load"), ("40,40", "load"), ("forty", "load"),
                                          ("64,64", "unit"), ("4", "unit"), ("sixty", "unit"),
                                          ("pulse", "parts"), ("supply,bitlines", "parts"), ("", "parts")])
def test_bad_lists_fail(text, reason):
    parse = {"load": study.load_list, "unit": study.unit_list, "parts": study.part_list}[reason]
    with pytest.raises(Exception, match=reason):
        parse(text)


# decks
def test_cell_deck_holds_the_bitlines_through_the_precharge(tmp_path):
    deck = study.cell_deck("probe", tmp_path / "h.spice", NETLISTS, "xpd_q", 1.2, [800.0, 790.0])
    lines = deck.splitlines()
    reset = lines.index("  reset")
    offsets = {2: 0.03, 3: 0.03, 4: 0.06, 5: 0.06, 6: 0.1, 7: 0.1}
    assert lines[reset + 1:reset + 7] == [f"  alter @n.x{index}.xpd_q.nsg13_lv_nmos[delvto] = {offset:g}"
                                          for index, offset in offsets.items()]
    assert lines[reset + 7].startswith("  tran ")
    assert "foreach value 0.8 0.79" in deck
    assert "xpch0 bl0 blb0 pch_b vdd brl_precharge" in lines and "xeq7 bl7 blb7 pch_b vdd brl_equaliser" in lines
    assert f"ca3 bl3 0 {study.BITLINE_C:g}" in lines and ".model hold" not in deck
    # PCH_B low through the test read; VDDC back at VDD (21.7 ns) before it rises (22 ns)
    assert "vpch pch_b 0 pwl(0 0 22n 0 22.05n 1.2)" in lines
    assert "vvddc vddc 0 pwl(0 1.2 0.2n 1.2 0.7n {target} 21.2n {target} 21.7n 1.2)" in lines
    held = study.cell_deck("probe", tmp_path / "h.spice", NETLISTS, "xpd_q", 1.2, [800.0], mode="held")
    assert "vvddc vddc 0 1.2" in held and "vref ref 0 pwl(" in held and "xpch" not in held
    with pytest.raises(StudyError, match="no single-cell mode"):
        study.cell_deck("probe", tmp_path / "h.spice", NETLISTS, "xpd_q", 1.2, [800.0], mode="bitline")


def test_array_supply_deck_drives_the_pins(tmp_path):
    text = ARRAY_TEXT.replace("WL[0] WL[1]", " ".join(f"WL[{row}]" for row in range(16))).replace(
        "VDDC VSS", "PCH_B TPCH TPCH_B VT VDDC VDD VSS").replace("WL[1]", "WL[15]")
    ports, found = study.devices(text, "tiny")
    layout = {0: ("xr1c3", "x9", 0.0, "q=1"), 1: ("xr2c3", "x4", 60.0, "q=0")}
    deck = study.array_supply_deck("probe", tmp_path / "h.spice", tmp_path / "a.spice", ports, layout,
                                   [("xr1c3", True), ("xr2c3", False)], 1.2, [812.5, 810.0])
    lines = deck.splitlines()
    assert "vpch pch_b 0 pwl(0 0 22n 0 22.05n 1.2)" in lines and "rvt vt vddc 600" in lines
    assert "vvddc vddc 0 pwl(0 1.2 0.2n 1.2 0.7n {target} 21.2n {target} 21.7n 1.2)" in lines
    assert "vtpch tpch 0 0" in lines and "vtpch_b tpch_b 0 1.2" in lines and "vwl0 wl0 0 0" in lines
    assert any(line.startswith("vwl15 wl15 0 pwl(0 0 1n 0 1.05n 1.2 21n 1.2 21.05n 0 22.1n") for line in lines)
    assert "  alter @n.xarray.x4.nsg13_lv_nmos[delvto] = 0.06" in lines and "x9.nsg13" not in deck
    assert not any(line.startswith(("s", "c")) for line in lines if not line.startswith("  "))
    with pytest.raises(StudyError, match="no port PCH_B"):
        study.array_supply_deck("probe", tmp_path / "h.spice", tmp_path / "a.spice",
                                [port for port in ports if port != "PCH_B"], layout, [], 1.2, [812.5])


def test_bitline_deck_switches_every_bitline_and_pulses_one_word_line(tmp_path):
    ports, found = study.devices(ARRAY_TEXT, "tiny")
    layout = {0: ("xr1c3", "x9", 0.0, "q=1"), 1: ("xr2c3", "x4", 60.0, "q=0")}
    deck = study.bitline_deck("probe", tmp_path / "h.spice", tmp_path / "a.spice", ports, layout,
                              [("xr1c3", True), ("xr2c3", False)], 1.2, [300.0, 287.5], 40.0)
    assert [line.split()[:3] for line in deck.splitlines() if line.startswith("sbl")] == [
        ["sbl0", "bl0", "vt"], ["sbl1", "bl1", "vt"], ["sblb0", "blb0", "vt"], ["sblb1", "blb1", "vt"]]
    assert sum(line.startswith("cbl") for line in deck.splitlines()) == 4
    assert "vwl0 wl0 0 0" in deck and "vwl1 wl1 0 pwl(" not in deck
    assert "alter @n.xarray.x4.nsg13_lv_nmos[delvto] = 0.06" in deck and "x9.nsg13" not in deck
    assert ".ic v(xarray.xr1c3_q)=1.2 v(xarray.xr1c3_qb)=0 v(xarray.xr2c3_q)=0 v(xarray.xr2c3_qb)=1.2" in deck
    assert 'echo "point $value 1 $&mq1 $&mqb1 $&mbl1 $&mblb1 $&mset1 $&msetb1 $&mat1 $&matb1"' in deck
    assert "vtpch tpch" not in deck


# one flip point against a slow ramp, on the schematic cell with the hold path at tt
def test_flip_point_agrees_with_a_slow_ramp(tmp_path):
    corners, _ = study.load_limits()
    header = study.write_headers(tmp_path, {"tt": corners["tt"]})["tt"]
    _, found = study.devices(CELL_TEXT, "brl_bitcell")
    device = study.pulldown(found, "q", "qb")
    points = study.grid(830.0, 790.0, 2.5)
    cases = [(60.0, "q=0"), (60.0, "q=1")]
    deck = study.cell_deck("probe", header, NETLISTS, device, 1.2, points, cases_=cases)
    results = study.parse_points(spice.run(tmp_path / "grid", "deck", deck), points, 2)
    weak = study.flip_point({mv: study.failed(results[mv, 0], "q=0", mv / 1e3) for mv in points})
    strong = study.flip_point({mv: study.failed(results[mv, 1], "q=1", mv / 1e3) for mv in points})
    job = study.check_job(tmp_path, header, NETLISTS, device, 1.2)
    spice.run(job.folder, "deck", job.deck)
    ramp = study.ramp_flip(job.folder / "ramp.txt", "q=0")
    # the weak side fails inside the grid and the strong side passes all of it
    assert weak.point is not None and not weak.top and strong.point is None
    assert study.agrees(weak.point, ramp), (weak.point, ramp)


# the held deck: the source at VDD gives the sizing study's figure, the hold path no more than it
def test_held_deck_gives_the_sizing_study_limit(tmp_path):
    corners, _ = study.load_limits()
    header = study.write_headers(tmp_path, {"ss_cold": corners["ss_cold"]})["ss_cold"]
    limits = {}
    for condition in study.HELD_CONDITIONS:
        for state in study.STATES:
            deck, points = study.held_deck("probe", header, NETLISTS, 1.2, condition, state)
            folder = tmp_path / f"{condition}_{state[-1]}"
            spice.run(folder, "deck", deck)
            limits[condition, state] = study.read_held(folder / "held.txt", 1.2, points)
    assert limits[("vdd", "q=1")] == limits[("vdd", "q=0")] == 775.0
    assert limits[("path", "q=1")] <= 775.0 and limits[("path", "q=0")] <= 775.0


# the whole study with its runs stood in for
def fake_points(points, flips, extras=None):
    """{(mv, case): Point} of cells that hold their state above their flip point and are read reversed at and under it.

    extras: (settled, drift) in V, the same at every point."""
    found = {}
    for index, ((_, state), flip) in enumerate(zip(study.cases(), flips)):
        for mv in points:
            reversed_ = flip is not None and mv <= flip
            q = 1.2 if (state == "q=1") != reversed_ else 0.0
            settled, drift = extras or (None, None)
            found[mv, index] = study.Point(q, 1.2 - q, q, 1.2 - q, settled, drift)
    return found


FLIPS_TT = [None, None, None, 785.0, None, 812.5, None, 842.5]


@pytest.fixture
def fake_study(monkeypatch, tmp_path):
    corners, _ = study.load_limits()
    monkeypatch.setattr(study, "SUPPLY_GRID", (900.0, 700.0, 2.5))
    monkeypatch.setattr(study, "SUPPLY_CHUNK", 40)
    monkeypatch.setattr(study, "BITLINE_GRID", (300.0, 0.0, 12.5))
    monkeypatch.setattr(spice, "kit", lambda: tmp_path)
    monkeypatch.setattr(study, "extract", lambda: {**NETLISTS, study.ARRAY: SCHEMATIC})
    results = {}
    supply = {"tt": FLIPS_TT}
    for name in corners:
        for condition in study.HELD_CONDITIONS:
            for state in study.STATES:
                results["limit", name, condition, state] = 777.5 if name == "ss_cold" and condition == "path" else 740.0
        for start, chunk in study.chunks(study.grid(*study.SUPPLY_GRID), study.SUPPLY_CHUNK):
            results["supply", name, start] = fake_points(chunk, supply.get(name, [None] * 8))
        for load in study.LOADS:
            # a known settling error and drift of 0.3 and 1.7 mV at ff_hot
            extras = (0.0003, 0.0017) if name == "ff_hot" else (0.0, 0.0)
            results["bitline", name, load, 0] = fake_points(study.grid(*study.BITLINE_GRID), [None] * 8, extras)
    for name in study.PULSE_CORNERS:
        for pulse in study.PULSES:
            results["pulse", name, pulse] = fake_points(study.grid(*study.PULSE_GRID), supply.get(name, [None] * 8))
    for name in corners:
        results["held", name] = fake_points(study.grid(*study.HELD_GRID), [337.5] * 8)
    results["check",] = 808.9
    array = {"flips": [None, None, None, 785.0, None, 812.5, None, 842.5]}

    def job(*key):
        return study.Job(key, tmp_path / "_".join(map(str, key)), "", None)

    layout = {column: ("xr", "x1", offset, state) for column, (offset, state) in enumerate(study.cases())}
    monkeypatch.setattr(study, "supply_jobs", lambda *args: [
        job("supply", name, start) for name in corners for start, _ in study.chunks(study.grid(*study.SUPPLY_GRID),
                                                                                      study.SUPPLY_CHUNK)])
    monkeypatch.setattr(study, "limit_jobs", lambda *args: [job(*key) for key in results if key[0] == "limit"])
    monkeypatch.setattr(study, "check_job", lambda *args: job("check"))
    monkeypatch.setattr(study, "pulse_jobs", lambda *args: [job(*key) for key in results if key[0] == "pulse"])
    monkeypatch.setattr(study, "held_vt_jobs", lambda *args: [job(*key) for key in results if key[0] == "held"])
    monkeypatch.setattr(study, "bitline_jobs", lambda out, headers, corners_, netlist, loads: (
        [job("bitline", name, load, 0) for name in corners for load in loads], layout))

    def array_jobs(out, header, netlist, vdd, points):
        results["array", 0] = fake_points(points, array["flips"])
        return [job("array", 0)], layout

    monkeypatch.setattr(study, "array_jobs", array_jobs)
    monkeypatch.setattr(study, "run_jobs", lambda jobs, workers: (
        {key: value for key, value in results.items() if key in [job.key for job in jobs]}, []))
    results["array"] = array
    return results


def run_study(tmp_path, capsys, *more):
    code = study.main(["--out", str(tmp_path / "study"), *more])
    return code, capsys.readouterr()


def test_study_places_the_window_by_the_held_rule(fake_study, tmp_path, capsys):
    code, printed = run_study(tmp_path, capsys)
    assert code == 0, printed.err
    out = printed.out
    assert "worst held limit on the path: 777.5 mV at ss_cold" in out
    assert ("cell-supply window, 64-unit ladder (18.75 mV a unit): taps 49 to 42, "
            "918.75 900 881.25 862.5 843.75 825 806.25 787.5 mV") in out
    assert "cell-supply window, 32-unit ladder (37.5 mV a unit): taps 28 to 21" in out
    assert "lowest target 787.5 mV, +10.00 mV over the worst held limit" in out
    # side by side: tt on both ladders, ss_cold with nothing failing
    lines = out.splitlines()
    assert lines[next(n for n, line in enumerate(lines) if line.lstrip().startswith("corner  span 64")) + 1].split() \
        == ["tt", "3", "-", "-", "6", "5", "2", "-", "-", "7", "6"]
    assert "bitline window, taps 28 to 14 of 64, every 2nd tap: 525 487.5 450 412.5 375 337.5 300 262.5 mV" in out
    assert "check on brl_array16, tt, 832.5 to 792.5 mV: " in out and "60 q=0 812.5" in out
    assert (tmp_path / "study" / "flips.csv").read_text().count("\n") == 1 + 8 * 5
    assert (tmp_path / "study" / "windows.csv").read_text().count("\n") == 1 + 2 * 5


def test_study_units_are_a_parameter(fake_study, tmp_path, capsys):
    code, printed = run_study(tmp_path, capsys, "--units", "32")
    assert code == 0, printed.err
    assert "32-unit ladder (37.5 mV a unit): taps 28 to 21" in printed.out and "64-unit" not in printed.out


def test_study_prints_the_drift_of_the_bitline_runs(fake_study, tmp_path, capsys):
    code, printed = run_study(tmp_path, capsys, "--parts", "supply,bitline")
    assert code == 0, printed.err
    rows = [line.split() for line in printed.out.splitlines()]
    assert ["ff_hot", "0", "0.300", "1.700"] in rows and ["ff_hot", "40", "0.300", "1.700"] in rows
    assert ["tt", "0", "0.000", "0.000"] in rows


@pytest.mark.parametrize("drop, reason", [(("supply", "ff_hot", 40), "cell supply at ff_hot has no figures"),
                                          (("limit", "tt", "path", "q=0"), "held limit at tt has no figures"),
                                          (("check",), "the slow ramp gave no flip point")])
def test_study_with_a_run_missing_fails(fake_study, tmp_path, capsys, drop, reason):
    del fake_study[drop]
    code, printed = run_study(tmp_path, capsys)
    assert code == 1 and reason in printed.err
    if drop[0] != "check":
        assert "no window is placed" in printed.err and "64-unit ladder: no window" in printed.out


def test_study_runs_the_earlier_parts_on_request(fake_study, tmp_path, capsys):
    code, printed = run_study(tmp_path, capsys, "--parts", "supply,pulse,held")
    assert code == 0, printed.err
    rows = [line.split() for line in printed.out.splitlines()]
    # the 5 mV grid of the pulse runs
    assert ["tt", "20", "ns", "<600", "<600", "<600", "785", "<600", "810", "<600", "840"] in rows
    assert ["ss_hot", *["337.5"] * 8] in rows
    del fake_study["pulse", "ff_hot", 5.0]
    code, printed = run_study(tmp_path, capsys, "--parts", "supply,pulse")
    assert code == 1 and "5 ns test read at ff_hot has no figures" in printed.err


def test_study_with_a_bitline_run_missing_fails(fake_study, tmp_path, capsys):
    del fake_study["bitline", "ss_hot", 40.0, 0]
    code, printed = run_study(tmp_path, capsys, "--parts", "supply,bitline")
    assert code == 1 and "bitline 40 fF at ss_hot has no figures" in printed.err


def test_study_fails_when_the_ramp_disagrees(fake_study, tmp_path, capsys):
    fake_study["check",] = 822.6
    code, printed = run_study(tmp_path, capsys)
    assert code == 1 and "the slow ramp and the grid flip more than 10 mV apart" in printed.err


@pytest.mark.parametrize("flip", [800.0, 825.0, None])
def test_study_fails_when_the_array_disagrees(fake_study, tmp_path, capsys, flip):
    # 12.5 mV either side, or a lost flip, as a lost hold path or a halved offset would give
    fake_study["array"]["flips"] = [None, None, None, 785.0, None, flip, None, 842.5]
    code, printed = run_study(tmp_path, capsys)
    assert code == 1 and "the array and the single cell flip more than 10 mV apart" in printed.err


def test_study_without_a_window_fails(fake_study, tmp_path, capsys):
    fake_study["limit", "tt", "path", "q=1"] = 1150.0
    code, printed = run_study(tmp_path, capsys)
    assert code == 1 and "no window of the 64-unit ladder" in printed.err

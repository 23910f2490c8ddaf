from pathlib import Path

import numpy as np
import pytest

from botrell import spice
from botrell.studies import windows as study
from botrell.studies.cell_sizing import StudyError

ROOT = Path(__file__).resolve().parents[1]
SCHEMATIC = ROOT / "cells" / "brl_bitcell.spice"
VDD = 1200.0
WINDOW = study.window(28, VDD)    # 1050 to 787.5 mV


def point(q, qb, bl, blb):
    return study.Point(q, qb, bl, blb)


# ladder and codes
def test_window_targets():
    assert WINDOW == (1050.0, 1012.5, 975.0, 937.5, 900.0, 862.5, 825.0, 787.5)
    assert study.window(26, VDD)[-1] == 712.5 and study.window(14, VDD) == tuple(
        37.5 * tap for tap in range(14, 6, -1))
    for top in (6, 33):
        with pytest.raises(StudyError, match="cannot start at tap"):
            study.window(top, VDD)


@pytest.mark.parametrize("flip, code", [(825.1, 6), (824.9, 7), (825.0, 6), (787.4, None), (1050.0, 0),
                                        (1100.0, 0), (None, None)])
def test_flip_code_either_side_of_a_boundary(flip, code):
    assert study.flip_code(flip, WINDOW) == code


def test_grid_runs_from_top_to_floor():
    assert study.grid(1200.0, 500.0, 2.5)[:3] == (1200.0, 1197.5, 1195.0)
    assert len(study.grid(1200.0, 500.0, 2.5)) == 281 and study.grid(750.0, 0.0, 12.5)[-1] == 0.0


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
    assert study.span(WINDOW, None, 845.0) == 2
    assert study.span(WINDOW, None, 824.9) == 1
    assert study.span(WINDOW, 830.0, 845.0) == 0
    assert study.span(WINDOW, 800.0, 900.0) == 3
    assert study.span(WINDOW, None, None) == 0


# held limit and the rule on the window
GRID = 1.2 - 0.0025 * np.arange(281)


def held_table(path, limits):
    """A held.txt with v(high) and v(low) of each condition and state, held down to its limit in mV."""
    columns = []
    for limit in limits:
        held = np.ones(len(GRID), bool) if limit is None else GRID * 1e3 >= limit - 1e-6
        columns += [GRID, np.where(held, GRID, 0.6 * GRID), GRID, np.where(held, 0.1 * GRID, 0.6 * GRID)]
    np.savetxt(path, np.column_stack(columns), fmt="%.6e")
    return path


def test_held_limits_of_both_conditions(tmp_path):
    limits = study.read_held(held_table(tmp_path / "held.txt", [745.0, 745.0, 747.5, None]), 1.2, 281)
    assert limits == {("vdd", "q=1"): 745.0, ("vdd", "q=0"): 745.0, ("step", "q=1"): 747.5, ("step", "q=0"): None}


@pytest.mark.parametrize("damage, reason", [("missing", "was not written"), ("short", "holds 280 points"),
                                            ("text", "cannot be read")])
def test_damaged_held_table_fails(tmp_path, damage, reason):
    path = held_table(tmp_path / "held.txt", [745.0] * 4)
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
    limits = [(("vdd", "q=1"), 775.0), (("step", "q=0"), 777.5), (("vdd", "q=0"), None)]
    limits = dict(limits if order else reversed(limits))
    assert study.worst_held(limits) == (777.5, ("step", "q=0"))


@pytest.mark.parametrize("worst, allowed", [(777.5, True), (777.6, False), (None, True)])
def test_held_ten_millivolts_under_the_lowest_target(worst, allowed):
    for held in ([worst, 745.0], [745.0, worst]):
        margin = study.held_margin(28, held, VDD)
        assert (margin >= -1e-9) is allowed


def test_no_held_limit_allows_no_window():
    assert study.held_margin(28, [], VDD) < 0


@pytest.mark.parametrize("nominal, margin", [([None, None], None), ([150.0, 237.5], 0.0), ([237.5, 150.0], 0.0),
                                             ([237.6, None], -0.1)])
def test_bitline_rule_takes_the_highest_nominal_flip(nominal, margin):
    # lowest target 262.5 mV: a nominal cell failing at 237.5 passes at 250, one step under it
    found = study.bitline_margin(14, nominal, VDD, 12.5)
    assert found == margin if margin is None else found == pytest.approx(margin)


@pytest.mark.parametrize("reverse", [False, True])
def test_choice_takes_the_longest_span_at_tt_then_over_corners_then_the_lowest(reverse):
    options = {28: (True, 2, 7), 27: (False, 3, 9), 29: (True, 1, 3), 30: (True, 2, 7), 31: (True, 2, 8)}
    items = list(options.items())
    assert study.choose(dict(reversed(items) if reverse else items)) == 31
    del options[31]
    items = list(options.items())
    assert study.choose(dict(reversed(items) if reverse else items)) == 28
    assert study.choose({27: (False, 3, 9)}) is None


def candidate(top, spans, margin=0.0):
    return study.Candidate(top, study.window(top, VDD), margin, spans, {})


def test_no_window_is_picked_when_no_corner_separates_the_cells():
    assert study.pick({28: candidate(28, {"tt": 0, "ss_cold": 0})}) is None
    assert study.pick({28: candidate(28, {"tt": 0, "ss_cold": 1})}) == 28
    assert study.pick({28: candidate(28, {"tt": 2}, margin=-2.5)}) is None


def test_candidates_rule_and_spans():
    weak = {"tt": {0.0: None, 30.0: 785.0, 60.0: 810.0, 100.0: 845.0},
            "ss_cold": {0.0: None, 30.0: None, 60.0: None, 100.0: None}}
    found = study.candidates("supply", weak, {"tt": 747.5, "ss_cold": 777.5}, VDD, [27, 28, 29], 2.5)
    assert [found[top].allowed for top in (27, 28, 29)] == [False, True, True]
    assert found[28].spans == {"tt": 2, "ss_cold": 0}
    assert found[28].codes["tt"] == (None, None, 7, 6)
    assert found[29].spans["tt"] == 1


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
    job = study.Job(("supply", "tt"), tmp_path / "tt", "* deck\n.end\n", lambda log, run: {})
    results, errors = study.run_jobs([job], 1)
    assert results == {} and errors == ["tt: ngspice exited with 1"]


def test_a_corner_without_figures_is_named():
    names = ["tt", "ss_cold"]
    flips = {"supply": {"tt": {}, "ss_cold": {}}, "held": {"tt": {}}}
    bitline = {0.0: {"tt": {}, "ss_cold": {}}, 40.0: {"ss_cold": {}}}
    assert study.gaps_in(names, {"tt": 747.5}, flips, bitline, (0.0, 40.0)) == [
        "held limit at ss_cold", "held at ss_cold", "bitline 40 fF at tt"]
    assert study.gaps_in(names, {"tt": 1, "ss_cold": 1}, {"supply": {"tt": {}, "ss_cold": {}}},
                         {0.0: {"tt": {}, "ss_cold": {}}}, (0.0,)) == []


# netlists
CELL_TEXT = (SCHEMATIC.read_text())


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


@pytest.mark.parametrize("ramp, agree", [(820.0, True), (820.1, False), (789.9, False), (None, False)])
def test_check_tolerance(ramp, agree):
    assert study.agrees(810.0, ramp) is agree
    assert not study.agrees(None, 810.0)


@pytest.mark.parametrize("text", ["40,-1", "40,40", "forty"])
def test_bad_load_lists_fail(text):
    with pytest.raises(Exception, match="load"):
        study.load_list(text)


# one flip point against a slow ramp, on the schematic cell at tt
def test_flip_point_agrees_with_a_slow_ramp(tmp_path):
    corners, _ = study.load_limits()
    header = study.write_headers(tmp_path, {"tt": corners["tt"]})["tt"]
    _, found = study.devices(CELL_TEXT, "brl_bitcell")
    device = study.pulldown(found, "q", "qb")
    points = study.grid(830.0, 790.0, 2.5)
    cases = [(60.0, "q=0"), (60.0, "q=1")]
    deck = study.cell_deck("probe", header, SCHEMATIC, device, 1.2, points, cases_=cases)
    results = study.parse_points(spice.run(tmp_path / "grid", "deck", deck), points, 2)
    weak = study.flip_point({mv: study.failed(results[mv, 0], "q=0", mv / 1e3) for mv in points})
    strong = study.flip_point({mv: study.failed(results[mv, 1], "q=1", mv / 1e3) for mv in points})
    job = study.check_job(tmp_path, header, SCHEMATIC, device, 1.2)
    spice.run(job.folder, "deck", job.deck)
    ramp = study.ramp_flip(job.folder / "ramp.txt", "q=0")
    # the weak side fails inside the grid and the strong side passes all of it
    assert weak.point is not None and not weak.top and strong.point is None
    assert study.agrees(weak.point, ramp), (weak.point, ramp)


# decks
def test_cell_deck_sets_offsets_after_each_reset(tmp_path):
    deck = study.cell_deck("probe", tmp_path / "h.spice", SCHEMATIC, "xpd_q", 1.2, [800.0, 790.0])
    lines = deck.splitlines()
    reset = lines.index("  reset")
    offsets = {2: 0.03, 3: 0.03, 4: 0.06, 5: 0.06, 6: 0.1, 7: 0.1}
    assert lines[reset + 1:reset + 7] == [f"  alter @n.x{index}.xpd_q.nsg13_lv_nmos[delvto] = {offset:g}"
                                          for index, offset in offsets.items()]
    assert lines[reset + 7].startswith("  tran ")
    assert "foreach value 0.8 0.79" in deck and "vref ref 0 1.2" in deck
    held = study.cell_deck("probe", tmp_path / "h.spice", SCHEMATIC, "xpd_q", 1.2, [800.0], mode="held")
    assert "vvddc vddc 0 1.2" in held and "vref ref 0 pwl(" in held
    with pytest.raises(StudyError, match="no single-cell mode"):
        study.cell_deck("probe", tmp_path / "h.spice", SCHEMATIC, "xpd_q", 1.2, [800.0], mode="bitline")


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
    assert "vtpch tpch" not in deck


def test_bitline_deck_holds_the_arrays_own_switches_off(tmp_path):
    text = ARRAY_TEXT.replace("VDDC VSS", "TPCH TPCH_B VT VDDC VSS")
    ports, _ = study.devices(text, "tiny")
    layout = {0: ("xr1c3", "x9", 0.0, "q=1")}
    deck = study.bitline_deck("probe", tmp_path / "h.spice", tmp_path / "a.spice", ports, layout,
                              [("xr1c3", True)], 1.2, [300.0], 0.0)
    assert "vtpch tpch 0 0" in deck and "vtpch_b tpch_b 0 1.2" in deck
    assert "xarray wl0 wl1 bl0 bl1 blb0 blb1 tpch tpch_b vt vddc 0 brl_array16" in deck
    assert "sbl0 bl0 vt tsw_on 0 tsw" in deck


# the held deck against the sizing study's figure for the same schematic
def test_held_deck_gives_the_sizing_study_limit(tmp_path):
    corners, _ = study.load_limits()
    header = study.write_headers(tmp_path, {"ss_cold": corners["ss_cold"]})["ss_cold"]
    deck, points = study.held_deck("probe", header, SCHEMATIC, 1.2, study.STEP)
    spice.run(tmp_path / "held", "deck", deck)
    limits = study.read_held(tmp_path / "held" / "held.txt", 1.2, points)
    assert limits[("vdd", "q=1")] == limits[("vdd", "q=0")] == 775.0
    assert limits[("step", "q=1")] >= 775.0


# the whole study with its runs stood in for
def fake_points(points, flips, extras=False):
    """{(mv, case): Point} of cells that hold their state above their flip point and are read reversed at and under it."""
    found = {}
    for index, ((_, state), flip) in enumerate(zip(study.cases(), flips)):
        for mv in points:
            reversed_ = flip is not None and mv <= flip
            q = 1.2 if (state == "q=1") != reversed_ else 0.0
            extra = 0.0 if extras else None
            found[mv, index] = study.Point(q, 1.2 - q, q, 1.2 - q, extra, extra)
    return found


@pytest.fixture
def fake_study(monkeypatch, tmp_path):
    corners, _ = study.load_limits()
    monkeypatch.setattr(study, "SUPPLY_GRID", (900.0, 700.0, 12.5))
    monkeypatch.setattr(study, "HELD_GRID", (500.0, 200.0, 12.5))
    monkeypatch.setattr(study, "BITLINE_GRID", (300.0, 0.0, 12.5))
    monkeypatch.setattr(study, "PULSE_GRID", (900.0, 700.0, 12.5))
    monkeypatch.setattr(spice, "kit", lambda: tmp_path)
    monkeypatch.setattr(study, "extract", lambda: {study.CELL: SCHEMATIC, study.ARRAY: SCHEMATIC})
    results = {}
    supply = {"tt": [None, None, None, 787.5, None, 812.5, None, 845.0]}
    for name in corners:
        results["limit", name] = {(condition, state): 777.5 if name == "ss_cold" else 747.5
                                  for condition in ("vdd", "step") for state in study.STATES}
        results["supply", name] = fake_points(study.grid(*study.SUPPLY_GRID), supply.get(name, [None] * 8))
        results["held", name] = fake_points(study.grid(*study.HELD_GRID), [337.5] * 8)
        for load in (0.0, 40.0):
            results["bitline", name, load, 0] = fake_points(study.grid(*study.BITLINE_GRID), [None] * 8, extras=True)
    for name in study.PULSE_CORNERS:
        for pulse in study.PULSES:
            results["pulse", name, pulse] = fake_points(study.grid(*study.PULSE_GRID), supply.get(name, [None] * 8))
    results["check",] = 808.9

    def job(*key):
        return study.Job(key, tmp_path / "_".join(map(str, key)), "", None)

    layout = {column: ("xr", "x1", offset, state) for column, (offset, state) in enumerate(study.cases())}
    monkeypatch.setattr(study, "bitline_jobs", lambda out, headers, corners_, netlist, loads: (
        [job("bitline", name, load, 0) for name in corners for load in loads], layout))
    monkeypatch.setattr(study, "cell_jobs", lambda *args: [job(*key) for key in results if key[0] in (
        "supply", "held", "pulse")])
    monkeypatch.setattr(study, "held_jobs", lambda *args: [job("limit", name) for name in corners])
    monkeypatch.setattr(study, "check_job", lambda *args: job("check"))
    monkeypatch.setattr(study, "run_jobs", lambda jobs, workers: (dict(results), []))
    return results


def test_study_picks_taps_28_to_21_from_its_runs(fake_study, tmp_path, capsys):
    assert study.main(["--out", str(tmp_path / "study")]) == 0
    printed = capsys.readouterr().out
    assert "chosen, cell supply: taps 28 to 21, 1050 1012.5 975 937.5 900 862.5 825 787.5 mV" in printed
    assert "chosen, bitline 0 fF: none" in printed and "chosen, bitlines held: none" in printed
    assert "slow ramp 808.9 mV" in printed
    assert (tmp_path / "study" / "flips.csv").read_text().count("\n") == 1 + 8 * (5 + 5 + 10 + 18)


@pytest.mark.parametrize("drop, reason", [(("supply", "ff_hot"), "supply at ff_hot has no figures"),
                                          (("limit", "tt"), "held limit at tt has no figures"),
                                          (("bitline", "ss_hot", 40.0, 0), "bitline 40 fF at ss_hot has no figures"),
                                          (("check",), "the slow ramp gave no flip point")])
def test_study_with_a_run_missing_fails(fake_study, tmp_path, capsys, drop, reason):
    del fake_study[drop]
    assert study.main(["--out", str(tmp_path / "study")]) == 1
    printed = capsys.readouterr()
    assert reason in printed.err
    if drop[0] != "check":
        assert "chosen, cell supply: none" in printed.out


def test_study_fails_when_the_check_disagrees(fake_study, tmp_path, capsys):
    fake_study["check",] = 822.6
    assert study.main(["--out", str(tmp_path / "study")]) == 1
    assert "the slow ramp and the grid flip more than 10 mV apart" in capsys.readouterr().err

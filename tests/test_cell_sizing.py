import csv
import os
import re
import shutil
import sys
from pathlib import Path

import numpy as np
import pytest

from botrell.studies import cell_sizing as study

ROOT = Path(__file__).resolve().parents[1]
SCHEMATIC = ROOT / "cells" / "brl_bitcell.spice"
CORNERS, ROWS = study.load_limits()
ROW = {row.name: row for row in ROWS}
TARGET = {name: ROW[target] for name, _, target in study.FAULTS}
GOOD = {"hold_snm_mv": 400.0, "read_snm_mv": 180.0, "write_trip_mv": 300.0, "leakage_pa": 20.0,
        "svnm_mv": 400.0, "sinm_ua": 100.0, "wwtv_mv": 300.0}
BENCH_TEXT = ("hold_snm_mv = 463.1\nread_snm_mv = 251.1\nwrite_trip_mv = 409.0\nleakage_pa = 54.68\n"
              "svnm_mv = 450.8\nsinm_ua = 215.02\nwwtv_mv = 405.0\n")
SAMPLES = 40


def runs(changes=None, samples=None):
    """Good figures at every corner and sample; changes: {run name: {figure: value}}."""
    found = {}
    names = list(CORNERS) + [study.sample_name(seed) for seed in range(1, SAMPLES + 1)]
    for index, name in enumerate(names):
        values = dict(GOOD, read_snm_mv=GOOD["read_snm_mv"] + index % 3)
        if samples is not None and name.startswith("tt_sample_"):
            values["read_snm_mv"] = samples[int(name.rsplit("_", 1)[1]) - 1]
        values.update((changes or {}).get(name, {}))
        found[name] = study.Run(name, values=values)
    return found


def judged(found):
    return study.judge(0.3, 0.2, 0.15, ROWS, found, SAMPLES)


# limits file
def test_rows_from_limits_file():
    assert list(CORNERS) == ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]
    assert [(row.name, row.limit, row.sense, row.binding) for row in ROWS] == [
        ("hold_snm", 300, 1, True), ("read_snm", 120, 1, True), ("write_trip", 200, 1, True),
        ("read_snm_mc", 40, 1, True), ("cell_leakage", 50, -1, False)]
    assert ROW["read_snm_mc"].samples == 40 and ROW["read_snm_mc"].figure == "read_snm_mv"
    assert ROW["cell_leakage"].corners == ("tt",)
    assert ROW["hold_snm"].corners == tuple(CORNERS)


def test_headers_carry_corner_and_seed(monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "/pdk")
    corner = study.header(CORNERS["ss_cold"]).splitlines()
    assert corner[0] == "* ss_cold"
    assert corner[2].endswith("cornerMOSlv.lib mos_ss")
    assert ".temp -40" in corner
    assert not any("seed" in line for line in corner)
    sample = study.header(CORNERS["tt"], 17).splitlines()
    assert sample[0] == "* tt sample 17"
    assert sample[2].endswith("cornerMOSlv.lib mos_tt_mismatch")
    assert ".option seed=17" in sample


# bench output
def test_parse_bench_output():
    values = study.parse(BENCH_TEXT)
    assert values["read_snm_mv"] == 251.1 and values["leakage_pa"] == 54.68
    assert study.parse(BENCH_TEXT.replace(" = ", "=")) == values


@pytest.mark.parametrize("damage, reason", [
    (lambda text: text.replace("read_snm_mv = 251.1\n", ""), "no read_snm_mv"),
    (lambda text: text.replace("= 409.0", "= 40 9.0"), "unparsed"),
    (lambda text: text.replace("= 409.0", "= nan"), "unparsed"),
    (lambda text: text + "hold_snm_mv = 1.0\n", "twice"),
    (lambda text: text + "Warning: something\n", "unparsed"),
    (lambda text: text + "noise_mv = 3\n", "unknown figure"),
    (lambda text: "", "no hold_snm_mv"),
])
def test_damaged_bench_output_fails(damage, reason):
    with pytest.raises(study.StudyError, match=reason):
        study.parse(damage(BENCH_TEXT))


@pytest.fixture
def fake_bench(tmp_path, monkeypatch):
    def install(body):
        script = tmp_path / "bench.py"
        script.write_text("import sys\n" + body)
        monkeypatch.setattr(study, "BENCH", [sys.executable, str(script)])
    return install


@pytest.mark.parametrize("body, reason", [
    (f"print({BENCH_TEXT.replace('read_snm_mv = 251.1', 'read_snm_mv 251.1')!r})", "unparsed"),
    (f"print({BENCH_TEXT.replace('write_trip_mv = 409.0', '')!r})", "no write_trip_mv"),
    ("print('bench: the cell does not hold q', file=sys.stderr)\nsys.exit(1)", "exited with 1: bench: the cell"),
])
def test_failed_run_gives_reason(tmp_path, fake_bench, body, reason):
    fake_bench(body)
    run = study.run_one("tt", tmp_path / "tt", tmp_path / "h.spice", tmp_path / "n.spice", 1.2)
    assert run.values is None
    assert reason in run.reason
    assert (tmp_path / "tt" / "bench.log").is_file()


# limits
@pytest.mark.parametrize("figure, value, met", [
    ("read_snm_mv", 119.9, False), ("read_snm_mv", 120.0, True),
    ("hold_snm_mv", 299.9, False), ("hold_snm_mv", 300.0, True),
    ("write_trip_mv", 199.9, False), ("write_trip_mv", 200.0, True),
])
def test_corner_row_at_its_limit(figure, value, met):
    verdict = judged(runs({"ss_hot": {figure: value}}))
    assert verdict.met is met
    row = next(row for row in ROWS if row.figure == figure and not row.samples)
    assert verdict.worst[row.name] == (value, "ss_hot")
    assert (row.name in verdict.misses) is not met


def test_leakage_is_printed_but_not_binding():
    verdict = judged(runs({"tt": {"leakage_pa": 80.0}, "ss_hot": {"leakage_pa": 900.0}}))
    assert verdict.met
    assert verdict.worst["cell_leakage"] == (80.0, "tt")


@pytest.mark.parametrize("offset, met", [(-1e-6, False), (1e-6, True)])
def test_mismatch_row_at_its_limit(offset, met):
    spread = np.random.default_rng(5).normal(0, 8, SAMPLES)
    values = 40 + offset + spread - (spread.mean() - 3 * spread.std(ddof=1))
    verdict = judged(runs(samples=list(values)))
    mean, sigma, low = verdict.spread["read_snm_mc"]
    assert sigma == pytest.approx(np.std(values, ddof=1))
    assert low == pytest.approx(40 + offset, abs=1e-9)
    assert verdict.met is met


def test_mismatch_uses_sample_standard_deviation():
    mean, sigma, low = study.statistic([1.0, 2.0, 3.0, 4.0])
    assert mean == 2.5
    assert sigma == pytest.approx(np.sqrt(5 / 3))
    assert low == pytest.approx(2.5 - 3 * np.sqrt(5 / 3))


def test_samples_that_do_not_vary_fail():
    verdict = judged(runs(samples=[150.0] * SAMPLES))
    assert not verdict.met
    assert "do not vary" in verdict.errors[0]


# worst and least, in either order
@pytest.mark.parametrize("reverse", [False, True])
def test_worst_corner_in_either_order(reverse):
    found = runs({"ss_cold": {"read_snm_mv": 150.0, "hold_snm_mv": 350.0}, "ff_hot": {"read_snm_mv": 140.0}})
    if reverse:
        found = dict(reversed(found.items()))
    verdict = judged(found)
    assert verdict.worst["read_snm"] == (140.0, "ff_hot")
    assert verdict.worst["hold_snm"] == (350.0, "ss_cold")

    corners = tuple(reversed(CORNERS)) if reverse else tuple(CORNERS)
    row = study.Row("read_snm", "read_snm_mv", 120, 1, "mV", corners)
    assert study.worst(row, found) == (140.0, "ff_hot")


def test_worst_of_a_maximum_is_the_largest():
    row = study.Row("leak", "leakage_pa", 50, -1, "pA", tuple(CORNERS))
    assert study.worst(row, runs({"ss_cold": {"leakage_pa": 30.0}, "ff_hot": {"leakage_pa": 70.0}})) == (70.0, "ff_hot")


def fault(name, value, corner="ff_hot"):
    return study.Fault(name, TARGET[name], worst=(value, corner))


def verdict(pd, pg, area, met=True, read=100.0, write=150.0, held=770.0, load=4.0):
    found = study.Verdict(pd, pg, 0.15, width=1.05, height=round(area / 1.05, 6), area=area)
    if not met:
        found.misses.append("read_snm")
        return found
    found.faults = {"narrowed_pulldown": fault("narrowed_pulldown", read),
                    "widened_pullup": fault("widened_pullup", write, "ss_cold")}
    found.held = {corner: (held if corner == "ss_cold" else 700.0, "q=1") for corner in CORNERS}
    found.load = {target: load if target == 825.0 else 3.0 for target in study.TARGETS}
    return found


@pytest.mark.parametrize("reverse", [False, True])
def test_least_area_in_either_order(reverse):
    pairs = [verdict(0.30, 0.15, 3.9, met=False), verdict(0.30, 0.30, 3.948), verdict(0.40, 0.15, 4.3956),
             verdict(0.40, 0.35, 4.158), verdict(0.60, 0.40, 4.578)]
    if reverse:
        pairs.reverse()
    chosen = study.pick(pairs)
    assert (chosen.pd, chosen.pg) == (0.30, 0.30)


@pytest.mark.parametrize("reverse", [False, True])
@pytest.mark.parametrize("escape", [{"read": 133.6}, {"write": 223.0}])
def test_pair_that_lets_a_fault_escape_is_not_picked(reverse, escape):
    pairs = [verdict(0.30, 0.30, 3.948, **escape), verdict(0.40, 0.30, 4.158)]
    if reverse:
        pairs.reverse()
    assert pairs[reverse].met and not pairs[reverse].fit
    assert (study.pick(pairs).pd, study.pick(pairs).pg) == (0.40, 0.30)


@pytest.mark.parametrize("name, value, caught", [
    ("narrowed_pulldown", 119.9, True), ("narrowed_pulldown", 120.0, False),
    ("widened_pullup", 199.9, True), ("widened_pullup", 200.0, False),
])
def test_fault_figure_at_its_limit(name, value, caught):
    target = TARGET[name]
    found = study.judge_fault(name, target, runs({"ss_cold": {target.figure: value}}))
    assert found.worst == (value, "ss_cold")
    assert found.caught is caught
    assert found.margin == pytest.approx(target.limit - value)


@pytest.mark.parametrize("figure, value, clear", [
    ("read", 115.0, True), ("read", 115.1, False), ("write", 195.0, True), ("write", 195.1, False),
])
def test_a_fault_must_be_caught_clearly(figure, value, clear):
    chosen = verdict(0.40, 0.30, 4.158, **{figure: value})
    assert all(fault.caught for fault in chosen.faults.values())
    assert chosen.fit is clear
    assert (study.pick([chosen]) is not None) is clear
    assert study.caught(chosen.faults[{"read": "narrowed_pulldown", "write": "widened_pullup"}[figure]]) == \
        ("yes" if clear else "narrowly")


@pytest.mark.parametrize("reverse", [False, True])
def test_narrow_catch_gives_way_to_a_clear_one_of_equal_area(reverse):
    pairs = [verdict(0.40, 0.30, 4.158, read=119.3), verdict(0.40, 0.35, 4.158, read=103.9, write=186.0)]
    if reverse:
        pairs.reverse()
    assert (study.pick(pairs).pd, study.pick(pairs).pg) == (0.40, 0.35)


@pytest.mark.parametrize("reverse", [False, True])
def test_area_tie_goes_to_least_sum_then_least_pd(reverse):
    pairs = [verdict(0.40, 0.40, 4.158), verdict(0.40, 0.35, 4.158), verdict(0.45, 0.25, 1.05 * 3.96),
             verdict(0.40, 0.30, 1.05 * 3.96), verdict(0.30, 0.15, 4.1736)]
    if reverse:
        pairs.reverse()
    assert (study.pick(pairs).pd, study.pick(pairs).pg) == (0.40, 0.30)

    pairs = [verdict(0.45, 0.25, 4.158), verdict(0.40, 0.30, 4.158), verdict(0.35, 0.35, 4.158)]
    if reverse:
        pairs.reverse()
    assert (study.pick(pairs).pd, study.pick(pairs).pg) == (0.35, 0.35)


STOP = "the bench exited with 1: python -m botrell.characterize cell: "


@pytest.mark.parametrize("reason", [
    STOP + "write trip from BL: the sweep does not bracket the trip",
    STOP + "word-line trip from BL: the sweep does not bracket the trip",
    STOP + "one lobe of the butterfly is closed: the cell has one stable state",
])
def test_bench_that_cannot_write_or_read_the_faulted_cell_catches_it(reason):
    found = runs()
    found["ss_hot"] = study.Run("ss_hot", reason=reason)
    result = study.judge_fault("widened_pullup", ROW["write_trip"], found)
    assert result.caught and not result.errors
    assert result.stops == [("ss_hot", reason)]
    assert result.worst == (GOOD["write_trip_mv"], "tt")


@pytest.mark.parametrize("change, reason", [
    (lambda found: found.pop("ff_cold"), "no run at ff_cold"),
    (lambda found: found.update(ff_cold=study.Run("ff_cold", reason="unparsed bench line 'read_snm_mv : 90'")),
     "ff_cold: unparsed bench line"),
    (lambda found: found.update(ff_cold=study.Run("ff_cold", reason="the bench printed no read_snm_mv")),
     "ff_cold: the bench printed no read_snm_mv"),
    (lambda found: found["ff_cold"].values.pop("read_snm_mv"), "ff_cold: no read_snm_mv"),
    (lambda found: found["ff_cold"].values.update(read_snm_mv=float("nan")), "ff_cold: no read_snm_mv"),
    (lambda found: found.update(ff_cold=study.Run("ff_cold", reason=STOP + "the cell does not hold q high in standby")),
     "ff_cold: the bench exited with 1"),
    (lambda found: found.update(ff_cold=study.Run("ff_cold", reason=STOP + "a lobe runs to the end of the sweep: "
                                                  "the curves do not reach a stable point")), "a lobe runs"),
])
def test_missing_or_garbled_fault_figure_fails_the_pair(change, reason):
    found = runs({"tt": {"read_snm_mv": 90.0}})
    change(found)
    result = study.judge_fault("narrowed_pulldown", ROW["read_snm"], found)
    assert not result.caught
    assert len(result.errors) == 1 and reason in result.errors[0]

    broken = verdict(0.30, 0.30, 3.948)
    broken.faults["narrowed_pulldown"] = result
    assert broken.met and not broken.fit
    assert any(reason in line for line in study.reasons(broken))
    assert study.pick([broken, verdict(0.40, 0.35, 4.158)]).pd == 0.40


def test_pair_without_fault_runs_is_not_picked():
    unrun = verdict(0.30, 0.30, 3.948)
    del unrun.faults["widened_pullup"]
    assert study.pick([unrun]) is None


def test_no_pair_fit():
    pairs = [verdict(0.30, 0.15, 3.9, met=False), verdict(0.40, 0.40, 4.158, write=210.0),
             verdict(0.40, 0.35, 4.158, held=780.0), verdict(0.45, 0.35, 4.368, load=4.6)]
    assert study.pick(pairs) is None
    assert study.unfit(pairs) == ("none of the 3 pairs that meet every binding row passes all three checks "
                                  "(2 catch both planted faults by 5 mV, 2 are held at 777.5 mV at every corner, "
                                  "2 keep the VDDC load within 4.5 mV)")
    assert study.unfit(pairs[:1]) == "no pair meets every binding row"


# held cells and VDDC load
GRID = 1.2 - 0.0025 * np.arange(281)


def sweep_table(path, limits, supply=GRID):
    """A held.txt with v(high) and v(low) of each state, held down to its limit in mV (None: never lost)."""
    columns = []
    for state in study.STATES:
        limit = limits[state]
        held = np.ones(len(supply), bool) if limit is None else supply * 1e3 >= limit - 1e-6
        high = np.where(held, supply, 0.6 * supply)
        low = np.where(held, 0.1 * supply, 0.6 * supply)
        columns += [supply, high, supply, low]
    np.savetxt(path, np.column_stack(columns), fmt="%.6e")
    return path


@pytest.mark.parametrize("limit, held", [(780.0, False), (777.5, True), (None, True)])
def test_held_at_the_lowest_target(tmp_path, limit, held):
    limits = study.read_held(sweep_table(tmp_path / "held.txt", {"q=1": limit, "q=0": 700.0}), 1.2)
    assert limits == {"q=1": limit, "q=0": 700.0}
    found = verdict(0.40, 0.30, 4.158)
    found.held["ss_hot"] = study.worse_state(limits)
    assert found.worst_held == ((limit, "ss_hot", "q=1") if limit else (770.0, "ss_cold", "q=1"))
    assert found.held_ok is held and found.fit is held
    assert (study.pick([found]) is not None) is held


def test_held_needs_each_node_on_its_side_of_half_the_supply():
    supply = GRID
    # the low node creeps over half of VDDC under 700 mV while q - qb stays above it
    high = np.where(supply >= 0.7, supply, 0.72)
    low = np.where(supply >= 0.7, 0.1, supply / 2 + 0.001)
    assert (np.abs(high - low) > supply / 2).all()
    assert study.held_limit(supply, high, low) == 700.0
    # q - qb shrinks under half of VDDC under 720 mV while each node stays on its own side
    high = np.where(supply >= 0.72, supply, supply / 2 + 0.05)
    low = np.where(supply >= 0.72, 0.1, supply / 2 - 0.05)
    assert study.held_limit(supply, high, low) is None


def test_cell_never_lost_reads_as_below_the_sweep(tmp_path):
    limits = study.read_held(sweep_table(tmp_path / "held.txt", {"q=1": None, "q=0": None}), 1.2)
    assert limits == {"q=1": None, "q=0": None}
    found = verdict(0.80, 0.40, 4.998)
    found.held = {corner: (None, "q=1") for corner in CORNERS}
    assert found.worst_held == (None, "tt", "q=1")
    assert found.held_margin == 277.5 and found.held_ok
    assert study.held_text(None) == "<500"
    assert study.held_margin_text(found) == ">+277.5"


@pytest.mark.parametrize("limits", [{"q=1": 1202.5, "q=0": 700.0}, {"q=1": 700.0, "q=0": 1202.5}])
def test_sweep_that_loses_the_cell_at_the_first_point_fails(tmp_path, limits):
    with pytest.raises(study.StudyError, match="not held at the first point, 1200.0 mV"):
        study.read_held(sweep_table(tmp_path / "held.txt", limits), 1.2)


@pytest.mark.parametrize("damage, reason", [
    (lambda path: path.unlink(), "was not written"),
    (lambda path: path.write_text(path.read_text().replace("e-01", "e-0x", 1)), "cannot be read"),
    (lambda path: path.write_text(path.read_text().replace("e-01", "e-01 1.2", 1)), "cannot be read"),
    (lambda path: path.write_text(re.sub(r"^(\S+ )\S+", r"\1nan", path.read_text())), "finite"),
    (lambda path: path.write_text("\n".join(path.read_text().splitlines()[:-1]) + "\n"), "not 281"),
    (lambda path: path.write_text(""), "cannot be read|does not hold"),
    (lambda path: sweep_table(path, {"q=1": 700.0, "q=0": 700.0}, 1.1 - 0.0025 * np.arange(281)), "does not sweep"),
])
@pytest.mark.filterwarnings("ignore:loadtxt")
def test_garbled_or_missing_sweep_table_fails(tmp_path, damage, reason):
    path = sweep_table(tmp_path / "held.txt", {"q=1": 700.0, "q=0": 700.0})
    damage(path)
    with pytest.raises(study.StudyError, match=reason):
        study.read_held(path, 1.2)


@pytest.mark.parametrize("reverse", [False, True])
def test_worse_polarity_in_either_order(tmp_path, reverse):
    limits = {"q=1": 772.5, "q=0": 765.0}
    if reverse:
        limits = {"q=1": 765.0, "q=0": 772.5}
    found = study.worse_state(study.read_held(sweep_table(tmp_path / "held.txt", limits), 1.2))
    assert found == (772.5, "q=0" if reverse else "q=1")
    assert study.worse_state(dict(reversed(limits.items()))) == found
    assert study.worse_state({"q=1": None, "q=0": 705.0}) == (705.0, "q=0")
    assert study.worse_state({"q=1": 705.0, "q=0": None}) == (705.0, "q=1")


@pytest.mark.parametrize("reverse", [False, True])
def test_worst_held_corner_in_either_order(reverse):
    found = verdict(0.40, 0.30, 4.158)
    found.held = {"tt": (745.0, "q=1"), "ss_cold": (775.0, "q=0"), "ss_hot": (765.0, "q=1"),
                  "ff_cold": (None, "q=1"), "ff_hot": (717.5, "q=1")}
    if reverse:
        found.held = dict(reversed(found.held.items()))
    assert found.worst_held == (775.0, "ss_cold", "q=0")
    assert found.held_margin == pytest.approx(2.5)


def test_held_runs_by_corner():
    found = {corner: study.Run(corner, values={"q=1": 700.0, "q=0": 702.5}) for corner in CORNERS}
    found["ss_cold"] = study.Run("ss_cold", reason="q=1: the cell is not held at the first point, 1200.0 mV")
    del found["ff_hot"]
    held, errors = study.judge_held(CORNERS, found)
    assert held == {"tt": (702.5, "q=0"), "ss_hot": (702.5, "q=0"), "ff_cold": (702.5, "q=0")}
    assert errors == ["held at ss_cold: q=1: the cell is not held at the first point, 1200.0 mV",
                      "held: no run at ff_hot"]
    broken = verdict(0.40, 0.30, 4.158)
    broken.held, broken.held_errors = held, errors
    assert not broken.held_ok and not broken.fit
    assert errors[0] in study.reasons(broken)


def test_load_against_a_hand_calculation():
    assert study.load_mv(1.0e-6, 5e-9) == pytest.approx((16 * 1.0e-6 + 308 * 5e-9) * 600 * 1e3)
    assert study.load_mv(1.0e-6, 5e-9) == pytest.approx(10.524)
    assert study.load_mv(-1.0e-6, -5e-9) == pytest.approx(10.524)
    assert study.TARGETS == (1050.0, 1012.5, 975.0, 937.5, 900.0, 862.5, 825.0, 787.5)
    assert study.HELD_AT == 777.5


@pytest.mark.parametrize("load, fit", [(4.5, True), (4.5001, False)])
def test_load_at_its_limit(load, fit):
    found = verdict(0.40, 0.30, 4.158, load=load)
    assert found.worst_load == (load, 825.0)
    assert found.load_ok is fit and found.fit is fit
    assert (study.pick([found]) is not None) is fit
    assert any("VDDC load 4.50 mV at 825 mV, over 4.5" in line for line in study.reasons(found)) is not fit


@pytest.mark.parametrize("reverse", [False, True])
@pytest.mark.parametrize("miss", [{"held": 780.0}, {"load": 4.6}])
def test_pair_that_is_not_held_or_loads_too_much_is_not_picked(reverse, miss):
    pairs = [verdict(0.30, 0.30, 3.948, **miss), verdict(0.40, 0.30, 4.158)]
    if reverse:
        pairs.reverse()
    assert pairs[reverse].met and pairs[reverse].clear and not pairs[reverse].fit
    assert (study.pick(pairs).pd, study.pick(pairs).pg) == (0.40, 0.30)


def test_pair_without_cell_supply_runs_is_not_picked():
    unrun = verdict(0.30, 0.30, 3.948)
    unrun.held = {}
    assert study.pick([unrun]) is None
    unrun = verdict(0.30, 0.30, 3.948)
    unrun.load, unrun.load_errors = study.judge_load(study.Run("ff_hot", reason="ngspice exited with 1 on load.sp"))
    assert study.pick([unrun]) is None
    assert "load at ff_hot: ngspice exited with 1 on load.sp" in study.reasons(unrun)


def test_supply_deck_drives_the_ports_by_name():
    deck = study.supply_deck("title", "/h.spice", SCHEMATIC, 1.2, list(study.STATES), ["op"]).splitlines()
    assert deck[0] == "* title"
    assert "xone bl blb wl vddc 0 brl_bitcell" in deck
    assert "xzero bl blb wl vddc 0 brl_bitcell" in deck
    assert ".nodeset v(xone.q)=1.2 v(xone.qb)=0 v(xzero.qb)=1.2 v(xzero.q)=0" in deck
    assert {"vwl wl 0 1.2", "vbl bl 0 1.2", "vblb blb 0 1.2", "vvddc vddc 0 1.2"} <= set(deck)


def test_supply_deck_of_a_cell_with_other_ports_fails(tmp_path):
    netlist = tmp_path / "cell.spice"
    netlist.write_text(SCHEMATIC.read_text().replace("BL BLB WL VDDC VSS", "BL BLB WL VDD VSS"))
    with pytest.raises(study.StudyError, match="has ports BL BLB WL VDD VSS"):
        study.instance("x1", netlist)


def supply_runner(held=lambda widths, corner: 700.0, current=lambda widths, name: 1e-7 if "asserted" in name else 5e-9,
                  fail=None):
    """A stand-in for spice.run: held.txt from held(widths, corner) for both states, printed currents for loads."""
    def run(folder, name, deck):
        folder = Path(folder)
        folder.mkdir(parents=True, exist_ok=True)
        (folder / f"{name}.sp").write_text(deck)
        header, netlist = re.findall(r"^\.include (\S+)", deck, re.M)
        widths = {device: float(value) for device, value in
                  re.findall(r"^(x\w+) .* w=([\d.]+)u", Path(netlist).read_text(), re.M)}
        if fail and fail(widths, name):
            raise study.spice.SpiceError(f"ngspice exited with 1 on {name}.sp in {folder}")
        if name == "held":
            limit = held(widths, Path(header).stem)
            sweep_table(folder / "held.txt", {"q=1": limit, "q=0": limit})
            return ""
        figures = re.findall(r"^print (\S+)", deck, re.M)
        return "".join(f"{figure} = {current(widths, figure):.6e}\n" for figure in figures)
    return run


def test_load_run_reads_each_target(tmp_path, monkeypatch):
    currents = {"asserted": 1.0e-6, "unselected": 5e-9}
    monkeypatch.setattr(study.spice, "run", supply_runner(
        current=lambda widths, name: currents[name.split("_")[0]] * (1 + int(name.split("_")[1]) / 10)))
    run = study.load_run("ff_hot", tmp_path / "load", tmp_path / "ff_hot.spice", SCHEMATIC, 1.2)
    assert run.reason == ""
    assert list(run.values) == list(study.TARGETS)
    assert run.values[1050.0] == pytest.approx(10.524)
    assert run.values[787.5] == pytest.approx(10.524 * 1.7)
    deck = (tmp_path / "load" / "load.sp").read_text()
    assert deck.count("\nop\n") == 16
    assert "alter vvddc dc=0.7875\nalter vwl dc=0\nop\n" in deck
    assert ".nodeset v(xone.q)=1.2 v(xone.qb)=0" in deck


def test_load_run_with_a_missing_figure_fails(tmp_path, monkeypatch):
    runner = supply_runner()
    monkeypatch.setattr(study.spice, "run", lambda folder, name, deck: runner(folder, name, deck).replace(
        "unselected_3_i", "unselected_3_x"))
    run = study.load_run("ff_hot", tmp_path / "load", tmp_path / "ff_hot.spice", SCHEMATIC, 1.2)
    assert run.values is None and "unselected_3_i is missing" in run.reason


def test_held_run_of_a_failed_simulation_gives_its_reason(tmp_path, monkeypatch):
    monkeypatch.setattr(study.spice, "run", supply_runner(fail=lambda widths, name: True))
    run = study.held_run("tt", tmp_path / "tt", tmp_path / "tt.spice", SCHEMATIC, 1.2)
    assert run.values is None and run.reason.startswith("ngspice exited with 1 on held.sp")


def test_drawn_sizes_come_from_the_generator(monkeypatch):
    calls = []

    class Cell:
        width, height, area = 1.05, 3.96, 4.158

    monkeypatch.setattr(study, "bitcell", lambda **sizes: calls.append(sizes) or Cell)
    assert study.drawn(0.4, 0.35, 0.15) == (1.05, 3.96, 4.158)
    assert calls == [{"pd_q": 0.4, "pd_qb": 0.4, "pg_q": 0.35, "pg_qb": 0.35, "pu_q": 0.15, "pu_qb": 0.15}]


def test_pair_that_cannot_be_drawn_fails(monkeypatch):
    def refuse(pd, pg, pu):
        raise study.DrawError("pd_q = 0.1 um is under the least 0.15 um that the rules allow")

    monkeypatch.setattr(study, "drawn", refuse)
    found = judged(runs())
    study.draw(found)
    assert not found.met and found.area is None
    assert found.errors == ["layout: pd_q = 0.1 um is under the least 0.15 um that the rules allow"]


# failed runs
def test_failed_run_fails_the_pair():
    found = runs()
    found["ss_hot"] = study.Run("ss_hot", reason="the bench exited with 1: no trip")
    verdict = judged(found)
    assert not verdict.met
    assert verdict.errors == ["ss_hot: the bench exited with 1: no trip"]
    assert verdict.worst["read_snm"][1] != "ss_hot"


def test_failed_sample_fails_the_pair():
    found = runs()
    found["tt_sample_7"] = study.Run("tt_sample_7", reason="unparsed bench line 'x'")
    verdict = judged(found)
    assert not verdict.met
    assert "read_snm_mc" not in verdict.spread


def test_missing_run_fails_the_pair():
    found = runs()
    del found["ff_cold"]
    del found["tt_sample_40"]
    verdict = judged(found)
    assert not verdict.met
    assert any("no run at ff_cold" in error for error in verdict.errors)
    assert any("no run tt_sample_40" in error for error in verdict.errors)


# netlist copy
def devices(text):
    return {line.split()[0]: line for line in text.splitlines() if line.startswith("x")}


def test_copy_changes_only_the_named_widths():
    original = SCHEMATIC.read_text()
    copy = study.resized(original, study.pair_widths(0.35, 0.2, 0.15))
    before, after = original.splitlines(), copy.splitlines()
    assert len(before) == len(after)
    changed = {old.split()[0]: (old, new) for old, new in zip(before, after) if old != new}
    assert set(changed) == {"xpd_q", "xpd_qb", "xpg_q", "xpg_qb"}
    for name, (old, new) in changed.items():
        assert old.replace(old.split()[-2], new.split()[-2]) == new
    assert devices(copy)["xpd_q"].split()[-2:] == ["w=0.35u", "l=0.13u"]
    assert devices(copy)["xpg_qb"].split()[-2:] == ["w=0.2u", "l=0.13u"]
    assert devices(copy)["xpu_q"] == devices(original)["xpu_q"]


def test_fault_copy_changes_one_device():
    base = study.resized(SCHEMATIC.read_text(), study.pair_widths(0.35, 0.2, 0.15))
    fault = study.resized(SCHEMATIC.read_text(), {**study.pair_widths(0.35, 0.2, 0.15), "xpd_q": 0.15})
    changed = [old for old, new in zip(base.splitlines(), fault.splitlines()) if old != new]
    assert [line.split()[0] for line in changed] == ["xpd_q"]
    assert "w=0.15u" in devices(fault)["xpd_q"]


@pytest.mark.parametrize("text, reason", [
    (SCHEMATIC.read_text().replace("xpd_q ", "xpdq "), "0 lines of xpd_q"),
    (SCHEMATIC.read_text().replace("xpd_qb ", "xpd_q "), "2 lines of xpd_q"),
    (re.sub(r"(?m)^(xpd_q .*) w=\S+", r"\1", SCHEMATIC.read_text()), "0 w= words"),
    (re.sub(r"(?m)^(xpd_q .*)$", r"\1 w=1u", SCHEMATIC.read_text()), "2 w= words"),
])
def test_copy_of_a_changed_schematic_fails(text, reason):
    with pytest.raises(study.StudyError, match=reason):
        study.resized(text, {"xpd_q": 0.3})


# whole study on a fake bench
FAKE = """
import re
args = dict(zip(sys.argv[1::2], sys.argv[2::2]))
netlist = open(args["--netlist"]).read()
width = {name: float(value) for name, value in re.findall(r"^(x\\w+) .* w=([\\d.]+)u", netlist, re.M)}
found = re.search(r"seed=(\\d+)", open(args["--header"]).read())
seed = int(found[1]) if found else 1
read = 100 + 100 * (min(width["xpd_q"], width["xpd_qb"]) - width["xpg_q"]) + 0.5 * (seed % 3)
write = 300 - 200 * max(width["xpu_q"], width["xpu_qb"])
figures = dict(hold_snm_mv=400, read_snm_mv=read, write_trip_mv=write, leakage_pa=10,
               svnm_mv=400, sinm_ua=100, wwtv_mv=300)
print("".join(f"{name} = {value:.2f}\\n" for name, value in figures.items()), end="")
"""


def table(out):
    with open(out / "sizes.csv", newline="") as handle:
        return list(csv.DictReader(handle))


def fake_drawn(pd, pg, pu):
    width = 1.05 if pg >= 0.3 else 1.11
    height = round(3.76 + 2 * (pd - 0.3), 6)
    return width, height, width * height


@pytest.fixture
def fake_study(tmp_path, fake_bench, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    monkeypatch.setattr(study, "drawn", fake_drawn)
    monkeypatch.setattr(study.spice, "run", supply_runner(
        held=lambda widths, corner: None if corner == "ff_cold" else 700.0 + 50 * (corner == "ss_cold")))
    fake_bench(FAKE)
    return fake_bench


def test_study_on_a_fake_bench(tmp_path, fake_study, capsys):
    out = tmp_path / "study"
    argv = ["--out", str(out), "--jobs", "4", "--pd", "0.3,0.4,0.5", "--pg", "0.15,0.2,0.3", "--samples", "3"]
    assert study.main(argv) == 0
    printed = capsys.readouterr().out
    assert "picked: PD 0.50 um, PG 0.30 um, PU 0.15 um, cell 1.05 x 4.16 um, 4.368 um2" in printed
    assert "  narrowed_pulldown: worst read_snm 85.5 mV at tt, +34.5 mV past 120" in printed
    assert "  widened_pullup: worst write_trip 100.0 mV at tt, +100.0 mV past 200" in printed
    assert ("  held down to (mV, worse of q=1 and q=0): "
            "tt 700.0, ss_cold 750.0, ss_hot 700.0, ff_cold <500, ff_hot 700.0") in printed
    assert "    worst 750.0 mV at ss_cold (q=1), +27.5 mV under 777.5" in printed
    assert "  VDDC load at ff_hot (mV at target mV): 1.88 at 1050, 1.88 at 1012.5," in printed
    assert "    worst 1.88 mV at 1050 mV, +2.62 mV within 4.5" in printed

    entries = table(out)
    assert [(entry["pd_um"], entry["pg_um"]) for entry in entries] == [
        ("0.30", "0.15"), ("0.30", "0.20"), ("0.30", "0.30"), ("0.40", "0.15"), ("0.40", "0.20"), ("0.40", "0.30"),
        ("0.50", "0.15"), ("0.50", "0.20"), ("0.50", "0.30")]
    assert [entry["met"] for entry in entries] == ["no", "no", "no", "yes", "yes", "no", "yes", "yes", "yes"]
    assert [entry["fit"] for entry in entries] == [entry["met"] for entry in entries]
    assert [entry["area_um2"] for entry in entries[2::3]] == ["3.948", "4.158", "4.368"]
    assert entries[3]["read_snm_margin_mv"] == "5.50"
    assert entries[3]["narrowed_pulldown_read_snm_mv"] == "100.50"
    assert entries[3]["widened_pullup_caught"] == "yes"
    assert entries[2]["narrowed_pulldown_caught"] == "-"
    assert (out / "pd0.40_pg0.15" / "tt_sample_3" / "bench.log").is_file()
    assert (out / "faults" / "pd0.50_pg0.30" / "widened_pullup" / "ff_hot" / "bench.log").is_file()
    assert not (out / "faults" / "pd0.30_pg0.15").exists()
    assert (out / "headers" / "ff_hot.spice").is_file()


def test_study_refuses_the_least_area_when_it_is_not_held(tmp_path, fake_study, monkeypatch, capsys):
    monkeypatch.setattr(study.spice, "run", supply_runner(
        held=lambda widths, corner: 580.0 + 400 * widths["xpg_q"] / widths["xpd_q"] + 20 * (corner == "ss_cold")))
    out = tmp_path / "study"
    argv = ["--out", str(out), "--jobs", "4", "--pd", "0.3,0.4,0.5", "--pg", "0.15,0.2,0.3", "--samples", "3"]
    assert study.main(argv) == 0
    printed = capsys.readouterr().out
    assert "picked: PD 0.40 um, PG 0.15 um, PU 0.15 um, cell 1.11 x 3.96 um, 4.3956 um2" in printed
    assert "    worst 750.0 mV at ss_cold (q=1), +27.5 mV under 777.5" in printed

    entries = {(entry["pd_um"], entry["pg_um"]): entry for entry in table(out)}
    assert [entry["fit"] for entry in entries.values()] == ["no", "no", "no", "yes", "no", "no", "yes", "yes", "no"]
    least = entries["0.50", "0.30"]
    assert (least["held_mv"], least["held_corner"], least["held_state"], least["held_margin_mv"]) == \
        ("840.00", "ss_cold", "q=1", "-62.50")
    assert least["held_tt_mv"] == "820.00"
    assert least["reason"] == "held only down to 840 mV at ss_cold (q=1), not 777.5"
    assert (least["load_mv"], least["load_target_mv"], least["load_margin_mv"]) == ("1.884", "1050", "2.616")
    assert entries["0.30", "0.30"]["held_mv"] == ""
    assert (out / "held" / "pd0.50_pg0.30" / "ss_cold" / "held.sp").is_file()
    assert (out / "load" / "pd0.50_pg0.30" / "load.sp").is_file()
    assert not (out / "held" / "pd0.30_pg0.30").exists()


def test_study_where_every_pair_loads_too_much_exits_non_zero(tmp_path, fake_study, monkeypatch, capsys):
    monkeypatch.setattr(study.spice, "run", supply_runner(current=lambda widths, name: 1e-6))
    argv = ["--out", str(tmp_path / "study"), "--jobs", "4", "--pd", "0.5", "--pg", "0.15,0.2", "--samples", "2"]
    assert study.main(argv) == 1
    printed = capsys.readouterr().out
    assert ("no pick: none of the 2 pairs that meet every binding row passes all three checks (2 catch both planted "
            "faults by 5 mV, 2 are held at 777.5 mV at every corner, 0 keep the VDDC load within 4.5 mV)") in printed
    assert [entry["reason"] for entry in table(tmp_path / "study")] == ["VDDC load 194.40 mV at 1050 mV, over 4.5"] * 2


def test_study_where_a_held_run_fails_exits_non_zero(tmp_path, fake_study, monkeypatch, capsys):
    monkeypatch.setattr(study.spice, "run", supply_runner(
        held=lambda widths, corner: 1202.5 if corner == "ss_hot" else 700.0,
        fail=lambda widths, name: name == "load"))
    argv = ["--out", str(tmp_path / "study"), "--jobs", "2", "--pd", "0.5", "--pg", "0.15", "--samples", "2"]
    assert study.main(argv) == 1
    printed = capsys.readouterr().out
    assert "pd0.50_pg0.15 held at ss_hot: q=1: the cell is not held at the first point, 1200.0 mV" in printed
    assert "pd0.50_pg0.15 load at ff_hot: ngspice exited with 1 on load.sp" in printed
    entry = table(tmp_path / "study")[0]
    assert (entry["met"], entry["held_mv"], entry["held_ss_hot_mv"], entry["load_mv"], entry["fit"]) == \
        ("yes", "700.00", "", "", "no")


def test_study_where_a_fault_escapes_exits_non_zero(tmp_path, fake_study, capsys):
    fake_study(FAKE.replace("300 - 200 * max", "300 - 50 * max"))
    out = tmp_path / "study"
    argv = ["--out", str(out), "--jobs", "4", "--pd", "0.4", "--pg", "0.15,0.2", "--samples", "2"]
    assert study.main(argv) == 1
    printed = capsys.readouterr().out
    assert "no pick: none of the 2 pairs that meet every binding row passes all three checks (0 catch" in printed
    assert [entry["widened_pullup_caught"] for entry in table(out)] == ["no", "no"]
    assert [entry["reason"] for entry in table(out)] == ["widened_pullup not caught"] * 2


def test_study_without_a_met_pair_exits_non_zero(tmp_path, fake_study, capsys):
    argv = ["--out", str(tmp_path / "study"), "--jobs", "2", "--pd", "0.3", "--pg", "0.15,0.2", "--samples", "2"]
    assert study.main(argv) == 1
    assert "no pick: no pair meets every binding row" in capsys.readouterr().out
    assert not (tmp_path / "study" / "faults").exists()


def test_study_with_a_garbling_bench_meets_nothing(tmp_path, fake_study, capsys):
    fake_study(FAKE.replace('f"{name} = {value:.2f}', 'f"{name} : {value:.2f}'))
    argv = ["--out", str(tmp_path / "study"), "--jobs", "2", "--pd", "0.6", "--pg", "0.15", "--samples", "2"]
    assert study.main(argv) == 1
    printed = capsys.readouterr().out
    assert "unparsed bench line" in printed
    assert [entry["met"] for entry in table(tmp_path / "study")] == ["no"]


def test_study_with_a_fault_that_garbles_fails_the_pair(tmp_path, fake_study, capsys):
    fake_study(FAKE.replace("print(", "print('Warning: w=1u') if width['xpu_q'] > 0.5 else None\nprint(", 1))
    argv = ["--out", str(tmp_path / "study"), "--jobs", "2", "--pd", "0.6", "--pg", "0.15", "--samples", "2"]
    assert study.main(argv) == 1
    printed = capsys.readouterr().out
    assert "pd0.60_pg0.15 widened_pullup tt: unparsed bench line 'Warning: w=1u'" in printed
    assert [(entry["met"], entry["widened_pullup_caught"], entry["fit"]) for entry in table(tmp_path / "study")] == [
        ("yes", "error", "no")]


# one pair at tt, with the kit's models
@pytest.mark.skipif(not shutil.which("ngspice") or not os.environ.get("PDK_ROOT"), reason="needs ngspice and the kit")
def test_one_pair_at_tt(tmp_path):
    netlist = tmp_path / "brl_bitcell.spice"
    netlist.write_text(study.resized(SCHEMATIC.read_text(), study.pair_widths(0.8, 0.4, 0.15)))
    header = tmp_path / "tt.spice"
    header.write_text(study.header(CORNERS["tt"]))
    run = study.run_one("tt", tmp_path / "tt", header, netlist, 1.2)
    assert run.reason == ""
    assert run.values["hold_snm_mv"] == pytest.approx(463.1, abs=0.05)
    assert run.values["read_snm_mv"] == pytest.approx(251.1, abs=0.05)


@pytest.mark.skipif(not shutil.which("ngspice") or not os.environ.get("PDK_ROOT"), reason="needs ngspice and the kit")
def test_held_and_load_of_one_pair(tmp_path):
    netlist = tmp_path / "brl_bitcell.spice"
    netlist.write_text(study.resized(SCHEMATIC.read_text(), study.pair_widths(0.8, 0.4, 0.15)))
    for corner in ("ss_cold", "ff_hot"):
        (tmp_path / f"{corner}.spice").write_text(study.header(CORNERS[corner]))
    run = study.held_run("ss_cold", tmp_path / "held", tmp_path / "ss_cold.spice", netlist, 1.2)
    assert run.values == {"q=1": 770.0, "q=0": 770.0}
    run = study.load_run("ff_hot", tmp_path / "load", tmp_path / "ff_hot.spice", netlist, 1.2)
    assert max(run.values, key=run.values.get) == 825.0
    assert run.values[825.0] == pytest.approx(4.39, abs=0.01)

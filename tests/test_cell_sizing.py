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


def verdict(pd, pg, area, met=True, read=100.0, write=150.0):
    found = study.Verdict(pd, pg, 0.15, width=1.05, height=round(area / 1.05, 6), area=area)
    if not met:
        found.misses.append("read_snm")
        return found
    found.faults = {"narrowed_pulldown": fault("narrowed_pulldown", read),
                    "widened_pullup": fault("widened_pullup", write, "ss_cold")}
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
    pairs = [verdict(0.30, 0.15, 3.9, met=False), verdict(0.40, 0.40, 4.158, write=210.0)]
    assert study.pick(pairs) is None
    assert study.unfit(pairs) == "none of the 1 pairs that meet every binding row catches both planted faults by 5 mV"
    assert study.unfit(pairs[:1]) == "no pair meets every binding row"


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


def test_study_where_a_fault_escapes_exits_non_zero(tmp_path, fake_study, capsys):
    fake_study(FAKE.replace("300 - 200 * max", "300 - 50 * max"))
    out = tmp_path / "study"
    argv = ["--out", str(out), "--jobs", "4", "--pd", "0.4", "--pg", "0.15,0.2", "--samples", "2"]
    assert study.main(argv) == 1
    printed = capsys.readouterr().out
    assert "no pick: none of the 2 pairs that meet every binding row catches both planted faults" in printed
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

import dataclasses
import re
from pathlib import Path

import pytest

from botrell import spice
from botrell.studies import bitline_mode as study
from botrell.studies.cell_sizing import StudyError

ROOT = Path(__file__).resolve().parents[1]
TARGET = 262.5    # mV, code 7 of the bitline window

# a stand-in array: two bitlines of 18 fF, a pull-up on PCH_B and one cell node, with or without switches
TINY = """* stand-in array
.subckt brl_array16 WL[0] BL[0] BLB[0] PCH_B {extra}VDDC VDD VSS
cbl BL[0] VSS 18f
cblb BLB[0] VSS 18f
xpre BL[0] PCH_B VDD VDD sg13_lv_pmos w=0.3u l=0.13u
xpreb BLB[0] PCH_B VDD VDD sg13_lv_pmos w=0.3u l=0.13u
xpg BL[0] WL[0] xr1c2_q VSS sg13_lv_nmos w=0.3u l=0.13u
cq xr1c2_q VSS 1f
cqb xr1c2_qb VSS 1f
{switches}.ends
"""
OWN = ("VT TPCH TPCH_B ", "xsw BL[0] TPCH VT VSS sg13_lv_nmos w=0.25u l=0.13u\n")


def tiny(tmp_path, own=False):
    path = tmp_path / "array.spice"
    extra, switches = OWN if own else ("", "")
    path.write_text(TINY.format(extra=extra, switches=switches))
    return path


def sample(settled, residue, wordline, target=TARGET):
    return study.Sample(*((value + target) / 1e3 for value in (settled, residue, wordline)))


def run_of(samples, current=-1e-9):
    return study.Run(dict(samples), {"bl0": 26.0e-9, "blb0": 26.1e-9}, 25.8e-9, 25.78e-9, 25.81e-9, 25.76e-9,
                     current=current, drop=current * 600.0, earlier=current)


# worst over the bitlines
@pytest.mark.parametrize("order", [0, 1])
def test_worst_residue_in_either_order(order):
    samples = [("bl0", sample(0.1, -2.0, -1.8)), ("blb0", sample(0.0, 3.0, 3.2))]
    found = study.figures(run_of(samples[::-1] if order else samples), TARGET)
    assert found.residue == pytest.approx(3.0) and found.turn_off == pytest.approx(3.2)
    assert found.settle == pytest.approx(0.1) and found.error == pytest.approx(3.2)
    assert found.drift == pytest.approx(0.2) and found.rest == pytest.approx(0.3)
    assert found.skew == pytest.approx(30.0) and found.edge == pytest.approx(40.0)


@pytest.mark.parametrize("values, expected", [([-2.0, 1.5], -2.0), ([1.5, -2.0], -2.0), ([2.0, -2.0], 2.0)])
def test_worst_keeps_the_sign(values, expected):
    assert study.worst(values) == expected


def test_worst_of_nothing_fails():
    with pytest.raises(StudyError, match="no values"):
        study.worst([])


# current out of VT
@pytest.mark.parametrize("by_code, expected", [({0: -2e-9, 7: 1.5e-9}, (0, -2e-9)), ({0: 1.5e-9, 7: -2e-9}, (7, -2e-9)),
                                               ({0: 2e-9, 7: -2e-9}, (0, 2e-9)), ({3: 4e-10}, (3, 4e-10))])
def test_worst_current_keeps_its_sign_and_code(by_code, expected):
    assert study.worst_current(by_code) == expected
    with pytest.raises(StudyError, match="no VT currents"):
        study.worst_current({})


@pytest.mark.parametrize("current, drop, agree", [(1e-9, 600e-9, True), (-1e-9, -600e-9, True), (1e-9, -600e-9, False),
                                                  (1.02e-9, 600e-9, False), (0.5e-12, 0.0, True)])
def test_current_against_the_drop_over_the_source(current, drop, agree):
    assert study.current_agrees(current, drop) is agree


# budget
@pytest.mark.parametrize("turn_off, missed", [(3.49, False), (3.51, True), (-3.51, True), (-3.49, False)])
def test_turn_off_just_past_its_term(turn_off, missed):
    found = study.Figures(0.0, turn_off, 0.0, turn_off, turn_off, 0.2, 30.0, 40.0)
    assert bool(study.misses(found)) is missed


@pytest.mark.parametrize("settle, missed", [(0.99, False), (1.01, True), (-1.01, True)])
def test_settling_just_past_its_term(settle, missed):
    found = study.Figures(settle, 0.0, 0.0, 0.0, settle, 0.2, 30.0, 40.0)
    assert bool(study.misses(found)) is missed


def test_a_step_not_finished_by_the_word_line_misses():
    assert study.misses(study.Figures(0.0, 0.0, 0.0, 0.0, 0.0, 1.01, 30.0, 40.0)) == [("delay", 1.01)]


# choice
@pytest.mark.parametrize("reverse", [False, True])
def test_choice_takes_the_least_area_then_the_smaller_step(reverse):
    candidates = [("big", (True, 12.0, 0.5)), ("small", (True, 7.85, -2.0)), ("failing", (False, 5.0, 9.0))]
    assert study.choose(dict(candidates[::-1] if reverse else candidates)) == "small"
    same = [("first", (True, 7.85, -2.0)), ("second", (True, 7.85, 1.0))]
    assert study.choose(dict(same[::-1] if reverse else same)) == "second"


def test_no_choice_when_none_meets():
    assert study.choose({"plain": (False, 7.85, -9.0)}) is None and study.choose({}) is None


# results
VT_LINE = "vt_current -9.7638E-10 -5.85828E-07 -9.77037E-10"


def log_of(names, skip=None, extra=""):
    lines = [f"bitline {name} 0.2626 0.2601 0.2602" for name in names if name != skip]
    lines += ["rest bl0 2.59e-08", "rest blb0 2.6e-08", VT_LINE, "times 2.58e-08 2.578e-08 2.581e-08 2.576e-08"]
    return "\n".join(lines) + "\n" + extra


def test_results_parse():
    run = study.parse(log_of(["bl0", "blb0"]), ["bl0", "blb0"])
    assert run.samples["blb0"] == study.Sample(0.2626, 0.2601, 0.2602) and run.fall == 2.58e-08
    assert (run.current, run.drop, run.earlier) == (-9.7638e-10, -5.85828e-07, -9.77037e-10)


@pytest.mark.parametrize("log, reason", [
    (log_of(["bl0", "blb0"], skip="blb0"), "no sample of blb0"),
    (log_of(["bl0", "blb0"]).replace("0.2601", "$&mr_bl0"), "not a number"),
    (log_of(["bl0", "blb0"], extra="bitline bl0 0.1 0.1 0.1\n"), "repeated"),
    (log_of(["bl0", "blb0"]).replace("rest blb0 2.6e-08\n", ""), "turn-off measures"),
    (log_of(["bl0", "blb0"]).replace("times", "timing"), "TPCH times"),
    (log_of(["bl0", "blb0"]).replace(VT_LINE + "\n", ""), "VT current is missing"),
    (log_of(["bl0", "blb0"]).replace("-9.7638E-10", "$&mvt"), "VT current: '\\$&mvt' is not a number"),
    (log_of(["bl0", "blb0"]).replace("-5.85828E-07", "-5.8e-07x"), "is not a number"),
    (log_of(["bl0", "blb0"]).replace(" -9.77037E-10", ""), "garbled"),
    (log_of(["bl0", "blb0"], extra=VT_LINE + "\n"), "repeated"),
    (log_of(["bl0", "blb0"]), "no sink"),
])
def test_damaged_results_fail(log, reason):
    with pytest.raises(StudyError, match=reason):
        study.parse(log, ["bl0", "blb0"], check=reason == "no sink")


def test_split_time_must_be_printed_once():
    assert study.parse_split("split_time_ns       =  3.31e-02\n") == pytest.approx(0.0331)
    for log in ("", "split_time_ns = 1\nsplit_time_ns = 2\n", "split_time_ns = failed\n"):
        with pytest.raises(StudyError, match="no single split_time_ns"):
            study.parse_split(log)


def test_operating_point_needs_every_figure():
    shown = "        cgg   1.1e-16\n      cgsol   9.6e-17\n      cgdol   9.6e-17\n        vth   0.31\n"
    assert study.parse_op(shown)["vth"] == 0.31
    with pytest.raises(StudyError, match="no cgdol"):
        study.parse_op(shown.replace("cgdol", "cgdxx"))
    with pytest.raises(StudyError, match="shown twice"):
        study.parse_op(shown + "        vth   0.32\n")


def test_drawn_area_from_the_lef(tmp_path):
    lef = tmp_path / "a.lef"
    lef.write_text("MACRO brl_vtswitch\n  SIZE 1.8 BY 4.36 ;\nEND brl_vtswitch\n")
    assert study.drawn_area(lef) == pytest.approx(7.848)
    lef.write_text("MACRO brl_vtswitch\nEND brl_vtswitch\n")
    with pytest.raises(StudyError, match="no SIZE"):
        study.drawn_area(lef)
    with pytest.raises(StudyError, match="cannot read"):
        study.drawn_area(tmp_path / "missing.lef")


# hand estimate
def test_hand_residue_by_its_terms():
    op = {"cgg": 0.2e-15, "cgsol": 0.1e-15, "cgdol": 0.1e-15, "vth": 0.3}
    # overlap 0.12 fC and half of 0.2 fF x 0.6375 V, over 18 fF
    assert study.hand_residue(op, 1.2, 262.5, 18e-15) == pytest.approx(-(0.12 + 0.06375) / 18 * 1e3)


def test_sink_gives_the_capacitance():
    assert study.sink_capacitance((0.2626, 0.2626 - 0.11)) == pytest.approx(2e-15 / 0.11)
    with pytest.raises(StudyError, match="did not fall"):
        study.sink_capacitance((0.26, 0.27))


@pytest.mark.parametrize("simulated, hand, agree", [(-8.0, -8.0, True), (-11.1, -8.0, True), (-11.3, -8.0, False),
                                                    (-5.7, -8.0, True), (-5.5, -8.0, False), (-16.0, -8.0, False),
                                                    (-4.0, -8.0, False), (8.0, -8.0, False), (0.0, 0.0, False)])
def test_check_catches_a_factor_of_two_and_the_sign(simulated, hand, agree):
    assert study.agrees(simulated, hand) is agree


# decks
def test_deck_switches_every_bitline_of_a_candidate(tmp_path):
    path = tiny(tmp_path)
    deck = study.deck("probe", tmp_path / "h.spice", path, path.read_text(), study.DESIGNS["tuned"], 1.2, TARGET)
    assert "xsbl0 bl0 vt tpch tpch_b vdd 0 vtsw_tuned" in deck and "xsblb0 blb0 vt tpch tpch_b vdd 0 vtsw_tuned" in deck
    assert "xd bl tpch_b bl vss sg13_lv_nmos w=0.15u l=0.13u" in deck
    assert "rgen vt_source vt 600" in deck and "vgen vt_source 0 0.2625" in deck
    assert ".ic v(xarray.xr1c2_q)=1.2 v(xarray.xr1c2_qb)=0" in deck
    assert "meas tran mq_blb0 when v(slope_blb0)=5e+06 fall=last from=25.7n" in deck
    # vgen's positive end is on the resistor to VT, so current into the array leaves vgen there and is -i(vgen)
    assert "let vt_draw = -i(vgen)" in deck and "let vt_drop = v(vt_source) - v(vt)" in deck
    assert "meas tran mvt find vt_draw at=25.7n" in deck and "meas tran mvt_early find vt_draw at=24.7n" in deck


def test_a_candidate_on_an_array_with_switches_fails(tmp_path):
    path = tiny(tmp_path, own=True)
    with pytest.raises(StudyError, match="switches of its own"):
        study.deck("probe", tmp_path / "h.spice", path, path.read_text(), study.DESIGNS["plain"], 1.2, TARGET)
    deck = study.deck("probe", tmp_path / "h.spice", path, path.read_text(), study.DESIGNS["placed"], 1.2, TARGET)
    assert "vtsw_" not in deck and " vt tpch tpch_b " in deck
    path = tiny(tmp_path)
    with pytest.raises(StudyError, match="no TPCH"):
        study.deck("probe", tmp_path / "h.spice", path, path.read_text(), study.DESIGNS["placed"], 1.2, TARGET)


def test_placed_design_needs_its_outline():
    with pytest.raises(StudyError, match="no drawn outline"):
        study.area(study.DESIGNS["placed"])
    assert study.area(study.DESIGNS["tuned"]) == pytest.approx(1.8 * 4.36)
    assert study.area(study.DESIGNS["pair"]) > study.area(study.DESIGNS["tuned"])


@pytest.mark.parametrize("text", ["plain,plain", "plain,nokit", ""])
def test_bad_design_lists_fail(text):
    with pytest.raises(Exception, match="designs are"):
        study.design_list(text)


# simulated on the stand-in array: the plain switch's step against the hand estimate, and the dummy's effect
def test_plain_step_on_a_known_bitline_agrees_with_the_hand_estimate(tmp_path, monkeypatch):
    monkeypatch.setattr(study, "HIGH", 3.0)
    corners, _ = study.load_limits()
    header = study.write_headers(tmp_path, {"tt": corners["tt"]})["tt"]
    path = tiny(tmp_path)
    text = path.read_text()
    monkeypatch.setitem(study.CHECK, "bitline", "bl0")
    names = ["bl0", "blb0"]
    deck = study.deck("probe", header, path, text, study.DESIGNS["plain"], 1.2, TARGET, check=True)
    run = study.parse(spice.run(tmp_path / "check", "deck", deck), names, check=True)
    capacitance = study.sink_capacitance(run.sink)
    op = study.parse_op(spice.run(tmp_path / "op", "deck", study.op_deck(header, 1.2, TARGET, study.DESIGNS["plain"])))
    simulated = (run.samples["bl0"].residue - run.samples["bl0"].settled) * 1e3
    hand = study.hand_residue(op, 1.2, TARGET, capacitance)
    # 18 fF and the junctions on the line
    assert 18e-15 < capacitance < 19.5e-15
    assert simulated < -3.0 and study.agrees(simulated, hand), (simulated, hand)

    deck = study.deck("probe", header, path, text, study.DESIGNS["tuned"], 1.2, TARGET)
    tuned = study.figures(study.parse(spice.run(tmp_path / "tuned", "deck", deck), names), TARGET)
    assert abs(tuned.residue) < abs(simulated) / 3


# a stand-in array with its own switch and 10 kohm from VT to a rail: drawing from VT to VSS, pushing into it from VDD
@pytest.mark.parametrize("rail, expected", [("VSS", TARGET / 1e3 / 10.6e3), ("VDD", -(1.2 - TARGET / 1e3) / 10.6e3)])
def test_current_out_of_vt_is_positive_when_the_array_draws(tmp_path, monkeypatch, rail, expected):
    monkeypatch.setattr(study, "HIGH", 3.0)
    corners, _ = study.load_limits()
    header = study.write_headers(tmp_path, {"tt": corners["tt"]})["tt"]
    path = tmp_path / "array.spice"
    switches = OWN[1] + OWN[1].replace("xsw BL[0]", "xswb BLB[0]") + f"rleak VT {rail} 10k\n"
    path.write_text(TINY.format(extra=OWN[0], switches=switches))
    deck = study.deck("probe", header, path, path.read_text(), study.DESIGNS["placed"], 1.2, TARGET)
    run = study.parse(spice.run(tmp_path / rail, "deck", deck), ["bl0", "blb0"])
    assert run.current == pytest.approx(expected, rel=0.02) and run.earlier == pytest.approx(expected, rel=0.02)
    assert study.current_agrees(run.current, run.drop), (run.current, run.drop / 600.0)


def test_skewed_complement_comes_from_a_source_of_its_own(tmp_path):
    path = tiny(tmp_path)
    deck = study.deck("probe", tmp_path / "h.spice", path, path.read_text(), study.DESIGNS["tuned"], 1.2, TARGET,
                      skew=100.0)
    assert "vtpch_b tpch_b_in 0 pwl(0 1.2 0.7n 1.2 0.75n 0 25.8n 0 25.85n 1.2)" in deck
    assert "xcomplementn" not in deck and "xtpch_bn tpch_b tpch_b_mid 0 0" in deck
    plain = study.deck("probe", tmp_path / "h.spice", path, path.read_text(), study.DESIGNS["tuned"], 1.2, TARGET)
    assert "xcomplementn tpch_b tpch 0 0" in plain and "tpch_b_in" not in plain


@pytest.mark.parametrize("text", ["0,0", "late"])
def test_bad_skew_lists_fail(text):
    with pytest.raises(Exception, match="skew"):
        study.skew_list(text)


# the whole study with its runs stood in for
def fake_run(turn_off, target, current=-1e-9):
    samples = {name: sample(0.05, turn_off - 0.1, turn_off, target) for name in ("bl0", "blb0")}
    return run_of(samples, current)


@pytest.fixture
def fake_study(monkeypatch, tmp_path):
    corners, _ = study.load_limits()
    steps = {"plain": -9.8, "half": -3.8, "tuned": 2.3}
    results = {}
    for name, step in steps.items():
        for corner in corners:
            for code, target in enumerate(study.bitline_window(1200.0)):
                # +0.1, -0.2 ... -0.8 nA, so code 7 is the worst
                results["code", name, corner, code] = fake_run(step, target, (-1) ** code * (code + 1) * 1e-10)
            results["split", name, corner] = 0.0331
    results["check",] = study.Run({"bl15": sample(0.0, -9.7, -9.7)}, {}, 0.0, 0.0, 0.0, 0.0, sink=(0.2626, 0.1526))
    results["op",] = {"cgg": 1.08e-16, "cgsol": 9.83e-17, "cgdol": 9.83e-17, "vth": 0.473}

    def job(*key):
        return study.Job(key, tmp_path / "_".join(map(str, key)), "", None)

    monkeypatch.setattr(spice, "kit", lambda: tmp_path)
    monkeypatch.setattr(study, "jobs_for", lambda out, headers, corners_, netlist, column, designs, targets: (
        [job(*key) for key in results if key[0] in ("code", "split")], []))
    monkeypatch.setattr(study, "check_jobs", lambda *args: [job("check"), job("op")])
    monkeypatch.setattr(study, "run_jobs", lambda jobs, workers: (dict(results), []))
    return results


def run_study(tmp_path, capsys):
    code = study.main(["--out", str(tmp_path / "study"), "--designs", "plain,half,tuned",
                       "--netlist", str(tiny(tmp_path))])
    return code, capsys.readouterr()


def test_study_picks_the_tuned_dummy(fake_study, tmp_path, capsys):
    code, printed = run_study(tmp_path, capsys)
    assert code == 0, printed.err
    assert "chosen: tuned" in printed.out, printed.out
    assert "residue -9.70 mV simulated" in printed.out
    assert (tmp_path / "study" / "bitline_mode.csv").read_text().count("\n") == 1 + 3 * 5 * 8


@pytest.mark.parametrize("drop, reason", [(("code", "tuned", "ff_hot", 7), "tuned: some codes or corners"),
                                          (("split", "tuned", "ss_cold"), "tuned: a split time is missing"),
                                          (("op",), "check: the check run or the operating point")])
def test_study_with_a_run_missing_fails(fake_study, tmp_path, capsys, drop, reason):
    del fake_study[drop]
    code, printed = run_study(tmp_path, capsys)
    assert code == 1 and reason in printed.err
    if drop[0] != "op":
        assert "chosen: none" in printed.out


def test_study_fails_when_the_check_disagrees(fake_study, tmp_path, capsys):
    fake_study["check",] = study.Run({"bl15": sample(0.0, -19.4, -19.4)}, {}, 0.0, 0.0, 0.0, 0.0, sink=(0.2626, 0.1526))
    code, printed = run_study(tmp_path, capsys)
    assert code == 1 and "outside 0.7 to 1.4" in printed.err


def test_solid_background_sets_q_low_everywhere(tmp_path):
    path = tiny(tmp_path)
    deck = study.deck("probe", tmp_path / "h.spice", path, path.read_text(), study.DESIGNS["tuned"], 1.2, TARGET,
                      solid=True)
    assert ".ic v(xarray.xr1c2_q)=0 v(xarray.xr1c2_qb)=1.2" in deck


def test_variant_runs_at_their_codes_and_corners(tmp_path):
    corners, _ = study.load_limits()
    headers = {name: tmp_path / f"{name}.spice" for name in corners}
    jobs = study.variant_jobs(tmp_path, headers, corners, tiny(tmp_path), [study.DESIGNS["tuned"]],
                              study.bitline_window(1200.0), (0.0, 100.0), True)
    keys = [job.key for job in jobs]
    assert len(keys) == 3 * 2 * 3 and ("skew", "tuned", "ff_hot", 7, 100.0) in keys
    assert ("solid", "tuned", "ss_cold", 0) in keys and not any(key[2] == "ss_hot" for key in keys)


# the check runs where the generator page says it does
def documented_check():
    text = (ROOT / "doc" / "tvgen.rst").read_text()
    match = re.search(r"The plain switch's residue on BL\[15\] at (\w+), code (\d) \(([\d.]+) mV\)", text)
    assert match, "doc/tvgen.rst no longer states the check's corner and code"
    return match.group(1), int(match.group(2)), float(match.group(3))


def test_check_is_pinned_to_the_documented_code_and_corner(tmp_path):
    corner, code, target = documented_check()
    assert (study.CHECK["corner"], study.CHECK["design"], study.CHECK["code"]) == (corner, "plain", code)
    assert study.bitline_window(1200.0)[code] == target
    corners, _ = study.load_limits()
    headers = {name: tmp_path / f"{name}.spice" for name in corners}
    check, op = study.check_jobs(tmp_path, headers, corners, tiny(tmp_path), study.bitline_window(1200.0))
    assert f".include {headers[corner]}" in check.deck and f"vgen vt_source 0 {target / 1e3:g}" in check.deck
    assert f".include {headers[corner]}" in op.deck and f"vt vt 0 {target / 1e3:g}" in op.deck


def test_study_prints_the_hand_estimate_at_the_documented_code(fake_study, tmp_path, capsys):
    corner, code, target = documented_check()
    code_, printed = run_study(tmp_path, capsys)
    assert code_ == 0, printed.err
    op = fake_study["op",]
    hand = study.hand_residue(op, 1.2, target, study.sink_capacitance(fake_study["check",].sink))
    assert (f"check: plain at {corner}, code {code}, bl15: residue -9.70 mV simulated, {hand:+.2f} mV by hand"
            in printed.out), printed.out


# current out of VT in the study's output
def test_study_prints_the_worst_current_out_of_vt(fake_study, tmp_path, capsys):
    code, printed = run_study(tmp_path, capsys)
    assert code == 0, printed.err
    rows = re.findall(r"^\s*(plain|half|tuned)\s+(\w+)\s+(\S+)\s+(\d)\s+(\S+)$", printed.out, re.MULTILINE)
    assert len(rows) == 3 * 5 and all(row[2:] == ("-0.8", "7", "-0.8") for row in rows), rows
    assert printed.out.count("check: VT current") == 1
    assert "check: VT current at plain, tt, code 7: -0.8 nA measured, -0.8 nA from -0.48 uV over 600 ohm" in printed.out
    readings = (tmp_path / "study" / "vt_current.csv").read_text().splitlines()
    assert len(readings) == 1 + 3 * 5 * 8 and "tuned,ff_hot,checkerboard,7,262.5,-8.000000e-10" in readings[-1]


def test_study_without_every_current_prints_none_for_that_corner(fake_study, tmp_path, capsys):
    del fake_study["code", "tuned", "ff_hot", 3]
    code, printed = run_study(tmp_path, capsys)
    assert code == 1 and re.search(r"^\s*tuned\s+ff_hot\s+-\s+-\s+-$", printed.out, re.MULTILINE), printed.out


def test_study_fails_when_the_current_disagrees_with_the_drop(fake_study, tmp_path, capsys):
    wrong = fake_study["code", "tuned", "ff_hot", 3]
    fake_study["code", "tuned", "ff_hot", 3] = dataclasses.replace(wrong, current=-5e-9, drop=3e-6)
    code, printed = run_study(tmp_path, capsys)
    assert code == 1 and "check: VT current -5 nA at tuned, ff_hot, code 3, against +5 nA" in printed.err
    assert re.search(r"^\s*tuned\s+ff_hot\s+-5\s+3\s+-0.4$", printed.out, re.MULTILINE), printed.out

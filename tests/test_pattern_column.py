import pytest

from botrell.characterize.pattern import COMPARE_PS, PATTERNS, PatternError, compare_name, cycles, step_name
from botrell.characterize.plots import CORNERS
from botrell.checks import pattern_column
from botrell.checks.pattern_column import compare, split_at
from test_pattern import log_of


def pattern_log(slope_mv_per_ps=2.8, step=0.070, sense=None):
    """A pattern log whose compared reads rise by a slope in mV/ps from the word line's 50 % point, chk negative."""
    sense = sense or {"chk": -1, "inv": 1}
    lines = [f"{compare_name(p, ps)} = {sense[p] * slope_mv_per_ps * ps * 1e-3:e}" for p in PATTERNS for ps in COMPARE_PS]
    names = {compare_name(p, ps) for p in PATTERNS for ps in COMPARE_PS}
    steps = {step_name(cycle): step for cycle in cycles()}
    return log_of(steps=steps, drop=names, extra=lines)


def column_log(zero_ns=0.0357, one_ns=0.0357, step_mv=70.0):
    return f"zero_ns             =  {zero_ns:e}\none_ns              =  {one_ns:e}\nbl_step_mv          =  {step_mv:e}\n"


def test_split_between_points_by_straight_lines():
    points = [(20, 0.0), (22, 0.010), (24, 0.030)]
    assert split_at(points, 21) == pytest.approx(0.005)
    assert split_at(points, 23.5) == pytest.approx(0.025)
    for outside in (19.9, 24.1):
        with pytest.raises(PatternError, match="outside"):
            split_at(points, outside)


def test_agreeing_read_and_step():
    rows = compare(pattern_log(2.8), column_log(0.0357, 0.0357))  # 2.8 mV/ps at 35.7 ps is 100 mV
    assert [row[3] for row in rows] == [True, True, True]
    assert rows[0][1] == pytest.approx(99.96, abs=0.01)
    assert rows[2][1] == pytest.approx(70.0)


def test_just_past_the_tolerance_on_each_side():
    # 100 mV at 35.7 ps; 15 % off is 85 or 115 mV
    for slope, agrees in ((2.8 * 0.849, False), (2.8 * 0.851, True), (2.8 * 1.149, True), (2.8 * 1.151, False)):
        rows = compare(pattern_log(slope), column_log(0.0357, 0.0357))
        assert rows[0][3] is agrees and rows[1][3] is agrees
    for step, agrees in ((0.0594, False), (0.0596, True), (0.0804, True), (0.0806, False)):
        assert compare(pattern_log(step=step), column_log(step_mv=70.0))[2][3] is agrees


def test_half_or_double_the_split_fails():
    for slope in (1.4, 5.6):
        assert not any(row[3] for row in compare(pattern_log(slope), column_log())[:2])


def test_swapped_sense_fails():
    rows = compare(pattern_log(sense={"chk": 1, "inv": -1}), column_log())
    assert rows[0][1] < 0 and not rows[0][3] and not rows[1][3]


def test_each_value_at_its_own_delay_in_both_orders():
    # chk is compared at zero_ns and inv at one_ns
    fast, slow = 0.0300, 0.0450
    rows = compare(pattern_log(2.8), column_log(fast, slow))
    assert rows[0][1] == pytest.approx(84.0, abs=0.01) and rows[1][1] == pytest.approx(126.0, abs=0.01)
    rows = compare(pattern_log(2.8), column_log(slow, fast))
    assert rows[0][1] == pytest.approx(126.0, abs=0.01) and rows[1][1] == pytest.approx(84.0, abs=0.01)


def test_missing_or_garbled_input_fails():
    with pytest.raises(PatternError):
        compare(pattern_log(), "one_ns = 3.5e-02\nbl_step_mv = 70\n")
    with pytest.raises(PatternError):
        compare(pattern_log(), column_log().replace("3.570000e-02", "3.5x"))
    with pytest.raises(PatternError):
        compare(log_of(drop={compare_name("inv", 40)}), column_log())
    with pytest.raises(PatternError, match="outside"):
        compare(pattern_log(), column_log(0.0700))


def run_folder(tmp_path, corners, pattern_text, column_text):
    for corner in corners:
        for bench, text in (("pattern", pattern_text), ("column", column_text)):
            folder = tmp_path / "spec" / bench / corner
            folder.mkdir(parents=True)
            (folder / "run.log").write_text(text)
    return tmp_path


def test_cli_passes_every_corner_and_fails_a_missing_one(tmp_path, capsys):
    run = run_folder(tmp_path / "all", CORNERS, pattern_log(), column_log())
    assert pattern_column.main(["--run", str(run)]) == 0
    assert capsys.readouterr().out.splitlines()[-1].endswith("PASS")
    run = run_folder(tmp_path / "four", CORNERS[:-1], pattern_log(), column_log())
    assert pattern_column.main(["--run", str(run)]) == 1
    assert f"{CORNERS[-1]}: FAIL" in capsys.readouterr().out


def test_cli_fails_a_corner_that_disagrees(tmp_path, capsys):
    run = run_folder(tmp_path, CORNERS, pattern_log(1.4), column_log())
    assert pattern_column.main(["--run", str(run)]) == 1
    assert capsys.readouterr().out.splitlines()[-1].endswith("FAIL")

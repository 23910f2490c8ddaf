import pytest

from botrell.checks import tvgen_hand
from botrell.checks.tvgen_hand import POINTS, HandError, compare, hand_mv, main

HAND = {point.name: hand_mv(point) for point in POINTS}


def log(**moved):
    return "\n".join(f"{name} = {HAND[name] + moved.get(name, 0.0):.4f}" for name in HAND) + "\n"


def test_agreeing_log_passes():
    assert all(agrees for *_, agrees in compare(log()))


@pytest.mark.parametrize("offset, agrees", [(1.49, True), (-1.49, True), (1.51, False), (-1.51, False)])
def test_just_inside_and_past_the_tolerance(offset, agrees):
    rows = dict((name, ok) for name, _, _, ok in compare(log(cs_7_mv=offset)))
    assert rows == {"cs_7_mv": agrees, "bl_0_mv": True}


@pytest.mark.parametrize("wrong", ["cs_7_mv", "bl_0_mv"])
def test_either_mode_alone_fails(wrong):
    rows = {name: ok for name, _, _, ok in compare(log(**{wrong: 3.0}))}
    assert [name for name, ok in rows.items() if not ok] == [wrong]


def test_ideal_divider_without_switch_or_load():
    point = tvgen_hand.Point("x", 42, 0.0, 0.0, 0.0)
    assert hand_mv(point, unit=20.0, enable=0.0) == pytest.approx(42 / 64 * 1200)


def test_unit_with_heads_is_near_twenty_ohm():
    assert tvgen_hand.unit_ohm() == pytest.approx(130 / 10.006 + 70 / 10.006)


def test_the_check_sees_a_doubled_load_or_a_swapped_tap():
    point = POINTS[0]
    doubled = tvgen_hand.Point(point.name, point.tap, 2 * point.load_a, point.gate_ohm, point.switch_ohm)
    swapped = tvgen_hand.Point(point.name, point.tap + 1, point.load_a, point.gate_ohm, point.switch_ohm)
    for other in (doubled, swapped):
        assert abs(hand_mv(other) - hand_mv(point)) > tvgen_hand.TOLERANCE_MV


@pytest.mark.parametrize("text", ["bl_0_mv = 525.0\n", "cs_7_mv = 784.0\ncs_7_mv = 784.0\nbl_0_mv = 525.0\n",
                                  "cs_7_mv = abc\nbl_0_mv = 525.0\n", ""])
def test_missing_repeated_or_garbled_figures_fail(text):
    with pytest.raises(HandError):
        compare(text)


def test_missing_run_fails(tmp_path, capsys):
    assert main(["--run", str(tmp_path)]) == 1
    assert "FAIL" in capsys.readouterr().out


def test_run_folder_passes(tmp_path, capsys):
    folder = tmp_path / "spec" / "tvgen_block" / "tt"
    folder.mkdir(parents=True)
    (folder / "run.log").write_text(log(bl_0_mv=-0.4))
    assert main(["--run", str(tmp_path)]) == 0
    assert capsys.readouterr().out.strip().endswith("PASS")

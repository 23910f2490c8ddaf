from pathlib import Path

import pytest

from botrell.characterize import pattern
from botrell.characterize.pattern import (BITS, COMPARE_PS, CYCLE, PATTERNS, WORDS, PatternError, compare_name, cycles,
                                          expected, judge, split_name, step_name)

ROOT = Path(__file__).resolve().parents[1]
READ_COUNT = len(PATTERNS) * WORDS * BITS


def log_of(splits=None, steps=None, drop=(), extra=()):
    """An ngspice log of the deck's measures: 300 mV in the sense of every stored value, 70 mV steps, unless given."""
    splits, steps = splits or {}, steps or {}
    lines, times = [], {}
    for index, cycle in enumerate(cycles()):
        name = step_name(cycle)
        lines.append((name, steps.get(name, 0.070)))
        times[name] = cycle.start(index) + pattern.PRECHARGE_END + pattern.EDGE
        if cycle.kind == "read":
            word = cycle.words[0]
            for bit in range(BITS):
                sense = 1 if expected(cycle.pattern, word, bit) else -1
                lines.append((split_name(cycle.pattern, word, bit), splits.get((cycle.pattern, word, bit), sense * 0.300)))
    for name in (compare_name(p, ps) for p in PATTERNS for ps in COMPARE_PS):
        lines.append((name, 0.1))
    text = [f"{name:<20}=  {value:e}" + (f" at=  {times[name]:e}" if name in times else "")
            for name, value in lines if name not in drop]
    return "\n".join(["Circuit: pattern", *text, *extra, "Total elapsed time (seconds) = 1.0"]) + "\n"


# sequence

def test_36_cycles_of_2_5_ns_write_even_then_odd_then_read_every_line():
    sequence = cycles()
    assert len(sequence) <= 36 and CYCLE <= 2.5e-9
    for first, pattern_name in ((0, "chk"), (18, "inv")):
        writes = sequence[first:first + 2]
        assert [cycle.kind for cycle in writes] == ["write", "write"]
        assert writes[0].words == tuple(range(0, 16, 2)) and writes[1].words == tuple(range(1, 16, 2))
        reads = sequence[first + 2:first + 18]
        assert [cycle.words for cycle in reads] == [(word,) for word in range(16)]
        assert {cycle.pattern for cycle in sequence[first:first + 18]} == {pattern_name}


def test_checkerboard_and_its_inverse():
    for word in range(WORDS):
        for bit in range(BITS):
            assert expected("chk", word, bit) != expected("inv", word, bit)
            if bit + 1 < BITS:
                assert expected("chk", word, bit) != expected("chk", word, bit + 1)
            if word + 1 < WORDS:
                assert expected("chk", word, bit) != expected("chk", word + 1, bit)


def test_cycle_timing_is_in_order():
    assert 0 < pattern.PRECHARGE_END < pattern.DRIVE[0] < pattern.WORD_RISE
    assert pattern.WORD_RISE + pattern.EDGE < pattern.READ_END < pattern.WRITE_END < pattern.DRIVE[1] < CYCLE - pattern.EDGE


def test_committed_deck_is_the_generators():
    with open(ROOT / "benches" / "pattern.sp") as stream:
        assert stream.read() == pattern.deck()


def test_deck_measures_every_read_and_step_once():
    lines = [line.split()[2] for line in pattern.deck().splitlines() if line.startswith(".meas")]
    assert len(lines) == len(set(lines)) == READ_COUNT + len(cycles()) + len(PATTERNS) * len(COMPARE_PS)


# decision and error count

def test_all_right_gives_no_error():
    assert judge(log_of()) == {"errors": 0, "split_min_mv": pytest.approx(300), "bl_step_mv": pytest.approx(70)}


def test_one_wrong_bit_gives_one_error():
    assert judge(log_of({("chk", 3, 5): 0.300}))["errors"] == 1  # chk w3 b5 stores 0


def test_49_mv_is_an_error_and_51_mv_is_not():
    for key in (("chk", 0, 1), ("chk", 0, 0)):
        sense = 1 if expected(*key) else -1
        assert judge(log_of({key: sense * 0.049}))["errors"] == 1
        figures = judge(log_of({key: sense * 0.051}))
        assert figures["errors"] == 0 and figures["split_min_mv"] == pytest.approx(51)


def test_wrong_sign_counts_at_any_size():
    assert judge(log_of({("inv", 15, 15): -0.9}))["errors"] == 1  # inv w15 b15 stores 1


def test_least_split_in_both_orders():
    first, second = ("chk", 2, 1), ("inv", 9, 4)
    sense = {key: 1 if expected(*key) else -1 for key in (first, second)}
    for low, high in ((first, second), (second, first)):
        figures = judge(log_of({low: sense[low] * 0.120, high: sense[high] * 0.180}))
        assert figures["errors"] == 0 and figures["split_min_mv"] == pytest.approx(120)


def test_wrong_reads_do_not_set_the_least_split():
    figures = judge(log_of({("chk", 0, 0): 0.020}))  # wrong sense, 20 mV
    assert figures["errors"] == 1 and figures["split_min_mv"] == pytest.approx(300)


def test_every_read_wrong_prints_no_least_split():
    splits = {(p, w, b): (-0.3 if expected(p, w, b) else 0.3) for p in PATTERNS for w in range(WORDS) for b in range(BITS)}
    assert judge(log_of(splits)) == {"errors": READ_COUNT, "bl_step_mv": pytest.approx(70)}


def test_largest_step_in_both_orders():
    low, high = step_name(cycles()[0]), step_name(cycles()[30])
    for one, other in ((low, high), (high, low)):
        assert judge(log_of(steps={one: 0.040, other: 0.085}))["bl_step_mv"] == pytest.approx(85)


# a run that cannot be judged

def test_missing_measure_fails():
    with pytest.raises(PatternError, match="missing"):
        judge(log_of(drop={split_name("inv", 7, 3)}))
    with pytest.raises(PatternError, match="missing"):
        judge(log_of(drop={step_name(cycles()[5])}))


def test_step_outside_its_window_fails():
    """ngspice gives a max measure whose window lies past the run's end as 0 at 0 s"""
    name = step_name(cycles()[20])
    for line in (f"{name} = 0.000000e+00 at= 0.000000e+00", f"{name} = 7.0e-02 at= 5.3e-08", f"{name} = 7.0e-02"):
        with pytest.raises(PatternError, match="inside its window"):
            judge(log_of(drop={name}, extra=[line]))
    start = cycles()[20].start(20)
    assert judge(log_of(drop={name}, extra=[f"{name} = 7.0e-02 at= {start + 1.1e-9:e}"]))["errors"] == 0


def test_failed_measure_fails():
    name = split_name("chk", 4, 4)
    with pytest.raises(PatternError):
        judge(log_of(drop={name}, extra=[f" .meas tran {name} find v(split4) at=16.325n failed!"]))


def test_garbled_measure_fails():
    name = split_name("chk", 4, 4)
    for garbled in (f"{name} = 0.3x", f"{name} = nan", f"{name} ="):
        text = log_of(drop={name}, extra=[garbled])
        with pytest.raises(PatternError):
            judge(text)


def test_repeated_measure_fails():
    name = split_name("inv", 0, 0)
    with pytest.raises(PatternError, match="2 times"):
        judge(log_of(extra=[f"{name} = 3.0e-01"]))


def test_empty_log_fails():
    with pytest.raises(PatternError):
        judge("")


def test_cli_prints_figures_and_fails_on_a_missing_or_bad_log(tmp_path, capsys):
    good = tmp_path / "run.log"
    good.write_text(log_of({("chk", 3, 5): 0.300}))
    assert pattern.main(["judge", str(good)]) == 0
    assert capsys.readouterr().out.splitlines() == ["errors = 1", "split_min_mv = 300.00", "bl_step_mv = 70.00"]
    assert pattern.main(["judge", str(tmp_path / "none.log")]) == 1
    bad = tmp_path / "bad.log"
    bad.write_text(log_of(drop={split_name("chk", 0, 0)}))
    assert pattern.main(["judge", str(bad)]) == 1
    assert "chk_w00_b00" in capsys.readouterr().err


def test_real_run_at_tt():
    """the measures of one ngspice run of the deck on the "c" extraction at tt (tests/cases/pattern_tt_measures.txt)"""
    with open(ROOT / "tests" / "cases" / "pattern_tt_measures.txt") as stream:
        figures = judge(stream.read())
    assert figures["errors"] == 0
    assert figures["split_min_mv"] == pytest.approx(323.29, abs=0.01)
    assert figures["bl_step_mv"] == pytest.approx(70.35, abs=0.01)

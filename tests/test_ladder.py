import math
import os
import re
import shutil

import numpy as np
import pytest

from botrell import spice
from botrell.studies import ladder as study

UNIT = study.Unit(0.5, 10.0)
WIDE = study.Unit(1.0, 16.5)

# the kit's rppd values, as resistors_mod_mismatch.lib sets them
KIT_TEXT = """* stand-in
.subckt rppd 1 2 bn
.param w=0.5e-6 l=0.5e-6 mm_ok=1 b=0 ps=0.18e-6
+lhead=0.86e-6
+rzspec=35e-6
NR1 1 bn 2 dt res_rppd L=l W=w
+nsmm_rsh='gauss(1, 1, (mm_ok != 1 ? 0 : 1))'
.model res_rppd r3_cmc
+rsh=rsh_rppd
+smm_rsh=1.5 ; relative standard deviation for rsh [%]
+smm_w=0.01  ; absolute standard deviation for w [um]
+smm_l=0.01  ; absolute standard deviation for l [um]
.ends rppd
"""
KIT = study.kit_parameters(KIT_TEXT)

needs_kit = pytest.mark.skipif(not shutil.which("ngspice") or not os.environ.get("PDK_ROOT"),
                               reason="needs ngspice and the kit")


def candidate(unit, three_sigma, tap=28, area=None):
    return study.Candidate(unit, unit.area(0.86) if area is None else area, sigmas={49: 0.1, tap: three_sigma / 3})


def rows(seeds, sigma=0.006, flat=False):
    """Result rows as the sample deck writes them, from units of the given relative sigma."""
    found = []
    for seed in seeds:
        if flat:
            units = np.full(study.UNITS, 20.0 + seed)
        else:
            units = 20.0 * (1 + sigma * np.random.default_rng(seed).standard_normal(study.UNITS))
        nodes = study.VDDT * np.cumsum(units) / units.sum()
        found.append([study.VDDT, seed, *nodes[:-1], -study.VDDT / units.sum()])
    return found


def write(path, table):
    path.write_text("".join(" ".join(f"{value:.8e}" for value in row) + "\n" for row in table))
    return path


# taps and the worst of them
def test_used_taps():
    assert study.CELL_TAPS == (49, 48, 47, 46, 45, 44, 43, 42)
    assert study.BITLINE_TAPS == (28, 26, 24, 22, 20, 18, 16, 14)


@pytest.mark.parametrize("sigmas, expected", [
    ({49: 0.30, 28: 0.45}, (28, 0.45)),
    ({28: 0.45, 49: 0.30}, (28, 0.45)),
    ({42: 0.40, 14: 0.39}, (42, 0.40)),
    ({14: 0.39, 42: 0.40}, (42, 0.40)),
    ({26: 0.40, 28: 0.40}, (26, 0.40)),    # the first among equals
])
def test_worst_tap_whatever_the_order(sigmas, expected):
    assert study.worst(sigmas) == expected


# pick
@pytest.mark.parametrize("small, chosen", [(3.0, UNIT), (3.001, WIDE)])
@pytest.mark.parametrize("reverse", [False, True])
def test_pick_just_past_three_millivolts(small, chosen, reverse):
    candidates = [candidate(UNIT, small), candidate(WIDE, 2.0)]
    if reverse:
        candidates.reverse()
    assert study.pick(candidates).unit == chosen


@pytest.mark.parametrize("reverse", [False, True])
def test_pick_none_when_nothing_fits(reverse):
    candidates = [candidate(UNIT, 3.001), candidate(WIDE, 4.0)]
    assert study.pick(candidates[::-1] if reverse else candidates) is None


def test_pick_passes_over_a_candidate_with_errors():
    broken = candidate(UNIT, 1.0)
    broken.errors.append("no nominal op")
    assert study.pick([broken, candidate(WIDE, 2.0)]).unit == WIDE


# result files
def test_result_file_read(tmp_path):
    seeds = [11, 12, 13]
    voltages, currents = study.read_samples(write(tmp_path / "r.txt", rows([*seeds, seeds[0]])), seeds)
    assert voltages.shape == (3, study.UNITS + 1)
    assert (voltages[:, 0] == 0).all() and (voltages[:, -1] == study.VDDT).all()
    assert currents == pytest.approx([study.VDDT / 1280] * 3, rel=0.01)


def test_missing_result_file_fails(tmp_path):
    with pytest.raises(study.StudyError, match="was not written"):
        study.read_samples(tmp_path / "r.txt", [11])


@pytest.mark.parametrize("text, message", [
    ("1.2 11 garbled\n", "cannot be read"),
    ("", "is empty"),
    ("1.2 11 0.5\n1.2 11 0.5\n", "does not hold"),
])
def test_garbled_result_file_fails(tmp_path, text, message):
    (tmp_path / "r.txt").write_text(text)
    with pytest.raises(study.StudyError, match=message):
        study.read_samples(tmp_path / "r.txt", [11])


def test_result_file_cut_short_or_not_finite_fails(tmp_path):
    table = rows([11, 12, 11])
    with pytest.raises(study.StudyError, match="does not hold 3 finite rows"):
        study.read_samples(write(tmp_path / "r.txt", table[:2]), [11, 12])
    table[1][5] = math.nan
    with pytest.raises(study.StudyError, match="does not hold 3 finite rows"):
        study.read_samples(write(tmp_path / "r.txt", table), [11, 12])


def test_result_file_with_other_seeds_fails(tmp_path):
    with pytest.raises(study.StudyError, match="seeds in the order run"):
        study.read_samples(write(tmp_path / "r.txt", rows([12, 11, 12])), [11, 12])


def test_seed_that_does_not_repeat_fails(tmp_path):
    table = rows([11, 12, 11])
    table[-1][10] += 1e-6
    with pytest.raises(study.StudyError, match="seed 11 did not repeat its draw"):
        study.read_samples(write(tmp_path / "r.txt", table), [11, 12])


def test_draws_shared_between_seeds_or_units_fail(tmp_path):
    table = rows([11, 12, 11])
    table[1][2:] = table[0][2:]
    with pytest.raises(study.StudyError, match="two seeds gave the same draw"):
        study.read_samples(write(tmp_path / "r.txt", table), [11, 12])
    with pytest.raises(study.StudyError, match="share one draw"):
        study.read_samples(write(tmp_path / "r.txt", rows([11, 12, 11], flat=True)), [11, 12])


# hand estimate
def test_hand_estimate_known_values():
    assert study.hand_mv(32, 0.01) == pytest.approx(0.75)    # 1200 x 0.01 x sqrt(16) / 64
    assert study.hand_mv(28, 0.006) == pytest.approx(1200 * 0.006 * math.sqrt(28 * 36 / 64) / 64)
    assert study.hand_mv(0, 0.01) == 0 and study.hand_mv(64, 0.01) == 0


def test_hand_estimate_against_drawn_ladders():
    units = 1 + 0.01 * np.random.default_rng(5).standard_normal((20000, study.UNITS))
    nodes = study.VDDT * np.cumsum(units, axis=1) / units.sum(axis=1)[:, None]
    voltages = np.hstack([np.zeros((len(units), 1)), nodes])
    sigmas = study.tap_sigmas(voltages)
    for tap in (49, 42, 28, 14):
        assert sigmas[tap] == pytest.approx(study.hand_mv(tap, 0.01), rel=0.03)
    assert study.unit_spread(voltages, 1 / units.sum(axis=1)) == pytest.approx(0.01, rel=0.01)


def test_kit_sigma_from_the_parameters():
    assert KIT == {"smm_rsh": 1.5, "smm_w": 0.01, "smm_l": 0.01, "rzspec": 35e-6, "lhead": 0.86e-6}
    terms = study.body_terms(UNIT, KIT)
    assert terms["rsh"] == pytest.approx(0.015 / math.sqrt(5))
    assert terms["l"] == pytest.approx(0.01 / math.sqrt(10) / 0.5)
    assert terms["w"] == pytest.approx(0.01 / math.sqrt(0.5) / 10)
    assert study.body_share(UNIT, KIT, 20.0) == pytest.approx(0.65)
    assert study.kit_sigma(UNIT, KIT, 20.0) == pytest.approx(0.0060625, rel=1e-3)


def test_kit_parameter_missing_or_twice_fails():
    with pytest.raises(study.StudyError, match="sets smm_l 0 times"):
        study.kit_parameters(KIT_TEXT.replace("+smm_l=0.01", "+"))
    with pytest.raises(study.StudyError, match="sets lhead 2 times"):
        study.kit_parameters(KIT_TEXT.replace("+rzspec", "+lhead=1e-6\n+rzspec"))
    with pytest.raises(study.StudyError, match="no .subckt rppd"):
        study.kit_parameters("* empty\n")


# judging a candidate
def test_judge_flags_a_sigma_far_from_the_hand_estimate():
    results = {("nominal", UNIT): (20.0, study.VDDT / 1280)}
    seeds = list(range(1, 201))
    for sigma, agrees in ((0.006, True), (0.012, False)):
        table = np.array(rows(seeds, sigma))
        voltages = np.hstack([np.zeros((len(table), 1)), table[:, 2:-1], np.full((len(table), 1), study.VDDT)])
        results["samples", UNIT, 0] = voltages, -table[:, -1]
        found = study.judge(UNIT, KIT, results, 1, 200)
        assert found.agrees is agrees and bool(found.errors) is not agrees
        assert found.spread == pytest.approx(sigma, rel=0.05)


def test_judge_flags_a_missing_batch_or_nominal():
    found = study.judge(UNIT, KIT, {}, 2, 100)
    assert found.errors == ["no nominal op", "2 of 2 sample decks gave no result"]
    assert not found.fit


# seeds and units
def test_seeds_fixed_by_the_study_seed():
    first = study.sample_seeds(7, 200)
    assert first == study.sample_seeds(7, 200) and first[:50] == study.sample_seeds(7, 50)
    assert len(set(first)) == 200 and all(1 <= seed < study.SEEDS for seed in first)
    assert set(first).isdisjoint(study.sample_seeds(8, 200))


def test_unit_list():
    assert study.unit_list("0.5x10,1.0x16.3") == [UNIT, study.Unit(1.0, 16.3)]
    assert UNIT.area(0.86) == pytest.approx(13.6)
    for text in ("0.5x10.001", "0.5", "0.5x10,0.5x10", "0x10"):
        with pytest.raises(Exception):
            study.unit_list(text)


# decks
def test_sample_deck_repeats_the_first_seed():
    deck = study.sample_deck(UNIT, [5, 7], "/kit/cornerRES.lib", "out.txt")
    assert ".lib /kit/cornerRES.lib res_typ_mismatch" in deck
    assert "foreach seed 5 7 5" in deck and "setseed $seed" in deck and "mc_source" in deck
    instances = [line for line in deck.splitlines() if line.startswith("xr")]
    assert len(instances) == 64 and len({line.split()[0] for line in instances}) == 64
    assert instances[0] == "xr64 vddt t63 0 rppd w=10u l=0.5u" and instances[-1] == "xr1 t1 0 0 rppd w=10u l=0.5u"


@needs_kit
def test_same_seed_same_draw_and_every_unit_its_own(tmp_path):
    library = spice.kit() / "models" / study.LIBRARY
    draws = {}
    for name, seeds in (("a", [11, 12]), ("b", [11])):
        deck = study.sample_deck(UNIT, seeds, library, f"samples_{name}.txt")
        job = study.Job(("samples", UNIT, 0), f"samples_{name}", deck, seeds)
        draws[name], _ = study.run_job(tmp_path / name, job)
    assert np.array_equal(draws["a"][0], draws["b"][0])
    assert not np.allclose(draws["a"][0], draws["a"][1], rtol=0, atol=1e-6)
    units = np.diff(draws["a"][0])
    assert units.std() / units.mean() > 0.002


@needs_kit
def test_nominal_op_gives_the_unit(tmp_path):
    job = study.Job(("nominal", UNIT), "nominal", study.nominal_deck(UNIT, spice.kit() / "models" / study.LIBRARY))
    resistance, current = study.run_job(tmp_path, job)
    assert resistance == pytest.approx(20.0, rel=0.01) and current == pytest.approx(study.VDDT / 64 / resistance)


# runs
def test_workers_keep_their_folders_and_report_failures(tmp_path):
    folders = [tmp_path / "worker_0", tmp_path / "worker_1"]
    jobs = [study.Job(("samples", UNIT, index), f"deck{index}", "") for index in range(5)]
    used = {}

    def run(folder, job):
        used[job.name] = folder.name
        if job.name == "deck3":
            raise spice.SpiceError("ngspice exited with 1 on deck3.sp")
        return job.name

    results, errors = study.run_workers(folders, jobs, run)
    assert used == {"deck0": "worker_0", "deck1": "worker_1", "deck2": "worker_0", "deck3": "worker_1",
                    "deck4": "worker_0"}
    assert len(results) == 4 and errors == ["worker_1/deck3: ngspice exited with 1 on deck3.sp"]


def fake_kit(tmp_path, monkeypatch, sigma=None, garble=None, fail=None):
    """The study's runs replaced by numpy ladders of the kit's sigma, or of sigma when given."""
    models = tmp_path / "kit" / "models"
    models.mkdir(parents=True)
    (models / study.MODELS).write_text(KIT_TEXT)
    monkeypatch.setattr(spice, "kit", lambda: tmp_path / "kit")

    def run(folder, name, deck, timeout=None):
        if name == fail:
            raise spice.SpiceError(f"ngspice exited with 1 on {name}.sp in {folder}")
        width, length = map(float, re.search(r"rppd w=(\S+)u l=(\S+)u", deck).groups())
        unit = study.Unit(length, width)
        if name.startswith("nominal"):
            taps = "".join(f"tap{tap} = {study.VDDT * tap / 64:.9e}\n" for tap in study.TAPS)
            return f"ladder_i = {study.VDDT / 1280:.9e}\nunit_r = 2.0e+01\n{taps}"
        seeds = [int(seed) for seed in re.search(r"foreach seed (.*)", deck)[1].split()]
        path = folder / f"{name}.txt"
        folder.mkdir(parents=True, exist_ok=True)
        if name == garble:
            path.write_text("1.2 garbled\n")
        else:
            write(path, rows(seeds, study.kit_sigma(unit, KIT, 20.0) if sigma is None else sigma))
        return ""

    monkeypatch.setattr(spice, "run", run)


def test_study_on_stand_in_runs_picks_the_smaller_unit(tmp_path, monkeypatch, capsys):
    fake_kit(tmp_path, monkeypatch)
    assert study.main(["--samples", "120", "--seed", "3", "--workers", "3", "--out", str(tmp_path / "out")]) == 0
    printed = capsys.readouterr().out
    assert "picked: 0.5 x 10 um, 13.60 um2" in printed
    assert len((tmp_path / "out" / "seeds.txt").read_text().split()) == 120
    folders = sorted(path.name for path in (tmp_path / "out").iterdir() if path.is_dir())
    assert folders == ["worker_0", "worker_1", "worker_2"]


@pytest.mark.parametrize("change, message", [
    ({"fail": "samples_l0.5_w10_1"}, "ngspice exited with 1 on samples_l0.5_w10_1.sp"),
    ({"fail": "nominal_l1_w16.5"}, "1 x 16.5: no nominal op"),
    ({"garble": "samples_l1_w16.5_0"}, "samples_l1_w16.5_0.txt cannot be read"),
    ({"sigma": 0.02}, "no candidate keeps its worst tap within 3 mV"),
])
def test_study_fails_on_a_failed_run_a_garbled_file_or_no_fit(tmp_path, monkeypatch, capsys, change, message):
    fake_kit(tmp_path, monkeypatch, **change)
    assert study.main(["--samples", "120", "--seed", "3", "--workers", "2", "--out", str(tmp_path / "out")]) == 1
    assert message in capsys.readouterr().err

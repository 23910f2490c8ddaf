import re
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
LIMIT = 900


def bench_copy(tmp_path, bench, patch=None):
    """benches/BENCH.sp copied into tmp_path, with a case of tests/cases applied when given."""
    copy = tmp_path / f"{bench}.sp"
    shutil.copy(ROOT / "benches" / f"{bench}.sp", copy)
    if patch:
        result = subprocess.run(["patch", "--quiet", "--no-backup-if-mismatch", str(copy), str(ROOT / "tests" / "cases" / patch)],
                                capture_output=True, text=True)
        assert result.returncode == 0, result.stdout + result.stderr
    return copy


def simulate(tmp_path, deck, name, post=None):
    """signoff's own simulation of one deck on the schematic of brl_array16, at tt."""
    config = tmp_path / f"{name}.toml"
    script = f"post = '{post}'\n" if post else ""
    config.write_text(f'include = "signoff/botrell.toml"\nname = "{name}"\n\n[[bench]]\nname = "{name}"\ndeck = "{deck}"\n{script}')
    return subprocess.run(["signoff", "sim", str(config), name, "--corner", "tt", "--schematic", "--out", str(tmp_path / "run")],
                          cwd=ROOT, capture_output=True, text=True, timeout=LIMIT)


def test_column_bench_reads_a_split(tmp_path):
    result = simulate(tmp_path, bench_copy(tmp_path, "column"), "case_column")
    assert result.returncode == 0, result.stdout + result.stderr
    found = re.search(r"split_time_ns=(\S+?)[,\s]", result.stdout)
    assert found and 0 < float(found[1]) < 2


def test_column_bench_without_a_read_is_void(tmp_path):
    deck = bench_copy(tmp_path, "column", "column_wordline_low.patch")
    assert "vwcut wcut 0 0" in deck.read_text()
    result = simulate(tmp_path, deck, "case_column_wordline_low")
    assert result.returncode != 0
    assert "found nothing" in result.stdout
    assert "split_time_ns=" not in result.stdout


# the pattern bench, judged by its own script as in signoff/common.toml
PATTERN_POST = 'PYTHONPATH=src .venv/bin/python -m botrell.characterize.pattern judge "$SIGNOFF_DIR/run.log"'


def test_pattern_bench_counts_the_cells_of_a_column_without_write_driver(tmp_path):
    deck = bench_copy(tmp_path, "pattern", "pattern_driver_off.patch")
    assert "sbl5 " not in deck.read_text() and "sblb5 " not in deck.read_text()
    result = simulate(tmp_path, deck, "case_pattern_driver_off", PATTERN_POST)
    assert result.returncode == 0, result.stdout + result.stderr
    figures = (tmp_path / "run" / "spec" / "case_pattern_driver_off" / "tt" / "post.log").read_text()
    # each of the 16 unwritten cells reads wrong in one of the two patterns
    assert re.search(r"^errors = 16$", figures, re.MULTILINE), figures


def test_pattern_bench_ended_early_is_void(tmp_path):
    deck = bench_copy(tmp_path, "pattern", "pattern_short_run.patch")
    assert ".tran 5p 10n 0 50p" in deck.read_text()
    result = simulate(tmp_path, deck, "case_pattern_short_run", PATTERN_POST)
    # signoff voids it on the steps past the end, which ngspice gives as 0; the bench's script would on the reads
    assert result.returncode != 0
    assert "exactly 0" in result.stdout and "errors=" not in result.stdout
    figures = tmp_path / "run" / "spec" / "case_pattern_short_run" / "tt" / "post.log"
    assert not figures.exists() or "errors =" not in figures.read_text()

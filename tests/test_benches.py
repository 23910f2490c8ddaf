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


def simulate(tmp_path, deck, name):
    """signoff's own simulation of one deck on the schematic of brl_array16, at tt."""
    config = tmp_path / f"{name}.toml"
    config.write_text(f'include = "signoff/botrell.toml"\nname = "{name}"\n\n[[bench]]\nname = "{name}"\ndeck = "{deck}"\n')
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

import os
from pathlib import Path

import numpy as np
import pytest

from botrell import spice
from botrell.characterize import cell as bench
from botrell.characterize.__main__ import main

ROOT = Path(__file__).resolve().parents[1]
SCHEMATIC = ROOT / "cells" / "brl_bitcell.spice"
WIDE_PULL_UP = ROOT / "tests" / "cases" / "brl_bitcell_wide_pu_q.spice"
WIDE_PULL_UP_QB = ROOT / "tests" / "cases" / "brl_bitcell_wide_pu_qb.spice"
VDD = 1.2


@pytest.fixture
def header(tmp_path):
    path = tmp_path / "tt.spice"
    path.write_text(spice.corner_header("tt", 27))
    return path


# netlist copy
def test_probe_copy_adds_storage_nodes():
    ports, text = bench.probe_copy(SCHEMATIC.read_text(), "brl_bitcell")
    assert ports == ["bl", "blb", "wl", "vddc", "vss"]
    assert ".subckt brl_bitcell_probe bl blb wl vddc vss q qb" in text
    assert text.rstrip().endswith(".ends brl_bitcell")


def test_probe_copy_joins_continuation_lines():
    text = SCHEMATIC.read_text().replace("xpd_q q qb VSS VSS", "xpd_q\n+ q qb VSS VSS")
    assert "xpd_q  q qb VSS VSS" in bench.probe_copy(text, "brl_bitcell")[1]


def test_netlist_without_q_fails():
    text = SCHEMATIC.read_text().replace(" q ", " n1 ")
    with pytest.raises(bench.BenchError, match="storage node q "):
        bench.probe_copy(text, "brl_bitcell")


def test_netlist_with_q_as_port_fails():
    text = SCHEMATIC.read_text().replace("VDDC VSS\n", "VDDC VSS q\n", 1)
    with pytest.raises(bench.BenchError, match="already a port"):
        bench.probe_copy(text, "brl_bitcell")


@pytest.mark.parametrize("edit, reason", [(("brl_bitcell BL", "other BL"), "no subcircuit"),
                                          ((".ends brl_bitcell", ""), "no .ends"),
                                          (("WL VDDC VSS\n", "WL VDDC\n"), "no port VSS")])
def test_broken_netlist_fails(edit, reason):
    with pytest.raises(bench.BenchError, match=reason):
        bench.probe_copy(SCHEMATIC.read_text().replace(*edit, 1), "brl_bitcell")


# command line
def test_missing_netlist_fails(tmp_path, header, capsys):
    code = main(["cell", "--header", str(header), "--netlist", str(tmp_path / "none.spice"), "--dir", str(tmp_path), "--vdd", "1.2"])
    assert code == 1
    assert "does not exist" in capsys.readouterr().err


@pytest.mark.parametrize("vdd, reason", [("1.2V", "not a number"), ("12", "outside")])
def test_garbled_supply_fails(tmp_path, header, capsys, vdd, reason):
    assert main(["cell", "--header", str(header), "--netlist", str(SCHEMATIC), "--dir", str(tmp_path), "--vdd", vdd]) == 1
    assert reason in capsys.readouterr().err


def test_without_signoff_environment_fails(monkeypatch, capsys):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD"):
        monkeypatch.delenv(name, raising=False)
    assert main(["cell"]) == 1
    assert "no header" in capsys.readouterr().err


def fake_ngspice(folder, script):
    path = folder / "bin" / "ngspice"
    path.parent.mkdir()
    path.write_text("#!/bin/sh\n" + script)
    path.chmod(0o755)
    return f"{path.parent}{os.pathsep}{os.environ['PATH']}"


@pytest.mark.parametrize("script, reason", [("exit 1\n", "exited with 1"),
                                            ("echo 'Error: no such vector vforce'\n", "no such vector"),
                                            ("echo garbage > hold_q.txt; echo garbage > read_q.txt\n", "cannot be read"),
                                            ("", "was not written")])
def test_failed_or_garbled_simulation_fails(tmp_path, header, monkeypatch, capsys, script, reason):
    monkeypatch.setenv("PATH", fake_ngspice(tmp_path, script))
    args = ["cell", "--header", str(header), "--netlist", str(SCHEMATIC), "--dir", str(tmp_path / "run"), "--vdd", "1.2"]
    assert main(args) == 1
    error = capsys.readouterr()
    assert reason in error.err
    assert error.out == ""


def test_missing_simulator_fails(tmp_path, header, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(spice.SpiceError, match="not on PATH"):
        bench.measure(tmp_path / "run", header, SCHEMATIC, VDD)


# figures from curves
def butterfly(trip_q=0.55, trip_qb=0.55):
    sweep = np.round(np.arange(0, VDD + 5e-4, 1e-3), 4)
    def inverter(trip):
        return np.interp(sweep, [0, trip - 0.1, trip + 0.1, VDD], [VDD, VDD, 0, 0])
    current = np.interp(sweep, [0, 0.1, 0.3, 0.55, VDD], [-5e-5, 0, 1e-4, 0, -1e-4])
    return {(mode, "q"): (sweep, [inverter(trip_q), -current]) for mode in ("hold", "read")} | \
           {(mode, "qb"): (sweep, [inverter(trip_qb), -current]) for mode in ("hold", "read")}


def state(bitline_trip, wordline_trip, leakage, read_low=0.0, standby_low=0.0):
    falling = np.round(np.arange(VDD, -5e-4, -1e-3), 4)
    rising = falling[::-1]
    held = falling > bitline_trip
    on = rising < wordline_trip
    values = {"standby_high": VDD, "standby_low": standby_low, "standby_current": leakage,
              "read_high": VDD, "read_low": read_low}
    return values, (falling, [np.where(held, VDD, 0), np.where(held, 0, VDD)]), \
        (rising, [np.where(on, VDD, 0), np.where(on, 0, VDD)])


@pytest.mark.parametrize("order", [1, -1])
def test_weaker_side_and_larger_leakage_in_both_orders(order):
    sides = [state(0.30, 0.80, 40e-12), state(0.35, 0.70, 60e-12)][::order]
    values = bench.figures(butterfly(), {"q": sides[0], "qb": sides[1]}, VDD)
    assert values["write_trip_mv"] == pytest.approx(300)
    assert values["wwtv_mv"] == pytest.approx(400)
    assert values["leakage_pa"] == pytest.approx(60)


@pytest.mark.parametrize("order", [1, -1])
def test_smaller_read_lobe_in_both_orders(order):
    trips = (0.50, 0.60)[::order]
    curves_of = butterfly(*trips)
    values = bench.figures(curves_of, {"q": state(0.3, 0.8, 1e-11), "qb": state(0.3, 0.8, 1e-11)}, VDD)
    high, low = bench.curves.lobes(curves_of["read", "q"][0], curves_of["read", "q"][1][0],
                                   curves_of["read", "qb"][0], curves_of["read", "qb"][1][0])
    assert abs(high - low) > 0.05
    assert values["read_snm_mv"] == pytest.approx(min(high, low) * 1e3)


@pytest.mark.parametrize("offset, agrees", [(0.9e-3, True), (1.1e-3, False)])
def test_decks_must_agree_on_the_read_point(offset, agrees):
    sides = {"q": state(0.3, 0.8, 1e-11, read_low=offset), "qb": state(0.3, 0.8, 1e-11)}
    if agrees:
        bench.figures(butterfly(), sides, VDD)
    else:
        with pytest.raises(bench.BenchError, match="did not simulate one cell"):
            bench.figures(butterfly(), sides, VDD)


@pytest.mark.parametrize("low, holds", [(VDD / 2 - 1e-3, True), (VDD / 2 + 1e-3, False)])
def test_cell_must_hold_in_standby(low, holds):
    sides = {"q": state(0.3, 0.8, 1e-11), "qb": state(0.3, 0.8, 1e-11, standby_low=low)}
    if holds:
        bench.figures(butterfly(), sides, VDD)
    else:
        with pytest.raises(bench.BenchError, match="does not hold qb high"):
            bench.figures(butterfly(), sides, VDD)


def test_figures_print_in_the_units_named():
    text = bench.report({"hold_snm_mv": 463.14, "read_snm_mv": 251.1, "write_trip_mv": 409.0, "leakage_pa": 53.18,
                         "svnm_mv": 450.8, "sinm_ua": 215.02, "wwtv_mv": 405.0})
    assert text.splitlines()[0] == "hold_snm_mv = 463.1"
    assert len(text.splitlines()) == 7


# on the schematic, with the kit's models
def slow_write(folder, header, netlist, ramp=2e-6):
    """BL falls from VDD to 0 in ramp with WL high and q at '1'; BL at the first point where q < qb."""
    _, copy = bench.probe_copy(Path(netlist).read_text(), "brl_bitcell")
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "probe.spice").write_text(copy)
    deck = "\n".join([
        "* slow write from BL", f".include {header}", f".include {folder / 'probe.spice'}",
        "x1 bl blb wl vddc 0 q qb brl_bitcell_probe",
        f"vvddc vddc 0 {VDD}", f"vwl wl 0 {VDD}", f"vblb blb 0 {VDD}",
        f"vbl bl 0 pwl(0 {VDD} 10n {VDD} {10e-9 + ramp} 0)",
        f".ic v(q)={VDD} v(qb)=0",
        ".control", f"tran 1n {20e-9 + ramp} 0 1n", "wrdata slow.txt v(bl) v(q) v(qb)", ".endc", ".end", ""])
    spice.run(folder, "slow", deck)
    _, (bitline, q, qb) = spice.table(folder / "slow.txt", 3)
    return float(bitline[np.argmax(q < qb)])


def test_write_trip_against_slow_transient(tmp_path, header):
    values = bench.measure(tmp_path / "bench", header, WIDE_PULL_UP, VDD)
    transient = slow_write(tmp_path / "slow", header, WIDE_PULL_UP)
    # the widened pull-up sits over q, so the BL side is the weak one by far
    assert values["write_trip_mv"] < 250
    assert values["write_trip_mv"] == pytest.approx(transient * 1e3, abs=10)


def test_pull_up_over_qb_is_caught_from_blb(tmp_path, header):
    values = bench.measure(tmp_path, header, WIDE_PULL_UP_QB, VDD)
    bitline, (high, low) = spice.table(tmp_path / "bwtv_q.txt", 2)
    # swept from BL alone, this cell passes
    assert bench.curves.first_flip(bitline, high, low, "from BL") > 0.35
    assert values["write_trip_mv"] < 250


def test_nominal_cell_at_tt(tmp_path, header):
    values = bench.measure(tmp_path, header, SCHEMATIC, VDD)
    assert set(values) == set(bench.FORMATS)
    assert values["hold_snm_mv"] > values["read_snm_mv"] > 100
    assert values["write_trip_mv"] > 300


def test_seeds_carry_mismatch(tmp_path):
    read = []
    for run, seed in enumerate((1, 1, 2)):
        header = tmp_path / f"seed{run}.spice"
        header.write_text(spice.corner_header("tt", 27, mismatch=True, seed=seed))
        read.append(bench.measure(tmp_path / f"run{run}", header, SCHEMATIC, VDD)["read_snm_mv"])
    assert read[0] == read[1]
    assert abs(read[2] - read[0]) > 0.5

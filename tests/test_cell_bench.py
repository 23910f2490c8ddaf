import os
import re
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
                                            ("echo 'dc simulation(s) aborted'\n", "aborted"),
                                            ("", "was not written")])
def test_failed_or_garbled_simulation_fails(tmp_path, header, monkeypatch, capsys, script, reason):
    monkeypatch.setenv("PATH", fake_ngspice(tmp_path, script))
    args = ["cell", "--header", str(header), "--netlist", str(SCHEMATIC), "--dir", str(tmp_path / "run"), "--vdd", "1.2"]
    assert main(args) == 1
    error = capsys.readouterr()
    assert reason in error.err
    assert error.out == ""


def test_tables_of_an_earlier_run_are_not_read(tmp_path, header, monkeypatch, capsys):
    run = tmp_path / "run"
    run.mkdir()
    rows = "".join(f"{step / 1000:.3f} 1.2 {step / 1000:.3f} 0\n" for step in range(1201))
    for name in ("hold_q.txt", "read_q.txt"):
        (run / name).write_text(rows)
    monkeypatch.setenv("PATH", fake_ngspice(tmp_path, ""))
    assert main(["cell", "--header", str(header), "--netlist", str(SCHEMATIC), "--dir", str(run), "--vdd", "1.2"]) == 1
    assert "hold_q.txt was not written" in capsys.readouterr().err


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
def probe_run(folder, header, netlist, lines, control):
    """One deck around the cell with q and qb brought out; the tables it wrote stay in folder."""
    _, copy = bench.probe_copy(Path(netlist).read_text(), "brl_bitcell")
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "probe.spice").write_text(copy)
    deck = "\n".join(["* cell bench cross-check", f".include {header}", f".include {folder / 'probe.spice'}",
                      "x1 bl blb wl vddc 0 q qb brl_bitcell_probe", *lines, ".control", *control, ".endc", ".end", ""])
    return spice.run(folder, "check", deck)


def slow_write(folder, header, netlist, ramp=2e-6):
    """BL falls from VDD to 0 in ramp with WL high and q at '1'; BL at the first point where q < qb."""
    probe_run(folder, header, netlist,
              [f"vvddc vddc 0 {VDD}", f"vwl wl 0 {VDD}", f"vblb blb 0 {VDD}",
               f"vbl bl 0 pwl(0 {VDD} 10n {VDD} {10e-9 + ramp} 0)", f".ic v(q)={VDD} v(qb)=0"],
              [f"tran 1n {20e-9 + ramp} 0 1n", "wrdata slow.txt v(bl) v(q) v(qb)"])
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


def test_word_line_trip_against_slow_transient(tmp_path, header):
    bench.measure(tmp_path / "bench", header, WIDE_PULL_UP, VDD)
    wordline, (high, low) = spice.table(tmp_path / "bench" / "wwtv_q.txt", 2)
    dc = VDD - bench.curves.first_flip(wordline, high, low, "from WL")
    probe_run(tmp_path / "slow", header, WIDE_PULL_UP,
              [f"vvddc vddc 0 {VDD}", "vbl bl 0 0", f"vblb blb 0 {VDD}", f"vwl wl 0 pwl(0 0 10n 0 2010n {VDD})",
               f".ic v(q)={VDD} v(qb)=0"],
              ["tran 1n 2020n 0 1n", "wrdata slow.txt v(wl) v(q) v(qb)"])
    _, (wl, q, qb) = spice.table(tmp_path / "slow" / "slow.txt", 3)
    assert dc == pytest.approx(VDD - wl[np.argmax(q < qb)], abs=0.010)


def test_svnm_against_butterfly_crossings(tmp_path, header):
    bench.measure(tmp_path, header, WIDE_PULL_UP, VDD)
    q_forced, (qb_of_q, current) = spice.table(tmp_path / "read_q.txt", 2)
    qb_forced, (q_of_qb, _) = spice.table(tmp_path / "read_qb.txt", 2)
    svnm, _ = bench.curves.n_curve(q_forced, -current)
    # where the butterfly's curves cross, from q = 0 up: the stable and the metastable point
    gap = np.interp(q_forced, q_of_qb[::-1], qb_forced[::-1]) - qb_of_q
    cross = np.nonzero(np.diff(np.sign(gap)))[0]
    assert svnm == pytest.approx(q_forced[cross[1]] - q_forced[cross[0]], abs=0.003)


@pytest.mark.parametrize("scale, flips", [(0.97, False), (1.03, True)])
def test_sinm_against_injected_current(tmp_path, header, scale, flips):
    bench.measure(tmp_path / "bench", header, SCHEMATIC, VDD)
    sweep, (_, current) = spice.table(tmp_path / "bench" / "read_q.txt", 2)
    _, sinm = bench.curves.n_curve(sweep, -current)
    log = probe_run(tmp_path / "inject", header, SCHEMATIC,
                    [f"vvddc vddc 0 {VDD}", f"vwl wl 0 {VDD}", f"vbl bl 0 {VDD}", f"vblb blb 0 {VDD}",
                     f"iinject 0 q {scale * sinm}", f".nodeset v(q)=0 v(qb)={VDD}"],
                    ["op", "let high = v(q) - v(qb)", "print high"])
    assert (spice.printed(log, ["high"])["high"] > 0) == flips


def test_leakage_against_single_devices(tmp_path, header):
    bench.measure(tmp_path / "bench", header, SCHEMATIC, VDD)
    cell = spice.printed((tmp_path / "bench" / "state_q.log.txt").read_text(), ["standby_current"])["standby_current"]
    # q at '1': each device alone at the stored state's node voltages, current from every node at VDD
    width = dict(re.findall(r"^(x\w+) .* w=(\S+)", SCHEMATIC.read_text(), re.M))
    deck = "\n".join(["* devices of the cell, one at a time", f".include {header}",
                      f"vhigh high 0 {VDD}", f"xpd_q high 0 0 0 sg13_lv_nmos w={width['xpd_q']} l=0.13u",
                      f"xpu_q high 0 high high sg13_lv_pmos w={width['xpu_q']} l=0.13u",
                      f"xpg_q high 0 high 0 sg13_lv_nmos w={width['xpg_q']} l=0.13u",
                      f"xpd_qb 0 high 0 0 sg13_lv_nmos w={width['xpd_qb']} l=0.13u",
                      f"xpu_qb 0 high high high sg13_lv_pmos w={width['xpu_qb']} l=0.13u",
                      f"xpg_qb high 0 0 0 sg13_lv_nmos w={width['xpg_qb']} l=0.13u",
                      ".control", "op", "let drawn = -i(vhigh)", "print drawn", ".endc", ".end", ""])
    devices = spice.printed(spice.run(tmp_path / "devices", "devices", deck), ["drawn"])["drawn"]
    assert cell == pytest.approx(devices, rel=0.10)

import re
from pathlib import Path

import pytest

from botrell import spice

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "tvgen_block.sp"
STAND_IN = ROOT / "tests" / "cases" / "tvgen_block_ideal.spice"

# the stand-in's elements
UNIT = 20.0
CLOSED = 1e-3
SERIES = 50.0
SUPPLY = 30.0
CELLS = 7.4e-6
TAPS = {"cs": [49 - code for code in range(8)], "bl": [28 - 2 * code for code in range(8)]}

CORNERS = {"tt": ("tt", 27, "typ"), "ss_cold": ("ss", -40, "wcs"), "ss_hot": ("ss", 125, "wcs"),
           "ff_cold": ("ff", -40, "bcs"), "ff_hot": ("ff", 125, "bcs")}
LOADS = {"tt": 1e-6, "ss_cold": 2e-6, "ss_hot": 3e-6, "ff_cold": 4e-6, "ff_hot": -5e-6}


def simulate(folder, corner="tt", params=(), cells=None):
    """The deck as signoff composes it, with the corner's parameters ahead of the cell and again after the deck,
    and of the kit only the resistor corner. Returns the log; a failed run raises SpiceError."""
    process, temp, res = CORNERS.get(corner, corner)
    models = spice.kit() / "models"
    body = [line for line in DECK.read_text().splitlines()[1:] if line.strip().lower() != ".end"]
    text = [f"* run at {process}, 1.2 V, {temp} C, res {res}", f".lib {models / 'cornerRES.lib'} res_{res}",
            f".temp {temp}", ".param vdd=1.2", *params, ".include cells.spice", *body,
            ".param vdd=1.2", *params, ".end"]
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "cells.spice").write_text(STAND_IN.read_text() if cells is None else cells)
    return spice.run(folder, "run", "\n".join(text) + "\n", timeout=120)


def figures(log):
    return {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", log, re.MULTILINE)}


def hand(mode, code, load=0.0):
    """Voltage at the point of use and Thevenin resistance of the stand-in, from the ladder's Thevenin source."""
    tap = TAPS[mode][code]
    bottom, top = tap * UNIT + CLOSED, (64 - tap) * UNIT
    resistance = top * bottom / (top + bottom) + CLOSED + SERIES + (SUPPLY + CLOSED if mode == "cs" else 0)
    current = CELLS if mode == "cs" else load
    return 1.2 * bottom / (top + bottom) - current * resistance, resistance


def target(mode, code):
    return TAPS[mode][code] / 64 * 1.2


def offset_for(mode, code, voltage):
    """The stand-in's offset_mv that puts the given voltage at one code."""
    return (voltage - hand(mode, code)[0]) * 1e3


@pytest.mark.parametrize("corner", CORNERS)
def test_figures_match_the_hand_values_with_the_corners_own_bitline_load(tmp_path, corner):
    loads = [f".param bl_load_{name}={value}" for name, value in LOADS.items()]
    found = figures(simulate(tmp_path, corner, loads))

    volts = {(mode, code): hand(mode, code, LOADS[corner])[0] for mode in TAPS for code in range(8)}
    for (mode, code), value in volts.items():
        assert found[f"{mode}_{code}_mv"] == pytest.approx(value * 1e3, abs=2e-3), (mode, code)
    for mode in TAPS:
        for code in (0, 7):
            assert found[f"rth_{mode}_{code}_ohm"] == pytest.approx(hand(mode, code)[1], abs=0.05)
    error = max(abs(value - target(*key)) for key, value in volts.items())
    step = min(abs(volts[mode, code] - volts[mode, code + 1]) for mode in TAPS for code in range(7))
    assert found["block_error_mv"] == pytest.approx(error * 1e3, abs=2e-3)
    assert found["block_step_mv"] == pytest.approx(step * 1e3, abs=2e-3)


# code 4 below its target in cell-supply mode, above it in bitline mode
@pytest.mark.parametrize("mode, sign", [("cs", -1), ("bl", 1)])
@pytest.mark.parametrize("error", [7.01, 6.99])
def test_code_four_just_past_and_under_seven_millivolts(tmp_path, mode, sign, error):
    offset = offset_for(mode, 4, target(mode, 4) + sign * error * 1e-3)
    params = [f".param offset_mv={offset} offset_mode={int(mode == 'bl')} offset_code=4"]
    found = figures(simulate(tmp_path, params=params))
    assert found["block_error_mv"] == pytest.approx(error, abs=2e-3)
    assert (found["block_error_mv"] > 7) == (error > 7)


# codes 2 and 3 of cell-supply mode in order, codes 5 and 6 of bitline mode reversed
@pytest.mark.parametrize("mode, code, sign", [("cs", 2, -1), ("bl", 5, 1)])
def test_least_step_in_either_mode(tmp_path, mode, code, sign):
    offset = offset_for(mode, code + 1, hand(mode, code)[0] + sign * 9.3e-3)
    params = [f".param offset_mv={offset} offset_mode={int(mode == 'bl')} offset_code={code + 1}"]
    found = figures(simulate(tmp_path, params=params))
    assert found["block_step_mv"] == pytest.approx(9.3, abs=2e-3)


@pytest.mark.parametrize("params, cells, corner, says", [
    ([".param stuck_code=5"], None, "tt", "operating point could not be simulated"),
    ([], STAND_IN.read_text().replace("brl_tvgen", "brl_other"), "tt", "unknown subckt"),
    ([], None, ("tt", 60, "typ"), "none of the five corners"),
], ids=["no operating point", "no subcircuit", "no corner"])
def test_void_runs_print_no_figure(tmp_path, params, cells, corner, says):
    with pytest.raises(spice.SpiceError):
        simulate(tmp_path, corner, params, cells)
    log = (tmp_path / "run.log.txt").read_text()
    assert says in log
    assert not re.search(r"^\w+_(mv|ohm) = ", log, re.MULTILINE)

import pytest

from botrell import spice
from botrell.studies import review_cases as study

LOG = """
No. of Data Rows : 652
settle              =  8.621718e-10 targ=  1.012172e-09 trig=  1.500000e-10
before              =  5.250000e-01
after               =  4.770162e-01
Note: Simulation executed from .control section
"""


def test_measures_read():
    figures = spice.printed(LOG, study.SWITCH_MEASURES)
    assert figures["settle"] == pytest.approx(0.8621718e-9)
    assert figures["after"] == pytest.approx(0.4770162)


def test_missing_measure_rejected():
    log = LOG.replace("after               =  4.770162e-01", " meas tran after find v(bl) at=6.3e-09 failed!")
    with pytest.raises(ValueError, match="after"):
        spice.printed(log, study.SWITCH_MEASURES)


@pytest.mark.parametrize("line", ["after = failed", "after = 4.77e-", "after = nan", "after = inf", "after = 0.477V"])
def test_garbled_measure_rejected(line):
    log = LOG.replace("after               =  4.770162e-01", line)
    with pytest.raises(ValueError):
        spice.printed(log, study.SWITCH_MEASURES)


def test_repeated_measure_rejected():
    with pytest.raises(ValueError, match="after"):
        spice.printed(LOG + "after = 4.8e-01\n", study.SWITCH_MEASURES)


def test_points_read_and_checked():
    log = "held_point 0.7125 0.727 0.343\nheld_point 0.7025 0.724 0.346\n"
    assert study.parse_points(log, [0.7125, 0.7025])[0.7025] == (0.724, 0.346)
    with pytest.raises(ValueError, match="0.7"):
        study.parse_points(log, [0.7125, 0.7025, 0.7])


def test_failed_operating_point_rejected():
    log = "Error: &v(q): no such variable.\nheld_point 0.7125 \n"
    with pytest.raises(ValueError, match="garbled"):
        study.parse_points(log, [0.7125])


@pytest.mark.parametrize("supply", [study.LOWEST_TARGET, study.BELOW_TARGET])
def test_held_at_half_supply(supply):
    low = 0.3
    assert study.held(low + supply / 2 + 1e-4, low, supply)
    assert not study.held(low + supply / 2 - 1e-4, low, supply)
    assert study.held(low, low + supply / 2 + 1e-4, supply)


@pytest.mark.parametrize("sign", [1, -1])
def test_limit_in_both_signs(sign):
    assert study.within_limit(sign * 0.0099)
    assert not study.within_limit(sign * 0.0101)


def test_lowest_held_stops_at_first_failure():
    points = {0.75: (0.75, 0.3), 0.745: (0.72, 0.33), 0.74: (0.55, 0.55), 0.5: (0.68, 0.41)}
    assert study.lowest_held(points) == (0.745, 0.74)
    assert study.held_again(points, 0.74) == 0.5
    assert study.lowest_held({0.75: (0.75, 0.3)}) == (0.75, None)

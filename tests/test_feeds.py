import pytest

from botrell.studies import feeds
from botrell.studies.feeds import FeedError

# pin - 1 ohm - node a - (2 || 3 ohm) - the unit's terminal; VSST 0.5 ohm to one source, 1 ohm to the other
NETLIST = """* stand-in
.subckt brl_tvgen CODE[0] CODE[1] CODE[2] TEST MODE VT VDDC VDDT VSST VDD VSS
R1 VDDT VDDT__a 1
R2 VDDT__a VDDT__t 2
R3 VDDT__a VDDT__t 3
X1 VDDT__t tap63 VSS rppd l=0.5u w=10u
X2 VDDT__d VDDT__d VSS rppd l=0.5u w=10u
R4 VSST VSST__s1 0.5
R5 VSST VSST__s2 1.0
X3 tap0__d1 ten VSST__s1 VSS sg13_lv_nmos w=18u l=0.13u
X4 VSST__s2 ten tap0__d2 VSS sg13_lv_nmos w=18u l=0.13u
R6 tap0__u tap0__d1 2
R7 tap0__u tap0__d2 2
X5 tap1__b tap0__u VSS rppd l=0.5u w=10u
X6 tap2__b tap1__a VSS rppd l=0.5u w=10u
R8 tap1__a tap1__b 0.8
.ends brl_tvgen
"""


def test_series_and_parallel_by_hand():
    found = feeds.feeds(NETLIST)
    assert found["VDDT"] == pytest.approx(1 + 2 * 3 / 5)
    assert found["VSST"] == pytest.approx(0.5 * 1.0 / 1.5)
    assert found["tap0"] == pytest.approx(1.0)
    assert found["junction"] == pytest.approx(0.8)
    extra = feeds.excess(found, found["junction"])
    assert extra["VDDT"] == pytest.approx(1 + 1.2 - 0.4)
    assert extra["VSST"] == pytest.approx(found["VSST"])


def test_the_order_of_parallel_paths_does_not_matter():
    swapped = NETLIST.replace("R4 VSST VSST__s1 0.5", "R4 VSST VSST__s1 1.0").replace("R5 VSST VSST__s2 1.0",
                                                                                      "R5 VSST VSST__s2 0.5")
    assert feeds.feeds(swapped)["VSST"] == pytest.approx(feeds.feeds(NETLIST)["VSST"])


def test_units_in_milliohm_and_kilo():
    assert feeds.value("250m") == pytest.approx(0.25)
    assert feeds.value("1.5k") == pytest.approx(1500)


@pytest.mark.parametrize("text", [NETLIST.replace("R1 VDDT VDDT__a 1\n", ""),
                                  NETLIST.replace("R2 VDDT__a VDDT__t 2", "R2 VDDT__a VDDT__t two"),
                                  NETLIST.replace("X1 VDDT__t tap63", "X1 tap64__t tap63"),
                                  NETLIST.replace("ten", "gate"),
                                  NETLIST.replace(".subckt brl_tvgen", ".subckt other")])
def test_broken_or_missing_feeds_fail(text):
    with pytest.raises(FeedError):
        feeds.feeds(text)


def test_no_junction_fails():
    with pytest.raises(FeedError, match="no tap"):
        feeds.feeds(NETLIST.replace("X6 tap2__b tap1__a VSS rppd l=0.5u w=10u\n", ""))


def test_shift_signs_of_the_two_ends():
    assert feeds.shift_mv("VDDT", 1.0, 64, current_ma=1.0) == pytest.approx(-1.0)
    assert feeds.shift_mv("VSST", 1.0, 0, current_ma=1.0) == pytest.approx(1.0)
    assert feeds.shift_mv("VSST", 1.0, 64, current_ma=1.0) == pytest.approx(0.0)


def test_command_fails_on_a_missing_file(tmp_path):
    assert feeds.main([str(tmp_path / "none.spice")]) == 1

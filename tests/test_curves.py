from pathlib import Path

import numpy as np
import pytest

from botrell.characterize import curves

CASES = Path(__file__).parent / "cases"
VDD = 1.2
SWEEP = np.round(np.arange(0, VDD + 5e-4, 1e-3), 4)


def vtc(start, end):
    """Inverter made of straight lines: VDD up to start, falling to 0 at end."""
    return np.interp(SWEEP, [0, start, end, VDD], [VDD, VDD, 0, 0])


def case(name):
    sweep, qb_of_q, q_of_qb = np.loadtxt(CASES / name, unpack=True)
    return sweep, qb_of_q, q_of_qb


# brute force: every square on a grid of corners, grown by halving
def inside(x, y, sweep, qb_of_q, q_of_qb, high):
    curve_a = np.interp(x, sweep, qb_of_q)
    curve_b = np.interp(y, sweep, q_of_qb)
    if high:
        return (y >= curve_a) & (x <= curve_b)
    return (y <= curve_a) & (x >= curve_b)


def fits(x0, y0, side, curves_of, high, samples=25):
    t = np.linspace(0, 1, samples)[:, None]
    xs = np.concatenate([x0 + side * t, x0 + side * t, x0 + 0 * t, x0 + side + 0 * t])
    ys = np.concatenate([y0 + 0 * t, y0 + side + 0 * t, y0 + side * t, y0 + side * t])
    return inside(xs, ys, *curves_of, high).all(axis=0)


def largest(x0, y0, curves_of, high):
    low, up = np.zeros_like(x0), np.full_like(x0, VDD)
    for _ in range(16):
        middle = (low + up) / 2
        good = fits(x0, y0, middle, curves_of, high)
        low, up = np.where(good, middle, low), np.where(good, up, middle)
    return np.where(fits(x0, y0, 0 * x0, curves_of, high), low, 0)


def brute_force(sweep, qb_of_q, q_of_qb, high):
    curves_of = (sweep, qb_of_q, q_of_qb)
    grid = np.arange(0, VDD, 0.01)
    x0, y0 = (axis.ravel() for axis in np.meshgrid(grid, grid))
    sides = largest(x0, y0, curves_of, high)
    best = 0.0
    for index in np.argsort(sides)[-5:]:
        fine = np.arange(-0.012, 0.012, 5e-4)
        dx, dy = (axis.ravel() for axis in np.meshgrid(fine, fine))
        best = max(best, largest(x0[index] + dx, y0[index] + dy, curves_of, high).max())
    return best


def test_hand_built_butterfly():
    # the q-high lobe's square has its lower corner where the qb-curve reaches 0 (c = 0.65), the upper one
    # on the slope of the q-curve: side = (VDD + 6 * 0.40 - 0.65) / 7, and the mirror for the q-low lobe
    high, low = curves.lobes(SWEEP, vtc(0.45, 0.65), SWEEP, vtc(0.40, 0.60))
    assert high == pytest.approx(2.95 / 7, abs=1e-6)
    assert low == pytest.approx(3.30 / 7, abs=1e-6)


def test_hand_built_butterfly_by_brute_force():
    qb_of_q, q_of_qb = vtc(0.45, 0.65), vtc(0.40, 0.60)
    assert brute_force(SWEEP, qb_of_q, q_of_qb, True) == pytest.approx(2.95 / 7, abs=1.5e-3)
    assert brute_force(SWEEP, qb_of_q, q_of_qb, False) == pytest.approx(3.30 / 7, abs=1.5e-3)


@pytest.mark.parametrize("name", ["butterfly_read_tt_seed1.txt", "butterfly_read_ff_hot.txt"])
def test_bench_curves_against_brute_force(name):
    sweep, qb_of_q, q_of_qb = case(name)
    high, low = curves.lobes(sweep, qb_of_q, sweep, q_of_qb)
    assert brute_force(sweep, qb_of_q, q_of_qb, True) == pytest.approx(high, abs=1.5e-3)
    assert brute_force(sweep, qb_of_q, q_of_qb, False) == pytest.approx(low, abs=1.5e-3)


def test_seeded_sample_has_unequal_lobes():
    sweep, qb_of_q, q_of_qb = case("butterfly_read_tt_seed1.txt")
    high, low = curves.lobes(sweep, qb_of_q, sweep, q_of_qb)
    assert abs(high - low) > 0.01


@pytest.mark.parametrize("first, second", [((0.45, 0.65), (0.40, 0.60)), ((0.40, 0.60), (0.45, 0.65))])
def test_smaller_lobe_in_both_orders(first, second):
    assert curves.snm(SWEEP, vtc(*first), SWEEP, vtc(*second)) == pytest.approx(2.95 / 7, abs=1e-6)


def test_one_lobe_closed_fails():
    # the q-curve only falls to 0.5 V at qb = VDD, so the curves meet once, at q high
    weak = np.interp(SWEEP, [0, 1.1, VDD], [VDD, VDD, 0.5])
    with pytest.raises(curves.CurveError, match="closed"):
        curves.lobes(SWEEP, vtc(0.45, 0.65), SWEEP, weak)


def test_curves_that_never_cross_fail():
    with pytest.raises(curves.CurveError, match="never cross"):
        curves.lobes(SWEEP, np.full_like(SWEEP, 1.5), SWEEP, vtc(0.40, 0.60))


def test_rising_curve_fails():
    with pytest.raises(curves.CurveError, match="not a transfer curve"):
        curves.lobes(SWEEP, 2 * SWEEP, SWEEP, vtc(0.4, 0.6))


def test_short_or_broken_curve_fails():
    with pytest.raises(curves.CurveError):
        curves.lobes(SWEEP[:2], vtc(0.4, 0.6)[:2], SWEEP, vtc(0.4, 0.6))
    broken = vtc(0.4, 0.6)
    broken[100] = np.nan
    with pytest.raises(curves.CurveError, match="not finite"):
        curves.lobes(SWEEP, broken, SWEEP, vtc(0.4, 0.6))


def n_shape(stable, metastable, peak):
    """Current into the swept node: negative below the stable point, a triangle up to peak, negative again."""
    top = (stable + metastable) / 2
    return np.interp(SWEEP, [0, stable, top, metastable, VDD], [-peak / 2, 0, peak, 0, -peak])


def test_n_curve_by_hand():
    svnm, sinm = curves.n_curve(SWEEP, n_shape(0.100, 0.550, 150e-6))
    assert svnm == pytest.approx(0.450, abs=1e-6)
    assert sinm == pytest.approx(150e-6, rel=1e-6)


def test_n_curve_without_metastable_point_fails():
    with pytest.raises(curves.CurveError, match="stable and metastable"):
        curves.n_curve(SWEEP, -1e-6 - SWEEP * 1e-5)
    with pytest.raises(curves.CurveError, match="stable and metastable"):
        curves.n_curve(SWEEP, -n_shape(0.1, 0.55, 1e-4))


def trip_sweep(trip, falling=True):
    sweep = SWEEP[::-1] if falling else SWEEP
    flipped = sweep <= trip if falling else sweep >= trip
    return sweep, np.where(flipped, 0.0, VDD), np.where(flipped, VDD, 0.0)


def test_first_flip_falling_and_rising():
    assert curves.first_flip(*trip_sweep(0.409), "from BL") == pytest.approx(0.409)
    assert curves.first_flip(*trip_sweep(0.795, falling=False), "from WL") == pytest.approx(0.795)


def test_flip_outside_the_sweep_fails():
    sweep, high, low = trip_sweep(-0.1)
    with pytest.raises(curves.CurveError, match="does not bracket"):
        curves.first_flip(sweep, high, low, "from BL")
    sweep, high, low = trip_sweep(1.3)
    with pytest.raises(curves.CurveError, match="does not hold"):
        curves.first_flip(sweep, high, low, "from BL")


def test_flip_back_fails():
    sweep, high, low = trip_sweep(0.4)
    high[-1], low[-1] = VDD, 0.0
    with pytest.raises(curves.CurveError, match="flips back"):
        curves.first_flip(sweep, high, low, "from BL")


def test_squares_sit_in_their_lobes():
    qb_of_q, q_of_qb = vtc(0.45, 0.65), vtc(0.40, 0.60)
    (x_high, y_high, high), (x_low, y_low, low) = curves.squares(SWEEP, qb_of_q, SWEEP, q_of_qb)
    assert (high, low) == pytest.approx(curves.lobes(SWEEP, qb_of_q, SWEEP, q_of_qb))
    curves_of = (SWEEP, qb_of_q, q_of_qb)
    shrink = 1e-6
    assert fits(np.array([x_high + shrink]), np.array([y_high + shrink]), high - 2 * shrink, curves_of, True).all()
    assert fits(np.array([x_low + shrink]), np.array([y_low + shrink]), low - 2 * shrink, curves_of, False).all()
    assert x_high > x_low

"""Worst-case picks: unequal values in both orders, so that a pick which only takes the first or
the last item, or the wrong end, fails; and the posts' worst figures, on made-up arrays, through
the picks."""
import math

import numpy as np
import pytest

from pohreu import post_compression, post_sparam, post_supply, rf
from pohreu.picks import Found, extreme, worst

# S21 in dB at the four corners; the least is at ss_hot, the greatest at ff_cold
S21 = [("tt", 10.4), ("ss_hot", 8.7), ("ff_cold", 12.9), ("ss_cold", 9.6)]


@pytest.mark.parametrize("order", [1, -1])
def test_min_limit_picks_the_least(order):
    p = worst(S21[::order], lo=8)
    assert (p.value, p.key) == (8.7, "ss_hot")
    assert p.margin == pytest.approx(0.7)


@pytest.mark.parametrize("order", [1, -1])
def test_max_limit_picks_the_greatest(order):
    p = worst(dict(S21[::order]), hi=14)
    assert (p.value, p.key) == (12.9, "ff_cold")
    assert p.margin == pytest.approx(1.1)


@pytest.mark.parametrize("order", [1, -1])
def test_two_sided_limit_picks_the_least_margin(order):
    # 8 to 14 dB: ss_hot is 0.7 dB from 8, ff_cold 1.1 dB from 14
    p = worst(S21[::order], lo=8, hi=14)
    assert (p.value, p.key) == (8.7, "ss_hot")
    # move the top closer: now ff_cold has the least margin
    vals = [("tt", 10.4), ("ss_hot", 8.7), ("ff_cold", 13.6), ("ss_cold", 9.6)][::order]
    p = worst(vals, lo=8, hi=14)
    assert (p.value, p.key) == (13.6, "ff_cold")
    assert p.margin == pytest.approx(0.4)


@pytest.mark.parametrize("order", [1, -1])
def test_samples_and_broken_limits(order):
    # mismatch samples keyed by number; a broken limit gives a negative margin and is worst
    nf = list(enumerate([3.1, 5.3, 2.9, 4.2, 5.1]))[::order]
    p = worst(nf, hi=5)
    assert (p.value, p.key) == (5.3, 1) and p.margin == pytest.approx(-0.3)
    k = list(enumerate([1.8, 1.2, 0.97, 3.0]))[::order]
    p = worst(k, lo=1)
    assert (p.value, p.key) == (0.97, 2) and p.margin < 0


def test_no_value_is_skipped():
    with pytest.raises(ValueError):
        worst([], lo=1)
    for bad in (math.nan, math.inf, None):
        with pytest.raises(ValueError):
            worst([("tt", 10.0), ("ss_hot", bad)], lo=8)
    with pytest.raises(ValueError):
        worst([("tt", 10.0)])  # no limit given


# --- Picks over a sweep or cases by a direction (pohreu.picks.extreme), and the posts' figures
# that go through them ---

@pytest.mark.parametrize("order", [1, -1])
def test_extreme_picks_the_greatest_and_the_least_with_its_place(order):
    # the greatest (3.0 at 2.48 GHz) first in one order and last in the other; likewise the least
    f = [2.48e9, 2.40e9, 2.42e9, 2.44e9, 2.46e9][::order]
    v = [3.0, -7.5, 1.0, 2.0, 0.5][::order]
    assert extreme(v, f, "greatest") == Found(3.0, 2.48e9)
    assert extreme(np.array(v), np.array(f), "least") == Found(-7.5, 2.40e9)


@pytest.mark.parametrize("order", [1, -1])
def test_extreme_over_cases(order):
    cases = [("a", 1.02), ("b", 0.31), ("c", 0.97)][::order]
    p = extreme([v for _, v in cases], [c for c, _ in cases], "least")
    assert (p.value, p.at) == (0.31, "b")


def test_extreme_skips_nothing():
    with pytest.raises(ValueError, match="no values"):
        extreme([], [], "least")
    for bad in (math.nan, math.inf, -math.inf, None):
        with pytest.raises(ValueError, match="at 2.44e9|at 2440000000.0"):
            extreme([1.0, 2.0, bad], [2.40e9, 2.42e9, 2.44e9], "greatest")
    with pytest.raises(ValueError, match="places"):
        extreme([1.0, 2.0], [2.40e9], "greatest")
    with pytest.raises(ValueError, match="direction"):
        extreme([1.0, 2.0], [1, 2], "max")
    with pytest.raises(ValueError, match="complex"):
        extreme(np.array([1 + 1j, 2.0]), [1, 2], "greatest")


def _made_up_sweep(order):
    """A sweep like the sparam bench's (0.1 to 20 GHz log, and the band) and a made-up S: S11
    rising (order 1) or falling (order -1) with frequency, S21 3, S12 0.01, S22 0.3. Then
    delta = 0.3 S11 - 0.03 and K falls as S11 rises: the worst of each is at the end of the span
    where S11 is greatest."""
    f = np.union1d(np.geomspace(0.1e9, 20e9, 41), np.linspace(2.40e9, 2.4835e9, 21))
    x = (f - f[0]) / (f[-1] - f[0])
    s = np.zeros((f.size, 2, 2), dtype=complex)
    s[:, 0, 0] = 0.05 + 0.4 * (x if order == 1 else 1 - x)
    s[:, 1, 0] = 3.0
    s[:, 0, 1] = 0.01
    s[:, 1, 1] = 0.3
    return f, s


@pytest.mark.parametrize("order", [1, -1])
def test_sparam_worst_figures_go_through_the_picks(order):
    f, s = _made_up_sweep(order)
    w = post_sparam.worst_over_frequency(f, s, (2.40e9, 2.4835e9))
    band = (f >= 2.40e9 - 1) & (f <= 2.4835e9 + 1)
    # S11 rises or falls with frequency: its greatest in the band is at the band's top or bottom
    assert w["s11_band_db"] == Found(float(np.max(rf.db(s[band, 0, 0]))),
                                     2.4835e9 if order == 1 else 2.40e9)
    top = 20e9 if order == 1 else 0.1e9
    assert w["k_min"] == Found(float(np.min(rf.rollett_k(s))), top)
    assert w["delta_max"] == Found(float(np.max(np.abs(rf.delta(s)))), top)
    # a point with no figure fails the pick where a bare numpy max would print nan
    s[band.nonzero()[0][3], 0, 0] = np.nan
    with pytest.raises(ValueError, match="not a finite number"):
        post_sparam.worst_over_frequency(f, s, (2.40e9, 2.4835e9))


def _made_up_supply(iq_a, iq_b):
    t = np.linspace(0, 300e-6, 3001)
    stack = {"a": np.full(t.size, iq_a), "b": np.full(t.size, iq_b)}
    supply = {"a": np.full(t.size, -1.2e-3), "c": np.full(t.size, -40e-9)}
    return t, stack, supply


@pytest.mark.parametrize("order", [1, -1])
def test_supply_lesser_case_goes_through_the_picks(order):
    iq_a, iq_b = (1.0e-3, 0.8e-3)[::order]
    t, stack, supply = _made_up_supply(iq_a, iq_b)
    figs = post_supply.supply_figures(t, 1.2, stack, supply)
    assert figs["iq_ma"] == pytest.approx(0.8, rel=1e-12)
    assert post_supply.lesser_case({"a": figs["iq_a_ma"], "b": figs["iq_b_ma"]}).at == \
        ("b" if order == 1 else "a")
    assert figs["p_mw"] == pytest.approx(1.44, rel=1e-12)
    assert figs["ioff_ua"] == pytest.approx(0.04, rel=1e-9)
    stack["b"][2550] = np.nan                        # inside case B's window, 255 us
    with pytest.raises(ValueError, match="'b'.*not a finite number"):
        post_supply.supply_figures(t, 1.2, stack, supply)


@pytest.mark.parametrize("recovers", [False, True])
def test_compression_greatest_compression_goes_through_the_picks(recovers):
    # the least gain at the last step, or (a gain that recovers at the top) at a middle step
    pin = post_compression.PMIN + post_compression.PSTEP * np.arange(6)
    gain = np.array([12.0, 11.8, 11.0, 9.5, 8.0, 7.0])
    if recovers:
        gain[-1] = 10.0
    figs, why = post_compression.compression_figures(pin, gain)
    assert figs["comp_max_db"] == (4.0 if recovers else 5.0) and why is None
    gain[2] = np.nan
    with pytest.raises(ValueError, match="not a finite number"):
        post_compression.compression_figures(pin, gain)

"""Worst-case picks: unequal values in both orders, so that a pick which only takes the first or
the last item, or the wrong end, fails."""
import math

import pytest

from pohreu.picks import worst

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

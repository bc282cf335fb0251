"""Worst-case picks: over a sweep or cases by a direction, and over corners by a limit.

`extreme` picks the greatest or the least of an array and says where it is (a frequency, a
case): the posts' worst figures over a band or over the supply cases go through it.

`worst` picks by the direction of a limit: for a `min` limit the worst value is the least, for a
`max` limit the greatest, and for a two-sided limit the one with the least margin to either side
(margin = value - min or max - value, whichever is less; negative when the limit is broken). It
returns the value, its key (a corner name or a sample number) and the margin.

Both raise ValueError on an empty set or a value that is not a finite number: a point or a run
that gave no figure is never skipped over.
"""
import math
from typing import NamedTuple

import numpy as np

DIRECTIONS = ("greatest", "least")


class Found(NamedTuple):
    value: float
    at: object


def extreme(values, at, direction):
    """The greatest or the least (direction) of values, and at[i], where values[i] was found."""
    if direction not in DIRECTIONS:
        raise ValueError(f"direction {direction!r} is neither 'greatest' nor 'least'")
    if np.iscomplexobj(values):
        raise ValueError("complex values have no order: pick a magnitude or a dB figure")
    v = np.asarray(values, dtype=float)
    places = list(at)
    if v.ndim != 1 or v.size == 0:
        raise ValueError(f"no values to pick from (shape {v.shape})")
    if len(places) != v.size:
        raise ValueError(f"{v.size} values but {len(places)} places")
    bad = np.flatnonzero(~np.isfinite(v))
    if bad.size:
        raise ValueError(f"at {places[bad[0]]!r}: value {v[bad[0]]!r} is not a finite number")
    i = int(np.argmax(v) if direction == "greatest" else np.argmin(v))
    return Found(float(v[i]), places[i])


class Pick(NamedTuple):
    value: float
    key: object
    margin: float


def margin(value, lo=None, hi=None):
    """Distance to the nearer limit; negative outside. Needs lo or hi."""
    if lo is None and hi is None:
        raise ValueError("a limit needs min or max")
    m = math.inf
    if lo is not None:
        m = min(m, value - lo)
    if hi is not None:
        m = min(m, hi - value)
    return m


def worst(values, lo=None, hi=None):
    """The worst of values ({key: value} or [(key, value), ...]) against lo (min) and hi (max)."""
    items = list(values.items()) if isinstance(values, dict) else list(values)
    if not items:
        raise ValueError("no values to pick from")
    best = None
    for key, v in items:
        if v is None or isinstance(v, bool) or not math.isfinite(float(v)):
            raise ValueError(f"{key}: value {v!r} is not a finite number")
        m = margin(float(v), lo, hi)
        if best is None or m < best.margin:
            best = Pick(float(v), key, m)
    return best

"""Worst-case picks by the direction of a limit.

For a `min` limit the worst value is the least, for a `max` limit the greatest, and for a
two-sided limit the one with the least margin to either side (margin = value - min or
max - value, whichever is less; negative when the limit is broken). Each pick returns the value
and its key (a corner name or a sample number) and the margin.
"""
import math
from typing import NamedTuple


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
    """The worst of values ({key: value} or [(key, value), ...]) against lo (min) and hi (max).

    Raises ValueError on an empty set or a value that is not a finite number: a run that gave
    no figure is never skipped over.
    """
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

"""Worst of several values"""

import math


def _items(values, what):
    items = list(values.items())
    if not items:
        raise ValueError(f"no {what} to pick from")
    for key, value in items:
        if isinstance(value, bool) or not isinstance(value, (int, float)) \
                or not math.isfinite(value):
            raise ValueError(f"{what} at {key} is not a finite number: {value!r}")
    return items


def largest(values, what="value"):
    """The key and value of the largest entry of a mapping."""
    return max(_items(values, what), key=lambda item: item[1])


def smallest(values, what="value"):
    """The key and value of the smallest entry of a mapping."""
    return min(_items(values, what), key=lambda item: item[1])

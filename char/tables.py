"""Index grids for the timing and power tables, and the points added where a table bends."""

import bisect

# The kit's 7 by 7 grid (sg13g2_stdcell, TIMING_DELAY_7x7ds1): input slews in ns, loads in pF.
KIT_SLEWS = (0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074)
KIT_LOADS = (0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3)

# A table bends where linear interpolation between two neighbours misses the midpoint
# by more than this share and by more than this time, as signoff's arcs check counts.
BEND_SHARE = 0.05
BEND_FLOOR_NS = 0.002

# How far past the measured VDDL driver the input index reaches
DRIVER_REACH = 2.0

TIMING = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")


class TableError(Exception):
    pass


def round_index(value):
    return float(f"{value:.4g}")


def vddl_slews(driver_ns, points=len(KIT_SLEWS)):
    """Input slews for a pin on VDDL: the kit's fastest slew up to DRIVER_REACH times the driver's.

    The points are spaced evenly on a log scale, as the kit's roughly are.
    """
    if driver_ns <= 0:
        raise TableError(f"a driver slew of {driver_ns} ns is no slew")
    low = KIT_SLEWS[0]
    high = DRIVER_REACH * driver_ns
    if high <= low:
        raise TableError(f"a driver slew of {driver_ns} ns lies under the kit's fastest slew")
    ratio = (high / low) ** (1 / (points - 1))
    return tuple(round_index(low * ratio ** step) for step in range(points))


def midpoint(low, high):
    return round_index((low * high) ** 0.5)


def misses(low, middle, high, position):
    """Whether the straight line from low to high misses middle at position (0..1) by a bend."""
    line = low + (high - low) * position
    error = abs(middle - line)
    return error > BEND_SHARE * abs(middle) and error > BEND_FLOOR_NS


def bends(index, values, middles):
    """Midpoints to add to index, where any table misses its simulated midpoint.

    values[name][k] is table name at index[k], middles[name][k] at the midpoint of
    index[k] and index[k + 1], all at one value of the other axis.
    """
    if len(index) < 2:
        raise TableError("an index needs two points to bend between")
    added = []
    for k in range(len(index) - 1):
        low, high = index[k], index[k + 1]
        middle = midpoint(low, high)
        position = (middle - low) / (high - low)
        for name in TIMING:
            try:
                if misses(values[name][k], middles[name][k], values[name][k + 1], position):
                    added.append(middle)
                    break
            except (KeyError, IndexError):
                raise TableError(f"table {name} has no value at index {k} or {k + 1}") from None
    return added


def merged(index, added):
    result = list(index)
    for value in added:
        if value not in result:
            bisect.insort(result, value)
    return tuple(result)

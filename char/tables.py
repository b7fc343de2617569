import bisect

from .plan import SPLIT_SHARE


FLOOR_NS = 0.001
# Two states exactly SPLIT_SHARE apart share a table, whatever the last bit of the division.
ROUNDING = 1e-12


class TableError(ValueError):
    pass


# WORST OF SIDE STATES
# Delays and slews keep the slowest state. Every constraint keeps its largest requirement, hold and
# removal too, since a larger hold time is the harder one for the path that meets it.
WORST = {"delay": max, "slew": max, "setup": max, "recovery": max, "hold": max, "removal": max}


def worst(kind, tables):
    """Point by point, the worst of equally shaped tables."""
    if kind not in WORST:
        raise TableError(f"no worst defined for {kind!r}")
    if not tables:
        raise TableError(f"no {kind} table to pick from")
    shape = shape_of(tables[0])
    for table in tables[1:]:
        if shape_of(table) != shape:
            raise TableError(f"{kind} tables of shapes {shape} and {shape_of(table)}")
    pick = WORST[kind]
    return [[pick(table[row][column] for table in tables) for column in range(shape[1])] for row in range(shape[0])]


def fastest(tables):
    if not tables:
        raise TableError("no delay table to pick from")
    shape = shape_of(tables[0])
    for table in tables[1:]:
        if shape_of(table) != shape:
            raise TableError(f"delay tables of shapes {shape} and {shape_of(table)}")
    return [[min(table[row][column] for table in tables) for column in range(shape[1])] for row in range(shape[0])]


def shape_of(table):
    widths = {len(row) for row in table}
    if len(widths) != 1:
        raise TableError("a table with rows of different lengths")
    return len(table), widths.pop()


def spread(tables):
    """The largest gap, over the grid, between the slowest state and the fastest, as a share of the fastest.

    A delay below FLOOR_NS counts as FLOOR_NS in the share, so that a delay near zero or below it, as
    a slow input edge into a light load can give, does not make every gap look large.
    """
    slow, fast = worst("delay", tables), fastest(tables)
    return max((high - low) / max(abs(low), FLOOR_NS)
               for row_high, row_low in zip(slow, fast) for high, low in zip(row_high, row_low))


def groups(states, delay_tables):
    """States split into groups whose delays lie within SPLIT_SHARE of each other at every point.

    delay_tables maps each state to its list of delay tables (rise and fall). States join the first
    group that they stay close to, in the order given.
    """
    found = []
    for state in states:
        for group in found:
            members = group + [state]
            close = all(spread([delay_tables[member][edge] for member in members]) <= SPLIT_SHARE + ROUNDING
                        for edge in range(len(delay_tables[state])))
            if close:
                group.append(state)
                break
        else:
            found.append([state])
    return found


# LOOKUP
def lookup(index_1, index_2, values, first, second):
    """Bilinear interpolation inside a table; a point outside either index is refused."""
    row = segment(index_1, first, "index_1")
    column = segment(index_2, second, "index_2")
    x0, x1 = index_1[row], index_1[row + 1]
    y0, y1 = index_2[column], index_2[column + 1]
    u = (first - x0) / (x1 - x0)
    v = (second - y0) / (y1 - y0)
    return ((1 - u) * (1 - v) * values[row][column] + u * (1 - v) * values[row + 1][column]
            + (1 - u) * v * values[row][column + 1] + u * v * values[row + 1][column + 1])


def segment(index, value, name):
    if len(index) < 2 or list(index) != sorted(index):
        raise TableError(f"{name} {index} is not a rising list of two or more points")
    if not index[0] <= value <= index[-1]:
        raise TableError(f"{value:g} lies outside {name} ({index[0]:g} to {index[-1]:g})")
    return min(bisect.bisect_right(index, value), len(index) - 1) - 1

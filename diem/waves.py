# =============================================================
# waves.py  waveform tables and crossing times
# =============================================================
import bisect
import math
import os


class BenchError(Exception):
    pass


def read_table(path):
    """Read an ngspice wrdata table written with wr_singlescale and wr_vecnames."""
    if not os.path.isfile(path):
        raise BenchError(f"{path}: missing")
    with open(path) as handle:
        header = handle.readline().split()
        if len(header) < 2:
            raise BenchError(f"{path}: no header")
        names = [clean_name(name) for name in header]
        columns = [[] for _ in names]
        for number, line in enumerate(handle, start=2):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != len(names):
                raise BenchError(f"{path}:{number}: {len(fields)} fields, expected {len(names)}")
            try:
                values = [float(field) for field in fields]
            except ValueError:
                raise BenchError(f"{path}:{number}: not a number")
            if any(math.isnan(value) for value in values):
                raise BenchError(f"{path}:{number}: nan")
            for column, value in zip(columns, values):
                column.append(value)
    if len(columns[0]) < 2:
        raise BenchError(f"{path}: fewer than two rows")
    time = columns[0]
    keep = [0]
    for index, name in enumerate(names[1:], start=1):
        if name == names[0]:
            if columns[index] != time:
                raise BenchError(f"{path}: two time scales")
        else:
            keep.append(index)
    names = [names[index] for index in keep]
    columns = [columns[index] for index in keep]
    if any(later <= earlier for earlier, later in zip(time, time[1:])):
        raise BenchError(f"{path}: time does not increase")
    return time, dict(zip(names[1:], columns[1:]))


def clean_name(name):
    name = name.lower()
    if name.startswith("v(") and name.endswith(")"):
        name = name[2:-1]
    return name


def signal(table, name):
    time, columns = table
    if name not in columns:
        raise BenchError(f"no waveform {name}")
    return columns[name]


def value_at(time, values, when):
    if when < time[0] or when > time[-1]:
        raise BenchError(f"{when * 1e9:.3f} ns lies outside the run")
    index = bisect.bisect_right(time, when) - 1
    if index >= len(time) - 1:
        return values[-1]
    fraction = (when - time[index]) / (time[index + 1] - time[index])
    return values[index] + fraction * (values[index + 1] - values[index])


def crossings(time, values, level, start=-math.inf, stop=math.inf, direction=0):
    """Times at which values cross level inside [start, stop).

    direction is +1 for rising, -1 for falling and 0 for both.
    """
    found = []
    first = max(bisect.bisect_left(time, start) - 1, 0)
    for index in range(first, len(time) - 1):
        if time[index] >= stop:
            break
        below = values[index] - level
        above = values[index + 1] - level
        if below == above or (below < 0) == (above < 0):
            continue
        rising = above > below
        if direction > 0 and not rising or direction < 0 and rising:
            continue
        when = time[index] + (time[index + 1] - time[index]) * below / (below - above)
        if start <= when < stop:
            found.append(when)
    return found


def first_crossing(time, values, level, start, stop, direction=0):
    found = crossings(time, values, level, start, stop, direction)
    return found[0] if found else None

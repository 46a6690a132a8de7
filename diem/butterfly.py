# =============================================================
# butterfly.py  read SNM from the half-cell transfer curves
# =============================================================
"""Read static noise margin of one cell from its butterfly curves.

The snm testbench forces qb and records q (vtc_q.dat), then forces q and
records qb (vtc_qb.dat), on the same cell instance. The margin is the side of
the largest square that fits in the smaller lobe, found by rotating the plane
by 45 degrees and taking the widest gap between the curves along the diagonal.
"""

import math
import os
import sys

# -------------------------------------------------------------
# Run folder layout
# -------------------------------------------------------------
INSTANCE    = "xdut"
SWEEP_NAME  = "v-sweep"

MIN_POINTS      = 50
MIN_SWING       = 0.1
RAIL_TOLERANCE  = 0.005
SPAN_TOLERANCE  = 0.1
SLOPE_TOLERANCE = 0.0001
TOUCH           = 1e-9


class CurveError(ValueError):
    pass


# -------------------------------------------------------------
# Parsing
# -------------------------------------------------------------
def read_columns(path):
    """Columns of an ngspice wrdata file written with wr_vecnames."""
    try:
        with open(path, encoding="ascii") as stream:
            lines = [line.split() for line in stream if line.strip()]
    except (OSError, UnicodeDecodeError) as error:
        raise CurveError(f"{path}: {error}") from None
    if not lines:
        raise CurveError(f"{path}: empty")
    names = [name.lower() for name in lines[0]]
    if len(set(names)) != len(names):
        raise CurveError(f"{path}: the header repeats a name")
    columns = {name: [] for name in names}
    for number, words in enumerate(lines[1:], start=2):
        if len(words) != len(names):
            raise CurveError(f"{path}:{number}: {len(words)} fields, header has {len(names)}")
        for name, word in zip(names, words):
            try:
                value = float(word)
            except ValueError:
                raise CurveError(f"{path}:{number}: {word!r} is not a number") from None
            if not math.isfinite(value):
                raise CurveError(f"{path}:{number}: {word!r} is not finite")
            columns[name].append(value)
    return columns


def read_curve(path, forced, measured, supply):
    """(input, output) pairs of one half cell, checked for a whole sweep."""
    columns = read_columns(path)
    for name in (SWEEP_NAME, forced, measured):
        if name not in columns:
            raise CurveError(f"{path}: no column {name}")
    sweep, inputs, outputs = columns[SWEEP_NAME], columns[forced], columns[measured]
    if len(sweep) < MIN_POINTS:
        raise CurveError(f"{path}: {len(sweep)} points, at least {MIN_POINTS} expected")
    if any(later <= earlier for earlier, later in zip(sweep, sweep[1:])):
        raise CurveError(f"{path}: the sweep does not rise steadily")
    if abs(sweep[0]) > RAIL_TOLERANCE or abs(sweep[-1] - supply) > RAIL_TOLERANCE:
        raise CurveError(f"{path}: the sweep runs {sweep[0]:.4g} to {sweep[-1]:.4g} V, not 0 to {supply:.4g} V")
    if any(abs(forced_value - swept) > SPAN_TOLERANCE for forced_value, swept in zip(inputs, sweep)):
        raise CurveError(f"{path}: {forced} does not follow the sweep")
    if any(not -SPAN_TOLERANCE <= value <= supply + SPAN_TOLERANCE for value in outputs):
        raise CurveError(f"{path}: {measured} leaves the supply range")
    if any(later > earlier + SLOPE_TOLERANCE for earlier, later in zip(outputs, outputs[1:])):
        raise CurveError(f"{path}: {measured} rises with its input, so it is no inverter")
    if outputs[0] - outputs[-1] < MIN_SWING * supply:
        raise CurveError(f"{path}: {measured} swings {outputs[0] - outputs[-1]:.3g} V only")
    return list(zip(inputs, outputs))


# -------------------------------------------------------------
# Margin
# -------------------------------------------------------------
def _rotated(points):
    """Points (u, v) sorted by u, with u across the diagonal and v along it."""
    turned = sorted(((x - y) / math.sqrt(2), (x + y) / math.sqrt(2)) for x, y in points)
    if any(later[0] <= earlier[0] for earlier, later in zip(turned, turned[1:])):
        raise CurveError("a transfer curve folds back across the diagonal")
    return turned


def _interpolate(curve, u):
    low, high = 0, len(curve) - 1
    while high - low > 1:
        middle = (low + high) // 2
        if curve[middle][0] <= u:
            low = middle
        else:
            high = middle
    (u0, v0), (u1, v1) = curve[low], curve[high]
    return v0 + (v1 - v0) * (u - u0) / (u1 - u0)


def lobes(curve_q, curve_qb, touch=TOUCH):
    """Largest square side in each lobe, (q high, q low), in volts.

    curve_q holds (qb, q) pairs of the inverter that drives q, curve_qb holds
    (q, qb) pairs of the other. Both are drawn in the plane x = qb, y = q.
    A lobe is a stretch between two crossings of the curves. Past the outer
    crossings the curves part again, and that gap must not count, because in
    a cell that has lost a state it is the only gap left. Gaps within touch
    count as crossings.
    """
    first = _rotated(curve_q)
    second = _rotated([(qb, q) for q, qb in curve_qb])
    start = max(first[0][0], second[0][0])
    stop = min(first[-1][0], second[-1][0])
    if stop <= start:
        raise CurveError("the two curves do not overlap")
    knots = sorted({start, stop} | {u for u, _ in first + second if start < u < stop})
    gaps = [_interpolate(first, u) - _interpolate(second, u) for u in knots]

    signs = [0 if abs(gap) <= touch else (1 if gap > 0 else -1) for gap in gaps]
    widest = {1: 0.0, -1: 0.0}
    first_index = 0
    for index in range(1, len(gaps) + 1):
        if index < len(gaps) and signs[index] == signs[first_index]:
            continue
        sign = signs[first_index]
        if sign and first_index > 0 and index < len(gaps):
            widest[sign] = max(widest[sign], max(abs(gap) for gap in gaps[first_index:index]))
        first_index = index
    return widest[1] / math.sqrt(2), widest[-1] / math.sqrt(2)


def read_snm(curve_q, curve_qb):
    """Side of the largest square in the smaller lobe, in volts."""
    return min(lobes(curve_q, curve_qb))


def read_folder(folder, supply, instance=INSTANCE, tag=""):
    """Both half-cell curves of one cell, from vtc_q{tag}.dat and vtc_qb{tag}.dat."""
    q, qb = f"v({instance}.q)", f"v({instance}.qb)"
    curve_q = read_curve(os.path.join(folder, f"vtc_q{tag}.dat"), qb, q, supply)
    curve_qb = read_curve(os.path.join(folder, f"vtc_qb{tag}.dat"), q, qb, supply)
    return curve_q, curve_qb


# -------------------------------------------------------------
# Post script of the snm testbench
# -------------------------------------------------------------
def main():
    try:
        folder = os.environ["SIGNOFF_DIR"]
        supply = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError) as error:
        print(f"butterfly: SIGNOFF_DIR and SIGNOFF_VDD must be set ({error})", file=sys.stderr)
        return 2
    try:
        high, low = lobes(*read_folder(folder, supply))
    except CurveError as error:
        print(f"butterfly: {error}", file=sys.stderr)
        return 1
    print(f"read_snm_high_mv = {1000 * high:.2f}")
    print(f"read_snm_low_mv = {1000 * low:.2f}")
    print(f"read_snm_mv = {1000 * min(high, low):.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

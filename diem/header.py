# =============================================================
# header.py  data-retention voltage and retention margin
# =============================================================
"""The header testbench: retention level and data-retention voltage.

Two decks run on the corner's netlist. header.sp finds vdda's retention level
by an operating point, then the wake-up, the write droop and the power-down
current. header_drv.sp writes one pair of hold butterfly files, vtc_q_mvNNN
and vtc_qb_mvNNN, for each supply of a 4-sigma cell. The data-retention
voltage is the lowest supply of the unbroken run, from the highest supply
down, at which both lobes of the butterfly stay open.
"""

import os
import re
import sys

from diem import butterfly, model
from diem.waves import BenchError

INSTANCE   = "xcell"
PATTERN    = re.compile(r"^vtc_q_mv(\d+)$")
HOLD_TOUCH = 1e-3
RISE_LOST  = 0.02
DECKS      = (("header", "bench/header.sp"), ("header_drv", "bench/header_drv.sp"))
FIGURES    = ("vdda_ret_v", "array_ret_na", "ret_lost_cells", "wake_ns", "write_droop_mv",
              "array_pd_na", "array_share_ratio")


class RetentionError(ValueError):
    pass


# -------------------------------------------------------------
# Run folder
# -------------------------------------------------------------
def supplies(folder):
    """Cell supplies of the sweep in millivolts, highest first."""
    try:
        names = os.listdir(folder)
    except OSError as error:
        raise RetentionError(f"{folder}: {error}") from None
    found = sorted((int(match.group(1)) for match in map(PATTERN.match, names) if match), reverse=True)
    if len(found) < 2:
        raise RetentionError(f"{folder}: {len(found)} butterfly files, at least 2 expected")
    return found


def read_level(found):
    """vdda's retention level from the figures of header.sp."""
    missing = [name for name in FIGURES if found.get(name) is None]
    if missing:
        raise RetentionError(f"header.sp printed no {', '.join(missing)}")
    level = found["vdda_ret_v"]
    if not 0 < level < 5:
        raise RetentionError(f"{level} V is no supply level")
    return level


def hold_lobes(curve_q, curve_qb):
    """Largest square side in each lobe of a hold butterfly, in volts.

    As butterfly.lobes, but the curves of a cell at rest meet at the rails,
    at the very ends of the sweep, so gaps within HOLD_TOUCH count as a
    crossing there. Past a single crossing the gap stays wide to the end,
    so a lost state still gives no lobe.
    """
    return butterfly.lobes(curve_q, curve_qb, touch=HOLD_TOUCH)


def half_cell(path, forced, measured, supply):
    """One half-cell curve, or None where it is no inverter any more.

    A file that can't be read, lacks a column or does not sweep 0 to the
    supply fails. A curve that rises by more than RISE_LOST of the supply,
    or hardly swings, belongs to a cell that has lost its latch and counts
    as a lost state. Smaller rises are solver noise of the dc sweep.
    """
    columns = butterfly.read_columns(path)
    for name in (butterfly.SWEEP_NAME, forced, measured):
        if name not in columns:
            raise butterfly.CurveError(f"{path}: no column {name}")
    sweep, inputs, outputs = columns[butterfly.SWEEP_NAME], columns[forced], columns[measured]
    if len(sweep) < butterfly.MIN_POINTS or abs(sweep[0]) > butterfly.RAIL_TOLERANCE \
            or abs(sweep[-1] - supply) > butterfly.RAIL_TOLERANCE:
        raise butterfly.CurveError(f"{path}: the sweep does not run 0 to {supply:.4g} V")
    if any(later <= earlier for earlier, later in zip(sweep, sweep[1:])):
        raise butterfly.CurveError(f"{path}: the sweep does not rise steadily")
    if any(abs(value - swept) > butterfly.SPAN_TOLERANCE for value, swept in zip(inputs, sweep)):
        raise butterfly.CurveError(f"{path}: {forced} does not follow the sweep")

    lowest = outputs[0]
    for value in outputs:
        lowest = min(lowest, value)
        if value - lowest > RISE_LOST * supply:
            return None
    if outputs[0] - outputs[-1] < butterfly.MIN_SWING * supply:
        return None
    return list(zip(inputs, outputs))


def lobes_at(folder, millivolts):
    supply = millivolts / 1000
    q, qb = f"v({INSTANCE}.q)", f"v({INSTANCE}.qb)"
    curve_q = half_cell(os.path.join(folder, f"vtc_q_mv{millivolts}"), qb, q, supply)
    curve_qb = half_cell(os.path.join(folder, f"vtc_qb_mv{millivolts}"), q, qb, supply)
    if curve_q is None or curve_qb is None:
        return 0.0, 0.0
    return hold_lobes(curve_q, curve_qb)


# -------------------------------------------------------------
# Data-retention voltage
# -------------------------------------------------------------
def retention_voltage(margins):
    """Lowest supply that keeps both states, from {millivolts: (high, low)}.

    The scan runs from the highest supply down and stops at the first supply
    that loses a state, so the sweep must both start with two states and
    reach a supply without them.
    """
    order = sorted(margins, reverse=True)
    if len(order) < 2:
        raise RetentionError("at least two supplies are needed")
    kept = None
    for millivolts in order:
        if min(margins[millivolts]) <= 0:
            break
        kept = millivolts
    else:
        raise RetentionError(f"every supply down to {order[-1]} mV keeps both states")
    if kept is None:
        raise RetentionError(f"the highest supply, {order[0]} mV, has already lost a state")
    return kept / 1000


def scan(folder):
    """Lobes from the highest supply down to the first that loses a state."""
    margins = {}
    for millivolts in supplies(folder):
        margins[millivolts] = lobes_at(folder, millivolts)
        if min(margins[millivolts]) <= 0:
            break
    return margins


# -------------------------------------------------------------
# Command bench
# -------------------------------------------------------------
def run(folder, header, netlist):
    """Both decks at once, each in a folder of its own."""
    cells = model.defined_cells(netlist)
    started = [(name, *model.start(name, deck, folder, header, netlist, cells)) for name, deck in DECKS]
    return {name: model.finish(name, process, log) for name, process, log in started}


def main():
    try:
        folder, header, netlist, _ = model.environment()
        found = run(folder, header, netlist)
        level = read_level(found["header"])
        drv = retention_voltage(scan(os.path.join(folder, "header_drv")))
    except (BenchError, RetentionError, butterfly.CurveError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name in FIGURES:
        print(f"{name} = {found['header'][name]:.6g}")
    print(f"drv_v = {drv:.3f}")
    print(f"retention_margin_mv = {1000 * (level - drv):.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

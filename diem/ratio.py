# =============================================================
# ratio.py  cell-ratio and pull-up-ratio bounds and check
# =============================================================
"""Cell ratio and pull-up ratio of the 6T cell against their bounds.

Both bounds are square-law results (Design and Analysis of 8x8 Static RAM,
section 3.1, equations 1 and 2, rederived from Semiconductor Memories,
Lecture 28, sections 28.4 and 28.5). In a read the access device saturates
and the pull-down is linear, and the low node must stay below Vtn. In a write
the pull-up saturates and the access device is linear, and the high node must
be pulled below Vtn. Ratios are of W/L, pull-down or pull-up over access.

The disturb testbench supplies the kit devices' linear-region curves, the
simulated device sizes and one butterfly of a sweep cell for each access
width. The onset is the cell ratio at which the read loses a state.
"""

import math
import os
import sys

from diem import butterfly

# -------------------------------------------------------------
# Run folder layout
# -------------------------------------------------------------
DEVICE_FILES = {"nfet": "nfet_linear.dat", "pfet": "pfet_linear.dat"}
SIZE_FILE    = "sizes.dat"
TRIAL_FILE   = "disturb.dat"
SWEEP_NAME   = "v-sweep"
DRAIN_NAME   = "drain"

LINEAR_VDS   = 0.05
MIN_POINTS   = 20
LOST_BELOW   = 0.001
SIZE_MATCH   = 1e-3

CELL_DEVICES  = ("xpd1", "xpd2", "xpu1", "xpu2", "xax1", "xax2")
SWEEP_FIXED   = ("xpd1", "xpd2", "xpu1", "xpu2")


class RatioError(ValueError):
    pass


# -------------------------------------------------------------
# Equations
# -------------------------------------------------------------
def cell_ratio_floor(vdd, vtn):
    """Smallest pull-down over access ratio that holds the read bump below Vtn.

    Where vdd is at most 2 Vtn the access device is off before the low node
    reaches Vtn, so any ratio holds and the floor is 0.
    """
    if not 0 < 1.5 * vtn < vdd:
        raise RatioError(f"Vtn = {vtn:.3g} V leaves no read condition at {vdd:.3g} V")
    if vdd <= 2 * vtn:
        return 0.0
    return (vdd - 2 * vtn) ** 2 / (2 * (vdd - 1.5 * vtn) * vtn)


def pullup_ratio_ceiling(vdd, vtn, vtp, mobility_ratio):
    """Largest pull-up over access ratio that still pulls the high node below Vtn.

    vtp is taken as a magnitude. mobility_ratio is electron over hole mobility.
    """
    vtp = abs(vtp)
    if not 0 < 1.5 * vtn < vdd or not 0 < vtp < vdd or mobility_ratio <= 0:
        raise RatioError(f"Vtn = {vtn:.3g} V, |Vtp| = {vtp:.3g} V leave no write condition at {vdd:.3g} V")
    return mobility_ratio * 2 * (vdd - 1.5 * vtn) * vtn / (vdd - vtp) ** 2


# -------------------------------------------------------------
# Kit device figures
# -------------------------------------------------------------
def threshold_and_gain(curve, aspect, vds=LINEAR_VDS):
    """(Vt, k') from a linear-region Id(Vgs) curve, by extrapolation at peak gm.

    curve holds (|Vgs|, |Id|) pairs. aspect is W/L. k' is in A/V^2.
    """
    points = sorted(curve)
    if len(points) < MIN_POINTS:
        raise RatioError(f"{len(points)} points, at least {MIN_POINTS} expected")
    if any(later[0] <= earlier[0] for earlier, later in zip(points, points[1:])):
        raise RatioError("the gate sweep repeats a voltage")
    slopes = [(points[index + 1][1] - points[index - 1][1]) / (points[index + 1][0] - points[index - 1][0])
              for index in range(1, len(points) - 1)]
    peak = max(range(len(slopes)), key=slopes.__getitem__)
    transconductance = slopes[peak]
    if transconductance <= 0 or peak in (0, len(slopes) - 1):
        raise RatioError("the transconductance has no peak inside the sweep")
    gate, drain = points[peak + 1]
    threshold = gate - drain / transconductance - vds / 2
    return threshold, transconductance / (aspect * vds)


def read_device_curve(path):
    columns = butterfly.read_columns(path)
    for name in (SWEEP_NAME, DRAIN_NAME):
        if name not in columns:
            raise RatioError(f"{path}: no column {name}")
    return list(zip(columns[SWEEP_NAME], columns[DRAIN_NAME]))


# -------------------------------------------------------------
# Sizes
# -------------------------------------------------------------
def read_sizes(path):
    """{instance.device: (W, L)} in um, as the testbench dumped them."""
    sizes = {}
    try:
        with open(path, encoding="ascii") as stream:
            lines = [line.split() for line in stream if line.strip()]
    except (OSError, UnicodeDecodeError) as error:
        raise RatioError(f"{path}: {error}") from None
    if not lines or lines[0] != ["device", "w_um", "l_um"]:
        raise RatioError(f"{path}: no header 'device w_um l_um'")
    for number, words in enumerate(lines[1:], start=2):
        try:
            name, width, length = words[0], float(words[1]), float(words[2])
        except (IndexError, ValueError):
            raise RatioError(f"{path}:{number}: expected a device, a width and a length") from None
        if len(words) != 3 or not (0 < width < 100 and 0 < length < 100):
            raise RatioError(f"{path}:{number}: {' '.join(words)!r} is no device size")
        sizes[name] = (width, length)
    return sizes


def cell_geometry(sizes, unit="xdut"):
    """(pull-down, pull-up, access) as (W, L), after checking that both sides match."""
    found = {}
    for device in CELL_DEVICES:
        key = f"{unit}.{device}"
        if key not in sizes:
            raise RatioError(f"no size for {key}")
        found[device] = sizes[key]
    for left, right in (("xpd1", "xpd2"), ("xpu1", "xpu2"), ("xax1", "xax2")):
        if not _same(found[left], found[right]):
            raise RatioError(f"{unit}: {left} is {found[left]}, {right} is {found[right]}")
    return found["xpd1"], found["xpu1"], found["xax1"]


def check_sweep_cell(sizes):
    """The sweep cell must repeat the cell apart from its access width."""
    for device in SWEEP_FIXED:
        cell, sweep = sizes.get(f"xdut.{device}"), sizes.get(f"xsweep.{device}")
        if cell is None or sweep is None or not _same(cell, sweep):
            raise RatioError(f"the sweep cell's {device} is {sweep}, the cell's is {cell}")
    cell, sweep = sizes.get("xdut.xax1"), sizes.get("xsweep.xax1")
    if cell is None or sweep is None or not _same(cell, sweep):
        raise RatioError(f"the sweep cell's access device at widen = 1 is {sweep}, the cell's is {cell}")


def _same(first, second):
    return all(abs(a - b) <= SIZE_MATCH for a, b in zip(first, second))


def aspect(size):
    width, length = size
    return width / length


# -------------------------------------------------------------
# Read-disturb onset
# -------------------------------------------------------------
def read_trials(path):
    """[(trial, widen)] in the order run, widen rising from 1."""
    try:
        with open(path, encoding="ascii") as stream:
            lines = [line.split() for line in stream if line.strip()]
    except (OSError, UnicodeDecodeError) as error:
        raise RatioError(f"{path}: {error}") from None
    if not lines or lines[0] != ["trial", "widen"]:
        raise RatioError(f"{path}: no header 'trial widen'")
    trials = []
    for number, words in enumerate(lines[1:], start=2):
        try:
            trial, widen = int(words[0]), float(words[1])
        except (IndexError, ValueError):
            raise RatioError(f"{path}:{number}: expected a trial number and a width factor") from None
        if len(words) != 2 or trial != len(trials):
            raise RatioError(f"{path}:{number}: {' '.join(words)!r} is out of order")
        trials.append((trial, widen))
    if len(trials) < 2:
        raise RatioError(f"{path}: {len(trials)} trials")
    if abs(trials[0][1] - 1) > 1e-6 or any(later[1] <= earlier[1] for earlier, later in zip(trials, trials[1:])):
        raise RatioError(f"{path}: the width factor must start at 1 and rise")
    return trials


def disturb_onset(points):
    """Cell ratio at which a read loses a state, from (cell ratio, read SNM) pairs.

    The pairs must run from the cell's own ratio downwards. The onset lies
    between the last ratio that holds and the first that does not, and is
    taken as their geometric mean. Where the cell holds down to the end of
    the sweep, the last ratio is returned, which overstates the onset and so
    understates the margin.
    """
    if len(points) < 2 or any(later[0] >= earlier[0] for earlier, later in zip(points, points[1:])):
        raise RatioError("the cell ratios must fall from trial to trial")
    held = [margin >= LOST_BELOW for _, margin in points]
    if not held[0]:
        raise RatioError(f"a read already loses a state at the cell's own ratio {points[0][0]:.3g}")
    if all(held):
        return points[-1][0]
    first_lost = held.index(False)
    if any(held[first_lost:]):
        raise RatioError("the cell holds again below a ratio at which it lost a state")
    return math.sqrt(points[first_lost - 1][0] * points[first_lost][0])


def sweep_margins(folder, trials, supply, own_ratio):
    """(cell ratio, read SNM) of the sweep cell at every trial."""
    return [(own_ratio / widen, butterfly.read_snm(*butterfly.read_folder(folder, supply, "xsweep", f"_{trial}")))
            for trial, widen in trials]


# -------------------------------------------------------------
# Post script of the disturb testbench
# -------------------------------------------------------------
def figures(folder, supply):
    """Every figure of the check, in print order."""
    sizes = read_sizes(os.path.join(folder, SIZE_FILE))
    pull_down, pull_up, access = cell_geometry(sizes)
    check_sweep_cell(sizes)

    vtn, gain_n = threshold_and_gain(read_device_curve(os.path.join(folder, DEVICE_FILES["nfet"])), aspect(access))
    vtp, gain_p = threshold_and_gain(read_device_curve(os.path.join(folder, DEVICE_FILES["pfet"])), aspect(pull_up))
    mobility_ratio = gain_n / gain_p

    cell_ratio = aspect(pull_down) / aspect(access)
    pullup_ratio = aspect(pull_up) / aspect(access)
    floor = cell_ratio_floor(supply, vtn)
    ceiling = pullup_ratio_ceiling(supply, vtn, vtp, mobility_ratio)

    trials = read_trials(os.path.join(folder, TRIAL_FILE))
    onset = disturb_onset(sweep_margins(folder, trials, supply, cell_ratio))

    return [
        ("vtn_mv", 1000 * vtn),
        ("vtp_mv", 1000 * vtp),
        ("mobility_ratio", mobility_ratio),
        ("cell_ratio", cell_ratio),
        ("pullup_ratio", pullup_ratio),
        ("cell_ratio_floor", floor),
        ("pullup_ratio_ceiling", ceiling),
        ("disturb_onset_ratio", onset),
        ("cell_ratio_margin", cell_ratio / max(floor, onset)),
        ("pullup_ratio_margin", ceiling / pullup_ratio),
    ]


def main():
    try:
        folder = os.environ["SIGNOFF_DIR"]
        supply = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError) as error:
        print(f"ratio: SIGNOFF_DIR and SIGNOFF_VDD must be set ({error})", file=sys.stderr)
        return 2
    try:
        values = figures(folder, supply)
    except (RatioError, butterfly.CurveError) as error:
        print(f"ratio: {error}", file=sys.stderr)
        return 1
    for name, value in values:
        print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

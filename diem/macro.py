# =============================================================
# macro.py  figures of the whole-macro benches
# =============================================================
import bisect
import os
import sys

from diem.schedule import end_of, read_schedule
from diem.waves import BenchError, crossings, first_crossing, read_table, signal, value_at

PMOS_THRESHOLD = 0.4
SAMPLE_BEFORE_EDGE = 0.3e-9
SLOPE_SPAN = 20e-12
ACCESS = ("W", "R")


def bit(word, index):
    return (word >> index) & 1


def cycle_end(cycles, index, settings):
    if index + 1 < len(cycles):
        return cycles[index + 1].edge
    return end_of(cycles, settings)


def stored_words(settings):
    """The words held at the start, None where nothing is stored."""
    stored = settings.get("stored", {})
    return [stored.get(address) for address in range(settings["words"])]


def expected_words(settings, cycles):
    """The word each read must return; None where it was never written."""
    memory = stored_words(settings)
    words = []
    for cycle in cycles:
        if cycle.op == "W":
            memory[cycle.address] = cycle.data
        words.append(memory[cycle.address] if cycle.op == "R" else None)
    return words


# -------------------------------------------------------------
# Function
# -------------------------------------------------------------
def read_errors(table, settings, cycles, half):
    time, _ = table
    words = expected_words(settings, cycles)
    dout = [signal(table, f"dout{i}") for i in range(settings["bits"])]
    errors = 0
    for index, cycle in enumerate(cycles):
        if cycle.op != "R":
            continue
        if words[index] is None:
            raise BenchError(f"cycle {index} reads a word never written")
        if "sample_ns" in settings:
            when = cycle.edge + settings["sample_ns"] * 1e-9
        else:
            when = cycle_end(cycles, index, settings) - SAMPLE_BEFORE_EDGE
        if when > time[-1]:
            raise BenchError(f"cycle {index}: dout is read at {when * 1e9:.2f} ns, after the run")
        wrong = [i for i in range(settings["bits"]) if (value_at(time, dout[i], when) > half) != bit(words[index], i)]
        if wrong:
            print(f"cycle {index}: read of word {cycle.address} wrong in bits {wrong}", file=sys.stderr)
        errors += len(wrong)
    return errors


def flipped_cells(table, settings, cycles, half):
    """Cells that differ from the last word written, checked after every run of reads."""
    time, _ = table
    memory = stored_words(settings)
    wrong = set()
    for index, cycle in enumerate(cycles):
        if cycle.op == "W":
            memory[cycle.address] = cycle.data
        last_read = cycle.op == "R" and (index + 1 == len(cycles) or cycles[index + 1].op != "R")
        if not last_read:
            continue
        when = cycle_end(cycles, index, settings) - SAMPLE_BEFORE_EDGE
        for row in range(settings["words"]):
            if memory[row] is None:
                continue
            for column in range(settings["bits"]):
                node = signal(table, f"xdut.xarray.xr{row}c{column}_q")
                if (value_at(time, node, when) > half) != bit(memory[row], column):
                    wrong.add((row, column))
    if wrong:
        print(f"cells wrong after reads: {sorted(wrong)}", file=sys.stderr)
    return len(wrong)


def dout_glitches(table, settings, cycles, half):
    """dout crossings beyond the one a read with new data asks for."""
    time, _ = table
    words = expected_words(settings, cycles)
    reads = [index for index, cycle in enumerate(cycles) if cycle.op == "R"]
    if not reads:
        raise BenchError("the schedule has no read")
    dout = [signal(table, f"dout{i}") for i in range(settings["bits"])]
    glitches = 0
    previous = None
    for index in range(reads[0], len(cycles)):
        stop = cycle_end(cycles, index, settings)
        reading = cycles[index].op == "R"
        for i in range(settings["bits"]):
            moves = len(crossings(time, dout[i], half, cycles[index].edge, stop))
            if reading and previous is None:
                allowed = 1
            elif reading:
                allowed = int(bit(words[index], i) != bit(previous, i))
            else:
                allowed = 0
            glitches += max(0, moves - allowed)
        if reading:
            previous = words[index]
    return glitches


# -------------------------------------------------------------
# Read path
# -------------------------------------------------------------
def access(table, settings, cycles, half):
    """Slowest clk-to-dout of reads whose data differs from the previous read."""
    time, _ = table
    words = expected_words(settings, cycles)
    clk = signal(table, "clk")
    dout = [signal(table, f"dout{i}") for i in range(settings["bits"])]
    slowest = None
    previous = None
    for index, cycle in enumerate(cycles):
        if cycle.op != "R":
            continue
        word = words[index]
        stop = cycle_end(cycles, index, settings)
        if previous is not None and word != previous:
            clock = first_crossing(time, clk, half, cycle.edge - 1e-9, cycle.edge + 1e-9, +1)
            if clock is None:
                raise BenchError(f"no clk edge in cycle {index}")
            for i in range(settings["bits"]):
                if bit(word, i) == bit(previous, i):
                    continue
                direction = +1 if bit(word, i) else -1
                edge = first_crossing(time, dout[i], half, clock, stop, direction)
                delay = edge - clock if edge is not None else stop - clock
                if slowest is None or delay > slowest[0]:
                    slowest = (delay, index, i, clock, stop)
        previous = word
    if slowest is None:
        raise BenchError("no read changes dout")

    delay, index, column, clock, stop = slowest
    result = {"access_ns": delay * 1e9}
    stages = [("clk_g", "xdut.clk_g", +1), ("wl", f"xdut.wl{cycles[index].address}", +1),
              ("sae", "xdut.sae", +1), ("sr", f"xdut.sa{column}", 0)]
    for label, name, direction in stages:
        edge = first_crossing(time, signal(table, name), half, clock, stop, direction)
        if edge is not None:
            result[f"stage_{label}_ns"] = (edge - clock) * 1e9
    return result


def read_columns(table, settings, cycles, half):
    """For every read and column: the time sae fires, the read cycle's span
    and the waveforms of the bitline that stays high and the one that falls
    for the stored bit."""
    time, _ = table
    words = expected_words(settings, cycles)
    sae = signal(table, "xdut.sae")
    found = []
    for index, cycle in enumerate(cycles):
        if cycle.op != "R":
            continue
        stop = cycle_end(cycles, index, settings)
        fire = first_crossing(time, sae, half, cycle.edge, stop, +1)
        if fire is None:
            raise BenchError(f"sae never rose in read cycle {index}")
        for i in range(settings["bits"]):
            high, low = ("bl", "blb") if bit(words[index], i) else ("blb", "bl")
            found.append((index, cycle.edge, stop, fire,
                          signal(table, f"xdut.{high}{i}"), signal(table, f"xdut.{low}{i}")))
    if not found:
        raise BenchError("the schedule has no read")
    return found


def worst_read(table, settings, cycles, half):
    """The read and column with the smallest split at sae, and that split,
    signed so that a wrong-way split is negative."""
    time, _ = table
    worst = None
    for read in read_columns(table, settings, cycles, half):
        _, _, _, fire, high, low = read
        value = value_at(time, high, fire) - value_at(time, low, fire)
        if worst is None or value < worst[0]:
            worst = (value, read)
    return worst


def split(table, settings, cycles, half):
    """Smallest bitline split at sae, signed so that a wrong-way split is negative."""
    return 1e3 * worst_read(table, settings, cycles, half)[0]


def split_and_timing(table, settings, cycles, half):
    """Smallest bitline split at sae, the time from the word line of that
    read at half supply to sae at half supply, so that a move of the split
    can be told from a move of the timing, and the split's slope at sae,
    which turns a spread of that time into a spread of the split."""
    time, _ = table
    smallest, (index, edge, stop, fire, high, low) = worst_read(table, settings, cycles, half)
    line = signal(table, f"xdut.wl{cycles[index].address}")
    rise = first_crossing(time, line, half, edge, stop, +1)
    if rise is None:
        raise BenchError(f"word line {cycles[index].address} never rose in read cycle {index}")
    before, after = fire - SLOPE_SPAN, fire + SLOPE_SPAN
    change = ((value_at(time, high, after) - value_at(time, low, after))
              - (value_at(time, high, before) - value_at(time, low, before)))
    return 1e3 * smallest, 1e12 * (fire - rise), 1e3 * change / (2e12 * SLOPE_SPAN)


def read_window(time, index, start, stop):
    """Indices of the time points of read cycle index, from start to stop."""
    first = bisect.bisect_left(time, start)
    last = bisect.bisect_right(time, stop)
    if last - first < 2:
        raise BenchError(f"read cycle {index} holds fewer than two time points")
    return first, last


def bitline_swing(table, settings, cycles, half, vdd):
    """How far the bitlines swing in a read, over every read and column: the
    largest split at sae, the lowest level of the falling bitline and the
    largest dip of the other one below vdd, from the edge to the cycle's end."""
    time, _ = table
    largest, lowest, dip = [], [], []
    for index, edge, stop, fire, high, low in read_columns(table, settings, cycles, half):
        first, last = read_window(time, index, edge, stop)
        largest.append(value_at(time, high, fire) - value_at(time, low, fire))
        lowest.append(min(low[first:last]))
        dip.append(vdd - min(high[first:last]))
    return {"read_split_max_mv": max(largest) * 1e3, "read_low_bitline_v": min(lowest),
            "read_high_dip_mv": max(dip) * 1e3}


def word_line_peak(table, settings, cycles):
    """Lowest peak of the addressed word line over every read, which shows
    that the read cut lets the word line reach the supply."""
    time, _ = table
    lowest = None
    for index, cycle in enumerate(cycles):
        if cycle.op != "R":
            continue
        first, last = read_window(time, index, cycle.edge, cycle_end(cycles, index, settings))
        peak = max(signal(table, f"xdut.wl{cycle.address}")[first:last])
        lowest = peak if lowest is None else min(lowest, peak)
    if lowest is None:
        raise BenchError("the schedule has no read")
    return lowest


def latch_setup(table, settings, cycles, half):
    """Smallest time over the reads from the last SR stage output to move to
    the fall of the output latches' gate, from the read's edge where none
    moves. Each read's time goes to stderr."""
    time, _ = table
    gate = signal(table, "xdut.xcontrol.q_open")
    outputs = [signal(table, f"xdut.sa{i}") for i in range(settings["bits"])]
    smallest = None
    for index, cycle in enumerate(cycles):
        if cycle.op != "R":
            continue
        stop = cycle_end(cycles, index, settings)
        close = first_crossing(time, gate, half, cycle.edge, stop, -1)
        if close is None:
            raise BenchError(f"q_open never fell in read cycle {index}")
        moves = [edge for output in outputs for edge in crossings(time, output, half, cycle.edge, close)]
        setup = close - max(moves, default=cycle.edge)
        print(f"cycle {index}: last SR output to q_open fall {setup * 1e9:.3f} ns", file=sys.stderr)
        smallest = setup if smallest is None else min(smallest, setup)
    if smallest is None:
        raise BenchError("the schedule has no read")
    return smallest * 1e9


# -------------------------------------------------------------
# Timing of the access pulse
# -------------------------------------------------------------
def word_lines(table, settings):
    return [signal(table, f"xdut.wl{row}") for row in range(settings["words"])]


def precharge_overlap(table, settings, vdd):
    """Time in which the precharge conducts while a word line is above half vdd."""
    time, _ = table
    pre_n = signal(table, "xdut.pre_n")
    lines = word_lines(table, settings)
    overlap = 0.0
    for j in range(len(time) - 1):
        if pre_n[j] < vdd - PMOS_THRESHOLD and max(line[j] for line in lines) > vdd / 2:
            overlap += time[j + 1] - time[j]
    return overlap * 1e9


def en_wl_margin(table, settings, cycles, vdd):
    """en_wl rise less the last register edge or precharge turn-off before it."""
    time, _ = table
    half = vdd / 2
    en_wl = signal(table, "xdut.en_wl")
    pre_n = signal(table, "xdut.pre_n")
    registers = ([f"xdut.addr_q{i}" for i in range(settings["address_bits"])]
                 + [f"xdut.din_q{i}" for i in range(settings["bits"])]
                 + ["xdut.xcontrol.we_q"])
    margin = None
    for index, cycle in enumerate(cycles):
        if cycle.op not in ACCESS:
            continue
        window = (cycle.edge, cycle.edge + cycle.high)
        enable = first_crossing(time, en_wl, half, *window, +1)
        if enable is None:
            raise BenchError(f"en_wl never rose in cycle {index}")
        ready = []
        for name in registers:
            ready += crossings(time, signal(table, name), half, *window)
        ready += crossings(time, pre_n, vdd - PMOS_THRESHOLD, *window, +1)
        if ready:
            slack = enable - max(ready)
            margin = slack if margin is None else min(margin, slack)
    if margin is None:
        raise BenchError("no register or precharge edge to time en_wl against")
    return margin * 1e9


def late_active(table, settings, cycles, half):
    """Time a word line, sae or wen is up later than act_limit_ns after an edge."""
    time, _ = table
    if "act_limit_ns" not in settings:
        raise BenchError("the schedule has no act_limit_ns")
    limit = settings["act_limit_ns"] * 1e-9
    nets = word_lines(table, settings) + [signal(table, "xdut.sae"), signal(table, "xdut.wen")]
    active = 0.0
    for index, cycle in enumerate(cycles):
        start, stop = cycle.edge + limit, cycle_end(cycles, index, settings)
        for j in range(len(time) - 1):
            if start <= time[j] < stop and max(net[j] for net in nets) > half:
                active += time[j + 1] - time[j]
    return active * 1e9


# -------------------------------------------------------------
# Benches
# -------------------------------------------------------------
def macro_rw(table, settings, cycles, vdd):
    half = vdd / 2
    result = {"read_errors": read_errors(table, settings, cycles, half),
              "flipped_cells": flipped_cells(table, settings, cycles, half)}
    result.update(access(table, settings, cycles, half))
    result["split_mv"] = split(table, settings, cycles, half)
    result.update(bitline_swing(table, settings, cycles, half, vdd))
    result["wl_peak_v"] = word_line_peak(table, settings, cycles)
    result["dout_glitches"] = dout_glitches(table, settings, cycles, half)
    result["latch_setup_ns"] = latch_setup(table, settings, cycles, half)
    result["precharge_overlap_ns"] = precharge_overlap(table, settings, vdd)
    result["en_wl_margin_ns"] = en_wl_margin(table, settings, cycles, vdd)
    return result


def supply_droop(table, cycles, vdd):
    """Largest fall of the array's supply vdda below vdd from the first edge on."""
    time, _ = table
    vdda = signal(table, "xdut.vdda")
    first = bisect.bisect_left(time, cycles[0].edge)
    if first >= len(time):
        raise BenchError("no time point after the first edge")
    return (vdd - min(vdda[first:])) * 1e3


def word_line_droop(table, settings, cycles, vdd):
    """Largest fall of vdda below vdd where an access's word line crosses
    half supply."""
    time, _ = table
    vdda = signal(table, "xdut.vdda")
    lines = word_lines(table, settings)
    droop = None
    for index, cycle in enumerate(cycles):
        if cycle.op not in ACCESS:
            continue
        rise = first_crossing(time, lines[cycle.address], vdd / 2, cycle.edge,
                              cycle_end(cycles, index, settings), +1)
        if rise is None:
            raise BenchError(f"word line {cycle.address} never rose in cycle {index}")
        fall = vdd - value_at(time, vdda, rise)
        droop = fall if droop is None else max(droop, fall)
    if droop is None:
        raise BenchError("the schedule has no access")
    return droop * 1e3


def macro16_rw(table, settings, cycles, vdd):
    result = macro_rw(table, settings, cycles, vdd)
    result["vdda_droop_mv"] = supply_droop(table, cycles, vdd)
    return result


def modes(table, settings, cycles, vdd):
    half = vdd / 2
    return {"modes_read_errors": read_errors(table, settings, cycles, half),
            "modes_flipped_cells": flipped_cells(table, settings, cycles, half),
            "modes_dout_glitches": dout_glitches(table, settings, cycles, half),
            "late_active_ns": late_active(table, settings, cycles, half),
            "modes_precharge_overlap_ns": precharge_overlap(table, settings, vdd)}


def read_path(table, settings, cycles, vdd):
    half = vdd / 2
    split_mv, wl_to_sae_ps, slope = split_and_timing(table, settings, cycles, half)
    result = {"read_errors": read_errors(table, settings, cycles, half),
              "split_mv": split_mv, "wl_to_sae_ps": wl_to_sae_ps, "split_slope_mv_ps": slope,
              "wl_peak_v": word_line_peak(table, settings, cycles)}
    result.update(access(table, settings, cycles, half))
    return result


def read_path_and_cells(table, settings, cycles, vdd):
    """read_path with the cells checked after the reads."""
    result = read_path(table, settings, cycles, vdd)
    result["flipped_cells"] = flipped_cells(table, settings, cycles, vdd / 2)
    return result


def read_slice16(table, settings, cycles, vdd):
    """read_path on the slice, which holds the cells of column 0 alone."""
    return read_path_and_cells(table, dict(settings, bits=1), cycles, vdd)


def write_path(table, settings, cycles, vdd):
    """Bits read wrong and cells wrong after writes back to back."""
    half = vdd / 2
    return {"read_errors": read_errors(table, settings, cycles, half),
            "flipped_cells": flipped_cells(table, settings, cycles, half)}


def write_slice16(table, settings, cycles, vdd):
    """write_path on the slice, which holds the cells of column 0 alone."""
    return write_path(table, dict(settings, bits=1), cycles, vdd)


def modes16(table, settings, cycles, vdd):
    result = modes(table, settings, cycles, vdd)
    result["wake_droop_mv"] = word_line_droop(table, settings, cycles, vdd)
    return result


BENCHES = {"macro_rw": macro_rw, "modes": modes, "read_path": read_path_and_cells, "model_read": read_path,
           "macro16_rw": macro16_rw, "read_slice16": read_slice16, "modes16": modes16,
           "write_path": write_path, "write_slice16": write_slice16}


def main(arguments):
    if len(arguments) != 1:
        print("usage: python3 -m diem.macro SCHEDULE", file=sys.stderr)
        return 2
    schedule = arguments[0]
    name = os.path.splitext(os.path.basename(schedule))[0]
    try:
        if name not in BENCHES:
            raise BenchError(f"no bench {name}")
        try:
            vdd = float(os.environ["SIGNOFF_VDD"])
        except (KeyError, ValueError):
            raise BenchError("SIGNOFF_VDD is not set")
        table = read_table(os.path.join(os.environ.get("SIGNOFF_DIR", "."), f"{name}.dat"))
        settings, cycles = read_schedule(schedule)
        result = BENCHES[name](table, settings, cycles, vdd)
    except BenchError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for key, value in result.items():
        print(f"{key} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

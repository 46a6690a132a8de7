# =============================================================
# schedule.py  access schedules and the bench sources they give
# =============================================================
import sys
from dataclasses import dataclass

from diem.waves import BenchError

WORDS = 8
BITS = 8
SETTINGS = ("period_ns", "high_ns", "first_edge_ns", "setup_ns", "edge_ps")
OPTIONS = ("high", "low", "setup", "hold", "pd", "wake", "ret", "ret_wake")


@dataclass
class Cycle:
    op: str              # W write, R read, N chip deselected, P power-down
    address: int
    data: int
    edge: float          # rising clock edge (s)
    high: float          # clock high time (s)
    change: float        # inputs take this cycle's values (s)
    pd_rise: float = None
    pd_fall: float = None
    ret_rise: float = None
    ret_fall: float = None


def read_schedule(path):
    """Read a schedule: settings as 'key value', then one cycle a line.

    A cycle line is 'W addr data', 'R addr', 'N' or 'P', with optional
    key=value times in ns: high (this cycle's high time), low (the low time
    before this edge), setup, hold (inputs change this long after the
    previous edge instead of setup before this one), pd (pd rises this long
    after the edge), wake (pd falls this long before the edge), and ret
    and ret_wake, the same for the retention input.
    Settings beyond the required ones: words and bits (the macro's
    organisation, 8 and 8 unless given), retention (1 where the macro has
    the ret input), start_retained (1 to start with pd and ret high),
    act_limit_ns and sample_ns (read by diem.macro: dout is read this long
    after each read's edge, in place of just before the next edge) and
    max_step_ps (ngspice's largest time step). Lines 'S addr data' ahead of the first
    cycle name the words that the bench's initial conditions store; they
    take no time and go in settings["stored"].
    """
    try:
        handle = open(path)
    except OSError:
        raise BenchError(f"{path}: missing")
    settings = {}
    stored = {}
    lines = []
    with handle:
        for number, line in enumerate(handle, start=1):
            fields = line.split()
            if not fields or fields[0].startswith("#"):
                continue
            if fields[0] in ("W", "R", "N", "P"):
                lines.append((number, fields))
            elif fields[0] == "S" and not lines:
                try:
                    address, data = int(fields[1]), int(fields[2], 16)
                except (ValueError, IndexError):
                    raise BenchError(f"{path}:{number}: cannot read '{line.strip()}'")
                if len(fields) != 3:
                    raise BenchError(f"{path}:{number}: cannot read '{line.strip()}'")
                stored[address] = (number, data)
            elif len(fields) == 2 and not lines:
                try:
                    settings[fields[0]] = float(fields[1])
                except ValueError:
                    raise BenchError(f"{path}:{number}: cannot read '{line.strip()}'")
            else:
                raise BenchError(f"{path}:{number}: cannot read '{line.strip()}'")
    for key in SETTINGS:
        if key not in settings:
            raise BenchError(f"{path}: no {key}")
    if not lines:
        raise BenchError(f"{path}: no cycles")
    word_count = settings.setdefault("words", WORDS)
    bit_count = settings.setdefault("bits", BITS)
    if (word_count < 2 or word_count != int(word_count) or int(word_count) & (int(word_count) - 1)
            or bit_count < 1 or bit_count != int(bit_count)):
        raise BenchError(f"{path}: {word_count:g} words of {bit_count:g} bits")
    word_count = settings["words"] = int(word_count)
    bit_count = settings["bits"] = int(bit_count)
    settings["address_bits"] = word_count.bit_length() - 1
    for address, (number, data) in stored.items():
        if not 0 <= address < word_count or not 0 <= data < 1 << bit_count:
            raise BenchError(f"{path}:{number}: cannot read 'S {address} {data:x}'")
    settings["stored"] = {address: data for address, (number, data) in stored.items()}
    if "max_step_ps" in settings and settings["max_step_ps"] <= 0:
        raise BenchError(f"{path}: max_step_ps must be above 0")

    ns = 1e-9
    cycles = []
    for number, fields in lines:
        op = fields[0]
        words = [field for field in fields[1:] if "=" not in field]
        options = dict(field.split("=", 1) for field in fields[1:] if "=" in field)
        try:
            options = {key: float(value) * ns for key, value in options.items()}
            address = int(words[0]) if op in ("W", "R") else 0
            data = int(words[1], 16) if op == "W" else 0
        except (ValueError, IndexError):
            raise BenchError(f"{path}:{number}: cannot read '{' '.join(fields)}'")
        if set(options) - set(OPTIONS) or not 0 <= address < word_count or not 0 <= data < 1 << bit_count:
            raise BenchError(f"{path}:{number}: cannot read '{' '.join(fields)}'")
        default_low = (settings["period_ns"] - settings["high_ns"]) * ns
        if cycles:
            previous = cycles[-1]
            edge = previous.edge + previous.high + options.get("low", default_low)
        else:
            edge = settings["first_edge_ns"] * ns
        if "hold" in options and cycles:
            change = cycles[-1].edge + options["hold"]
        else:
            change = edge - options.get("setup", settings["setup_ns"] * ns)
        cycle = Cycle(op, address, data, edge, options.get("high", settings["high_ns"] * ns), change)
        if "pd" in options:
            cycle.pd_rise = edge + options["pd"]
        if "wake" in options:
            cycle.pd_fall = edge - options["wake"]
        if "ret" in options:
            cycle.ret_rise = edge + options["ret"]
        if "ret_wake" in options:
            cycle.ret_fall = edge - options["ret_wake"]
        if (cycle.ret_rise is not None or cycle.ret_fall is not None) and not settings.get("retention"):
            raise BenchError(f"{path}:{number}: ret given, but the schedule has no retention input")
        if settings.get("start_retained") and not settings.get("retention"):
            raise BenchError(f"{path}: start_retained needs the retention input")
        cycles.append(cycle)
    return settings, cycles


def end_of(cycles, settings):
    last = cycles[-1]
    return last.edge + last.high + (settings["period_ns"] - settings["high_ns"]) * 1e-9


# -------------------------------------------------------------
# Sources
# -------------------------------------------------------------
def pwl(events, edge):
    """A PWL body from (time, level) events; levels are 0 or 1 times vdd."""
    points = [(0.0, events[0][1])]
    level = events[0][1]
    for time, new in sorted(events[1:]):
        if new == level:
            continue
        points += [(time, level), (time + edge, new)]
        level = new
    return " ".join(f"{time * 1e9:.4f}n {'{vdd}' if value else 0}" for time, value in points)


def stimulus(settings, cycles, name):
    edge = settings["edge_ps"] * 1e-12
    clock = [(0.0, 0)]
    for cycle in cycles:
        clock += [(cycle.edge, 1), (cycle.edge + cycle.high, 0)]

    def input_events(level_of):
        events = [(0.0, level_of(cycles[0]))]
        events += [(cycle.change, level_of(cycle)) for cycle in cycles[1:]]
        return events

    retained = bool(settings.get("start_retained"))
    power_down = [(0.0, int(cycles[0].op == "P" or retained))]
    retention = [(0.0, int(retained))]
    for cycle in cycles:
        if cycle.pd_rise is not None:
            power_down.append((cycle.pd_rise, 1))
        if cycle.pd_fall is not None:
            power_down.append((cycle.pd_fall, 0))
        if cycle.ret_rise is not None:
            retention.append((cycle.ret_rise, 1))
        if cycle.ret_fall is not None:
            retention.append((cycle.ret_fall, 0))

    sources = [("clk", clock), ("pd", power_down)]
    if settings.get("retention"):
        sources.append(("ret", retention))
    sources += [("cs", input_events(lambda cycle: int(cycle.op != "N"))),
                ("we", input_events(lambda cycle: int(cycle.op == "W")))]
    for bit in range(settings["address_bits"]):
        sources.append((f"addr{bit}", input_events(lambda cycle, bit=bit: (cycle.address >> bit) & 1)))
    for bit in range(settings["bits"]):
        sources.append((f"din{bit}", input_events(lambda cycle, bit=bit: (cycle.data >> bit) & 1)))

    lines = ["* " + "=" * 61,
             f"* {name}.stim  bench sources",
             "* " + "=" * 61,
             f"* Generated by python3 -m diem.schedule from {name}.sched. Do not edit by hand."]
    for signal, events in sources:
        lines.append(f"v_{signal} {signal}_in 0 pwl({pwl(events, edge)})")
    # The print step of 20 ps is also ngspice's largest time step unless the
    # schedule sets max_step_ps, which a long quiet stretch needs.
    span = f"{end_of(cycles, settings) * 1e9:.3f}n"
    step = f" 0 {settings['max_step_ps']:g}p" if "max_step_ps" in settings else ""
    lines.append(f".tran 20p {span}{step}")
    return "\n".join(lines) + "\n"


def main(arguments):
    if len(arguments) != 2:
        print("usage: python3 -m diem.schedule SCHEDULE STIMULUS", file=sys.stderr)
        return 2
    schedule, target = arguments
    try:
        settings, cycles = read_schedule(schedule)
    except BenchError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    name = schedule.rsplit("/", 1)[-1].rsplit(".", 1)[0]
    with open(target, "w") as handle:
        handle.write(stimulus(settings, cycles, name))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

# =============================================================
# schedule.py  access schedules and the bench sources they give
# =============================================================
import sys
from dataclasses import dataclass

from diem.waves import BenchError

WORDS = 8
BITS = 8
ADDRESS_BITS = 3
SETTINGS = ("period_ns", "high_ns", "first_edge_ns", "setup_ns", "edge_ps")
OPTIONS = ("high", "low", "setup", "hold", "pd", "wake")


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


def read_schedule(path):
    """Read a schedule: settings as 'key value', then one cycle a line.

    A cycle line is 'W addr data', 'R addr', 'N' or 'P', with optional
    key=value times in ns: high (this cycle's high time), low (the low time
    before this edge), setup, hold (inputs change this long after the
    previous edge instead of setup before this one), pd (pd rises this long
    after the edge) and wake (pd falls this long before the edge).
    Settings beyond the required ones: act_limit_ns (read by diem.macro)
    and max_step_ps (ngspice's largest time step). Lines 'S addr data'
    ahead of the first cycle name the words that the bench's initial
    conditions store; they take no time and go in settings["stored"].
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
                if len(fields) != 3 or not 0 <= address < WORDS or not 0 <= data < 1 << BITS:
                    raise BenchError(f"{path}:{number}: cannot read '{line.strip()}'")
                stored[address] = data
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
    settings["stored"] = stored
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
        if set(options) - set(OPTIONS) or not 0 <= address < WORDS or not 0 <= data < 1 << BITS:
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

    power_down = [(0.0, int(cycles[0].op == "P"))]
    for cycle in cycles:
        if cycle.pd_rise is not None:
            power_down.append((cycle.pd_rise, 1))
        if cycle.pd_fall is not None:
            power_down.append((cycle.pd_fall, 0))

    sources = [("clk", clock), ("pd", power_down),
               ("cs", input_events(lambda cycle: int(cycle.op != "N"))),
               ("we", input_events(lambda cycle: int(cycle.op == "W")))]
    for bit in range(ADDRESS_BITS):
        sources.append((f"addr{bit}", input_events(lambda cycle, bit=bit: (cycle.address >> bit) & 1)))
    for bit in range(BITS):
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

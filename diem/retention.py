# =============================================================
# retention.py  retention, wake-up and power-down of DIEM16 from seeded points
# =============================================================
import os
import sys

from diem import macro
from diem.model import ROOT, command, defined_cells, environment, finish, launch, prepare, require, start
from diem.schedule import end_of, read_schedule
from diem.waves import BenchError, read_table, signal

SETTLE = ("retention16", "bench/retention16.sp", "bench/retention16.sched")
WAKE = ("retention16_wake", "bench/retention16_wake.sp", "bench/retention16_wake.sched")

# The latch nodes of the kit's storage cells as Magic extracts them, both
# sides of each loop, and the inner node of each loop of the control's own
# flop and latches. The other side of those loops is a port, which ngspice
# names by the net outside the instance.
LATCHES = {
    "sky130_fd_sc_hd__dfxtp_1": ("a_466_413", "a_634_159", "a_891_413", "a_1059_315"),
    "sky130_fd_sc_hd__dlxtp_1": ("a_560_47", "a_713_21"),
    "sky130_fd_sc_hd__dlclkp_2": ("a_477_413", "a_643_307"),
    "sky130_fd_sc_hd__dlclkp_4": ("a_477_413", "a_627_153"),
    "diem16_control_flop": ("m", "s"),
    "diem16_control_latch": ("x",),
    "diem16_control_address": ("m",),
}

# A storage node closer than this share of its supply to mid-supply is
# taken as balanced between states.
MIDDLE = 0.2
SETTLED_MV = 20

# The settling run ends with vdda still near vdd, because the clamp takes
# microseconds to lower it. The retention point starts from vdda's level
# on the header and array alone (retention16_level.sp), whose cells start
# with their high nodes at this share of vdd, above the cells' trip point
# at vdd and not far above any retention level, as in the header bench
# (design note 6.8). Guesses farther off sent ngspice to gmin stepping,
# which balanced every cell (design note 6.12).
CELL_HIGH = 0.55
LEVEL = ("retention16_level", "bench/retention16_level.sp")


# -------------------------------------------------------------
# Netlist
# -------------------------------------------------------------
def subcircuits(netlist):
    """Each subcircuit of a netlist with its ports and its instance lines."""
    with open(netlist) as handle:
        lines = [line.rstrip("\n") for line in handle]
    joined = []
    for line in lines:
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)
    found = {}
    current = None
    for line in joined:
        fields = line.split()
        if not fields:
            continue
        keyword = fields[0].lower()
        if keyword == ".subckt":
            current = fields[1].lower()
            found[current] = {"ports": [field.lower() for field in fields[2:] if "=" not in field],
                              "devices": []}
        elif keyword == ".ends":
            current = None
        elif current and keyword[0] == "x":
            found[current]["devices"].append([field.lower() for field in fields if "=" not in field])
    return found


def storage_nodes(netlist, words, bits):
    """(node, supply) of every storage node of the macro: the cells on vdda,
    the control's latches and flip-flops and the amplifiers' SR stages on
    vdd."""
    cells = subcircuits(netlist)
    nodes = []
    for row in range(words):
        for column in range(bits):
            for side in ("q", "qb"):
                nodes.append((f"xdut.xarray.xr{row}c{column}_{side}", "vdda"))
    if "diem16_control" not in cells:
        raise BenchError("the netlist holds no diem16_control")
    for device in cells["diem16_control"]["devices"]:
        for node in LATCHES.get(device[-1], ()):
            nodes.append((f"xdut.xcontrol.{device[0]}.{node}", "vdd"))
    if not any(supply == "vdd" for _, supply in nodes):
        raise BenchError("no latch or flip-flop found in the control")
    for column in range(bits):
        nodes.append((f"xdut.sa{column}", "vdd"))
        nodes.append((f"xdut.xsense{column}.doutb", "vdd"))
    return nodes


def header_currents(netlist):
    """Probe terms whose sum is the current that diem_header delivers into
    vdda, from the drain and source of each of its MOS devices.

    The kit's MOS models report id as the channel current into the drain
    for an nfet and out of the drain for a pfet: a pfet clamp from vdd to
    vdda that fed a 1 GOhm load at tt gave id = +1.318 nA against the
    load's 1.319 nA.
    """
    cells = subcircuits(netlist)
    if "diem_header" not in cells:
        raise BenchError("the netlist holds no diem_header")
    header = cells["diem_header"]
    if header["ports"][:3] != ["sleep", "vdd", "vdda"]:
        raise BenchError(f"diem_header ports are {header['ports']}")
    terms = []
    for device in header["devices"]:
        name, drain, source, model = device[0], device[1], device[3], device[-1]
        if not model.startswith("sky130_fd_pr__"):
            continue
        if "pfet" in model:
            into_drain = ""
        elif "nfet" in model:
            into_drain = "-"
        else:
            raise BenchError(f"diem_header device {name} is neither an nfet nor a pfet: {model}")
        into_source = "" if into_drain == "-" else "-"
        probe = f"@m.xdut.xheader.{name}.m{model}[id]"
        if drain == "vdda" and source != "vdda":
            terms.append(into_drain + probe)
        elif source == "vdda" and drain != "vdda":
            terms.append(into_source + probe)
    if not terms:
        raise BenchError("no device of diem_header reaches vdda through its channel")
    return terms


# -------------------------------------------------------------
# Decks
# -------------------------------------------------------------
def final_state(table, nodes):
    """The last value of each storage node in the settling run."""
    return {node: signal(table, node)[-1] for node, _ in nodes}


def macro_nodes(table):
    """The last value of every node voltage inside the macro in the
    settling run, device and branch vectors left out."""
    _, columns = table
    return {name: values[-1] for name, values in columns.items()
            if name.startswith("xdut.") and "#" not in name and "[" not in name}


def cell_guesses(state, nodes, high, prefix=""):
    """Each cell node (on vdda) of the settled state at high or 0, which
    side decided by its settled value against the other node of its cell,
    under its name less prefix."""
    supplies = dict(nodes)
    guesses = {}
    for name, value in state.items():
        if supplies.get(name) != "vdda":
            continue
        other = name[:-3] + "_q" if name.endswith("_qb") else name + "b"
        guesses[name[len(prefix):]] = high if value > state[other] else 0.0
    return guesses


def nodeset_lines(state, held=()):
    """A nodeset for each node of state, or an initial condition for those
    in held, which the operating point then keeps at their values."""
    if not state:
        raise BenchError("no storage node to set")
    return "".join(f".{'ic' if name in held else 'nodeset'} v({name})={value:.6g}\n"
                   for name, value in sorted(state.items()))


def save_lines(nodes):
    """A save command of the storage nodes, eight to a line."""
    names = [node for node, _ in nodes]
    lines = ["save " + " ".join(names[:8])]
    lines += ["+ " + " ".join(names[index:index + 8]) for index in range(8, len(names), 8)]
    return lines


def end_control(lines, data):
    """A control block's lines, closed by writing every saved vector to
    data and printing ngspice's time and memory."""
    lines = lines + ["set wr_singlescale", "set wr_vecnames", f"wrdata {data} all",
                     "rusage all", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def wake_control(nodes, currents, stop):
    """The control block of the wake deck. The transient starts from the
    retention operating point, so its first time point gives the retention
    figures."""
    probes = ["clk", "pd", "ret", "xdut.vdda", "xdut.sae", "xdut.sleep", "vdd_macro#branch"]
    probes += [f"dout{i}" for i in range(16)]
    probes += [term.lstrip("-") for term in currents]
    lines = [".control", "set num_threads=1"]
    lines += save_lines([(name, "") for name in probes] + nodes)
    lines.append(f"tran 20p {stop * 1e9:.3f}n 0 1n")
    for index, term in enumerate(currents):
        lines.append(f"let header{index} = {term}")
    first = " + ".join(f"header{index}[0]" for index in range(len(currents)))
    lines += [f"let array_ret_na = 1e9 * ({first})",
              "let total_ret_na = -1e9 * i(vdd_macro)[0]",
              "let vdda_ret_v = v(xdut.vdda)[0]",
              'echo "vdda_ret_v = $&vdda_ret_v"',
              'echo "array_ret_na = $&array_ret_na"',
              'echo "total_ret_na = $&total_ret_na"']
    return end_control(lines, "retention16_wake.dat")


def standby_control(nodes, vdd):
    """The control block of the power-down deck: pd high and ret low from
    the start, and a short transient from the operating point. The current
    is averaged over its second nanosecond, once the cells that the
    operating point held are free, because while held their leakage is
    fed by the initial conditions rather than the supply. The header's
    switch then conducts with almost no voltage across it, so its channel
    current is no measure of the array's (-550 nA against a few nA for the
    whole variant at tt); the array's current in power-down comes from the
    header bench, where the header has a supply of its own."""
    lines = [".control", "set num_threads=1"]
    lines += save_lines([(name, "") for name in ("pd", "ret", "xdut.vdda", "vdd_macro#branch")] + nodes)
    lines += ["alter @v_ret[pwl] = [ 0 0 1e-9 0 ]",
              f"alter @v_pd[pwl] = [ 0 {vdd:g} 1e-9 {vdd:g} ]",
              "tran 20p 2n 0 1n",
              "meas tran supply_pd avg i(vdd_macro) from=1n to=2n",
              "if length(supply_pd) = 0",
              '  echo "error: no power-down current"',
              "  quit 1",
              "end",
              "let total_pd_na = -1e9 * supply_pd",
              'echo "total_pd_na = $&total_pd_na"']
    return end_control(lines, "standby16_op.dat")


# -------------------------------------------------------------
# Figures
# -------------------------------------------------------------
def retained_words(settings, cycles):
    """The words held once every cycle of a schedule has run."""
    memory = macro.stored_words(settings)
    for cycle in cycles:
        if cycle.op == "W":
            memory[cycle.address] = cycle.data
    if any(word is None for word in memory):
        raise BenchError("the schedule leaves a word unknown")
    return memory


def cells_lost(voltages, memory, bits, vdda):
    """Cells whose q does not hold its bit in one set of node voltages."""
    lost = []
    for row, word in enumerate(memory):
        for column in range(bits):
            name = f"xdut.xarray.xr{row}c{column}_q"
            if name not in voltages:
                raise BenchError(f"no voltage of {name}")
            if (voltages[name] > vdda / 2) != bool((word >> column) & 1):
                lost.append((row, column))
    return lost


def near_middle(voltages, nodes, supplies):
    """Storage nodes within MIDDLE of their supply from mid-supply."""
    found = []
    for node, supply in nodes:
        if node not in voltages:
            raise BenchError(f"no voltage of {node}")
        level = supplies[supply]
        if abs(voltages[node] - level / 2) < MIDDLE * level:
            found.append(node)
    return found


def wake_time(table, vdd, start, stop):
    """Time from start, the fall of pd or ret, until vdda stays within
    SETTLED_MV of vdd up to stop, the first clock edge. The droop of the
    accesses after stop is the droop rows' part. A vdda still low at stop
    gives the time at which it first comes within SETTLED_MV afterwards."""
    time, _ = table
    vdda = signal(table, "xdut.vdda")
    low = [index for index, value in enumerate(vdda)
           if start <= time[index] < stop and vdd - value > SETTLED_MV * 1e-3]
    if not low:
        return 0.0
    for index in range(low[-1] + 1, len(time)):
        if vdd - vdda[index] <= SETTLED_MV * 1e-3:
            return (time[index] - start) * 1e9
    raise BenchError(f"vdda never came within {SETTLED_MV} mV of vdd")


# -------------------------------------------------------------
# Bench
# -------------------------------------------------------------
def run_deck(name, text, folder):
    """Runs a deck given as text in a folder of its own under folder."""
    return finish(name, *launch(name, text, folder))


def settle(folder, header, netlist, cells, nodes):
    """Runs the settling deck, which writes and reads a word and raises pd
    and ret, and gives the last value of every node of the macro. Seeding
    the floating bitlines and stack nodes as well as the storage nodes keeps
    Newton from the gmin stepping that drops every nodeset (design note
    7.9)."""
    settle_name, settle_deck, _ = SETTLE
    process, log = start(settle_name, settle_deck, folder, header, netlist, cells)
    finish(settle_name, process, log)
    table = read_table(os.path.join(folder, settle_name, f"{settle_name}.dat"))
    state = macro_nodes(table)
    state.update(final_state(table, nodes))
    return state


def write_nodesets(folder, deck, state, held=()):
    os.makedirs(os.path.join(folder, deck), exist_ok=True)
    with open(os.path.join(folder, deck, "nodesets.inc"), "w") as handle:
        handle.write(nodeset_lines(state, held))


def array_level(folder, header, netlist, cells, state, nodes, vdd):
    """vdda's retention level on the header and the array alone."""
    name, deck = LEVEL
    write_nodesets(folder, name, cell_guesses(state, nodes, CELL_HIGH * vdd, "xdut."))
    process, log = start(name, deck, folder, header, netlist, cells)
    (level,) = require(finish(name, process, log), ("level_v",), name)
    if not 0 < level <= vdd:
        raise BenchError(f"{name}: {level} V is no retention level")
    return level


def retention16():
    folder, header, netlist, vdd = environment()
    cells = defined_cells(netlist)
    _, _, settle_schedule = SETTLE
    wake_name, wake_deck, wake_schedule = WAKE

    settings, cycles = read_schedule(os.path.join(ROOT, settle_schedule))
    memory = retained_words(settings, cycles)
    wake_settings, wake_cycles = read_schedule(os.path.join(ROOT, wake_schedule))
    if macro.stored_words(wake_settings) != memory:
        raise BenchError(f"{wake_schedule} does not start from the words that {settle_schedule} leaves")
    nodes = storage_nodes(netlist, settings["words"], settings["bits"])

    # retention operating point, wake-up and reads: vdda and the cells
    # start at the level of the header and array alone, the periphery
    # where the settling run left it
    state = settle(folder, header, netlist, cells, nodes)
    level = array_level(folder, header, netlist, cells, state, nodes, vdd)
    state.update(cell_guesses(state, nodes, level))
    state["xdut.vdda"] = level
    write_nodesets(folder, wake_name, state)
    text = prepare(wake_deck, header, netlist, cells).rstrip("\n") + "\n"
    text += wake_control(nodes, header_currents(netlist), end_of(wake_cycles, wake_settings))
    found = run_deck(wake_name, text, folder)
    vdda_ret, array_ret, total_ret = require(
        found, ("vdda_ret_v", "array_ret_na", "total_ret_na"), wake_name)
    if array_ret <= 0:
        raise BenchError(f"the header delivers {array_ret} nA into vdda in retention")

    table = read_table(os.path.join(folder, wake_name, f"{wake_name}.dat"))
    retained = {node: signal(table, node)[0] for node, _ in nodes}
    balanced = near_middle(retained, nodes, {"vdd": vdd, "vdda": vdda_ret})
    if balanced:
        print(f"storage nodes near mid-supply in retention: {balanced[:20]}", file=sys.stderr)
    lost = set(cells_lost(retained, memory, settings["bits"], vdda_ret))
    after = {node: signal(table, node)[-1] for node, _ in nodes}
    lost |= set(cells_lost(after, memory, settings["bits"], vdd))
    errors = macro.read_errors(table, wake_settings, wake_cycles, vdd / 2)
    if lost:
        print(f"cells lost: {sorted(lost)}", file=sys.stderr)
    falls = [cycle.pd_fall for cycle in wake_cycles if cycle.pd_fall is not None]
    falls += [cycle.ret_fall for cycle in wake_cycles if cycle.ret_fall is not None]
    if not falls:
        raise BenchError(f"{wake_schedule} never leaves retention")
    first_edge = min(cycle.edge for cycle in wake_cycles)
    return {"flipped_cells": len(lost),
            "wake_read_errors": errors,
            "storage_near_mid": len(balanced),
            "vdda_ret_v": vdda_ret,
            "standby_na": total_ret,
            "array_ret_na": array_ret,
            "periphery_ret_na": total_ret - array_ret,
            "wake_ns": wake_time(table, vdd, min(falls), first_edge)}


def standby16():
    """Power-down current at the operating point seeded like retention's.
    A transient would start with every bitline charged to vdd, and their
    charge, not the supply, feeds the access devices' leakage for many
    microseconds after pd rises. The deck is the wake deck's circuit with
    pd high and ret low from the start."""
    folder, header, netlist, vdd = environment()
    cells = defined_cells(netlist)
    _, _, settle_schedule = SETTLE
    _, wake_deck, _ = WAKE
    name = "standby16_op"
    settings, cycles = read_schedule(os.path.join(ROOT, settle_schedule))
    nodes = storage_nodes(netlist, settings["words"], settings["bits"])

    # The cells are held at vdd and 0 while the point is solved: from
    # nodesets alone Newton settled at sf on every cell balanced at
    # mid-supply (design note 7.9). In power-down vdda sits at vdd, so the
    # cells keep those values once the transient frees them.
    state = settle(folder, header, netlist, cells, nodes)
    held = cell_guesses(state, nodes, vdd)
    state.update(held)
    write_nodesets(folder, name, state, held)
    text = prepare(wake_deck, header, netlist, cells).rstrip("\n") + "\n"
    text += standby_control(nodes, vdd)
    (total,) = require(run_deck(name, text, folder), ("total_pd_na",), name)
    table = read_table(os.path.join(folder, name, f"{name}.dat"))
    voltages = {node: signal(table, node)[-1] for node, _ in nodes}
    vdda = signal(table, "xdut.vdda")[-1]
    balanced = near_middle(voltages, nodes, {"vdd": vdd, "vdda": vdda})
    if balanced:
        print(f"storage nodes near mid-supply in power-down: {balanced[:20]}", file=sys.stderr)
    return {"standby_na": total, "storage_near_mid": len(balanced), "vdda_v": vdda}


BENCHES = {"retention16": retention16, "standby16": standby16}


def main(arguments):
    return command(BENCHES, "diem.retention", arguments)


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

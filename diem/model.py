# =============================================================
# model.py  model parameters from the block benches
# =============================================================
import math
import os
import re
import subprocess
import sys
import time

from diem import macro
from diem.schedule import read_schedule
from diem.waves import BenchError, read_table

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")
SUBCKT = re.compile(r"^\s*\.subckt\s+(\S+)", re.IGNORECASE)

# block benches and the figures each must print
BLOCKS = (
    ("timing", "model/timing.sp",
     ("t_gate", "t_chain_wl", "t_chain_cut", "t_chain_sae", "t_sae_buf", "t_done", "t_latch")),
    ("decoder", "bench/decoder.sp", ("wl_rise_ns", "wl_fall_ns")),
    ("column", "model/column.sp", ("c_bl", "i_cell")),
    ("amplifier", "model/amplifier.sp",
     ("split_small", "split_large", "resolve_small", "resolve_large")),
    ("offset", "bench/sa_offset.sp", ("offset_mv",)),
    ("standby", "bench/standby.sp", ("standby_na",)),
    ("model_read", "bench/model_read.sp", ("e_read", "e_write")),
)

NAMES = {name: names for name, _, names in BLOCKS}

# block benches run at once in one command
PARALLEL = 3

# every parameter that diem_model.sv reads
PARAMETERS = ("vdd", "t_gate", "t_chain_wl", "t_decode", "t_chain_cut", "t_wl_fall",
              "i_cell", "c_bl", "t_chain_sae", "t_sae_buf", "tau_sa", "t_sr", "offset",
              "t_done", "t_latch", "e_read", "e_write", "i_leak")


# -------------------------------------------------------------
# Printed figures
# -------------------------------------------------------------
def figures(text):
    """The 'name = number' lines of a run's output. A name printed twice with
    different values is kept as None, so that require() refuses it."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match:
            continue
        name, value = match.group(1), float(match.group(2))
        if math.isinf(value):
            value = None
        if name in found and found[name] != value:
            value = None
        found[name] = value
    return found


def require(found, names, source):
    missing = [name for name in names if name not in found]
    if missing:
        raise BenchError(f"{source}: no {', '.join(missing)}")
    unclear = [name for name in names if found[name] is None]
    if unclear:
        raise BenchError(f"{source}: {', '.join(unclear)} not a single number")
    return [found[name] for name in names]


# -------------------------------------------------------------
# Derived parameters
# -------------------------------------------------------------
def amplifier_constants(split_small, resolve_small, split_large, resolve_large, vdd):
    """tau_sa and t_sr of t = tau_sa ln(vdd / (2 split)) + t_sr, from two reads."""
    if not 0 < split_small < split_large < vdd:
        raise BenchError(f"splits {split_small:.4g} V and {split_large:.4g} V are out of order")
    if not resolve_small > resolve_large > 0:
        raise BenchError(f"resolve times {resolve_small:.4g} ns and {resolve_large:.4g} ns "
                         "do not fall with the split")
    tau = (resolve_small - resolve_large) / math.log(split_large / split_small)
    t_sr = resolve_large - tau * math.log(vdd / (2 * split_large))
    return tau, t_sr


def error_pct(model_ns, transistor_ns):
    if transistor_ns <= 0:
        raise BenchError("the transistor access is not above zero")
    return 100 * abs(model_ns - transistor_ns) / transistor_ns


def parameters(found, vdd):
    """Model parameters from the figures of every block bench."""
    timing = dict(zip(NAMES["timing"], require(found["timing"], NAMES["timing"], "timing")))
    rise, fall = require(found["decoder"], ("wl_rise_ns", "wl_fall_ns"), "decoder")
    c_bl, i_cell = require(found["column"], ("c_bl", "i_cell"), "column")
    split_small, split_large, resolve_small, resolve_large = require(
        found["amplifier"], NAMES["amplifier"], "amplifier")
    tau, t_sr = amplifier_constants(split_small, resolve_small, split_large, resolve_large, vdd)
    (offset_mv,) = require(found["offset"], ("offset_mv",), "offset")
    (standby_na,) = require(found["standby"], ("standby_na",), "standby")
    e_read, e_write = require(found["model_read"], ("e_read", "e_write"), "model_read")
    result = dict(timing)
    result.update(vdd=vdd, t_decode=rise, t_wl_fall=fall, c_bl=c_bl, i_cell=i_cell,
                  tau_sa=tau, t_sr=t_sr, offset=abs(offset_mv) / 1e3, i_leak=standby_na,
                  e_read=e_read, e_write=e_write)
    for name in ("c_bl", "i_cell", "e_read", "e_write", "i_leak"):
        if result[name] <= 0:
            raise BenchError(f"{name} is not above zero")
    require(result, PARAMETERS, "parameters")
    return result


# -------------------------------------------------------------
# Block benches
# -------------------------------------------------------------
def defined_cells(netlist):
    with open(netlist) as handle:
        return {match.group(1).lower() for match in map(SUBCKT.match, handle) if match}


def prepare(deck, header, netlist, cells):
    """A deck of the project run on the sign-off netlist: the corner's header and
    cells in place of the deck's own copies of the cells."""
    with open(os.path.join(ROOT, deck)) as handle:
        lines = handle.read().splitlines()
    if not lines:
        raise BenchError(f"{deck}: empty")
    text = [lines[0], f".include {header}", f".include {netlist}"]
    for line in lines[1:]:
        fields = line.split()
        if len(fields) == 2 and fields[0].lower() == ".include" and fields[1].startswith("$ROOT/spice/"):
            name = os.path.splitext(os.path.basename(fields[1]))[0].lower()
            if name in cells:
                continue
        text.append(line.replace("$ROOT", ROOT))
    return "\n".join(text) + "\n"


def launch(name, text, folder):
    """Starts ngspice on a deck given as text, in a folder of its own."""
    folder = os.path.join(folder, name)
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(folder, f"{name}.sp"), "w") as handle:
        handle.write(text)
    log = open(os.path.join(folder, f"{name}.log"), "w")
    process = subprocess.Popen(["ngspice", "-b", f"{name}.sp"], cwd=folder,
                               stdout=log, stderr=subprocess.STDOUT)
    return process, log


def start(name, deck, folder, header, netlist, cells):
    """Starts one block bench in a folder of its own."""
    return launch(name, prepare(deck, header, netlist, cells), folder)


def finish(name, process, log):
    status = process.wait()
    log.close()
    with open(log.name) as handle:
        text = handle.read()
    if status != 0:
        raise BenchError(f"{name}: ngspice exited with {status} (see {log.name})")
    for line in text.splitlines():
        if line.lower().startswith("error"):
            raise BenchError(f"{name}: {line.strip()}")
    return figures(text)


def transistor_read(folder, vdd):
    """Access of the short whole-macro read, from its waveforms."""
    settings, cycles = read_schedule(os.path.join(ROOT, "bench/model_read.sched"))
    table = read_table(os.path.join(folder, "model_read", "model_read.dat"))
    result = macro.read_path(table, settings, cycles, vdd)
    if result["read_errors"]:
        raise BenchError(f"model_read: {result['read_errors']} bits read wrong")
    return result


def block_figures(folder, header, netlist):
    """Runs the block benches, at most PARALLEL at a time, one ngspice thread
    each. The two whole-macro runs come first, because they are the longest
    and each holds over 1 GB."""
    cells = defined_cells(netlist)
    waiting = sorted(BLOCKS, key=lambda block: block[0] not in ("model_read", "standby"))
    running = []
    found = {}
    problems = []
    while waiting or running:
        while waiting and len(running) < PARALLEL:
            name, deck, names = waiting.pop(0)
            running.append((name, names, start(name, deck, folder, header, netlist, cells)))
        done = [entry for entry in running if entry[2][0].poll() is not None]
        if not done:
            time.sleep(0.5)
            continue
        running.remove(done[0])
        name, names, (process, log) = done[0]
        try:
            found[name] = finish(name, process, log)
            require(found[name], names, name)
        except BenchError as error:
            problems.append(str(error))
    if problems:
        raise BenchError("; ".join(problems))
    return found


def write_parameters(folder, values):
    path = os.path.join(folder, "model.params")
    with open(path, "w") as handle:
        for name in PARAMETERS:
            handle.write(f"{name} = {values[name]:.6g}\n")
    return path


def read_parameters(path):
    """A model.params file as written above, every parameter required."""
    with open(path) as handle:
        found = figures(handle.read())
    return dict(zip(PARAMETERS, require(found, PARAMETERS, path)))


def plusargs(values):
    return [f"+{name}={values[name]:.9g}" for name in PARAMETERS]


# -------------------------------------------------------------
# Icarus
# -------------------------------------------------------------
def icarus(folder, name, sources, arguments):
    binary = os.path.join(folder, f"{name}.vvp")
    log = os.path.join(folder, f"{name}.log")
    with open(log, "w") as handle:
        status = subprocess.run(["iverilog", "-g2012", "-o", binary]
                                + [os.path.join(ROOT, source) for source in sources],
                                stdout=handle, stderr=subprocess.STDOUT).returncode
        if status != 0:
            raise BenchError(f"{name}: iverilog exited with {status} (see {log})")
        run = subprocess.run(["vvp", "-n", binary] + arguments, cwd=folder,
                             stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
        handle.write(run.stdout)
    if run.returncode != 0 or "FATAL" in run.stdout or "ERROR" in run.stdout:
        raise BenchError(f"{name}: the simulation failed (see {log})")
    return figures(run.stdout)


# -------------------------------------------------------------
# Benches
# -------------------------------------------------------------
def environment():
    try:
        folder = os.environ["SIGNOFF_DIR"]
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        vdd = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError) as error:
        raise BenchError(f"the sign-off environment is incomplete ({error})")
    return folder, header, netlist, vdd


def model_access():
    folder, header, netlist, vdd = environment()
    found = block_figures(folder, header, netlist)
    values = parameters(found, vdd)
    write_parameters(folder, values)
    reference = transistor_read(folder, vdd)
    model = icarus(folder, "model_access", ("model/diem_model.sv", "model/model_access_tb.sv"),
                   plusargs(values))
    access_ns, split_mv, current_ua, errors, violations = require(
        model, ("model_access_ns", "model_split_mv", "model_current_ua", "model_read_errors",
                "model_violations"), "model_access")
    if errors or violations:
        raise BenchError(f"the model read {errors:.0f} words wrong with {violations:.0f} violations")
    return {"model_access_ns": access_ns,
            "transistor_access_ns": reference["access_ns"],
            "error_pct": error_pct(access_ns, reference["access_ns"]),
            "model_split_mv": split_mv,
            "transistor_split_mv": reference["split_mv"],
            "model_current_ua": current_ua}


def bist_bench():
    folder, header, netlist, vdd = environment()
    values = parameters(block_figures(folder, header, netlist), vdd)
    write_parameters(folder, values)
    result = icarus(folder, "bist_bench",
                    ("rtl/diem_bist.sv", "model/diem_model.sv", "bench/bist_tb.sv"), plusargs(values))
    (failures,) = require(result, ("failures",), "bist_bench")
    return {"failures": failures}


BENCHES = {"access": model_access, "bist": bist_bench}


def command(benches, module, arguments):
    """The main of a command bench module: runs the bench that the one
    argument names and prints its figures, one a line."""
    if len(arguments) != 1 or arguments[0] not in benches:
        print(f"usage: python3 -m {module} {'|'.join(benches)}", file=sys.stderr)
        return 2
    try:
        result = benches[arguments[0]]()
    except (BenchError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for key, value in result.items():
        print(f"{key} = {value:.6g}")
    return 0


def main(arguments):
    return command(BENCHES, "diem.model", arguments)


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

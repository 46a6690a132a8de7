# =============================================================
# energy_floor.py  switched-capacitance floor of each block at tt
# =============================================================
import collections
import glob
import os
import re
import subprocess
import sys

import numpy

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
FOLDER = os.path.join(ROOT, "build", "power")
PDK = os.path.join(os.environ["PDK_ROOT"], "sky130A")
CELLS = os.path.join(ROOT, "build", "kit", "sky130_fd_sc_hd__*.spice")
VDD = 1.8
START, STOP, CYCLES = 50e-9, 210e-9, 8
SUPPLIES = {"0", "vss", "vdd", "vdd_macro", "vdd_drv", "vgnd", "vpwr", "vnb", "vpb"}
BLOCKS = ["diem_precharge", "diem_write_driver", "diem_sense_amp", "diem_decoder",
          "diem_delay_chain", "diem_control", "diem"]
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}


# -------------------------------------------------------------
# Netlists
# -------------------------------------------------------------
def number(text):
    match = re.fullmatch(r"([-+0-9.eE]+)(meg|[fpnumk])?", text.lower())
    value = float(match.group(1))
    return value * SCALE[match.group(2)] if match.group(2) else value


def read_subckts(path, subckts):
    lines = []
    for raw in open(path):
        raw = raw.split("$")[0].rstrip()
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        elif raw and not raw.startswith("*"):
            lines.append(raw)
    name = None
    for line in lines:
        words = line.lower().split()
        if words[0] == ".subckt":
            name = words[1]
            subckts[name] = {"ports": words[2:], "lines": []}
        elif words[0] == ".ends":
            name = None
        elif name:
            subckts[name]["lines"].append(words)


def flatten(subckts, name, prefix, mapping, devices, capacitors):
    def net(word):
        if word in mapping:
            return mapping[word]
        return word if word in SUPPLIES else prefix + word

    for words in subckts[name]["lines"]:
        kind = words[0][0]
        params = dict(word.split("=", 1) for word in words if "=" in word)
        plain = [word for word in words if "=" not in word]
        if kind == "c":
            capacitors.append((net(plain[1]), net(plain[2]), number(plain[3])))
        elif kind == "x" and plain[-1].startswith("sky130_fd_pr__"):
            devices.append({
                "name": prefix + plain[0],
                "model": plain[-1],
                "nets": [net(word) for word in plain[1:5]],
                "w": number(params["w"]), "l": number(params["l"]),
                "a": [number(params.get(key, "0")) for key in ("ad", "as")],
                "p": [number(params.get(key, "0")) for key in ("pd", "ps")],
            })
        elif kind == "x":
            child = plain[-1]
            inner = dict(zip(subckts[child]["ports"], [net(word) for word in plain[1:-1]]))
            flatten(subckts, child, prefix + plain[0] + ".", inner, devices, capacitors)


def group(name):
    parts = name.split(".")
    if parts[0] != "xdut":
        return "bench"
    if parts[1] == "xcontrol" and len(parts) > 2:
        return "xcontrol." + re.sub(r"[0-9]+$", "", parts[2])
    return re.sub(r"[0-9]+$", "", parts[1]) if len(parts) > 2 else "top"


# -------------------------------------------------------------
# Device capacitance from the kit's models
# -------------------------------------------------------------
# Every distinct gate and every distinct junction is ramped from 0 V to vdd
# in 1 ns, and the charge that its source delivers gives its effective
# capacitance. A gate is measured twice: with drain and source on the rail
# that lets its channel form, and on the other rail, where only overlap and
# depletion charge are left. The second figure is used for every device
# whose source is not on a supply (stacks, pass gates, the input pair),
# because such a channel forms only part of the time.
def measure_caps(devices):
    gates = sorted({(d["model"], d["w"], d["l"]) for d in devices})
    junctions = sorted({(d["model"], d["w"], d["l"], d["a"][k], d["p"][k])
                        for d in devices for k in (0, 1)})
    deck = [f"device capacitance at tt",
            f".lib {PDK}/libs.tech/combined/sky130.lib.spice tt",
            ".temp 27", f"vhigh high 0 {VDD}"]
    for index, (model, w, l) in enumerate(gates):
        rail, other = ("high", "0") if "pfet" in model else ("0", "high")
        body = rail
        deck.append(f"vg{index} g{index} 0 pwl(0 0 1n {VDD})")
        deck.append(f"xg{index} {rail} g{index} {rail} {body} {model} w={w} l={l}")
        deck.append(f"vh{index} h{index} 0 pwl(0 0 1n {VDD})")
        deck.append(f"xh{index} {other} h{index} {other} {body} {model} w={w} l={l}")
    for index, (model, w, l, area, perimeter) in enumerate(junctions):
        rail = "high" if "pfet" in model else "0"
        deck.append(f"vj{index} j{index} 0 pwl(0 0 1n {VDD})")
        deck.append(f"xj{index} j{index} {rail} {rail} {rail} {model} w={w} l={l} "
                    f"ad={area} pd={perimeter} as=0 ps=0")
    deck += [".tran 5p 1.2n", ".control", "set num_threads=1", "run"]
    for index in range(len(gates)):
        deck.append(f"meas tran qg{index} integ i(vg{index}) from=0 to=1.2n")
        deck.append(f'echo "g {index} $&qg{index}" >> caps.txt')
        deck.append(f"meas tran qh{index} integ i(vh{index}) from=0 to=1.2n")
        deck.append(f'echo "h {index} $&qh{index}" >> caps.txt')
    for index in range(len(junctions)):
        deck.append(f"meas tran qj{index} integ i(vj{index}) from=0 to=1.2n")
        deck.append(f'echo "j {index} $&qj{index}" >> caps.txt')
    deck += [".endc", ".end"]
    with open(os.path.join(FOLDER, "caps.sp"), "w") as out:
        out.write("\n".join(deck) + "\n")
    if os.path.exists(os.path.join(FOLDER, "caps.txt")):
        os.remove(os.path.join(FOLDER, "caps.txt"))
    subprocess.run(["ngspice", "-b", "caps.sp"], cwd=FOLDER, check=True,
                   stdout=subprocess.DEVNULL, stderr=subprocess.DEVNULL)
    gate_cap, off_cap, junction_cap = {}, {}, {}
    for line in open(os.path.join(FOLDER, "caps.txt")):
        kind, index, charge = line.split()
        value = abs(float(charge)) / VDD
        if kind == "g":
            gate_cap[gates[int(index)]] = value
        elif kind == "h":
            off_cap[gates[int(index)]] = value
        else:
            junction_cap[junctions[int(index)]] = value
    return gate_cap, off_cap, junction_cap


# -------------------------------------------------------------
# Swing of every net in the supply_current window
# -------------------------------------------------------------
def read_raw(path):
    with open(path, "rb") as raw:
        data = raw.read()
    head, body = data.split(b"Binary:\n", 1)
    text = head.decode()
    count = int(re.search(r"No\. Variables:\s*(\d+)", text).group(1))
    points = int(re.search(r"No\. Points:\s*(\d+)", text).group(1))
    listing = text.split("Variables:")[-1].strip().splitlines()
    names = [line.split()[1].lower() for line in listing[:count]]
    values = numpy.frombuffer(body, dtype=numpy.float64, count=count * points)
    return names, values.reshape(points, count)


# A rise counts once the net has gone from below 30% to above 70% of vdd,
# from its lowest point before to its highest point after. Bumps that
# coupling puts on a net and takes back cost the supply nothing and are
# left out.
def net_rise(names, values):
    time = values[:, 0]
    window = (time >= START) & (time <= STOP)
    rise = {}
    for column, name in enumerate(names[1:], start=1):
        name = re.sub(r"^v\((.*)\)$", r"\1", name)
        if "#branch" in name:
            continue
        wave = values[window, column]
        total, high, low, peak = 0.0, wave[0] > VDD / 2, wave[0], wave[0]
        for volts in wave:
            if high:
                peak = max(peak, volts)
                if volts < 0.3 * VDD:
                    total += peak - low
                    high, low = False, volts
            else:
                low = min(low, volts)
                if volts > 0.7 * VDD:
                    high, peak = True, volts
        if high and peak > low:
            total += peak - low
        rise[name] = total
    return rise


def run_waves():
    if not os.path.exists(os.path.join(FOLDER, "supply.sp")):
        sys.exit("error: build/power/supply.sp is missing, run make power-split first")
    with open(os.path.join(FOLDER, "supply.sp")) as source:
        deck = source.read()
    deck = deck.replace(f"{FOLDER}/diem_control.spice", f"{ROOT}/spice/diem_control.spice")
    deck = deck.replace(f"{FOLDER}/diem.spice", f"{ROOT}/spice/diem.spice")
    body = deck.split(".control")[0]
    body += ".control\nset num_threads=1\nset filetype=binary\nrun\nwrite waves.raw\n.endc\n.end\n"
    with open(os.path.join(FOLDER, "waves.sp"), "w") as out:
        out.write(body)
    subprocess.run(["ngspice", "-b", "waves.sp"], cwd=FOLDER, check=True,
                   stdout=open(os.path.join(FOLDER, "waves.log"), "w"), stderr=subprocess.STDOUT)


# -------------------------------------------------------------
# Account
# -------------------------------------------------------------
def main():
    subckts = {}
    cells = sorted(glob.glob(CELLS))
    if not cells:
        sys.exit("error: the extracted kit cells are missing (make kit-cells)")
    for path in cells:
        read_subckts(path, subckts)
    read_subckts(os.path.join(ROOT, "build", "extracted", "diem_array.spice"), subckts)
    for block in BLOCKS:
        read_subckts(os.path.join(ROOT, "spice", block + ".spice"), subckts)
    harness = {"ports": [], "lines": []}
    subckts["harness"] = harness
    with open(os.path.join(ROOT, "bench", "harness.spice")) as source:
        text = re.sub(r"\n\+", " ", source.read())
    for line in text.splitlines():
        if line.lower().startswith("x"):
            harness["lines"].append(line.lower().split())
    devices, capacitors = [], []
    flatten(subckts, "harness", "", {}, devices, capacitors)

    gate_cap, off_cap, junction_cap = measure_caps(devices)
    capacitance = collections.defaultdict(float)
    owner = {}
    for device in devices:
        drain, gate, source, _ = device["nets"]
        shape = (device["model"], device["w"], device["l"])
        grounded = source in SUPPLIES or drain in SUPPLIES
        capacitance[gate] += gate_cap[shape] if grounded else off_cap[shape]
        for k, terminal in enumerate((drain, source)):
            key = (device["model"], device["w"], device["l"], device["a"][k], device["p"][k])
            capacitance[terminal] += junction_cap[key]
            other = source if k == 0 else drain
            if "pfet" in device["model"] and (terminal not in owner or other in SUPPLIES):
                owner[terminal] = group(device["name"])
    for first, second, value in capacitors:
        capacitance[first] += value
        capacitance[second] += value

    if "--reuse" not in sys.argv or not os.path.exists(os.path.join(FOLDER, "waves.raw")):
        run_waves()
    names, values = read_raw(os.path.join(FOLDER, "waves.raw"))
    rise = net_rise(names, values)

    floors = collections.defaultdict(float)
    nets = collections.defaultdict(list)
    period = (STOP - START) / CYCLES
    for name, farads in capacitance.items():
        if name in SUPPLIES or name not in rise:
            continue
        block = owner.get(name, group(name))
        if block == "bench":
            continue
        current = farads * rise[name] / (STOP - START)
        floors[block] += current
        nets[block].append((current, name, farads, rise[name] / VDD / CYCLES))
    with open(os.path.join(FOLDER, "floor.txt"), "w") as out:
        for block in sorted(floors):
            out.write(f"floor {block} {floors[block] * 1e6:.2f}\n")
        for block in sorted(nets):
            for current, name, farads, activity in sorted(nets[block], reverse=True):
                if current > 0.05e-6:
                    out.write(f"net {block} {name} {farads * 1e15:.2f}fF "
                              f"{activity:.2f}/cycle {current * 1e6:.2f}uA\n")
    measured = collections.defaultdict(float)
    split = os.path.join(FOLDER, "supply.txt")
    if os.path.exists(split):
        for line in open(split):
            _, label, value = line.split()
            label = re.sub(r"[0-9]+$", "", label.replace("v_", ""))
            measured[label] += abs(float(value))
    control = sum(value for block, value in floors.items() if block.startswith("xcontrol."))
    floors["xcontrol"] = control
    order = ["xcontrol", "xdecoder", "xsense", "xchain", "xpre", "xwrite", "xarray"]
    order += sorted(block for block in floors if block.startswith("xcontrol."))
    print(f"supply current and floor at tt (uA, {period * 1e9:.0f} ns cycle)")
    print(f"  {'block':22s} {'measured':>9s} {'floor':>9s} {'excess':>9s}")
    for block in order:
        now = measured.get(block, 0.0) * 1e6
        print(f"  {block:22s} {now:9.2f} {floors[block] * 1e6:9.2f} "
              f"{now - floors[block] * 1e6:9.2f}")
    total = sum(value for block, value in floors.items() if block != "xcontrol")
    print(f"  {'total':22s} {measured.get('total', 0.0) * 1e6:9.2f} {total * 1e6:9.2f}")


if __name__ == "__main__":
    main()

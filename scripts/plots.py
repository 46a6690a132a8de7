# =============================================================
# plots.py  datasheet curves from the benches
# =============================================================
import datetime
import math
import os
import re
import resource
import shlex
import statistics
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

try:
    import matplotlib
except ImportError:
    sys.exit("error: matplotlib is missing, install it with python3 -m pip install matplotlib")

matplotlib.use("Agg")
import matplotlib.pyplot as pyplot
import matplotlib.ticker as ticker

from diem.butterfly import CurveError, read_folder, read_snm
from diem.model import read_parameters
from diem.waves import BenchError

CONFIG  = "signoff/diem.toml"
RUNS    = "build/plots"
IMAGES  = "doc"
RECORD  = "build/plots/record.txt"
LAYOUT  = "build/layout/diem_array.gds"
CORES   = 3
WIDTH   = 6.4
HEIGHT  = 4.2
DPI     = 100
COLOURS = {"tt": "tab:blue", "ss": "tab:red", "ff": "tab:green", "sf": "tab:purple", "fs": "tab:orange"}

SCHEMATIC = "Schematic cell"
EXTRACTED = "Extracted array, schematic periphery"
MODEL     = "Model, energies from a short read and write of the extracted array"

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
HEADER = re.compile(rf"^\* run at (\w+), ({NUMBER}) V, ({NUMBER}) C\b")
VALUE  = re.compile(rf"^(\w+) = ({NUMBER})\s*$")


class PlotError(Exception):
    pass


# -------------------------------------------------------------
# Runs of the sign-off tool
# -------------------------------------------------------------
class Point:
    """One run folder: its conditions from the deck header, its printed figures."""

    def __init__(self, run, label, figures):
        self.run = run
        self.label = label
        self.figures = figures
        self.folder = os.path.join(run.folder, "spec", run.bench, re.sub(r"[^\w.+-]", "_", label))
        deck = os.path.join(self.folder, "run.sp")
        if os.path.isfile(deck):
            with open(deck, encoding="utf-8") as stream:
                text = stream.read()
            match = HEADER.match(text)
            if not match:
                raise PlotError(f"{deck}: no '* run at' header line")
            self.corner, self.vdd, self.temp = match[1], float(match[2]), float(match[3])
        else:
            # A command bench has no deck of its own, only the corner's header.
            deck = os.path.join(self.folder, "header.spice")
            try:
                with open(deck, encoding="utf-8") as stream:
                    text = stream.read()
            except OSError as error:
                raise PlotError(f"{run.bench} {label}: {error}") from None
            corner = re.match(r"^\* (\w+)", text)
            vdd = re.search(rf"(?m)^\.param vdd=({NUMBER})", text)
            temp = re.search(rf"(?m)^\.temp ({NUMBER})", text)
            if not (corner and vdd and temp):
                raise PlotError(f"{deck}: no corner, vdd or temperature")
            self.corner, self.vdd, self.temp = corner[1], float(vdd[1]), float(temp[1])
        seed = re.search(r"(?m)^\.option seed=(\d+)", text)
        self.seed = int(seed[1]) if seed else None

    @property
    def where(self):
        return f"{self.corner} {self.vdd:g} V {self.temp:g} C"

    def figure(self, name):
        if name not in self.figures:
            raise PlotError(f"{self.run.bench} {self.label}: no figure {name} (printed: {sorted(self.figures) or 'none'})")
        if self.figures[name] is None:
            raise PlotError(f"{self.run.bench} {self.label}: {name} has no finite value")
        return self.figures[name]


class Run:
    def __init__(self, command, folder, bench, output, seconds):
        self.command = command
        self.folder = folder
        self.bench = bench
        self.seconds = seconds
        self.points = []
        self.mismatch = {}
        for line in output.splitlines():
            match = re.match(rf"^{re.escape(bench)} (.+?)( mismatch)?: (.*)$", line)
            if not match:
                continue
            figures = {}
            for word in match[3].split(", "):
                name, _, text = word.partition("=")
                figures[name] = text
            if match[2]:
                self.mismatch[match[1]] = figures
            else:
                self.points.append(Point(self, match[1], {name: parsed(text) for name, text in figures.items()}))

    def point(self, corner, vdd=None, temp=None):
        """The one run at this corner whose header gives this supply and temperature."""
        found = [point for point in self.points if point.corner == corner
                 and (vdd is None or math.isclose(point.vdd, vdd, abs_tol=1e-6))
                 and (temp is None or math.isclose(point.temp, temp, abs_tol=1e-6))]
        if len(found) != 1:
            raise PlotError(f"{len(found)} runs of {self.bench} at {corner}, vdd {vdd}, temp {temp}; one expected")
        return found[0]

    def samples(self, label, name, count):
        """One value of the figure from each mismatch sample's logs."""
        folders = os.path.join(self.folder, "spec", self.bench)
        stem = re.sub(r"[^\w.+-]", "_", label) + "_sample_"
        values = []
        for sample in range(1, count + 1):
            found = []
            for log in ("run.log", "post.log"):
                path = os.path.join(folders, f"{stem}{sample}", log)
                if not os.path.isfile(path):
                    continue
                with open(path, encoding="utf-8", errors="replace") as stream:
                    found += [float(match[2]) for match in map(VALUE.match, stream) if match and match[1] == name]
            if len(found) != 1 or not math.isfinite(found[0]):
                raise PlotError(f"{self.bench} {label} sample {sample}: {len(found)} values of {name}, one expected")
            values.append(found[0])
        return values

    @property
    def shown(self):
        """The command without the output folder and core count, for a footnote."""
        words, kept, skip = self.command, [], False
        for word in words:
            if skip:
                skip = False
            elif word in ("--out", "-j"):
                skip = True
            else:
                kept.append(word)
        return shlex.join(kept)


def need_layout():
    if not os.path.isfile(LAYOUT):
        raise PlotError(f"{LAYOUT} is missing, run make layout first")


def parsed(text):
    if not re.fullmatch(NUMBER, text):
        return None
    value = float(text)
    return value if math.isfinite(value) else None


def simulate(name, tag, bench, options):
    """One signoff sim command into build/plots/NAME/TAG, failing on any fault."""
    folder = os.path.join(RUNS, name, tag)
    command = ["signoff", "sim", CONFIG, bench, *options, "-j", str(CORES), "--out", folder]
    print(shlex.join(command), flush=True)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    try:
        done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    except OSError as error:
        raise PlotError(f"{shlex.join(command)}: {error}") from None
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    seconds = after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime

    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(folder, "signoff.log"), "w", encoding="utf-8") as stream:
        stream.write(done.stdout + done.stderr)
    sys.stdout.write(done.stdout)
    if done.returncode != 0:
        sys.stderr.write(done.stderr)
        raise PlotError(f"{shlex.join(command)} exited with {done.returncode}; see {folder}/signoff.log")
    return Run(command, folder, bench, done.stdout, seconds)


# -------------------------------------------------------------
# Figure layout
# -------------------------------------------------------------
def new_figure(columns=1):
    figure, axes = pyplot.subplots(1, columns, figsize=(WIDTH, HEIGHT), dpi=DPI)
    for one in (axes if columns > 1 else [axes]):
        one.grid(True, color="0.85", linewidth=0.6)
        one.tick_params(labelsize=8)
    return figure, axes


def finish(figure, name, title, netlist, runs):
    """Title, footnote with the commands, and the PNG in doc."""
    figure.suptitle(title, fontsize=10)
    lines = [netlist + "."] + [run.shown for run in runs]
    figure.text(0.01, 0.01, "\n".join(lines), fontsize=6, color="0.35", va="bottom", ha="left", family="monospace")
    figure.tight_layout(rect=(0, 0.025 * (len(lines) + 1), 1, 1))
    path = os.path.join(IMAGES, f"{name}.png")
    figure.savefig(path, dpi=DPI, metadata={"Software": None, "Comment": f"Generated by scripts/plots.py from {RUNS}/{name}."})
    pyplot.close(figure)
    return path


# -------------------------------------------------------------
# Plots
# -------------------------------------------------------------
def read_snm_butterfly(name):
    cases = [("tt", 27), ("sf", 85)]
    runs = [simulate(name, corner, "snm", ["--corner", corner, "--at", f"temp={temp}", "--samples", "0"])
            for corner, temp in cases]

    figure, axes = new_figure()
    lines = []
    for run, (corner, temp) in zip(runs, cases):
        point = run.point(corner, temp=temp)
        snm = point.figure("read_snm_mv")
        curve_q, curve_qb = read_folder(point.folder, point.vdd)

        # The printed margin must belong to the curves drawn.
        again = 1000 * read_snm(curve_q, curve_qb)
        if abs(again - snm) > 0.05:
            raise PlotError(f"{point.folder}: the curves give {again:.2f} mV, the bench printed {snm:.2f} mV")

        colour = COLOURS[corner]
        axes.plot([qb for qb, _ in curve_q], [q for _, q in curve_q], color=colour, linewidth=1.2,
                  label=f"{corner}, {point.vdd:g} V, {point.temp:g} C: read SNM {snm:.0f} mV")
        axes.plot([qb for _, qb in curve_qb], [q for q, _ in curve_qb], color=colour, linewidth=1.2, linestyle="--")
        lines.append((point.where, f"read_snm_mv {snm:.5g}"))

    axes.plot([], [], color="0.3", linewidth=1.2, label="q against forced qb")
    axes.plot([], [], color="0.3", linewidth=1.2, linestyle="--", label="qb against forced q")
    axes.set_xlabel("qb (V)", fontsize=9)
    axes.set_ylabel("q (V)", fontsize=9)
    axes.set_aspect("equal")
    axes.set_xlim(0, 2)
    axes.set_ylim(0, 2)
    axes.legend(fontsize=7, loc="upper left", bbox_to_anchor=(1.03, 1))
    image = finish(figure, name, "Read butterfly of the bitcell, bitlines and word line at vdd", SCHEMATIC, runs)
    return image, SCHEMATIC, runs, lines


def sa_offset_histogram(name):
    count = 100
    run = simulate(name, "ss", "sa_offset", ["--corner", "ss", "--samples", str(count)])
    label = next(iter(run.mismatch), None)
    if label is None or len(run.mismatch) != 1:
        raise PlotError(f"sa_offset printed {len(run.mismatch)} mismatch groups, one expected")
    offsets = run.samples(label, "offset_mv", count)

    # The tool's own summary must span the same values.
    summary = run.mismatch[label].get("offset_mv", "")
    span = re.match(rf"({NUMBER})\.\.({NUMBER})", summary)
    if not span or f"{min(offsets):.5g}" != span[1] or f"{max(offsets):.5g}" != span[2]:
        raise PlotError(f"sa_offset {label}: the samples span {min(offsets):.5g} to {max(offsets):.5g} mV, the tool printed {summary!r}")

    mean = statistics.fmean(offsets)
    sigma = statistics.stdev(offsets)
    samples = [Point(run, f"{label} sample {index}", {}) for index in range(1, count + 1)]
    seeds = [point.seed for point in samples]
    if None in seeds or len(set(seeds)) != count:
        raise PlotError(f"sa_offset {label}: the sample decks do not hold {count} different seeds")

    # Bins of 4 mV on round edges
    width = 4
    edges = list(range(width * math.floor(min(offsets) / width), width * math.ceil(max(offsets) / width) + 1, width))
    steps = 200
    spread = [edges[0] + (edges[-1] - edges[0]) * index / steps for index in range(steps + 1)]
    normal = [count * width * math.exp(-0.5 * ((x - mean) / sigma) ** 2) / (sigma * math.sqrt(2 * math.pi)) for x in spread]

    figure, axes = new_figure()
    axes.set_axisbelow(True)
    axes.hist(offsets, bins=edges, color="tab:blue", alpha=0.6, edgecolor="white",
              label=f"{count} samples, mean {mean:.2f} mV, sigma {sigma:.2f} mV")
    axes.plot(spread, normal, color="tab:red", linewidth=1.2, label="Normal, same mean and sigma")
    axes.set_xlabel("Input offset (mV)", fontsize=9)
    axes.set_ylabel("Samples", fontsize=9)
    axes.legend(fontsize=7, loc="upper left")
    first = samples[0]
    where = f"{first.corner}, {first.vdd:g} V, {first.temp:g} C, seeds {min(seeds)} to {max(seeds)}"
    image = finish(figure, name, f"Sense-amplifier input offset over mismatch, {where}", SCHEMATIC, [run])

    lines = [(f"{point.where} seed {point.seed}", f"offset_mv {value:g}") for point, value in zip(samples, offsets)]
    lines += [(f"{first.where} {count} samples", f"mean_mv {mean:.4g} sigma_mv {sigma:.4g}")]
    return image, SCHEMATIC, [run], lines


def access_supply_temperature(name):
    need_layout()
    supplies = [1.62, 1.8, 1.98]
    temperatures = [-40, 27, 85]
    by_supply = simulate(name, "supply", "read_path",
                         ["--corner", "tt,ss,ff", "--at", "vdd=" + ",".join(f"{v:g}" for v in supplies), "--samples", "0"])
    by_temperature = simulate(name, "temperature", "read_path",
                              ["--corner", "ss,tt", "--at", "vdd=1.62",
                               "--at", "temp=" + ",".join(f"{t:g}" for t in temperatures), "--samples", "0"])

    def access(point):
        if point.figure("read_errors") != 0:
            raise PlotError(f"read_path {point.label}: {point.figure('read_errors'):g} bits read wrong")
        return point.figure("access_ns")

    figure, (left, right) = new_figure(2)
    lines = []
    for corner in ("tt", "ss", "ff"):
        points = [by_supply.point(corner, vdd=vdd) for vdd in supplies]
        if len({point.temp for point in points}) != 1:
            raise PlotError(f"read_path {corner}: the supply runs differ in temperature")
        values = [access(point) for point in points]
        left.plot(supplies, values, marker="o", markersize=3, color=COLOURS[corner], label=f"{corner}, {points[0].temp:g} C")
        lines += [(point.where, f"access_ns {value:.5g}") for point, value in zip(points, values)]
    left.set_xlabel("Supply (V)", fontsize=9)
    left.set_ylabel("Clock edge to dout (ns)", fontsize=9)
    left.legend(fontsize=7)

    for corner in ("ss", "tt"):
        points = [by_temperature.point(corner, vdd=1.62, temp=temp) for temp in temperatures]
        values = [access(point) for point in points]
        right.plot(temperatures, values, marker="o", markersize=3, color=COLOURS[corner], label=f"{corner}, 1.62 V")
        lines += [(point.where, f"access_ns {value:.5g}") for point, value in zip(points, values)]
    right.set_xlabel("Temperature (C)", fontsize=9)
    right.set_ylabel("Clock edge to dout (ns)", fontsize=9)
    right.legend(fontsize=7)

    runs = [by_supply, by_temperature]
    image = finish(figure, name, "Read access against supply and temperature", EXTRACTED, runs)
    return image, EXTRACTED, runs, lines


def standby_temperature(name):
    need_layout()
    temperatures = [-40, 0, 27, 55, 85]
    run = simulate(name, "temperature", "standby",
                   ["--corner", "ff,tt", "--at", "temp=" + ",".join(f"{t:g}" for t in temperatures), "--samples", "0"])

    figure, axes = new_figure()
    lines = []
    currents = []
    for corner in ("ff", "tt"):
        points = [run.point(corner, temp=temp) for temp in temperatures]
        values = [point.figure("standby_na") for point in points]
        currents += values
        if min(values) <= 0:
            raise PlotError(f"standby {corner}: a current of {min(values):g} nA can't be drawn on a log scale")
        axes.plot(temperatures, values, marker="o", markersize=3, color=COLOURS[corner], label=f"{corner}, {points[0].vdd:g} V")
        lines += [(point.where, f"standby_na {value:.5g}") for point, value in zip(points, values)]
    axes.set_yscale("log")
    axes.set_ylim(10 ** math.floor(math.log10(min(currents))), 10 ** math.ceil(math.log10(max(currents))))
    axes.yaxis.set_major_locator(ticker.LogLocator(subs=(1, 2, 5)))
    axes.yaxis.set_major_formatter(ticker.FuncFormatter(lambda value, _: f"{value:g}"))
    axes.yaxis.set_minor_formatter(ticker.NullFormatter())
    axes.grid(True, which="minor", color="0.93", linewidth=0.4)
    axes.set_xlabel("Temperature (C)", fontsize=9)
    axes.set_ylabel("Supply current (nA)", fontsize=9)
    axes.legend(fontsize=7)
    image = finish(figure, name, "Standby current, pd high and clock stopped", EXTRACTED, [run])
    return image, EXTRACTED, [run], lines


def supply_frequency(name):
    """Supply current of the model, reads and writes alternating, against clock frequency."""
    need_layout()
    corners = ["tt", "ss", "ff"]
    run = simulate(name, "model", "model_access", ["--corner", ",".join(corners)])
    frequencies = [1, 2, 5, 10, 20, 50, 100]

    figure, axes = new_figure()
    lines = []
    for corner in corners:
        point = run.point(corner)
        try:
            parameters = read_parameters(os.path.join(point.folder, "model.params"))
        except (BenchError, OSError) as error:
            raise PlotError(str(error)) from None

        # pJ per cycle at f MHz over vdd gives uA; the leakage is in nA.
        energy = (parameters["e_read"] + parameters["e_write"]) / 2
        currents = [f * energy / parameters["vdd"] + parameters["i_leak"] / 1000 for f in frequencies]

        # The model's own figure at 50 MHz must lie on the line.
        printed = point.figure("model_current_ua")
        if abs(currents[frequencies.index(50)] - printed) > 0.01 * printed:
            raise PlotError(f"model_access {corner}: {currents[frequencies.index(50)]:.2f} uA at 50 MHz, the model printed {printed:.2f} uA")

        axes.plot(frequencies, currents, marker="o", markersize=3, color=COLOURS[corner],
                  label=f"{corner}, {point.vdd:g} V, {point.temp:g} C")
        lines += [(f"{point.where} {f:g} MHz", f"current_ua {value:.4g}") for f, value in zip(frequencies, currents)]
    axes.set_xscale("log")
    axes.set_yscale("log")
    axes.xaxis.set_major_formatter(ticker.FuncFormatter(lambda value, _: f"{value:g}"))
    axes.yaxis.set_major_formatter(ticker.FuncFormatter(lambda value, _: f"{value:g}"))
    axes.set_xlabel("Clock frequency (MHz)", fontsize=9)
    axes.set_ylabel("Supply current (uA)", fontsize=9)
    axes.legend(fontsize=7)
    image = finish(figure, name, "Supply current, read and write alternating", MODEL, [run])
    return image, MODEL, [run], lines


# -------------------------------------------------------------
# Record
# -------------------------------------------------------------
def write_entry(name, image, netlist, runs, lines):
    """build/plots/NAME/record.txt, gathered into build/plots/record.txt."""
    width = max(len(where) for where, _ in lines)
    text = [f"{name}  {image}",
            f"  date     {datetime.datetime.now().astimezone().isoformat(timespec='seconds')}",
            f"  netlist  {netlist}"]
    for run in runs:
        text.append(f"  command  {shlex.join(run.command)}")
        text.append(f"  cpu      {run.seconds:.0f} s")
    text += [f"  point    {where:<{width}}  {figures}" for where, figures in lines]
    with open(os.path.join(RUNS, name, "record.txt"), "w", encoding="utf-8") as stream:
        stream.write("\n".join(text) + "\n")


def gather():
    banner = "# " + "=" * 61
    text = [banner, "# record.txt  figures behind the datasheet curves", banner]
    for name in PLOTS:
        path = os.path.join(RUNS, name, "record.txt")
        if os.path.isfile(path):
            with open(path, encoding="utf-8") as stream:
                text += ["", stream.read().rstrip("\n")]
    with open(RECORD, "w", encoding="utf-8") as stream:
        stream.write("\n".join(text) + "\n")


# -------------------------------------------------------------
# Plot table
# -------------------------------------------------------------
PLOTS = {
    "read_snm_butterfly":        read_snm_butterfly,
    "sa_offset_histogram":       sa_offset_histogram,
    "access_supply_temperature": access_supply_temperature,
    "standby_temperature":       standby_temperature,
    "supply_frequency":          supply_frequency,
}


def main(names):
    os.chdir(ROOT)
    unknown = [name for name in names if name not in PLOTS]
    if unknown:
        print(f"error: no plot {', '.join(unknown)}; there are: {', '.join(PLOTS)}", file=sys.stderr)
        return 2
    failed = []
    for name in names or list(PLOTS):
        entry = os.path.join(RUNS, name, "record.txt")
        if os.path.exists(entry):
            os.remove(entry)
        try:
            write_entry(name, *PLOTS[name](name))
        except (PlotError, CurveError) as error:
            print(f"error: {name}: {error}", file=sys.stderr)
            failed.append(name)
        gather()
    if failed:
        print(f"error: no image for {', '.join(failed)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

# =============================================================
# cell_curves.py  analytic cell curves for the tests
# =============================================================
import os


def inverter(threshold, gain, supply):
    """Piecewise-linear inverter, output supply/2 at the threshold, clipped at the rails."""
    return lambda volts: min(supply, max(0.0, supply / 2 - gain * (volts - threshold)))


def write_table(path, names, rows):
    """A file laid out as ngspice's wrdata writes it with wr_vecnames and wr_singlescale."""
    with open(path, "w", encoding="ascii") as stream:
        stream.write(" " + "".join(f"{name:<18}" for name in names) + "\n")
        for row in rows:
            stream.write(" " + "".join(f"{value:<18.10e}" for value in row) + "\n")


def write_butterfly(folder, drive_q, drive_qb, supply, instance="xdut", tag="", step=0.001):
    """vtc_q and vtc_qb files of a cell whose inverters are drive_q (output q) and drive_qb."""
    count = round(supply / step)
    sweep = [supply * index / count for index in range(count + 1)]
    names = ["v-sweep", f"v({instance}.q)", f"v({instance}.qb)"]
    write_table(os.path.join(folder, f"vtc_q{tag}.dat"), names, [(x, drive_q(x), x) for x in sweep])
    write_table(os.path.join(folder, f"vtc_qb{tag}.dat"), names, [(x, x, drive_qb(x)) for x in sweep])

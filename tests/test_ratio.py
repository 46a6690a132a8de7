# =============================================================
# test_ratio.py  ratio bounds, device extraction and onset
# =============================================================
import math
import os
import subprocess
import sys

import pytest

from cell_curves import inverter, write_butterfly, write_table
from diem import ratio

SUPPLY = 1.8
ROOT   = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

CELL = {"xpd1": (0.63, 0.15), "xpd2": (0.63, 0.15), "xax1": (0.42, 0.15), "xax2": (0.42, 0.15),
        "xpu1": (0.42, 0.25), "xpu2": (0.42, 0.25)}


# -------------------------------------------------------------
# Equations
# -------------------------------------------------------------
def test_cell_ratio_floor_known_answer():
    # (1.8 - 1.0)^2 / (2 (1.8 - 0.75) 0.5) = 0.64 / 1.05
    assert ratio.cell_ratio_floor(1.8, 0.5) == pytest.approx(0.609524, rel=1e-5)


def test_cell_ratio_floor_is_zero_when_the_access_device_cuts_off():
    assert ratio.cell_ratio_floor(1.62, 0.86) == 0.0


def test_pullup_ratio_ceiling_known_answer():
    # 3 x 2 (1.8 - 0.75) 0.5 / (1.8 - 0.45)^2 = 3.15 / 1.8225
    assert ratio.pullup_ratio_ceiling(1.8, 0.5, 0.45, 3.0) == pytest.approx(1.728395, rel=1e-5)
    assert ratio.pullup_ratio_ceiling(1.8, 0.5, -0.45, 3.0) == pytest.approx(1.728395, rel=1e-5)


def test_equations_reject_impossible_thresholds():
    with pytest.raises(ratio.RatioError):
        ratio.cell_ratio_floor(1.8, 1.3)
    with pytest.raises(ratio.RatioError):
        ratio.pullup_ratio_ceiling(1.8, 0.5, 1.9, 3.0)


# -------------------------------------------------------------
# Threshold and gain
# -------------------------------------------------------------
def linear_region(threshold, gain, aspect, vds=0.05, degradation=0.05, top=SUPPLY):
    """Id(Vgs) of a square-law device at small Vds, zero below threshold + Vds/2."""
    rows = []
    for index in range(round(top / 0.005) + 1):
        gate = 0.005 * index
        overdrive = gate - threshold
        drain = gain * aspect * vds * (overdrive - vds / 2) / (1 + degradation * overdrive) if overdrive > vds / 2 else 0.0
        rows.append((gate, drain))
    return rows


def test_threshold_and_gain_known_answer():
    threshold, gain = ratio.threshold_and_gain(linear_region(0.7, 200e-6, 2.8), 2.8)
    assert threshold == pytest.approx(0.7, abs=0.003)
    assert gain == pytest.approx(200e-6, rel=0.02)


def test_threshold_and_gain_needs_a_peak():
    rising = [(0.01 * index, (0.01 * index) ** 3) for index in range(100)]
    with pytest.raises(ratio.RatioError):
        ratio.threshold_and_gain(rising, 1.0)


def test_threshold_and_gain_needs_points():
    with pytest.raises(ratio.RatioError):
        ratio.threshold_and_gain(linear_region(0.7, 200e-6, 2.8)[:10], 2.8)


# -------------------------------------------------------------
# Onset
# -------------------------------------------------------------
def test_onset_between_last_hold_and_first_loss():
    points = [(1.5, 0.30), (1.3, 0.20), (1.1, 0.10), (0.9, 0.0), (0.8, 0.0)]
    assert ratio.disturb_onset(points) == pytest.approx(math.sqrt(1.1 * 0.9), rel=1e-9)


def test_onset_without_loss_is_the_last_ratio():
    assert ratio.disturb_onset([(1.5, 0.3), (1.1, 0.1), (0.9, 0.05)]) == 0.9


@pytest.mark.parametrize("points", [
    [(0.8, 0.0), (0.9, 0.0), (1.1, 0.1), (1.5, 0.3)],
    [(1.5, 0.0), (1.1, 0.0), (0.9, 0.0)],
    [(1.5, 0.3), (1.1, 0.0), (0.9, 0.05), (0.8, 0.0)],
])
def test_onset_rejects_bad_sweeps(points):
    with pytest.raises(ratio.RatioError):
        ratio.disturb_onset(points)


# -------------------------------------------------------------
# Run folders
# -------------------------------------------------------------
WIDEN = [1.0, 2.0, 3.0, 3.5, 4.5, 6.0]


def write_sizes(folder, sweep_changes=None, cell_changes=None):
    rows = ["device w_um l_um"]
    for unit, changes in (("xdut", cell_changes or {}), ("xsweep", sweep_changes or {})):
        for device, (width, length) in CELL.items():
            width, length = changes.get(device, (width, length))
            rows.append(f"{unit}.{device} {width} {length}")
    (folder / "sizes.dat").write_text("\n".join(rows) + "\n")


def write_run(folder):
    write_sizes(folder)
    write_table(folder / "nfet_linear.dat", ["v-sweep", "drain"], linear_region(0.7, 200e-6, 0.42 / 0.15))
    write_table(folder / "pfet_linear.dat", ["v-sweep", "drain"], linear_region(0.8, 50e-6, 0.42 / 0.25))
    # Gain 4 / widen, so the cell keeps both states while widen < 4.
    lines = ["trial widen"]
    for trial, widen in enumerate(WIDEN):
        drive = inverter(0.9, 4.0 / widen, SUPPLY)
        write_butterfly(folder, drive, drive, SUPPLY, instance="xsweep", tag=f"_{trial}", step=0.005)
        lines.append(f"{trial} {widen}")
    (folder / "disturb.dat").write_text("\n".join(lines) + "\n")


def post(folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_VDD=str(SUPPLY))
    return subprocess.run([sys.executable, "-m", "diem.ratio"], cwd=ROOT, env=environment, capture_output=True, text=True)


def figures(text):
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in text.splitlines() if " = " in line}


def test_post_known_answer(tmp_path):
    write_run(tmp_path)
    done = post(tmp_path)
    assert done.returncode == 0, done.stderr
    values = figures(done.stdout)
    onset = 1.5 / math.sqrt(3.5 * 4.5)
    assert values["vtn_mv"] == pytest.approx(700, abs=3)
    assert values["vtp_mv"] == pytest.approx(800, abs=3)
    assert values["mobility_ratio"] == pytest.approx(4.0, rel=0.02)
    assert values["cell_ratio"] == pytest.approx(1.5, rel=1e-3)
    assert values["pullup_ratio"] == pytest.approx(0.6, rel=1e-3)
    # 0.16 / 1.05 and 4 x 2 x 0.75 x 0.7 / 1.0^2
    assert values["cell_ratio_floor"] == pytest.approx(0.152381, rel=0.02)
    assert values["pullup_ratio_ceiling"] == pytest.approx(4.2, rel=0.02)
    assert values["disturb_onset_ratio"] == pytest.approx(onset, rel=1e-3)
    assert values["cell_ratio_margin"] == pytest.approx(1.5 / onset, rel=1e-3)
    assert values["pullup_ratio_margin"] == pytest.approx(7.0, rel=0.02)


def assert_fails(done):
    assert done.returncode != 0
    assert " = " not in done.stdout


def test_missing_trial_file_fails(tmp_path):
    write_run(tmp_path)
    os.remove(tmp_path / "vtc_qb_3.dat")
    assert_fails(post(tmp_path))


def test_truncated_device_curve_fails(tmp_path):
    write_run(tmp_path)
    text = (tmp_path / "nfet_linear.dat").read_text()
    (tmp_path / "nfet_linear.dat").write_text(text[:len(text) // 3])
    assert_fails(post(tmp_path))


def test_garbled_sizes_fail(tmp_path):
    write_run(tmp_path)
    (tmp_path / "sizes.dat").write_text((tmp_path / "sizes.dat").read_text().replace("0.63", "O.63", 1))
    assert_fails(post(tmp_path))


def test_sweep_cell_unlike_the_cell_fails(tmp_path):
    write_run(tmp_path)
    write_sizes(tmp_path, sweep_changes={"xpd1": (0.84, 0.15), "xpd2": (0.84, 0.15)})
    assert_fails(post(tmp_path))


def test_lopsided_cell_fails(tmp_path):
    write_run(tmp_path)
    write_sizes(tmp_path, cell_changes={"xpd2": (0.42, 0.15)}, sweep_changes={"xpd2": (0.42, 0.15)})
    assert_fails(post(tmp_path))


def test_trials_out_of_order_fail(tmp_path):
    write_run(tmp_path)
    (tmp_path / "disturb.dat").write_text("trial widen\n0 1\n2 2\n1 3\n")
    assert_fails(post(tmp_path))


def test_missing_environment_fails(tmp_path):
    write_run(tmp_path)
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    done = subprocess.run([sys.executable, "-m", "diem.ratio"], cwd=ROOT, env=environment, capture_output=True, text=True)
    assert_fails(done)

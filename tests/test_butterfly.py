# =============================================================
# test_butterfly.py  read SNM extraction against known curves
# =============================================================
import os
import subprocess
import sys

import pytest

from cell_curves import inverter, write_butterfly
from diem import butterfly

SUPPLY = 1.8
HALF   = SUPPLY / 2
ROOT   = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


# -------------------------------------------------------------
# Margins worked by hand
# -------------------------------------------------------------
# Inverters y = h - g (x - m), clipped to 0..V, with h = V/2. In the lobe
# where q is high the best square has its lower-left corner on the qb
# inverter where that one clips at x = 0, and its upper-right corner on the
# q inverter. Solving the two line equations gives the side
#     s_high = (h (1 - 1/g) + g m_q - m_qb) / (1 + g)
# and by symmetry s_low = (h (1 - 1/g) + g m_qb - m_q) / (1 + g).
# With V = 1.8, g = 4: equal thresholds of 0.9 give 0.675 V in both lobes,
# and m_q = 1.0, m_qb = 0.8 give 0.775 V and 0.575 V.
def curves(threshold_q, threshold_qb, gain=4.0):
    sweep = [SUPPLY * index / 1800 for index in range(1801)]
    drive_q, drive_qb = inverter(threshold_q, gain, SUPPLY), inverter(threshold_qb, gain, SUPPLY)
    return [(x, drive_q(x)) for x in sweep], [(x, drive_qb(x)) for x in sweep]


def test_equal_lobes():
    high, low = butterfly.lobes(*curves(0.9, 0.9))
    assert high == pytest.approx(0.675, abs=1e-4)
    assert low == pytest.approx(0.675, abs=1e-4)


def test_unequal_lobes_q_side_stronger():
    high, low = butterfly.lobes(*curves(1.0, 0.8))
    assert high == pytest.approx(0.775, abs=1e-4)
    assert low == pytest.approx(0.575, abs=1e-4)
    assert butterfly.read_snm(*curves(1.0, 0.8)) == pytest.approx(0.575, abs=1e-4)


def test_unequal_lobes_qb_side_stronger():
    high, low = butterfly.lobes(*curves(0.8, 1.0))
    assert high == pytest.approx(0.575, abs=1e-4)
    assert low == pytest.approx(0.775, abs=1e-4)
    assert butterfly.read_snm(*curves(0.8, 1.0)) == pytest.approx(0.575, abs=1e-4)


def test_sides_in_either_order():
    curve_q, curve_qb = curves(1.05, 0.85, gain=6.0)
    assert butterfly.read_snm(curve_q, curve_qb) == pytest.approx(butterfly.read_snm(curve_qb, curve_q), abs=1e-9)


def test_ideal_inverters_give_half_the_supply():
    assert butterfly.read_snm(*curves(0.9, 0.9, gain=1000.0)) == pytest.approx(HALF * (1 - 1 / 1000), abs=5e-4)


def test_lost_state_gives_zero():
    # gain below 1 leaves one crossing, and the gap outside it is no lobe
    assert butterfly.lobes(*curves(0.9, 0.9, gain=0.8)) == (0.0, 0.0)


def test_one_state_lost_gives_zero():
    # s_low from the formula is negative here, so q can no longer be held low
    assert butterfly.read_snm(*curves(1.7, 0.2)) == 0.0


# -------------------------------------------------------------
# Run folders
# -------------------------------------------------------------
def post(folder, supply=SUPPLY):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_VDD=str(supply))
    return subprocess.run([sys.executable, "-m", "diem.butterfly"], cwd=ROOT, env=environment,
                          capture_output=True, text=True)


def figures(text):
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in text.splitlines() if " = " in line}


def test_post_prints_the_smaller_lobe(tmp_path):
    write_butterfly(tmp_path, inverter(1.0, 4.0, SUPPLY), inverter(0.8, 4.0, SUPPLY), SUPPLY)
    done = post(tmp_path)
    assert done.returncode == 0, done.stderr
    values = figures(done.stdout)
    assert values["read_snm_mv"] == pytest.approx(575.0, abs=1.0)
    assert values["read_snm_high_mv"] == pytest.approx(775.0, abs=1.0)
    assert values["read_snm_low_mv"] == pytest.approx(575.0, abs=1.0)


def test_post_sides_swapped(tmp_path):
    write_butterfly(tmp_path, inverter(0.8, 4.0, SUPPLY), inverter(1.0, 4.0, SUPPLY), SUPPLY)
    done = post(tmp_path)
    assert done.returncode == 0, done.stderr
    assert figures(done.stdout)["read_snm_mv"] == pytest.approx(575.0, abs=1.0)


def cut_lines(path, keep):
    with open(path, encoding="ascii") as stream:
        lines = stream.readlines()
    with open(path, "w", encoding="ascii") as stream:
        stream.writelines(lines[:int(len(lines) * keep)])


def assert_fails(done):
    assert done.returncode != 0
    assert " = " not in done.stdout


def test_truncated_at_a_line_fails(tmp_path):
    write_butterfly(tmp_path, inverter(0.9, 4.0, SUPPLY), inverter(0.9, 4.0, SUPPLY), SUPPLY)
    cut_lines(tmp_path / "vtc_qb.dat", 0.6)
    assert_fails(post(tmp_path))


def test_truncated_inside_a_line_fails(tmp_path):
    write_butterfly(tmp_path, inverter(0.9, 4.0, SUPPLY), inverter(0.9, 4.0, SUPPLY), SUPPLY)
    text = (tmp_path / "vtc_q.dat").read_text()
    (tmp_path / "vtc_q.dat").write_text(text[:len(text) // 2 + 7])
    assert_fails(post(tmp_path))


def test_garbled_number_fails(tmp_path):
    write_butterfly(tmp_path, inverter(0.9, 4.0, SUPPLY), inverter(0.9, 4.0, SUPPLY), SUPPLY)
    lines = (tmp_path / "vtc_q.dat").read_text().splitlines(keepends=True)
    lines[300] = lines[300].replace("e-01", "e-0l", 1)
    (tmp_path / "vtc_q.dat").write_text("".join(lines))
    assert_fails(post(tmp_path))


def test_wrong_header_fails(tmp_path):
    write_butterfly(tmp_path, inverter(0.9, 4.0, SUPPLY), inverter(0.9, 4.0, SUPPLY), SUPPLY, instance="xcell")
    assert_fails(post(tmp_path))


def test_missing_file_fails(tmp_path):
    write_butterfly(tmp_path, inverter(0.9, 4.0, SUPPLY), inverter(0.9, 4.0, SUPPLY), SUPPLY)
    os.remove(tmp_path / "vtc_qb.dat")
    assert_fails(post(tmp_path))


def test_sweep_short_of_the_supply_fails(tmp_path):
    write_butterfly(tmp_path, inverter(0.9, 4.0, SUPPLY), inverter(0.9, 4.0, SUPPLY), SUPPLY)
    assert_fails(post(tmp_path, supply=1.98))


def test_rising_output_fails(tmp_path):
    write_butterfly(tmp_path, lambda x: x, inverter(0.9, 4.0, SUPPLY), SUPPLY)
    assert_fails(post(tmp_path))

# =============================================================
# test_header.py  data-retention voltage against known curves
# =============================================================
import os

import pytest

from cell_curves import inverter, write_table
from diem import butterfly, header


# -------------------------------------------------------------
# Synthetic sweeps
# -------------------------------------------------------------
# Each supply gets two piecewise-linear inverters at mid-supply. A gain
# above 1 leaves two lobes and a gain below 1 one crossing only, so the
# cell keeps its states down to the last supply with a gain above 1.
def write_sweep(folder, gains):
    for millivolts, gain in gains.items():
        supply = millivolts / 1000
        drive = inverter(supply / 2, gain, supply)
        sweep = [supply * index / 60 for index in range(61)]
        names = ["v-sweep", "v(xcell.q)", "v(xcell.qb)"]
        write_table(os.path.join(folder, f"vtc_q_mv{millivolts}"), names, [(x, drive(x), x) for x in sweep])
        write_table(os.path.join(folder, f"vtc_qb_mv{millivolts}"), names, [(x, x, drive(x)) for x in sweep])


GAINS = {500: 6.0, 450: 4.0, 400: 2.5, 350: 1.5, 300: 0.8, 250: 0.5}


def drv(folder):
    return header.retention_voltage(header.scan(folder))


def level_figures(**changes):
    found = {name: 1.0 for name in header.FIGURES}
    found.update(changes)
    return found


# -------------------------------------------------------------
# Known answers
# -------------------------------------------------------------
def test_lowest_supply_with_two_states(tmp_path):
    write_sweep(tmp_path, GAINS)
    assert drv(tmp_path) == pytest.approx(0.35)


def test_files_below_the_loss_are_not_read(tmp_path):
    write_sweep(tmp_path, GAINS)
    (tmp_path / "vtc_q_mv250").write_text("garbled\n")
    assert drv(tmp_path) == pytest.approx(0.35)


def test_scan_stops_at_the_first_loss():
    margins = {500: (0.1, 0.1), 450: (0.05, 0.0), 400: (0.1, 0.1), 350: (0.0, 0.0)}
    assert header.retention_voltage(margins) == pytest.approx(0.5)


def test_either_lobe_loses_the_state():
    high_lost = {500: (0.1, 0.2), 400: (0.0, 0.2)}
    low_lost = {500: (0.2, 0.1), 400: (0.2, 0.0)}
    assert header.retention_voltage(high_lost) == pytest.approx(0.5)
    assert header.retention_voltage(low_lost) == pytest.approx(0.5)


def test_order_of_the_supplies_does_not_matter():
    margins = {300: (0.0, 0.0), 500: (0.2, 0.2), 400: (0.1, 0.1)}
    reversed_margins = dict(sorted(margins.items()))
    assert header.retention_voltage(margins) == pytest.approx(0.4)
    assert header.retention_voltage(reversed_margins) == pytest.approx(0.4)


# -------------------------------------------------------------
# Inputs that must fail
# -------------------------------------------------------------
def test_no_loss_in_the_sweep_fails(tmp_path):
    write_sweep(tmp_path, {500: 6.0, 450: 4.0, 400: 2.5})
    with pytest.raises(header.RetentionError):
        drv(tmp_path)


def test_loss_at_the_top_fails(tmp_path):
    write_sweep(tmp_path, {500: 0.8, 450: 0.5})
    with pytest.raises(header.RetentionError):
        drv(tmp_path)


def test_missing_partner_file_fails(tmp_path):
    write_sweep(tmp_path, GAINS)
    os.remove(tmp_path / "vtc_qb_mv400")
    with pytest.raises(butterfly.CurveError):
        drv(tmp_path)


def test_garbled_number_fails(tmp_path):
    write_sweep(tmp_path, GAINS)
    lines = (tmp_path / "vtc_q_mv450").read_text().splitlines(keepends=True)
    lines[20] = lines[20].replace("e-01", "e-0l", 1)
    (tmp_path / "vtc_q_mv450").write_text("".join(lines))
    with pytest.raises(butterfly.CurveError):
        drv(tmp_path)


def test_level_is_read():
    assert header.read_level(level_figures(vdda_ret_v=1.12)) == pytest.approx(1.12)


def test_missing_figure_fails():
    found = level_figures()
    del found["wake_ns"]
    with pytest.raises(header.RetentionError):
        header.read_level(found)


def test_unmeasured_figure_fails():
    # model.figures keeps a name printed twice with two values as None
    with pytest.raises(header.RetentionError):
        header.read_level(level_figures(vdda_ret_v=None))


def test_level_out_of_range_fails():
    with pytest.raises(header.RetentionError):
        header.read_level(level_figures(vdda_ret_v=-0.2))


# -------------------------------------------------------------
# Half cells that are no inverter any more
# -------------------------------------------------------------
def test_rising_half_cell_is_a_lost_state(tmp_path):
    write_sweep(tmp_path, GAINS)
    sweep = [0.3 * index / 60 for index in range(61)]
    names = ["v-sweep", "v(xcell.q)", "v(xcell.qb)"]
    write_table(os.path.join(tmp_path, "vtc_qb_mv300"), names, [(x, x, x) for x in sweep])
    assert header.lobes_at(tmp_path, 300) == (0.0, 0.0)
    assert drv(tmp_path) == pytest.approx(0.35)


def test_sweep_short_of_the_supply_fails(tmp_path):
    write_sweep(tmp_path, GAINS)
    sweep = [0.29 * index / 60 for index in range(61)]
    names = ["v-sweep", "v(xcell.q)", "v(xcell.qb)"]
    write_table(os.path.join(tmp_path, "vtc_q_mv450"), names, [(x, 0.45 - x, x) for x in sweep])
    with pytest.raises(butterfly.CurveError):
        drv(tmp_path)


def test_states_at_the_rails_keep_their_lobes():
    # both curves meet the rails at the sweep's ends, just off by 0.1 mV
    supply = 0.8
    sweep = [supply * index / 400 for index in range(401)]
    drive = inverter(supply / 2, 8.0, supply)
    curve_q = [(x, min(supply, drive(x)) - 1e-4 * (x == 0)) for x in sweep]
    curve_qb = [(x, drive(x)) for x in sweep]
    high, low = header.hold_lobes(curve_q, curve_qb)
    assert high > 0.3 and low > 0.3

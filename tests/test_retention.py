# =============================================================
# test_retention.py  retention figures on made-up results
# =============================================================
import os

import pytest

from diem import retention
from diem.waves import BenchError

CASES = os.path.join(os.path.dirname(__file__), "cases")
NS = 1e-9


# -------------------------------------------------------------
# Netlist
# -------------------------------------------------------------
def test_header_current_signs():
    terms = retention.header_currents(os.path.join(CASES, "header_netlist.spice"))
    assert terms == ["@m.xdut.xheader.xswitch.msky130_fd_pr__pfet_01v8[id]",
                     "@m.xdut.xheader.xclamp.msky130_fd_pr__nfet_01v8[id]"]


def test_header_missing_fails(tmp_path):
    path = tmp_path / "bare.spice"
    path.write_text(".subckt other a b\n.ends other\n")
    with pytest.raises(BenchError):
        retention.header_currents(str(path))


def test_cell_guesses_set_the_cells_alone():
    nodes = [("xdut.xarray.xr0c0_q", "vdda"), ("xdut.xarray.xr0c0_qb", "vdda"),
             ("xdut.xarray.xr0c1_q", "vdda"), ("xdut.xarray.xr0c1_qb", "vdda"), ("xdut.xsense0.doutb", "vdd")]
    state = {"xdut.xarray.xr0c0_q": 1.62, "xdut.xarray.xr0c0_qb": 0.01,
             "xdut.xarray.xr0c1_q": 0.6, "xdut.xarray.xr0c1_qb": 0.9, "xdut.xsense0.doutb": 1.61}
    assert retention.cell_guesses(state, nodes, 0.9) == {
        "xdut.xarray.xr0c0_q": 0.9, "xdut.xarray.xr0c0_qb": 0.0,
        "xdut.xarray.xr0c1_q": 0.0, "xdut.xarray.xr0c1_qb": 0.9}
    assert retention.cell_guesses(state, nodes, 0.9, "xdut.") == {
        "xarray.xr0c0_q": 0.9, "xarray.xr0c0_qb": 0.0, "xarray.xr0c1_q": 0.0, "xarray.xr0c1_qb": 0.9}


def test_storage_nodes_of_cells_latches_and_sr_stages():
    nodes = retention.storage_nodes(os.path.join(CASES, "header_netlist.spice"), 2, 2)
    assert ("xdut.xarray.xr1c1_qb", "vdda") in nodes
    assert ("xdut.xcontrol.xff_a0.a_891_413", "vdd") in nodes
    assert ("xdut.xcontrol.xq0.a_713_21", "vdd") in nodes
    assert ("xdut.xsense1.doutb", "vdd") in nodes
    assert not any(".xinv." in node for node, _ in nodes)
    assert len(nodes) == 8 + 4 + 2 + 4 + 4


def test_storage_nodes_of_the_controls_own_registers():
    nodes = retention.storage_nodes(os.path.join(CASES, "header_netlist.spice"), 2, 2)
    assert ("xdut.xcontrol.xff_we.m", "vdd") in nodes
    assert ("xdut.xcontrol.xff_we.s", "vdd") in nodes
    assert ("xdut.xcontrol.xdata0.x", "vdd") in nodes
    assert ("xdut.xcontrol.xaddr0.m", "vdd") in nodes
    # ports are named by the net outside the instance
    assert not any(node.endswith((".held", ".q", ".q_b")) for node, _ in nodes)


# -------------------------------------------------------------
# Storage states
# -------------------------------------------------------------
def test_lost_cells_against_the_held_word():
    voltages = {"xdut.xarray.xr0c0_q": 1.19, "xdut.xarray.xr0c1_q": 0.01}
    assert retention.cells_lost(voltages, [0b01], 2, 1.2) == []
    assert retention.cells_lost(voltages, [0b10], 2, 1.2) == [(0, 0), (0, 1)]
    with pytest.raises(BenchError):
        retention.cells_lost(voltages, [0b01, 0b01], 2, 1.2)


def test_nodes_near_middle_use_their_own_supply():
    nodes = [("a", "vdda"), ("b", "vdd"), ("c", "vdd")]
    voltages = {"a": 0.5, "b": 0.5, "c": 1.75}
    # 0.5 V is mid-supply of 1.0 V but 0.4 V from the middle of 1.8 V
    assert retention.near_middle(voltages, nodes, {"vdd": 1.8, "vdda": 1.0}) == ["a"]
    assert retention.near_middle(voltages, nodes, {"vdd": 1.0, "vdda": 1.8}) == ["b"]


# -------------------------------------------------------------
# Wake-up
# -------------------------------------------------------------
def table(levels):
    time = [index * NS for index in range(len(levels))]
    return time, {"xdut.vdda": levels}


def test_wake_time_is_the_last_time_low():
    # 0.3 V low until 5 ns, 30 mV at 6 ns, within 20 mV from 7 ns
    levels = [1.5] * 6 + [1.77, 1.79, 1.8, 1.8]
    assert retention.wake_time(table(levels), 1.8, 2 * NS, 9 * NS) == pytest.approx(5)
    # a dip after recovery counts as well
    levels = [1.79, 1.5, 1.79, 1.79, 1.7, 1.795, 1.8]
    assert retention.wake_time(table(levels), 1.8, 0.0, 6 * NS) == pytest.approx(5)


def test_wake_time_leaves_out_the_accesses():
    # within 20 mV from 3 ns, then an access from 5 ns dips 30 mV
    levels = [1.5, 1.6, 1.7, 1.79, 1.8, 1.77, 1.8]
    assert retention.wake_time(table(levels), 1.8, 0.0, 5 * NS) == pytest.approx(3)


def test_wake_past_the_first_edge_counts_in_full():
    # still 50 mV low at the first edge, 4 ns, and within 20 mV at 6 ns
    levels = [1.5, 1.6, 1.7, 1.74, 1.75, 1.77, 1.79]
    assert retention.wake_time(table(levels), 1.8, 0.0, 4 * NS) == pytest.approx(6)


def test_wake_time_zero_when_never_low():
    assert retention.wake_time(table([1.79] * 5), 1.8, 0.0, 4 * NS) == 0.0


def test_wake_that_never_ends_fails():
    with pytest.raises(BenchError):
        retention.wake_time(table([1.8, 1.5, 1.5]), 1.8, 0.0, 2 * NS)

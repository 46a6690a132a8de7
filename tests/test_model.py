# =============================================================
# test_model.py  model parameters and the model's equations
# =============================================================
import math
import os
import shutil
import subprocess

import pytest

from diem import model
from diem.waves import BenchError

VDD = 1.8


def resolve(tau, t_sr, split):
    return tau * math.log(VDD / (2 * split)) + t_sr


# -------------------------------------------------------------
# Amplifier constants
# -------------------------------------------------------------
def test_amplifier_constants_known_answer():
    tau, t_sr = model.amplifier_constants(0.05, resolve(0.03, 0.2, 0.05),
                                          0.2, resolve(0.03, 0.2, 0.2), VDD)
    assert tau == pytest.approx(0.03, rel=1e-9)
    assert t_sr == pytest.approx(0.2, rel=1e-9)


def test_amplifier_constants_swapped_splits_fail():
    with pytest.raises(BenchError):
        model.amplifier_constants(0.2, resolve(0.03, 0.2, 0.2), 0.05, resolve(0.03, 0.2, 0.05), VDD)


def test_amplifier_constants_resolve_not_falling_fails():
    with pytest.raises(BenchError):
        model.amplifier_constants(0.05, 0.25, 0.2, 0.30, VDD)


# -------------------------------------------------------------
# Printed figures
# -------------------------------------------------------------
def test_figures_reads_name_value_lines():
    found = model.figures("t_gate = 0.1765\nnoise line\nc_bl = 1.3e1\n")
    assert found == {"t_gate": 0.1765, "c_bl": 13.0}


def test_figures_two_values_refused():
    found = model.figures("t_done = 1.8\nt_done = 1.9\n")
    with pytest.raises(BenchError):
        model.require(found, ("t_done",), "case")


def test_figures_garbled_value_missing():
    found = model.figures("t_done = 1.8ns\nt_latch = 1e999\n")
    with pytest.raises(BenchError):
        model.require(found, ("t_done",), "case")
    with pytest.raises(BenchError):
        model.require(found, ("t_latch",), "case")


# -------------------------------------------------------------
# Agreement
# -------------------------------------------------------------
def test_error_pct_either_side():
    assert model.error_pct(2.2, 2.0) == pytest.approx(10.0)
    assert model.error_pct(1.8, 2.0) == pytest.approx(10.0)
    assert model.error_pct(2.0, 2.2) == pytest.approx(100 * 0.2 / 2.2)


def test_error_pct_without_reference_fails():
    with pytest.raises(BenchError):
        model.error_pct(2.0, 0.0)


# -------------------------------------------------------------
# Parameters from the block benches
# -------------------------------------------------------------
def block_figures():
    return {
        "timing": {"t_gate": 0.18, "t_chain_wl": 0.76, "t_chain_cut": 1.17, "t_chain_sae": 1.05,
                   "t_sae_buf": 0.27, "t_done": 1.86, "t_latch": 0.36},
        "decoder": {"wl_rise_ns": 0.39, "wl_fall_ns": 0.21},
        "column": {"c_bl": 13.2, "i_cell": 128.6},
        "amplifier": {"split_small": 0.05, "split_large": 0.2,
                      "resolve_small": resolve(0.03, 0.2, 0.05),
                      "resolve_large": resolve(0.03, 0.2, 0.2)},
        "offset": {"offset_mv": -0.4},
        "standby": {"standby_na": 6.0},
        "model_read": {"e_read": 3.2, "e_write": 2.4},
    }


def test_parameters_complete():
    values = model.parameters(block_figures(), VDD)
    assert set(values) >= set(model.PARAMETERS)
    assert values["t_decode"] == 0.39
    assert values["offset"] == pytest.approx(0.0004)
    assert values["tau_sa"] == pytest.approx(0.03)


@pytest.mark.parametrize("block", ["timing", "decoder", "column", "amplifier", "offset",
                                   "standby", "model_read"])
def test_parameters_fail_without_a_block(block):
    found = block_figures()
    found[block] = {}
    with pytest.raises(BenchError):
        model.parameters(found, VDD)


def test_parameters_refuse_zero_current():
    found = block_figures()
    found["column"]["i_cell"] = 0.0
    with pytest.raises(BenchError):
        model.parameters(found, VDD)


# -------------------------------------------------------------
# Decks on the sign-off netlist
# -------------------------------------------------------------
def test_prepare_drops_listed_cells_only():
    text = model.prepare("tests/cases/model_deck.sp", "/run/header.spice", "/run/cells.spice",
                         {"diem_array"})
    lines = text.splitlines()
    assert lines[0] == "model deck case"
    assert lines[1:3] == [".include /run/header.spice", ".include /run/cells.spice"]
    assert not any("diem_array.spice" in line for line in lines)
    assert f".include {model.ROOT}/spice/diem.spice" in lines
    assert f".include {model.ROOT}/bench/harness.spice" in lines


# -------------------------------------------------------------
# The model's equations in Icarus
# -------------------------------------------------------------
def compile_model(tmp_path):
    if shutil.which("iverilog") is None:
        pytest.fail("iverilog is not installed")
    binary = str(tmp_path / "model.vvp")
    subprocess.run(["iverilog", "-g2012", "-o", binary,
                    os.path.join(model.ROOT, "model/diem_model.sv"),
                    os.path.join(model.ROOT, "model/model_access_tb.sv")], check=True)
    return binary


def run_model(tmp_path, arguments):
    run = subprocess.run(["vvp", "-n", compile_model(tmp_path)] + arguments,
                         capture_output=True, text=True, cwd=tmp_path)
    return run.returncode, run.stdout + run.stderr


def test_model_access_known_answer(tmp_path):
    values = model.parameters(block_figures(), VDD)
    values.update(t_done=1.0, tau_sa=0.05, t_sr=0.3)
    status, output = run_model(tmp_path, model.plusargs(values))
    assert status == 0, output
    found = model.figures(output)

    t_wl = values["t_gate"] + values["t_chain_wl"] + values["t_decode"]
    t_close = values["t_gate"] + values["t_chain_cut"] + values["t_wl_fall"]
    t_sae = values["t_gate"] + values["t_chain_sae"] + values["t_sae_buf"]
    window = min(t_sae, t_close) - t_wl
    split = VDD * (1 - math.exp(-values["i_cell"] * window / (values["c_bl"] * VDD)))
    regeneration = max(0.0, 0.05 * math.log(VDD / (2 * (split - values["offset"]))))
    resolved = t_sae + regeneration + 0.3
    access = max(resolved, values["t_gate"] + 1.0) + values["t_latch"]
    assert found["model_split_mv"] == pytest.approx(1e3 * split, abs=0.01)
    assert found["model_access_ns"] == pytest.approx(access, abs=1e-3)
    assert found["model_read_errors"] == 0


def test_model_without_a_parameter_stops(tmp_path):
    values = model.parameters(block_figures(), VDD)
    arguments = [argument for argument in model.plusargs(values) if not argument.startswith("+c_bl=")]
    _, output = run_model(tmp_path, arguments)
    assert "c_bl is missing" in output
    assert "model_access_ns" not in output


# -------------------------------------------------------------
# Parameter file
# -------------------------------------------------------------
def test_parameter_file_round_trip(tmp_path):
    values = model.parameters(block_figures(), VDD)
    path = model.write_parameters(str(tmp_path), values)
    again = model.read_parameters(path)
    for name in model.PARAMETERS:
        assert again[name] == pytest.approx(values[name], rel=1e-5)


def test_parameter_file_missing_line_fails(tmp_path):
    path = model.write_parameters(str(tmp_path), model.parameters(block_figures(), VDD))
    with open(path) as handle:
        lines = [line for line in handle if not line.startswith("i_leak")]
    with open(path, "w") as handle:
        handle.writelines(lines)
    with pytest.raises(BenchError):
        model.read_parameters(path)

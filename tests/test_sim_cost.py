# =============================================================
# test_sim_cost.py  ngspice cost table on made-up run folders
# =============================================================
import os
import subprocess

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "scripts", "sim_cost.tcl")
CASE = os.path.join(ROOT, "tests", "cases", "rusage.log")


def write_log(folder, relative, seconds=60, megabytes=1000, expansion=4.0,
              accepted=1000, rejected=20, drop=None):
    with open(CASE) as handle:
        text = handle.read()
    for key, value in (("SECONDS", seconds), ("MEGABYTES", megabytes), ("EXPANSION", expansion),
                       ("ACCEPTED", accepted), ("REJECTED", rejected)):
        text = text.replace(key, str(value))
    if drop:
        text = "\n".join(line for line in text.splitlines() if not line.startswith(drop))
    path = os.path.join(folder, relative)
    os.makedirs(os.path.dirname(path), exist_ok=True)
    with open(path, "w") as handle:
        handle.write(text)


def run(*folders):
    return subprocess.run(["tclsh", SCRIPT, *map(str, folders)], capture_output=True, text=True)


def rows(output):
    """Table rows as lists of cells, header and rule lines left out."""
    found = []
    for line in output.splitlines():
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if line.startswith("|") and cells[0] not in ("Configuration", "---"):
            found.append(cells)
    return found


# -------------------------------------------------------------
# Known answers
# -------------------------------------------------------------
def test_sums_and_worst_by_corner(tmp_path):
    config = tmp_path / "diem"
    write_log(config, "spec/macro_rw/tt/run.log", seconds=60, megabytes=1200, accepted=500, rejected=7)
    write_log(config, "spec/macro_rw/ss/run.log", seconds=240, megabytes=1600, accepted=900, rejected=30)
    write_log(config, "spec/sa_offset/ss_sample_1/run.log", seconds=30, megabytes=300, expansion=0.5)
    write_log(config, "spec/sa_offset/ss_sample_2/run.log", seconds=90, megabytes=250, expansion=0.7)
    result = run(config)
    assert result.returncode == 0, result.stderr
    table = rows(result.stdout)
    assert ["diem", "macro_rw", "ss", "1", "4.0", "4.0", "4.0", "900", "30", "1600"] in table
    assert ["diem", "macro_rw", "tt", "1", "1.0", "1.0", "4.0", "500", "7", "1200"] in table
    assert ["diem", "sa_offset", "ss", "2", "2.0", "1.5", "0.7", "2000", "40", "300"] in table
    assert ["diem", "macro_rw", "2", "5.0", "4.0", "1600"] in table
    assert ["all", "", "4", "7.0", "4.0", "1600"] in table


@pytest.mark.parametrize("first, second", [(90, 30), (30, 90)])
def test_longest_run_either_order(tmp_path, first, second):
    config = tmp_path / "diem"
    write_log(config, "spec/read_path/sf_sample_1/run.log", seconds=first, megabytes=first * 10)
    write_log(config, "spec/read_path/sf_sample_2/run.log", seconds=second, megabytes=second * 10)
    result = run(config)
    assert result.returncode == 0, result.stderr
    assert ["diem", "read_path", "sf", "2", "2.0", "1.5", "4.0", "2000", "40", "900"] in rows(result.stdout)


def test_command_bench_parts(tmp_path):
    config = tmp_path / "diem"
    write_log(config, "spec/model_access/tt/model_read/model_read.log", seconds=180)
    write_log(config, "spec/model_access/tt/timing/timing.log", seconds=6)
    with open(config / "spec/model_access/tt/run.log", "w") as handle:
        handle.write("model_access_ns = 2.39\n")
    result = run(config)
    assert result.returncode == 0, result.stderr
    table = rows(result.stdout)
    assert ["diem", "model_access/model_read", "tt", "1", "3.0", "3.0", "4.0", "1000", "20", "1000"] in table
    assert ["diem", "model_access/timing", "tt", "1", "0.1", "0.1", "4.0", "1000", "20", "1000"] in table
    assert ["diem", "model_access", "2", "3.1", "3.0", "1000"] in table


def test_fault_runs_keep_their_name(tmp_path):
    config = tmp_path / "diem"
    write_log(config, "faults/latch_short/run/spec/sa_resolve/tt/run.log", seconds=120)
    write_log(config, "spec/sa_resolve/tt/run.log", seconds=60)
    result = run(config)
    assert result.returncode == 0, result.stderr
    table = rows(result.stdout)
    assert ["diem", "faults/latch_short/sa_resolve", "1", "2.0", "2.0", "1000"] in table
    assert ["diem", "sa_resolve", "1", "1.0", "1.0", "1000"] in table


# -------------------------------------------------------------
# Missing or garbled input
# -------------------------------------------------------------
@pytest.mark.parametrize("line", ["Total elapsed", "Maximum ngspice", "Accepted", "Rejected",
                                  "Subckt and Param"])
def test_log_without_rusage_line_fails(tmp_path, line):
    config = tmp_path / "diem"
    write_log(config, "spec/standby/tt/run.log")
    write_log(config, "spec/standby/ff/run.log", drop=line)
    result = run(config)
    assert result.returncode != 0
    assert "spec/standby/ff/run.log" in result.stderr


def test_garbled_figure_fails(tmp_path):
    config = tmp_path / "diem"
    write_log(config, "spec/standby/tt/run.log", seconds="5x.2")
    result = run(config)
    assert result.returncode != 0


def test_no_logs_fails(tmp_path):
    (tmp_path / "diem" / "spec").mkdir(parents=True)
    assert run(tmp_path / "diem").returncode != 0
    assert run(tmp_path / "missing").returncode != 0
    assert run().returncode != 0

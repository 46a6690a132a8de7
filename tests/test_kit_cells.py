# =============================================================
# test_kit_cells.py  body capacitors of the extracted kit cells
# =============================================================
import glob
import os
import re

import pytest

from diem import kit_cells
from diem.kit_cells import NetlistError

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASE = os.path.join(ROOT, "tests", "cases", "kit_cell.spice")


def capacitors(text):
    found = {}
    for line in text.splitlines():
        words = line.split()
        if words and words[0].startswith("Cw"):
            found[(words[1], words[2])] = float(words[3])
    return found


# -------------------------------------------------------------
# Merge
# -------------------------------------------------------------
def test_body_capacitors_join_their_rails():
    merged = kit_cells.merge(open(CASE).read())
    assert capacitors(merged) == pytest.approx({
        ("A", "VGND"): 3e-17, ("A", "VPWR"): 9e-17, ("VGND", "VPWR"): 7e-17,
        ("A", "Y"): 9e-17, ("VGND", "n1"): 5e-17})


def test_devices_and_ports_are_kept():
    merged = kit_cells.merge(open(CASE).read()).splitlines()
    assert merged[0] == ".subckt made_up_nand A B VGND VNB VPB VPWR Y"
    devices = [line for line in merged if line.startswith("X")]
    assert len(devices) == 4
    assert devices[1].split()[1:5] == ["Y", "A", "n1", "VNB"]
    assert merged[-1] == ".ends made_up_nand"


def test_unreadable_capacitor_fails():
    text = open(CASE).read().replace("Cw9 A Y 6e-17", "Cw9 A Y 6f")
    with pytest.raises(NetlistError):
        kit_cells.merge(text)
    with pytest.raises(NetlistError):
        kit_cells.merge(open(CASE).read().replace("Cw9 A Y 6e-17", "Cw9 A Y"))


def test_truncated_cell_fails():
    text = open(CASE).read()
    with pytest.raises(NetlistError):
        kit_cells.merge(text.split(".ends")[0])
    with pytest.raises(NetlistError):
        kit_cells.merge(text.replace(" VNB VPB VPWR Y", " VPB VPWR Y", 1))


# -------------------------------------------------------------
# The project's netlists tie every body to its rail
# -------------------------------------------------------------
def kit_ports():
    path = os.path.join(os.environ["PDK_ROOT"], "sky130A", "libs.ref", "sky130_fd_sc_hd",
                        "spice", "sky130_fd_sc_hd.spice")
    ports = {}
    for line in open(path):
        words = line.split()
        if words and words[0].lower() == ".subckt":
            ports[words[1]] = words[2:]
    return ports


def test_every_kit_instance_ties_bodies_to_rails():
    ports = kit_ports()
    files = [path for pattern in ("spice/*.spice", "bench/*.sp", "bench/*.spice", "model/*.sp")
             for path in glob.glob(os.path.join(ROOT, pattern))]
    count = 0
    for path in files:
        text = re.sub(r"\n\+", " ", open(path).read())
        for line in text.splitlines():
            words = [word for word in line.split() if "=" not in word]
            if not words or not words[0].lower().startswith("x"):
                continue
            if not words[-1].startswith("sky130_fd_sc_hd__"):
                continue
            nets = dict(zip(ports[words[-1]], words[1:-1]))
            assert nets["VNB"] == nets["VGND"], f"{path}: {line}"
            assert nets["VPB"] == nets["VPWR"], f"{path}: {line}"
            count += 1
    assert count > 100

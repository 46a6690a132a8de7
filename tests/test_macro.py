# =============================================================
# test_macro.py  whole-macro bench figures on made-up waveforms
# =============================================================
import os

import pytest

from diem import macro
from diem.schedule import read_schedule, stimulus
from diem.waves import BenchError, crossings, read_table, value_at

CASES = os.path.join(os.path.dirname(__file__), "cases")
# The settings that every schedule needs, for the schedule cases below.
HEADER = "period_ns 12\nhigh_ns 6\nfirst_edge_ns 10\nsetup_ns 3\nedge_ps 100\n"
VDD = 1.8
NS = 1e-9
STEP = 0.01 * NS
RAMP = 0.02 * NS


def ramp(time, start, low, high):
    """low before start, high after start plus RAMP, linear between."""
    if time <= start:
        return low
    if time >= start + RAMP:
        return high
    return low + (high - low) * (time - start) / RAMP


def pulse(time, start, stop, low=0.0, high=VDD):
    return ramp(time, start, low, high) if time < stop else ramp(time, stop, high, low)


class Macro:
    """Waveforms of a well-behaved macro running tests/cases/short.sched."""

    def __init__(self, split_r0=0.2, split_r1=0.15, pre_n_fall=3.5, late_addr=0.4,
                 wl_r0=1.0, wl_r1=1.0, gate_fall=7.0):
        self.settings, self.cycles = read_schedule(os.path.join(CASES, "short.sched"))
        self.split = {2: split_r0, 3: split_r1}
        self.wl_rise = {2: wl_r0 * NS, 3: wl_r1 * NS}
        self.pre_n_fall = pre_n_fall * NS
        self.late_addr = late_addr * NS
        self.dout_delay = {2: 2.0 * NS, 3: 2.5 * NS}
        self.gate_fall = gate_fall * NS

    def table(self):
        count = int(57.9 * NS / STEP)
        time = [index * STEP for index in range(count + 1)]
        names = (["clk", "xdut.clk_g", "xdut.sae", "xdut.pre_n", "xdut.en_wl", "xdut.wen",
                  "xdut.xcontrol.we_q", "xdut.xcontrol.q_open"]
                 + [f"dout{i}" for i in range(8)] + [f"xdut.sa{i}" for i in range(8)]
                 + [f"xdut.bl{i}" for i in range(8)] + [f"xdut.blb{i}" for i in range(8)]
                 + [f"xdut.wl{r}" for r in range(8)] + [f"xdut.addr_q{i}" for i in range(3)]
                 + [f"xdut.din_q{i}" for i in range(8)]
                 + [f"xdut.xarray.xr{r}c{c}_q" for r in range(8) for c in range(8)])
        columns = {name: [self.value(name, t) for t in time] for name in names}
        return time, columns

    def active(self, t):
        for index, cycle in enumerate(self.cycles):
            if cycle.edge <= t < cycle.edge + 12 * NS:
                return index, cycle
        return None, None

    def value(self, name, t):
        index, cycle = self.active(t)
        words = {0: 0xA5, 1: 0x5A}
        if name == "clk":
            return sum(pulse(t, c.edge, c.edge + c.high) for c in self.cycles)
        if name == "xdut.clk_g":
            return sum(pulse(t, c.edge + 0.2 * NS, c.edge + c.high) for c in self.cycles)
        if cycle is None:
            if name.startswith(("xdut.bl", "xdut.pre_n")):
                return VDD
            return 0.0
        edge = cycle.edge
        if name == "xdut.pre_n":
            return pulse(t, edge + 0.2 * NS, edge + self.pre_n_fall)
        if name == "xdut.en_wl":
            return pulse(t, edge + 0.8 * NS, edge + 3.0 * NS)
        if name == "xdut.wen":
            return pulse(t, edge + 0.8 * NS, edge + 3.0 * NS) if cycle.op == "W" else 0.0
        if name == "xdut.sae":
            return pulse(t, edge + 1.5 * NS, edge + 3.0 * NS) if cycle.op == "R" else 0.0
        if name == "xdut.xcontrol.q_open":
            return pulse(t, edge + 2.2 * NS, edge + self.gate_fall) if cycle.op == "R" else 0.0
        if name.startswith("xdut.wl"):
            row = int(name[-1])
            rise = edge + self.wl_rise.get(index, 1.0 * NS)
            return pulse(t, rise, edge + 3.0 * NS) if row == cycle.address else 0.0
        if name == "xdut.xcontrol.we_q":
            return VDD if index < 2 else ramp(t, edge + 0.3 * NS, VDD, 0.0) if index == 2 else 0.0
        if name.startswith("xdut.addr_q"):
            bit = int(name[-1])
            previous = self.cycles[index - 1].address if index else 0
            return ramp(t, edge + self.late_addr, VDD * ((previous >> bit) & 1),
                        VDD * ((cycle.address >> bit) & 1))
        if name.startswith("xdut.din_q"):
            return 0.0
        if name.startswith(("xdut.bl", "xdut.blb")):
            column = int(name[-1])
            if cycle.op != "R":
                return VDD
            stored = (words[cycle.address] >> column) & 1
            low_side = "xdut.blb" if stored else "xdut.bl"
            if name[:-1] != low_side:
                return VDD
            drop = self.split[index] / (1.5 * NS)
            return VDD - drop * max(0.0, t - edge)
        if name.startswith(("dout", "xdut.sa")):
            column = int(name[-1])
            level = 0.0
            for number, c in enumerate(self.cycles):
                if c.op == "R" and t >= c.edge + self.dout_delay[number]:
                    level = VDD * ((words[c.address] >> column) & 1)
            return level
        if name.startswith("xdut.xarray"):
            row, column = int(name[14]), int(name[16])
            return VDD * ((words[row] >> column) & 1) if row in words else 0.0
        raise KeyError(name)


# -------------------------------------------------------------
# Crossings and tables
# -------------------------------------------------------------
def test_crossing_of_a_ramp():
    time = [0.0, 1.0, 2.0, 3.0]
    values = [0.0, 2.0, 2.0, 0.0]
    assert crossings(time, values, 0.5) == pytest.approx([0.25, 2.75])
    assert crossings(time, values, 0.5, direction=+1) == pytest.approx([0.25])
    assert crossings(time, values, 0.5, direction=-1) == pytest.approx([2.75])
    assert crossings(time, values, 1.0, start=1.0) == pytest.approx([2.5])


def test_table_reads_and_drops_repeated_scale(tmp_path):
    path = tmp_path / "run.dat"
    path.write_text(" time v(a) time b\n 0 0 0 1\n 1e-9 1.8 1e-9 0\n")
    time, columns = read_table(str(path))
    assert time == [0.0, 1e-9]
    assert sorted(columns) == ["a", "b"]
    assert columns["a"] == [0.0, 1.8]


@pytest.mark.parametrize("text", [
    " time a\n 0 0\n 1e-9\n",
    " time a\n 0 0\n 1e-9 zero\n",
    " time a\n 0 0\n",
    "",
])
def test_bad_tables_fail(tmp_path, text):
    path = tmp_path / "run.dat"
    path.write_text(text)
    with pytest.raises(BenchError):
        read_table(str(path))


def test_missing_table_fails(tmp_path):
    with pytest.raises(BenchError):
        read_table(str(tmp_path / "none.dat"))


# -------------------------------------------------------------
# Schedules
# -------------------------------------------------------------
def test_schedule_times(tmp_path):
    path = tmp_path / "timed.sched"
    path.write_text(HEADER + "W 1 0f high=100\nR 1 low=4 wake=5\nR 2 hold=1\nP pd=2\n")
    _, cycles = read_schedule(str(path))
    assert [round(c.edge / NS, 6) for c in cycles] == [10, 114, 126, 138]
    assert cycles[0].high == pytest.approx(100 * NS)
    assert cycles[1].pd_fall == pytest.approx(109 * NS)
    assert cycles[2].change == pytest.approx(115 * NS)
    assert cycles[1].change == pytest.approx(111 * NS)
    assert cycles[3].pd_rise == pytest.approx(140 * NS)
    assert cycles[0].data == 0x0F


@pytest.mark.parametrize("line", ["W 1", "W 9 00", "R x", "W 1 100", "R 1 slow=2", "X 1"])
def test_bad_schedule_lines_fail(tmp_path, line):
    path = tmp_path / "bad.sched"
    path.write_text(f"{HEADER}{line}\n")
    with pytest.raises(BenchError):
        read_schedule(str(path))


def test_stored_words_are_read_back(tmp_path):
    path = tmp_path / "stored.sched"
    path.write_text(HEADER + "S 3 a5\nS 0 5a\nR 3\nW 3 0f\nR 3\nR 0\n")
    settings, cycles = read_schedule(str(path))
    assert settings["stored"] == {3: 0xA5, 0: 0x5A}
    assert [c.op for c in cycles] == ["R", "W", "R", "R"]
    assert macro.expected_words(settings, cycles) == [0xA5, None, 0x0F, 0x5A]


@pytest.mark.parametrize("lines", ["S 1\nR 1", "S 9 00\nR 1", "S 1 100\nR 1", "S 1 00 7\nR 1",
                                   "R 1\nS 1 00"])
def test_bad_stored_words_fail(tmp_path, lines):
    path = tmp_path / "bad.sched"
    path.write_text(f"{HEADER}{lines}\n")
    with pytest.raises(BenchError):
        read_schedule(str(path))


def test_stimulus_sets_the_largest_step_only_when_asked(tmp_path):
    plain, stepped = tmp_path / "plain.sched", tmp_path / "stepped.sched"
    plain.write_text(HEADER + "W 1 0f\nR 1\n")
    stepped.write_text(HEADER + "max_step_ps 1000\nW 1 0f\nR 1\n")
    assert stimulus(*read_schedule(str(plain)), "plain").splitlines()[-1] == ".tran 20p 34.000n"
    assert stimulus(*read_schedule(str(stepped)), "stepped").splitlines()[-1] == ".tran 20p 34.000n 0 1000p"


@pytest.mark.parametrize("value", ["0", "-20"])
def test_step_that_is_not_positive_fails(tmp_path, value):
    path = tmp_path / "step.sched"
    path.write_text(f"{HEADER}max_step_ps {value}\nR 1\n")
    with pytest.raises(BenchError):
        read_schedule(str(path))


def test_schedule_without_settings_fails(tmp_path):
    path = tmp_path / "bare.sched"
    path.write_text("W 1 00\n")
    with pytest.raises(BenchError):
        read_schedule(str(path))


def test_sixteen_word_schedule(tmp_path):
    path = tmp_path / "wide.sched"
    path.write_text("words 16\nbits 16\nretention 1\n" + HEADER
                    + "S 15 8001\nW 15 ffff ret=2\nR 15 ret_wake=3\n")
    settings, cycles = read_schedule(str(path))
    assert (settings["words"], settings["bits"], settings["address_bits"]) == (16, 16, 4)
    assert settings["stored"] == {15: 0x8001}
    assert cycles[0].ret_rise == pytest.approx(12 * NS)
    assert cycles[1].ret_fall == pytest.approx(19 * NS)
    sources = [line.split()[0] for line in stimulus(settings, cycles, "wide").splitlines()
               if line.startswith("v_")]
    assert "v_ret" in sources and "v_addr3" in sources and "v_din15" in sources
    assert "v_addr4" not in sources and "v_din16" not in sources


def test_retained_start_raises_pd_and_ret(tmp_path):
    path = tmp_path / "retained.sched"
    path.write_text("retention 1\nstart_retained 1\n" + HEADER + "R 1 wake=5 ret_wake=6\n")
    text = stimulus(*read_schedule(str(path)), "retained")
    lines = {line.split()[0]: line for line in text.splitlines() if line.startswith("v_")}
    assert lines["v_pd"].endswith("pwl(0.0000n {vdd} 5.0000n {vdd} 5.1000n 0)")
    assert lines["v_ret"].endswith("pwl(0.0000n {vdd} 4.0000n {vdd} 4.1000n 0)")


@pytest.mark.parametrize("text", ["W 1 0f ret=2\nR 1\n", "words 12\nR 1\n", "words 16\nW 16 00\nR 1\n",
                                  "bits 16\nW 1 10000\nR 1\n", "start_retained 1\nR 1\n"])
def test_bad_wide_schedules_fail(tmp_path, text):
    path = tmp_path / "bad.sched"
    path.write_text(HEADER + text)
    with pytest.raises(BenchError):
        read_schedule(str(path))


# -------------------------------------------------------------
# Figures
# -------------------------------------------------------------
@pytest.fixture(scope="module")
def clean():
    bench = Macro()
    return macro.macro_rw(bench.table(), bench.settings, bench.cycles, VDD)


def test_clean_macro(clean):
    assert clean["read_errors"] == 0
    assert clean["flipped_cells"] == 0
    assert clean["dout_glitches"] == 0
    assert clean["precharge_overlap_ns"] == 0


def test_access_is_the_slower_read(clean):
    # clk crosses half vdd RAMP/2 after the edge; the second read is slower
    assert clean["access_ns"] == pytest.approx(2.5 - 0.01, abs=0.015)
    assert clean["stage_sae_ns"] == pytest.approx(1.5, abs=0.015)


@pytest.mark.parametrize("first, second", [(0.2, 0.15), (0.15, 0.2)])
def test_split_takes_the_smaller_in_either_order(first, second):
    bench = Macro(split_r0=first, split_r1=second)
    result = macro.split(bench.table(), bench.settings, bench.cycles, VDD / 2)
    assert result == pytest.approx(150, abs=3)


@pytest.mark.parametrize("first, second, expected", [(0.2, 0.1, 400), (0.1, 0.2, 300)])
def test_word_line_to_sae_of_the_worst_read(first, second, expected):
    # sae rises 1.5 ns after the edge, the word line of the first read 1.2 ns
    # after it and of the second 1.1 ns, and the read with the smaller split
    # sets the time.
    bench = Macro(split_r0=first, split_r1=second, wl_r0=1.2, wl_r1=1.1)
    result = macro.read_path(bench.table(), bench.settings, bench.cycles, VDD)
    assert result["wl_to_sae_ps"] == pytest.approx(expected, abs=5)


def test_split_slope_at_sae_of_the_worst_read():
    # the falling bitline drops split/1.5 ns, 0.1 V in the second read
    bench = Macro(split_r0=0.2, split_r1=0.1)
    result = macro.read_path(bench.table(), bench.settings, bench.cycles, VDD)
    assert result["split_slope_mv_ps"] == pytest.approx(100 / 1500, rel=0.02)


def test_word_line_peak_is_the_lowest_over_reads():
    bench = Macro()
    time, columns = bench.table()
    edge = bench.cycles[3].edge
    row = bench.cycles[3].address
    columns[f"xdut.wl{row}"] = [min(value, 1.5) if t >= edge else value
                                for t, value in zip(time, columns[f"xdut.wl{row}"])]
    result = macro.read_path((time, columns), bench.settings, bench.cycles, VDD)
    assert result["wl_peak_v"] == pytest.approx(1.5, abs=1e-6)


def test_word_line_that_never_rises_fails():
    bench = Macro(split_r1=0.1)
    time, columns = bench.table()
    columns["xdut.wl1"] = [0.0] * len(time)
    with pytest.raises(BenchError):
        macro.read_path((time, columns), bench.settings, bench.cycles, VDD)


def test_wrong_way_split_is_negative():
    bench = Macro(split_r1=-0.1)
    result = macro.split(bench.table(), bench.settings, bench.cycles, VDD / 2)
    assert result == pytest.approx(-100, abs=3)


def test_bitline_swing():
    # The falling line drops split/1.5 ns for the rest of the cycle: at sae
    # (1.5 ns) it gives the split, at the cycle's end 8 times it.
    bench = Macro(split_r0=0.1, split_r1=0.05)
    time, columns = bench.table()
    # a 0.3 V dip of one high bitline in the first read
    edge = bench.cycles[2].edge
    columns["xdut.bl2"] = [value - (0.3 if edge + 2 * NS <= t < edge + 2.1 * NS else 0.0)
                           for t, value in zip(time, columns["xdut.bl2"])]
    result = macro.bitline_swing((time, columns), bench.settings, bench.cycles, VDD / 2, VDD)
    assert result["read_split_max_mv"] == pytest.approx(100, abs=3)
    assert result["read_low_bitline_v"] == pytest.approx(VDD - 0.8, abs=0.02)
    assert result["read_high_dip_mv"] == pytest.approx(300, abs=1)


def test_latch_setup_is_the_later_read(clean):
    # The SR outputs move 2.0 and 2.5 ns after the edges and the gate falls
    # 7.0 ns after each.
    assert clean["latch_setup_ns"] == pytest.approx(4.5, abs=0.015)


def test_latch_setup_counts_from_the_edge_without_a_move(capsys):
    bench = Macro(gate_fall=3.0)
    time, columns = bench.table()
    second = bench.cycles[3].edge
    for i in range(8):
        held = value_at(time, columns[f"xdut.sa{i}"], second)
        columns[f"xdut.sa{i}"] = [held if t >= second else value
                                  for t, value in zip(time, columns[f"xdut.sa{i}"])]
    result = macro.latch_setup((time, columns), bench.settings, bench.cycles, VDD / 2)
    printed = dict(line.split(": last SR output to q_open fall ")
                   for line in capsys.readouterr().err.splitlines())
    # 1.0 ns after the first read's move, 3.0 ns after the second read's edge
    assert float(printed["cycle 2"].split()[0]) == pytest.approx(1.0, abs=0.015)
    assert float(printed["cycle 3"].split()[0]) == pytest.approx(3.0, abs=0.015)
    assert result == pytest.approx(1.0, abs=0.015)


def test_latch_setup_ignores_moves_after_the_gate_falls():
    bench = Macro(gate_fall=2.3)
    # The second read's move at 2.5 ns comes after its gate falls.
    result = macro.latch_setup(bench.table(), bench.settings, bench.cycles, VDD / 2)
    assert result == pytest.approx(0.3, abs=0.015)


def test_wide_macro_gives_the_latch_setup():
    bench = Macro()
    time, columns = bench.table()
    columns["xdut.vdda"] = [VDD] * len(time)
    result = macro.macro16_rw((time, columns), bench.settings, bench.cycles, VDD)
    assert result["latch_setup_ns"] == pytest.approx(4.5, abs=0.015)


def test_gate_that_never_falls_fails():
    bench = Macro()
    time, columns = bench.table()
    columns["xdut.xcontrol.q_open"] = [0.0] * len(time)
    with pytest.raises(BenchError):
        macro.latch_setup((time, columns), bench.settings, bench.cycles, VDD / 2)


def test_en_wl_margin():
    bench = Macro()
    assert macro.en_wl_margin(bench.table(), bench.settings, bench.cycles, VDD) == pytest.approx(0.4, abs=0.015)
    late = Macro(late_addr=1.1)
    assert macro.en_wl_margin(late.table(), late.settings, late.cycles, VDD) == pytest.approx(-0.3, abs=0.015)


def test_precharge_overlap_counts_each_cycle():
    bench = Macro(pre_n_fall=2.5)
    # word line above half from about 1.0 to 3.0 ns, precharge on from 2.5 ns
    assert macro.precharge_overlap(bench.table(), bench.settings, VDD) == pytest.approx(4 * 0.5, abs=0.1)


def test_wrong_data_counts_bits():
    bench = Macro()
    time, columns = bench.table()
    columns["dout3"] = [VDD - value for value in columns["dout3"]]
    errors = macro.read_errors((time, columns), bench.settings, bench.cycles, VDD / 2)
    assert errors == 2


def test_late_dout_is_read_at_the_sample_time():
    bench = Macro()
    bench.dout_delay[2] = 11.8 * NS
    table = bench.table()
    assert macro.read_errors(table, bench.settings, bench.cycles, VDD / 2) == 4
    settings = dict(bench.settings, sample_ns=11.85)
    assert macro.read_errors(table, settings, bench.cycles, VDD / 2) == 0
    settings = dict(bench.settings, sample_ns=11.75)
    assert macro.read_errors(table, settings, bench.cycles, VDD / 2) == 4


def test_sample_after_the_run_fails():
    bench = Macro()
    settings = dict(bench.settings, sample_ns=12.0)
    with pytest.raises(BenchError):
        macro.read_errors(bench.table(), settings, bench.cycles, VDD / 2)


def test_flipped_cell_is_found():
    bench = Macro()
    time, columns = bench.table()
    columns["xdut.xarray.xr1c4_q"] = [VDD - value for value in columns["xdut.xarray.xr1c4_q"]]
    assert macro.flipped_cells((time, columns), bench.settings, bench.cycles, VDD / 2) == 1


def test_read_path_checks_the_cells():
    bench = Macro()
    assert macro.BENCHES["read_path"](bench.table(), bench.settings, bench.cycles, VDD)["flipped_cells"] == 0
    time, columns = bench.table()
    columns["xdut.xarray.xr0c2_q"] = [VDD - value for value in columns["xdut.xarray.xr0c2_q"]]
    result = macro.BENCHES["read_path"]((time, columns), bench.settings, bench.cycles, VDD)
    assert result["flipped_cells"] == 1
    assert result["read_errors"] == 0


@pytest.mark.parametrize("row", [0, 1])
def test_slice_counts_column_0_of_either_row(row):
    bench = Macro()
    time, columns = bench.table()
    for name in (f"xdut.xarray.xr{row}c0_q", f"xdut.xarray.xr{row}c5_q"):
        columns[name] = [VDD - value for value in columns[name]]
    # the slice holds column 0 alone, so column 5 is not looked at
    assert macro.read_slice16((time, columns), bench.settings, bench.cycles, VDD)["flipped_cells"] == 1


def test_write_path_counts_reads_and_cells():
    bench = Macro()
    assert macro.BENCHES["write_path"](bench.table(), bench.settings, bench.cycles, VDD) == {
        "read_errors": 0, "flipped_cells": 0}
    time, columns = bench.table()
    # two cells of word 0 left as they were before the write, and their two
    # dout lines inverted over both reads
    for column in (1, 6):
        columns[f"xdut.xarray.xr0c{column}_q"] = [VDD - value for value in columns[f"xdut.xarray.xr0c{column}_q"]]
        columns[f"dout{column}"] = [VDD - value for value in columns[f"dout{column}"]]
    result = macro.BENCHES["write_path"]((time, columns), bench.settings, bench.cycles, VDD)
    assert result["flipped_cells"] == 2
    assert result["read_errors"] == 4
    # the slice looks at column 0 alone
    assert macro.BENCHES["write_slice16"]((time, columns), bench.settings, bench.cycles, VDD) == {
        "read_errors": 0, "flipped_cells": 0}


def test_read_path_without_the_cells_fails():
    bench = Macro()
    time, columns = bench.table()
    del columns["xdut.xarray.xr1c3_q"]
    with pytest.raises(BenchError):
        macro.BENCHES["read_path"]((time, columns), bench.settings, bench.cycles, VDD)
    # the model's short read saves no cell and still gives its figures
    assert "flipped_cells" not in macro.BENCHES["model_read"]((time, columns), bench.settings, bench.cycles, VDD)


def test_missing_waveform_fails():
    bench = Macro()
    time, columns = bench.table()
    del columns["xdut.sae"]
    with pytest.raises(BenchError):
        macro.macro_rw((time, columns), bench.settings, bench.cycles, VDD)


def test_supply_droop_counts_from_the_first_edge():
    bench = Macro()
    time, columns = bench.table()
    edge = bench.cycles[0].edge
    # 0.1 V low before the first edge, 30 mV low in the second cycle
    columns["xdut.vdda"] = [VDD - (0.1 if t < edge - NS else 0.03 if 25 * NS < t < 26 * NS else 0.0)
                            for t in time]
    assert macro.supply_droop((time, columns), bench.cycles, VDD) == pytest.approx(30, abs=0.01)


def test_supply_droop_needs_vdda():
    bench = Macro()
    with pytest.raises(BenchError):
        macro.supply_droop(bench.table(), bench.cycles, VDD)


def test_word_line_droop_at_each_rise():
    bench = Macro()
    time, columns = bench.table()
    # wl0 rises at about 1.0 ns into the first cycle, when vdda is 40 mV low;
    # a deeper dip between accesses does not count
    first = bench.cycles[0].edge
    columns["xdut.vdda"] = [VDD - (0.04 if first + 0.9 * NS < t < first + 1.1 * NS
                                   else 0.2 if first + 8 * NS < t < first + 9 * NS else 0.0)
                            for t in time]
    assert macro.word_line_droop((time, columns), bench.settings, bench.cycles, VDD) == \
        pytest.approx(40, abs=0.5)

# DIEM

DIEM is a 64-bit single-port SRAM hard macro in SKY130, organised as 8 words
of 8 bits, for the always-on domain of a power-management chip. It holds trim
codes and a fault log, so it keeps every bit through power-down and never loses
a bit to a read. Every access starts on the rising clock edge and runs as one
self-timed pulse, act, that ends by itself. The delay chain that times act,
the word-line enable and the sense enable discharges through NMOS stacks shaped
like the bitcell's read path, so the sense point follows the cell current
across process, supply and temperature.

```
                +-------------+ clk_g  +--------------+ act  +-----------------+  pre_n  +---------------+
 clk ---------->| clock gate  |---+--->| act, pre_n,  |----->| precharge x8    |-------->| bl, blb x8    |
        cs, pd >| (cs & !pd)  |   |    | en_wl, wen,  |      +-----------------+         +-------+-------+
                +-------------+   |    | sae          |<---- tap_wl, tap_sae, done              |
                                  |    +--+------+----+        (tracking delay chain)           |
                                  v       | en_wl|           +---------+  +--------+   +--------+------+
   addr, din, we --> flip-flops on clk_g --+----> TG enable -->| NAND3 x8|->| WL drv |-->| 8x8 6T array  |
                                  |              + clamps     +---------+  +--------+   +--------+------+
                                  +--> din_q, wen --> write drivers x8 ------------------------->|
                                                 | sae      +--------------------+               |
                                                 +--------->| sense amp + SR x8  |<--------------+
                                                            +---------+----------+
                                                      output latches x8 (dlxtp) ---> dout[7:0]
```

## 1 Results

The table below gives the worst figure of each row over the corners that the
row names, from `signoff run signoff/diem.toml` in the CI run of 2026-12-25
on a clean clone of e70f088 (report in build/signoff/diem/report.json). The
commits since change only this text. Every figure is from the schematic, with
hand-written blocks, kit standard cells and estimated wire loads. Nothing is
drawn or extracted yet. Corners are tt (1.8 V, 27 C), ss (1.62 V, -40 C),
ff (1.98 V, 85 C), sf (1.62 V, -40 C) and fs (1.62 V, 85 C). In the kit's
models sf has the fast NMOS and the slow PMOS.

| Row | Limit | Figure | Where | Status |
|---|---|---|---|---|
| function_tt, function | 0 bits read wrong | 0 | every corner | met |
| read_disturb | 0 cells flipped | 0 | every corner | met |
| read_access | at most 5 ns | 3.58 ns | ss, 85 C (3.53 ns at -40 C) | met |
| bitline_split | at least 110 mV | 900 mV | sf | met |
| sa_offset_sigma | at most 15 mV | 10.1 mV | ss, sigma of 100 samples | met |
| split_margin_mv (goal) | at least 50 mV | 859 mV | split less 4 sigma | met |
| read_snm | at least 120 mV | 241 mV | sf, 85 C | met |
| read_snm_mc_mean | at least 20 mV | 323 mV | tt, mean of 100 samples | met |
| read_snm_mc_spread | at most 0.25 | 0.076 | tt, sigma over mean of 100 samples | met |
| read_snm_mean_minus_4sigma_mv (goal) | at least 20 mV | 225 mV | tt | met |
| write_margin | at least 300 mV | 483 mV | fs, -40 C | met |
| standby_current | at most 1000 nA | 675 nA | ff | met |
| standby_current_stretch | at most 300 nA | 675 nA | ff | stretch, missed |
| supply_current | at most 80 uA | 87.8 uA | tt | open |
| retention_1v0 | 0 cells lost at 1.0 V | 0 | ss | stretch, met |
| model_agreement, bist_* | | not built | | open |
| dout_glitches | 0 | 0 | every corner | met |
| precharge_overlap | 0 ns | 0 ns | every corner | met |
| en_wl_margin | at least 0 ns | 0.22 ns | ff | met |
| modes_read_errors, modes_flipped_cells | 0 | 0 | every corner | met |
| modes_dout_glitches, late_active, modes_precharge_overlap | 0 | 0 | every corner | met |
| cell_ratio_margin | at least 2 | 3.05 | ff | met |
| pullup_ratio_margin | at least 2 | 3.82 | fs | met |
| read_snm_hot_3sigma | at least 120 mV | 150 mV | sf, 85 C, 3 sigma of 100 samples | met |
| wl_rise | at most 0.8 ns | 0.56 ns | ss | met |
| wl_fall | at most 0.5 ns | 0.33 ns | ss | met |
| wrong_lines | 0 | 0 | every corner | met |
| bitline_restore | at most 1 ns | 0.59 ns | ss | met |
| write_ok | at least 1 | 1 | every corner | met |
| write_time | at most 1 ns | 0.21 ns | fs | met |
| resolve_margin | at least 0 ns | 0.052 ns | ff | met |
| chain_reset | at most 1 ns | 0.36 ns | ss | met |
| standby_clocked | at most 1000 nA | 1072 nA | ff, clock at 50 MHz | open |
| standby_clock_gated | 0 clk_g pulses | 0 | every corner, 1 MHz and 50 MHz | met |

The planted fault of the bitcell (tests/faults/pulldown_like_access.patch, a
pull-down sized like the access device) is caught by read_snm_hot_3sigma, which
falls to 47 mV.

Rows still open are listed with their reasons in signoff/pending. DIEM has no
feedback amplifier and no self-biased block, so it has no stability or
start-up figure.

## 2 Timing

An access starts on a rising edge of clk with cs high and pd low. The table
below gives the timing limits, each with the bench that covers it at every
corner.

| Parameter | Value | Bench |
|---|---|---|
| Clock high time | at least 3.5 ns | delay_chain: done 2.76 ns after clk_g at ss, -40 C |
| Clock low time | at least 1 ns | modes: six accesses at a 1 ns low time |
| Setup time of addr, din, we | 0.5 ns | modes: write and read with inputs 0.5 ns before the edge |
| Hold time of addr, din, we | 1.0 ns | modes: write and read with inputs changing 1.0 ns after the edge |
| pd low before the next edge (t_wake) | at least 5 ns | modes: reads 5 ns after pd falls |
| Read access, clk to dout | see section 1 | macro_rw |

The low time must cover the bitline restore (at most 1 ns, the bitline_restore
row) and the reset of the delay chain (the chain_reset row). dout holds the last
word read through writes and power-down.

## 3 Getting started

The project needs ngspice, Tcl, Python 3 with pytest, GNU make and the
`signoff` command, with the SKY130 PDK under `$PDK_ROOT`. `signoff` judges what
the project builds and is not part of it. Its last line is the verdict, and only
`SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item is
on the list in signoff/pending.

| Command | What it does |
|---|---|
| `make` | Builds the generated netlists and runs macro_rw at tt, printing its figures |
| `make test` | What CI runs: checks the generated files, runs pytest, then `signoff run signoff/diem.toml` |
| `bash .ci/run` | Installs the tools and packages, runs `make test` and prints signoff/pending |

One bench at one corner runs with
`signoff sim signoff/diem.toml BENCH --corner tt`.

## 4 Layout of the repository

| Folder | Contents |
|---|---|
| spice/ | One subcircuit a file. diem_array and diem are typed by scripts/gen_array.tcl and scripts/gen_top.tcl |
| bench/ | ngspice testbenches, access schedules (.sched) and the sources typed from them (.stim) |
| diem/ | Python product code: butterfly margin, ratio check, schedules and whole-macro figures |
| signoff/ | diem.toml, the locked limits and the pending list |
| tests/ | pytest cases, inputs in tests/cases/, planted faults in tests/faults/ |
| doc/ | Design review and design notes |

## 5 Simulation time

One macro_rw run at ss, -40 C (32 cycles of 12 ns) takes about 12 minutes of
CPU time. `signoff sim signoff/diem.toml macro_rw sa_resolve --corner ss --at
temp=-40` used 12 min 46 s of user and system time for it and the short
sa_resolve bench together, beside seven other simulations on the 8 cores.

The whole `signoff run signoff/diem.toml` took 38 min of wall time and 248 min
of CPU time on 8 cores, when the modes bench ran at a 20 ps step and took
about 20 minutes a corner.

On an AMD EPYC at 2.0 GHz the CI run of 2026-12-25 on d77f9f4 took 78 min
and failed: the modes runs took over 40 minutes each at the 20 ps step and
signoff stopped them at the bench's limit. A modes run at that step took 48
to 49 minutes there, and a macro_rw run 34 to 37 minutes. The modes bench
now runs at a largest step of 1 ns with trtol=1, which gave the same rows as
the 20 ps step at tt, ff and sf and took 9 to 14 minutes a corner on that
machine (design notes 3.4). The same step on a copy of macro_rw took 15 to
16 minutes at ss but moved the access by up to 37 ps and the split by 29 mV,
so macro_rw keeps the 20 ps step, and its limit in signoff/diem.toml is 60
minutes.

The next CI run of 2026-12-25, on 8c8e58a on a clean clone, ran on an AMD
EPYC at 2.4 GHz. It took 17 min 52 s of wall time and 135 min of CPU time
(user and system), and ended SIGNOFF OPEN. There the seven macro_rw runs
took 10 to 11.5 minutes each, side by side, and the five modes runs 3.7 to
4.4 minutes each.

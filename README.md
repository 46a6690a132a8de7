# DIEM

DIEM is a 64-bit single-port SRAM hard macro in SKY130, organised as 8 words
of 8 bits, for the always-on domain of a power-management chip. It holds trim
codes and a fault log, so it keeps every bit through power-down and never loses
a bit to a read. Every access starts on the rising clock edge and runs as one
self-timed pulse, act, that ends by itself. A delay chain whose stages
discharge through NMOS stacks shaped like the bitcell's read path times the
word-line enable, and the sense enable is started by a replica row in the
decoder: a ninth row that fires in every access through the same gated
address lines and row gate as the word line, and drives a light line of
its own that leads the word lines by their drivers' latency. sae therefore
follows the word line when the decoder's wiring grows, which matters
because the periphery is still a schematic with wire estimates on every
net (design note 7.1), and it fires 0.16 ns (ff) to 0.28 ns (ss) after the word line, with
the split at sae set against the whole error budget of offset and timing
spread (design notes 11.1 and 11.2). A stage later the chain's tap_cut
closes the word line in a read, but the cell empties its bitline within
about 0.25 ns, faster than the word line can fall, so the bitlines still
swing almost fully (design note 7.6). DIEM16, a 16 x 16
variant with a retention header on its array's supply, is given in
section 8.

```
                +-------------+ clk_g  +--------------+ act  +-----------------+  pre_n  +---------------+
 clk ---------->| clock gate  |---+--->| act, pre_n,  |----->| precharge x8    |-------->| bl, blb x8    |
        cs, pd >| (cs & !pd)  |   |    | en_wl, wen,  |      +-----------------+         +-------+-------+
                +-------------+   |    | sae          |<---- tap_wl, tap_sae, tap_cut, done    |
                                  |    +--+------+----+      (delay chain: 3 word-line stages,   |
                                  |       | en_wl|            1 sense stage, 3 done stages)      |
                                  |       |      |                  ^ wl_replica (light line)    |
                                  v       |      |           +------+------------+               |
   addr, we, din -> latches, flop, clk_g  +----> TG enable -->| NAND3 x8 + replica| +-----------+---+
                                  |              + clamps     | WL drivers x9     |->| 8x8 6T array  |
                                  |                           +-------------------+  +-----------+---+
                                  +--> din_q, wen --> write drivers x8 ------------------------->|
                                                 | sae      +--------------------+               |
                                                 +--------->| sense amp + SR x8  |<--------------+
                                                            +---------+----------+
                                                      output latches x8 (dlxtp) ---> dout[7:0]
```

## 1 Results

The table below gives the worst figure of each row over the corners that
the row names, from `signoff run signoff/diem.toml -j 3` as `bash .ci/run`
ran it on a clean clone of 07298f0, 2026-12-28, beside DIEM16's (design
note 13.3; report in build/signoff/diem/report.json). The rows that
failed, supply_current_margin, read_access_margin and
read_access_hot_margin, are rows of the project's own and are on
signoff/pending. The drawn array's rows are from `signoff run
signoff/diem_array.toml` in the same run. The datasheet, doc/datasheet.rst,
gives the same figures with the curves and the model's figures at every
corner. Corners are tt (1.8 V, 27 C), ss (1.62 V, -40 C), ff (1.98 V,
85 C), sf (1.62 V, -40 C) and fs (1.62 V, 85 C). In the kit's models sf
has the fast NMOS and the slow PMOS.

Every whole-macro bench (macro_rw, modes, read_path, write_path, standby,
standby_clocked, supply_current, retention) simulates the extracted array
(Magic, capacitance only) with the schematic periphery and hand-written
blocks. Every kit standard cell, in the control (the enable gate, the
precharge gates and the eight output latches) and in the benches' drivers
and loads, is simulated as Magic extracts it from the kit's own layout,
with each device's junction areas and the cell's internal wiring
(capacitance only, `make kit-cells`), not as the kit's SPICE netlist,
which carries neither (design note 12.1). Each dout drives one kit inv_1
input and no wire. The decoder bench loads each word line with
its eight cells as one cell of eight fingers and with the word line's
extracted wire (design note 8.2). Every net of the periphery carries a
wire estimate from its planned length (design note 7.1), and each bitline
and word line 1 fF for its bridge over the ring. The single-block benches
simulate schematics, with 6.2 fF of bitline wire taken from the
extraction. The column "Netlist" says which. Rows marked margin are the
project's own, with room under the locked limits for the wire that drawing
the periphery will add (plan section 12.1).

| Row | Limit | Figure | Where | Netlist | Status |
|---|---|---|---|---|---|
| function_tt, function | 0 bits read wrong | 0 | every corner | extracted array | met |
| read_disturb | 0 cells flipped | 0 | every corner | extracted array | met |
| short_low_read_errors, short_low_flipped_cells | 0 | 0 | every corner, 3.5 ns high and 1.0 ns low, dout read 5 ns after each edge | extracted array | met |
| short_low_write_errors, short_low_write_cells | 0 | 0 | every corner, eight words of opposite data written back to back at 3.5 ns high and 1.0 ns low, inputs 0.5 ns ahead, then read | extracted array | met |
| read_access | at most 5 ns | 4.05 ns | ss, -40 C, dout into one inv_1 input | extracted array | met |
| read_access_hot | at most 5 ns | 3.73 ns | ss, 85 C, dout into one inv_1 input | extracted array | met |
| read_access_margin | at most 3.6 ns | 4.05 ns | ss, -40 C | extracted array | not met, in signoff/pending |
| read_access_hot_margin | at most 3.6 ns | 3.73 ns | ss, 85 C | extracted array | not met, in signoff/pending |
| bitline_split | at least 110 mV | 897 mV | fs | extracted array | met |
| sa_offset_sigma | at most 15 mV | 10.5 mV | ss, sigma of 100 samples, floating bitlines | schematic | met |
| sa_offset_sigma_margin | at most 12 mV | 10.5 mV | ss, sigma of 100 samples | schematic | met |
| split_margin_mv (goal) | at least 50 mV | 855 mV | split less 4 sigma | both | met |
| read_snm | at least 120 mV | 241 mV | sf, 85 C | schematic | met |
| read_snm_mc_mean | at least 20 mV | 323 mV | tt, mean of 100 samples | schematic | met |
| read_snm_mc_spread | at most 0.25 | 0.076 | tt, sigma over mean of 100 samples | schematic | met |
| read_snm_mean_minus_4sigma_mv (goal) | at least 20 mV | 225 mV | tt | schematic | met |
| write_margin | at least 300 mV | 483 mV | fs, -40 C | schematic | met |
| standby_current | at most 1000 nA | 24.5 nA | ff, clock stopped | extracted array | met |
| standby_current_stretch | at most 300 nA | 24.5 nA | ff, clock stopped | extracted array | stretch, met with the clock stopped; with the clock running at 50 MHz 231 nA (standby_clocked), also inside it |
| supply_current | at most 80 uA | 76.7 uA | tt, checkerboard words written over themselves, each read of a word of opposite data | extracted array | met |
| supply_current_margin | at most 72 uA | 76.7 uA | tt, same pattern | extracted array | not met, in signoff/pending |
| retention_1v0 | 0 cells lost at 1.0 V | 0 | ss | extracted array | stretch, met |
| model_agreement | at most 15% | 0.6% | tt, model against a short read | model and extracted array | met |
| bist_bench | 0 failures | 0 | tt, 15 fault cases and a user access | RTL around the model | met |
| bist_reset | 0 unknown outputs | 0 | after reset, Icarus | RTL | met |
| bist_setup_slack | at least 0 ns | 2.05 ns | slow and fast Liberty, 5% derate | routed engine | met |
| bist_hold_slack | at least 0 ns | 0.101 ns | slow and fast Liberty, 5% derate | routed engine | met |
| bist_route_violations | 0 | 0 | stock flow, sky130hd | routed engine | met |
| dout_glitches | 0 | 0 | every corner | extracted array | met |
| precharge_overlap | 0 ns | 0 ns | every corner | extracted array | met |
| en_wl_margin | at least 0 ns | 0.16 ns | ff | extracted array | met |
| latch_setup | at least 0.48 ns | 2.06 ns | ss | extracted array | met |
| wl_to_sae_sigma | at most 19 ps | 10.2 ps | fs, sigma of 16 samples | extracted array | met |
| split_low_end | at least 560 mV | 1,100 mV | sf, worst of 16 samples | extracted array | met |
| split_low_end_fs | at least 375 mV | 642 mV | fs, worst of 16 samples | extracted array | met |
| modes_read_errors, modes_flipped_cells | 0 | 0 | every corner | extracted array | met |
| modes_dout_glitches, late_active, modes_precharge_overlap | 0 | 0 | every corner | extracted array | met |
| cell_ratio_margin | at least 2 | 3.05 | ff | schematic | met |
| pullup_ratio_margin | at least 2 | 3.82 | fs | schematic | met |
| read_snm_hot_3sigma | at least 120 mV | 150 mV | sf, 85 C, 3 sigma of 100 samples | schematic | met |
| wl_rise | at most 0.8 ns | 0.74 ns | ss | lumped cells, extracted wire | met |
| wl_fall | at most 0.5 ns | 0.40 ns | ss | lumped cells, extracted wire | met |
| wrong_lines | 0 | 0 | every corner | lumped cells, extracted wire | met |
| bitline_restore | at most 1 ns | 0.85 ns | ss | schematic | met |
| write_ok | at least 1 | 1 | every corner | schematic | met |
| write_time | at most 1 ns | 0.18 ns | fs | schematic | met |
| resolve_margin | at least 0 ns | 0.053 ns | ff | schematic | met |
| chain_reset | at most 1 ns | 0.61 ns | ss | schematic | met |
| standby_clocked | at most 1000 nA | 231 nA | ff, clock at 50 MHz | extracted array | met |
| standby_clock_gated | 0 clk_g pulses | 0 | every corner, 1 MHz and 50 MHz | extracted array | met |
| split_time (diem_array) | at most 0.5 ns | 0.053 ns | ss | extracted array | met |

read_access_margin misses its 3.6 ns by 0.45 ns at ss, -40 C and
read_access_hot_margin by 0.13 ns at 85 C, both on signoff/pending with
their attempts (design notes 11.4 and 12.6). A heavier load on dout
lengthens the access: at ss, -40 C, with the kit cells' junctions and
wiring simulated, 72 fF more on each dout, which brings it to about the
output latch's own Liberty limit (max_capacitance 0.076 pF for dlxtp_1 in
the kit's ss, -40 C, 1.60 V Liberty), took macro_rw's access to 5.01 ns
on 5de244c, over the 5 ns limit (design note 12.9). resolve_margin holds by 53 ps at
ff. sae fires 0.16 to 0.28 ns after the word line reaches half supply: in
read_path's 16 mismatch samples the time is 214 to 245 ps at sf and 228
to 260 ps at fs, 9.9 and 10.2 ps sigma (wl_to_sae_ps), and the split at
sae grows by up to 4.6 mV a picosecond at sf and 3.3 at fs
(split_slope_mv_ps). The error budget at sae takes the largest spread
that wl_to_sae_sigma has read, 21.1 ps on an earlier netlist: 4 x
11.0 mV of offset, 50 mV and 4 x 21.1 ps at the slope, 560 mV at sf and
375 mV at fs, which split_low_end and split_low_end_fs hold (design note
11.2). A read still swings the bitlines almost fully. In macro_rw of the
same run the split at sae over every read is 897 mV (fs) to 1,396 mV
(ff), the falling bitline ends between -0.05 and -0.04 V, and the other
bitline dips 454 mV (ss) to 646 mV (ff) below vdd as the amplifiers fire
(read_split_max_mv, read_low_bitline_v and read_high_dip_mv). The word
line reaches at least vdd in every read at every corner (wl_peak_v), so
tap_cut closes it only after it is up. The energy of one cycle, a read
and a write alternating at 50 MHz at tt with the pattern of the table, is
2.76 pJ (supply_current, energy_per_cycle_pj). Data that flips its word
in every write draws more.

The drawn array passes DRC (KLayout and Magic, zero errors) and LVS (600
devices and 26 ports match). Its area and pitch are given in section 2.

Four planted faults are caught. The bitcell's pull-down sized like the
access device (tests/faults/pulldown_like_access.patch) takes
read_snm_hot_3sigma below its limit. The sense amplifier's latch pairs drawn
at L=1 (tests/faults/latch_at_unit_length.patch) fail resolve_margin and
raise the model's regeneration time constant tau_sa from 0.026 ns to
0.94 ns at tt (design note 5.4). A bitline via left out of the drawn cell
(tests/faults/bitline_via_left_out.patch) fails LVS. The self-test engine
launching on the rising edge (tests/faults/bist_rising_launch.patch) breaks
the macro's hold time in every access and fails bist_bench. In the run
above the first, second and fourth gave read_snm_hot_3sigma 46.6 mV,
resolve_margin -2.45 ns at fs and 15 bist_bench failures, and the third
an LVS mismatch in `signoff run signoff/diem_array.toml` on the same
clone.

Every row of DIEM's specification is met, and every project row but
supply_current_margin and read_access_margin, which are on
signoff/pending with their three recorded attempts (design notes 10.2,
10.3, 11.4 and 12.6), and read_access_hot_margin, on signoff/pending
with fewer. The pending list also holds rows of DIEM16 (section 8) and
the drawn periphery, which is not built yet. DIEM has no feedback
amplifier and no self-biased block, so it has no stability or start-up
figure. The block benches were run once at the crossings of process,
supply and temperature that the locked corners leave out (`make
crossings` on the files of 0a614ec, before the sense path of design note
11.1 and with the kit's netlists in place of the extracted kit cells),
and every row held there (doc/crossings.rst). The amplifier's
resolve_margin at the thinnest crossing, ff with a 1.62 V supply at
85 C, is 0.058 ns with the SR stage and sense-enable gate of design
notes 12.5 and 12.6 (`signoff sim bench/crossings.toml sa_resolve
--corner ff_hot_low` on 5de244c); DIEM's other block benches were not
rerun at the crossings.

## 2 Drawn array

The 8 x 8 array is drawn by layout/diem_array.tcl in Magic, from the kit's
own device generators under the ordinary logic rules, with a ring of 36
dummy cells. Every cell is placed by translation, and the two halves of a
cell are mirror images. The ring's word lines and bitlines are cut at the
core's edge and tied so that each ring cell holds a 0. The figures below
are from the same run.

| Item | Value |
|---|---|
| Cell pitch | 3.07 x 3.37 um (10.35 um2) |
| Array with ring (diem_array.area_um2) | 1049.1 um2 |
| Word-line wiring, extracted | 7.8 fF (16 access gates) |
| Bitline wiring, extracted | 5.2 fF (8 access drains) |

![Drawn array](doc/diem_array.png)

The picture is made by `make layout-plot` (scripts/plot_layout.py) from the
GDS that `make layout` builds.

## 3 Model and self-test engine

model/diem_model.sv is a real-number SystemVerilog model of the macro. It
builds each read from its physical steps (word-line time, bitline split from
the cell current and the bitline capacitance, sense time, amplifier
regeneration, done and the output latch), checks the macro's setup, hold and
t_wake, and leaves dout unknown when one is broken. Its parameters come from
the block benches that the model_access bench runs at its own corner
(diem/model.py), and the same bench compares the model's access with a short
read of the whole macro on the extracted array. `make model-corners` gives the
model's access, split and current at every corner (doc/datasheet.rst,
section 10).

rtl/diem_bist.sv is a March C- self-test engine that runs once after reset,
over the backgrounds 0x00, 0x55, 0x33 and 0x0F with their inverses (320
operations), and launches the macro's inputs on the falling clock edge.
bist_bench runs it around the model with 14 faults injected one at a time
into the model's storage and address path. bist_reset checks its outputs
after reset, and flow/bist_flow.tcl places and routes it with the stock
OpenROAD flow at a 20 ns clock.

## 4 Timing

An access starts on a rising edge of clk with cs high and pd low. The table
below gives the timing limits, each with the bench that covers it at every
corner.

| Parameter | Value | Bench |
|---|---|---|
| Clock high time | at least 3.5 ns | read_path: every read at a 3.5 ns high time; macro_rw: every write and read at 3.5 ns, with done before the clock falls at ss, -40 C |
| Clock low time | at least 1 ns | read_path: every read after a 1 ns low time, words of opposite data back to back, dout read 5 ns after each edge and every cell checked; write_path: eight writes of opposite data back to back at a 1 ns low time, inputs 0.5 ns ahead, then reads, every cell checked; modes: six accesses at a 1 ns low time |
| Setup time of addr, din, we | 0.5 ns | modes: write and read with inputs 0.5 ns before the edge |
| Hold time of addr, din, we | 1.0 ns | modes: write and read with inputs changing 1.0 ns after the edge |
| pd low before the next edge (t_wake) | at least 5 ns | modes: reads 5 ns after pd falls |
| Read access, clk to dout | at most 5 ns, each dout into one kit inv_1 input and no wire; see section 1 | macro_rw, read_path |

The low time must cover the bitline restore (at most 1 ns, the bitline_restore
row) and the reset of the delay chain (the chain_reset row). dout holds the last
word read through writes and power-down. At the shortest clock dout
settles after the next rising edge at ss, inside the 5 ns access.

The slowest read at ss passes through the stages below, each at half supply
and counted from the clock edge (macro_rw's stage figures in the run of
section 1, extracted array). From the SR stage to dout the slowest read at
ss, -40 C spends 0.74 ns until the latch gate rises, through done and the
gate, and 0.69 ns in the kit's output latch (design notes 11.4 and 12.8).

| Stage | ss, -40 C | ss, 85 C |
|---|---|---|
| clk_g | 0.300 ns | 0.283 ns |
| Word line | 2.022 ns | 1.897 ns |
| sae | 2.302 ns | 2.194 ns |
| SR stage | 2.628 ns | 2.517 ns |
| dout | 4.053 ns | 3.729 ns |

## 5 Getting started

The project needs ngspice, Magic, Netgen, KLayout, Icarus Verilog, Yosys,
OpenROAD with OpenROAD-flow-scripts under `$FLOW_HOME`, Tcl, Python 3 with
pytest, GNU make and the `signoff` command, with the SKY130 PDK under
`$PDK_ROOT`. `make plots` also needs matplotlib.
`signoff` judges what the project builds and is not part of it. Its last line
is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means
that every failing item is on the list in signoff/pending.

| Command | What it does |
|---|---|
| `make` | Builds the generated netlists, draws the array and runs macro_rw at tt, printing its figures |
| `make layout` | Draws DIEM's and DIEM16's arrays in Magic into build/layout (GDS and .mag, never committed) |
| `make test` | What CI runs: checks the generated files, runs pytest, draws the arrays, then `signoff run` on every configuration in signoff/, diem16 five runs at a time beside the others three at a time |
| `bash .ci/run` | Installs the tools and packages, runs `make test`, prints the wall and CPU time and the table of `make sim-cost`, then signoff/pending |
| `make sim-cost` | Tabulates ngspice's time, time points and memory for each bench and corner of the last sign-off run of each configuration (scripts/sim_cost.tcl) |
| `make layout-plot` | Remakes doc/diem_array.png and doc/diem16_array.png from the GDS |
| `make crossings` | Runs DIEM's and DIEM16's block benches at the corner crossings of bench/crossings.toml and bench/crossings16.toml (doc/crossings.rst) |
| `make power-split` | Splits the supply current at tt and the standby current at ff by block, on the extracted array |
| `make wire-cap` | Extracts a test wire of each planned periphery layer in Magic and prints its capacitance per micrometre, from which the wire estimates are set |
| `make model-corners` | Runs model_access at every corner into build/model-corners |
| `make plots` | Remakes the datasheet's curves in doc/ from the runs that scripts/plots.py starts |

One bench at one corner runs with
`signoff sim signoff/diem.toml BENCH --corner tt`, and a DIEM16 bench with
`signoff sim signoff/diem16.toml BENCH --corner tt`.

## 6 Layout of the repository

| Folder | Contents |
|---|---|
| spice/ | One subcircuit a file. The arrays (diem_array, diem16_array, diem16_column), the decoder benches' word-line loads (diem_wordlines, diem16_wordlines) and the tops (diem, diem16, diem16_slice) are typed by scripts/gen_array.tcl and scripts/gen_top.tcl with rows and columns as arguments |
| layout/ | diem_array.tcl, the Magic script that draws either array from its rows and columns, and wire_cap.tcl, which extracts the capacitance per micrometre of the periphery's planned wires |
| model/ | The real-number model, its access testbench and the block benches that only the model uses |
| rtl/ | diem_bist.sv, the March C- self-test engine |
| flow/ | The engine's OpenROAD flow script, its configuration and constraints |
| bench/ | ngspice testbenches, access schedules (.sched) and the sources typed from them (.stim), crossing configurations |
| diem/ | Python product code: butterfly margin, ratio check, schedules, whole-macro figures, the model's parameters, DIEM16's retention and power-down points (retention.py) and its header figures (header.py) |
| signoff/ | diem.toml, diem_array.toml, diem16.toml and diem16_array.toml, the locked limits and the pending list |
| tests/ | pytest cases, inputs in tests/cases/, planted faults in tests/faults/ |
| doc/ | Datasheet with its curves, design review, design notes, crossings record and the array plot |

## 7 Simulation time

The table is `make sim-cost` (scripts/sim_cost.tcl) as printed by the run
of `bash .ci/run` on a clean clone of 07298f0, 2026-12-28, with an empty
HOME, on an 8-core machine, the run that gave the figures of sections 1
and 8.1. For its first 12 minutes `make model-corners` (two runs) and
`make power-split` with `make energy-floor` (one run) ran beside it in
another clone. For each bench it sums
the elapsed time that ngspice prints at the end of every deck (`rusage
all`) over the bench's runs. Each run has one thread, so with every core
busy this is close to its CPU time, and it counts a run that waits for a
core as well. Command benches count the decks that they start, and the
planted faults their reruns. A command bench's time-out covers every deck
of one corner.

`make test` runs DIEM16 five runs at a time in one lane, and the two
arrays and DIEM three at a time in a second lane beside it, within about
19 GB (design note 8.4).

| Configuration | Bench | Runs | CPU min | Longest run min | Time-out min | Peak MB |
|---|---|---|---|---|---|---|
| diem | bist_bench | 7 | 6.4 | 2.3 | 40 | 1124 |
| diem | decoder | 5 | 0.8 | 0.2 | 30 | 340 |
| diem | delay_chain | 5 | 0.2 | 0.0 | 30 | 83 |
| diem | disturb | 5 | 5.0 | 1.0 | 30 | 155 |
| diem | faults/bist_rising_launch/bist_bench | 7 | 5.4 | 1.9 | 40 | 1124 |
| diem | faults/latch_at_unit_length/sa_resolve | 5 | 3.9 | 1.4 | 30 | 312 |
| diem | faults/pulldown_like_access/snm | 100 | 2.6 | 0.1 | 30 | 38 |
| diem | macro_rw | 6 | 48.1 | 9.0 | 35 | 1141 |
| diem | model_access | 7 | 6.3 | 2.1 | 40 | 1124 |
| diem | modes | 5 | 23.2 | 5.0 | 20 | 1186 |
| diem | precharge | 5 | 0.4 | 0.1 | 30 | 183 |
| diem | read_path | 37 | 56.9 | 2.0 | 30 | 1126 |
| diem | retention | 1 | 1.1 | 1.1 | 30 | 1186 |
| diem | sa_offset | 100 | 22.4 | 0.4 | 30 | 287 |
| diem | sa_resolve | 5 | 4.5 | 1.0 | 30 | 312 |
| diem | snm | 210 | 4.8 | 0.0 | 30 | 38 |
| diem | standby | 5 | 3.9 | 0.9 | 30 | 1121 |
| diem | standby_clocked | 10 | 13.2 | 1.8 | 30 | 1121 |
| diem | supply_current | 1 | 4.6 | 4.6 | 30 | 1121 |
| diem | write_driver | 5 | 0.2 | 0.0 | 30 | 112 |
| diem | write_margin | 10 | 2.0 | 0.3 | 30 | 182 |
| diem | write_path | 5 | 15.2 | 3.2 | 30 | 1128 |
| diem16 | decoder16 | 5 | 3.4 | 0.9 | 30 | 605 |
| diem16 | faults/clamp_gate_on_vss/header | 2 | 1.0 | 0.9 | 30 | 1600 |
| diem16 | header | 10 | 8.1 | 1.6 | 30 | 1600 |
| diem16 | macro16_rw | 6 | 140.4 | 27.4 | 120 | 2716 |
| diem16 | modes16 | 5 | 63.1 | 15.0 | 90 | 2720 |
| diem16 | precharge16 | 5 | 0.6 | 0.1 | 30 | 288 |
| diem16 | read_slice16 | 37 | 110.1 | 4.0 | 30 | 1245 |
| diem16 | retention16 | 15 | 46.7 | 10.5 | 60 | 2719 |
| diem16 | sa_resolve16 | 5 | 9.7 | 2.1 | 30 | 623 |
| diem16 | standby16 | 10 | 30.0 | 8.5 | 65 | 2719 |
| diem16 | supply16 | 1 | 11.2 | 11.2 | 45 | 2662 |
| diem16 | write_driver16 | 5 | 0.6 | 0.1 | 30 | 271 |
| diem16 | write_slice16 | 5 | 18.2 | 4.0 | 30 | 1245 |
| diem16_array | array_split16 | 3 | 5.7 | 2.0 | 30 | 1625 |
| diem_array | array_split | 3 | 1.4 | 0.5 | 30 | 541 |

| Configuration | CPU min | Budget (plan section 5.5) |
|---|---|---|
| diem | 231.1 | 110 |
| diem16 | 443.1 | 170 |
| diem_array, diem16_array | 7.1 | 20 |
| all | 681.3 | 300, aim 240 |

The whole CI run took 90 min 41 s of wall time. Every bench took about
1.4 to 1.8 times its time in the run of db29f80 on the same machine the
day before (54 min 19 s, 406 CPU minutes), the benches whose circuits
did not change as well (sa_offset 22.4 against 13.4 CPU minutes,
write_margin 2.0 against 1.5), so the machine ran slower in this run;
the two runs are not compared bench by bench. write_path and
write_slice16, new in this run, took 15.2 and 18.2 CPU minutes. No run
held more than 2,720 MB, and every run ended within a third of its
bench's time-out: the longest against their time-outs were macro16_rw,
27.4 of 120 minutes, modes16, 15.0 of 90, supply16, 11.2 of 45,
retention16, 10.5 of 60, and macro_rw, 9.0 of 35. A machine 1.6 times
slower than this run would take macro_rw and supply16 past a third of
their time-outs (14.4 of 35 and 17.9 of 45 minutes), though not past
the time-outs themselves.

The budget of 300 CPU minutes is not met, nor the specification's
30-minute aim for CI: the run took 91 minutes on 8 cores, and the run of
db29f80 54 minutes. A machine with 2 cores cannot finish CI at this
total, because 681 CPU minutes need at least 340 minutes of wall time
there.

What each lever gave, each against the same bench on 43c618f:

| Lever | Saving | Figures moved | Design note |
|---|---|---|---|
| decoder16 on lumped word-line loads and the extracted wire | about 84% of each run (50 s against 305 s beside seven other runs) | wl_rise -0.6 to +1.5 ps, wl_fall -0.1 to +0.4 ps, wrong_lines none | 8.2 |
| DIEM's decoder bench on the same loads | about 80% of each run (8.3 s against 42.4 s) | wl_rise -0.8 to +1.6 ps, wl_fall -1.8 to +0.1 ps, wrong_lines none | 8.2 |
| sa_offset's search from a bracket | 32% of the time points (2,810 a sample against 4,120) | none: every offset within 0.1 uV, sigma 11.25192 mV | 8.3 |
| DIEM16 beside the other configurations | wall time only | none | 8.4 |

A seed for the initial operating point of macro16_rw was tried and not
kept: where ngspice falls back to gmin stepping (sf) it saved about 8
minutes a run, at tt nothing, and it moved the SR stage's timing by 38 to
60 ps because the registers and latches start in other states (design
note 8.8). Not tried yet: one settling run for standby16 and retention16,
which benches that share no results cannot have, and cheaper schedules
for macro16_rw and modes16 that keep every case. Design notes 3.8, 3.10,
7.8 and 8.5 give the earlier runs.

## 8 DIEM16

DIEM16 holds 256 bits as 16 words of 16 bits. It keeps DIEM's bitcell,
write driver, sense amplifier, delay chain and timing scheme, with a
4-bit address, 16-bit data and one more input, ret. Its array runs from
its own rail, vdda, which a header joins to vdd in every mode but
retention. In retention the header's switch opens and a clamp holds vdda
where the clamp's current meets the array's leakage, above the cell's
data-retention voltage at every corner.

```
 vdd --+-----------------------------------------------------+
       |                                                     |  periphery on vdd:
   +---+------------+  vdda   +---------------------------+  |  diem16_control (4 address,
   | diem_header    |-------->| diem16_array 16x16 6T     |  |  16 data latches, 16 output   
   | switch 40/0.25 |         | + ring of 68 dummies      |  |  latches), diem_delay_chain,
   | clamp 1/0.25   |         +---------------------------+  |  diem16_decoder (4-to-16),
   +---+------------+              ^ wl0..15   | bl, blb x16 |  diem16_precharge, write
       | sleep = pd & ret,         |           v             |  drivers and sense amplifiers
       | held off while an access runs                       |  x16
```

| Port | Dir | Width | Function |
|---|---|---|---|
| clk, cs, pd, we | in | 1 | as DIEM |
| ret | in | 1 | with pd high, selects retention |
| addr | in | 4 | word address |
| din | in | 16 | write data |
| dout | out | 16 | read data, held in kit latches |
| vdd, vss | supply | | 1.62 to 1.98 V |

| pd | ret | Mode | Array supply | Back to an access |
|---|---|---|---|---|
| 0 | any | active | vdd through the header | |
| 1 | 0 | power-down, as DIEM | vdd | t_wake = 5 ns after pd falls |
| 1 | 1 | retention | vdda on the clamp | t_wake_ret = 10 ns after the first of pd and ret to fall |

ret is honoured only while pd is high, and sleep rises only once no access
runs, so pd and ret rising inside an access leave it whole. Either pd or
ret falling closes the header, and the first access must follow the first
of the two falls by t_wake_ret.

### 8.1 Results

The table gives the worst figure of each row over the corners that it
names, from `signoff run signoff/diem16.toml -j 5` as `bash .ci/run`
ran it on a clean clone of 07298f0, 2026-12-28, beside DIEM's run of section 1 (report in
build/signoff/diem16/report.json), with every periphery net carrying its
wire estimate, the light replica line, tap_cut, the control on its own
devices (design note 12.7) and every kit cell extracted as in section 1.
The drawn array's rows are from `signoff run signoff/diem16_array.toml`
on the same clone. Every whole-variant bench simulates the extracted
16 x 16 array with the schematic periphery; the header bench the schematic header on the
extracted array; read_slice16 and write_slice16 the schematic column 0 with the extracted
bitline wire (10.4 fF) and the other 15 columns' word-line load (15.6 fF a
line); decoder16 the schematic decoder with each word line's sixteen cells
as one cell of sixteen fingers and its extracted wire (design note 8.2);
the other block benches a schematic 16-row column with the extracted
bitline wire. Rows marked locked are the specification's
(signoff/diem16.limits.toml).

| Row | Limit | Figure | Where | Netlist | Status |
|---|---|---|---|---|---|
| function_tt, function (locked) | 0 bits read wrong | 0 | every corner | extracted array | met |
| read_disturb (locked) | 0 cells flipped | 0 | every corner | extracted array | met |
| read_access (locked) | at most 5 ns | 4.32 ns | ss, -40 C, dout into one inv_1 input | extracted array | met |
| read_access_hot (locked) | at most 5 ns | 3.96 ns | ss, 85 C, dout into one inv_1 input | extracted array | met |
| bitline_split (locked) | at least 110 mV | 656 mV | fs | extracted array | met |
| standby_current (locked) | at most 1000 nA | 57.3 nA | ff | extracted array | met |
| standby_current_stretch (locked) | at most 300 nA | 57.3 nA | ff, clock stopped | extracted array | stretch, met |
| retention_mode (locked) | 0 cells lost | 0 | every corner | extracted array | met |
| retention_current_stretch (locked) | at most 300 nA | 50.5 nA | ff | extracted array | stretch, met |
| dout_glitches, precharge_overlap | 0 | 0 | every corner | extracted array | met |
| en_wl_margin | at least 0 ns | 0.033 ns | sf | extracted array | met |
| latch_setup | at least 0.48 ns | 2.18 ns | ss | extracted array | met |
| vdda_droop | at most 50 mV | 40.1 mV | ff | extracted array | met |
| wl_to_sae_sigma | at most 19 ps | 6.3 ps | fs, sigma of 16 samples | slice: schematic column, extracted wire | met |
| split_low_end | at least 560 mV | 1,035 mV | sf, worst of 16 samples | slice: schematic column, extracted wire | met |
| split_low_end_fs | at least 375 mV | 541 mV | fs, worst of 16 samples | slice: schematic column, extracted wire | met |
| supply_current | at most 160 uA | 156.8 uA | tt, the pattern of section 1 | extracted array | met |
| supply_current_margin | at most 144 uA | 156.8 uA | tt | extracted array | not met, in signoff/pending |
| modes_read_errors, modes_flipped_cells, modes_dout_glitches | 0 | 0 | every corner | extracted array | met |
| late_active, modes_precharge_overlap | 0 ns | 0 ns | every corner | extracted array | met |
| short_low_read_errors, short_low_flipped_cells | 0 | 0 | every corner, 3.5 ns high and 1.0 ns low, dout read 5 ns after each edge | slice: schematic column, extracted wire | met |
| short_low_write_errors, short_low_write_cells | 0 | 0 | every corner, eight words of opposite data written back to back at 3.5 ns high and 1.0 ns low, inputs 1.5 ns ahead, then read | slice: schematic column, extracted wire | met |
| wake_droop | at most 50 mV | 13.8 mV | ff | extracted array | met |
| storage_near_mid, standby_near_mid | 0 nodes | 0 | every corner, retention and power-down | extracted array | met |
| wake_read_errors | 0 | 0 | every corner | extracted array | met |
| retention_wake (t_wake_ret) | at most 10 ns | 2.76 ns | sf | extracted array | met |
| retention_margin | at least 100 mV | 193 mV | ss | header on the extracted array, 4-sigma cell | met |
| retention_level_ff | at most 1.68 V | 1.535 V | ff | header on the extracted array | met |
| header_wake | at most 10 ns | 2.19 ns | sf | header on the extracted array | met |
| array_retention_share | at most 0.333 | 0.712 | ff | header on the extracted array | not met, in signoff/pending |
| wl_rise | at most 0.8 ns | 0.73 ns | ss | lumped cells, extracted wire | met |
| wl_fall | at most 0.5 ns | 0.49 ns | ss | lumped cells, extracted wire | met |
| wrong_lines | 0 | 0 | every corner | lumped cells, extracted wire | met |
| bitline_restore | at most 1 ns | 0.53 ns | ss | schematic, extracted wire | met |
| write_ok | at least 1 | 1 | every corner | schematic, extracted wire | met |
| write_time | at most 1 ns | 0.31 ns | fs | schematic, extracted wire | met |
| resolve_margin | at least 0 ns | 0.141 ns | ff | schematic, extracted wire | met |
| split_time (diem16_array) | at most 0.5 ns | 0.070 ns | ss | extracted array | met |
| array_area (diem16_array) | at most 3400 um2 | 3378.1 um2 | drawn | layout | met |

The drawn 16 x 16 array passes DRC (zero errors) and LVS (1944 devices
and 50 ports match). Two planted faults are caught: the retention clamp's
gate tied to vss (tests/faults/clamp_gate_on_vss.patch) holds vdda at
1.98 V at ff and fails retention_level_ff, and DIEM's bitline via left out
of the drawn cell fails LVS on the 16 x 16 array too.

array_retention_share and supply_current_margin are the rows not met.
For the first the array draws 17.2 nA on the clamp at ff against 24.2 nA
at vdd, and design note 6.10 gives the three clamps tried and why no clamp
from vdd can meet it while the retention margin holds at ss. At ff the
periphery draws 33.2 nA in retention (retention16: 50.5 nA from vdd less
the array's 17.2 nA through the header), and 33.1 nA in power-down
(standby16's 57.3 nA less the array's 24.2 nA on the header bench), so the
seeded operating points leave no latch at mid-supply (DR20). With the kit
cells extracted the supply current at tt read 185.1 uA, and the control on
its own devices brought it to 156.0 uA; it reads 156.8 uA with the
write-data latches of design note 13.2, against the 144 uA of
supply_current_margin (design notes 11.1, 12.7 and 13.2).

The sense path shares DIEM's chain. Its split at sae is 656 mV at fs and
its word line to sae spread 6.3 ps over the slice's samples there, 61% of
DIEM's. The slice reads one column's cells against one amplifier,
while DIEM's worst read can fall in any column, which may account for the
difference; that was not measured. The block benches, the header bench and the read slice were run
once at DIEM's crossings of process, supply and temperature (the DIEM16
step of `make crossings` on the files of 9df9b45, before the sense path
and with the kit's netlists, DIEM and DIEM16 corner crossings, section 3). Every row held there but
array_retention_share (0.761 at ff with a 1.62 V supply at 85 C), and the
slice's 4.5 ns clock was shorter than DIEM16's access at ss, 1.62 V,
-40 C, so its 16 reads there settled after the check.

### 8.2 Drawn array

`make layout` draws the 16 x 16 array with the same script and cell as
DIEM's, with a ring of 68 dummy cells (build/layout/diem16_array.gds).

| Item | Value |
|---|---|
| Cell pitch | 3.07 x 3.37 um (10.35 um2), as DIEM |
| Array with ring (diem16_array.area_um2) | 3378.1 um2, against at most 3,400 um2 |
| Word-line wiring, extracted | 15.6 fF (32 access gates) |
| Bitline wiring, extracted | 10.4 fF (16 access drains) |
| vdda wiring, extracted | 535 fF |

![Drawn 16 x 16 array](doc/diem16_array.png)

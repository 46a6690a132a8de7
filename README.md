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

Each figure below comes from the run named beside it. All are from the
schematic (hand-written blocks, kit standard cells and estimated wire loads);
nothing is drawn or extracted yet.

RESULTS_TABLE

## 2 Getting started

The project needs ngspice, Tcl, Python 3 with pytest, GNU make and the
`signoff` command, with the SKY130 PDK under `$PDK_ROOT`. `signoff` judges what
the project builds and is not part of it. Its last line is the verdict, and only
`SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means every failing item is on the
list in signoff/pending.

| Command | What it does |
|---|---|
| `make` | Builds the generated netlists and runs macro_rw at tt, printing its figures |
| `make test` | What CI runs: checks the generated files, runs pytest, then `signoff run signoff/diem.toml` |
| `bash .ci/run` | Installs the tools and packages, runs `make test` and prints signoff/pending |

One bench at one corner runs with
`signoff sim signoff/diem.toml BENCH --corner tt`.

## 3 Layout of the repository

| Folder | Contents |
|---|---|
| spice/ | One subcircuit a file. diem_array and diem are typed by scripts/gen_array.tcl and scripts/gen_top.tcl |
| bench/ | ngspice testbenches, access schedules (.sched) and the sources typed from them (.stim) |
| diem/ | Python product code: butterfly margin, ratio check, schedules and whole-macro figures |
| signoff/ | diem.toml, the locked limits and the pending list |
| tests/ | pytest cases, inputs in tests/cases/, planted faults in tests/faults/ |
| doc/ | Design review and design notes |

## 4 Simulation time

SIM_TIME

.. =============================================================
.. datasheet.rst  DIEM 64-bit SRAM macro datasheet
.. =============================================================

DIEM 8 x 8 SRAM macro
=====================

1 Description
-------------

DIEM is a 64-bit single-port SRAM hard macro in SKY130, organised as 8 words
of 8 bits, for the always-on domain of a power-management chip. It keeps
every bit through power-down and never loses a bit to a read. Every access
starts on the rising clock edge and runs as one self-timed pulse that ends
by itself. A delay chain whose stages discharge through NMOS stacks shaped
like the bitcell's read path times the word-line enable and the output
latch. The sense enable starts from a replica row in the decoder, which
fires through the same gated address lines and row gate as the word line
and drives a light line of its own, so the sense point follows the word
line when the decoder's wiring grows and comes 0.16 ns (ff) to 0.28 ns
(ss) after it. The
split at sae is held against the whole error budget of amplifier offset
and timing spread (section 4). A stage later the chain closes the word
line in a read, but the bitlines still swing far beyond that budget
(section 3). The array has no column
multiplexer, and each of the 8 columns has its own precharge, write driver
and latch-type sense amplifier. Section 13 gives DIEM16, the 16 x 16
variant with a retention header on its array's supply.

The block diagram shows the signal flow of one access.

::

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

The figures of this datasheet come from three sources, and each table and
plot says which. Extracted array means the whole macro in ngspice with the
array extracted from its drawn layout (Magic, capacitance only) and the
periphery as schematic, with a wire estimate on every periphery net from
its planned length and 1 fF for each bitline's and word line's bridge over
the ring, and every kit standard cell (the control's enable and precharge
gates, the output latches, and the benches' drivers and loads) as Magic
extracts it from the kit's own layout, with each device's junction areas
and the cell's internal wiring (capacitance only), not as the kit's SPICE
netlist, which carries neither. Schematic means one block's
schematic with its real loads. Model means the real-number model of
section 10, with parameters measured by block benches at the same corner.

2 Pins
------

The macro has one supply pair and the signal pins below. All inputs are
CMOS levels of the macro's own supply.

.. list-table::
   :header-rows: 1
   :widths: 12 8 8 72

   * - Pin
     - Dir
     - Width
     - Function
   * - clk
     - in
     - 1
     - Clock. An access runs during its high phase
   * - cs
     - in
     - 1
     - Chip select, high to access. Sampled by the clock gate's latch
       while clk is low
   * - pd
     - in
     - 1
     - Power-down, high to sleep with every bit kept. Sampled like cs, and
       also holds the precharge off directly
   * - we
     - in
     - 1
     - Write enable, high to write, low to read
   * - addr
     - in
     - 3
     - Word address
   * - din
     - in
     - 8
     - Write data
   * - dout
     - out
     - 8
     - Read data, held in latches until the next read, through writes and
       power-down
   * - vdd, vss
     - supply
     -
     - 1.62 V to 1.98 V, -40 C to 85 C

3 Operation
-----------

At the rising edge of clk with cs high and pd low, the clock gate passes
the edge as clk_g. A flip-flop captures we, latches that follow addr
while clk_g is low close as it rises, and latches on a second clock, clk_g
gated by we, hold din in a write only. clk_g starts the access pulse
act = clk_g & !done. act turns
the precharge off and, after a matched delay, raises the decoder enable, so
one word line rises.

In a read the replica row's light line rises ahead of the word line, and
one stage on it raises the sense tap, which fires the eight amplifiers
0.16 to 0.28 ns after the word line. A stage later tap_cut closes the word
line. The cell empties its bitline within about 0.25 ns of the word
line's rise, faster than the word line can fall, so the bitline ends near
0 V although sae fires at about two thirds of the swing. In macro_rw of
the run of section 4, over the 16 reads at every corner, the split at sae
is 897 mV (fs) to 1,396 mV (ff), the falling bitline ends between
-0.05 and -0.04 V and the other bitline dips 454 mV (ss) to 646 mV (ff)
below vdd as the amplifiers fire. After a read the precharge waits for
the decoder's replica line to fall, so it never meets a word line that
is still up. The split is held against the whole
error budget of section 4: four sigma of the amplifier's offset, 50 mV and
four sigma of the word line to sae time at the split's slope.

Power-down is sampled by the clock gate, so clk_g stays low from the first
rising edge with pd high. The word lines are held low by clamps, the sense
amplifiers stay off and the precharge is off, and every bit is kept. pd
must fall at least t_wake before the next access edge.

The timing below holds at every corner. Each parameter is covered by the
bench named beside it.

.. list-table::
   :header-rows: 1
   :widths: 40 20 40

   * - Parameter
     - Value
     - Bench
   * - Setup time of addr, din, we before the rising edge
     - 0.5 ns min
     - modes
   * - Hold time of addr, din, we after the rising edge
     - 1.0 ns min
     - modes
   * - Clock high time
     - 3.5 ns min
     - read_path, macro_rw, delay_chain
   * - Clock low time
     - 1.0 ns min
     - read_path, write_path, modes, precharge (bitline_restore), delay_chain (chain_reset)
   * - pd low before the next access edge (t_wake)
     - 5 ns min
     - modes
   * - Read access, clk to dout, each dout into one kit inv_1 input and no
       wire
     - 5 ns max, 4.05 ns at ss
     - macro_rw

The clock high time must cover the access pulse, which ends with done
before the clock falls at ss, -40 C (read_path, macro_rw). The low time
must cover the bitline restore and the reset of the delay chain.
read_path reads words of opposite data back to back at 3.5 ns high and
1.0 ns low at every corner and reads dout 5 ns after each edge, after the
next edge at ss, with no bit wrong and no cell flipped. write_path, at
the same clock with the inputs 0.5 ns ahead of each edge, writes eight
words of opposite data back to back and then reads them, with no bit
wrong and every cell holding the word last written at every corner. A heavier load
on dout lengthens the access: at ss, -40 C, with the kit cells'
junctions and wiring simulated, 72 fF more on each dout, about the
output latch's own Liberty limit (max_capacitance 0.076 pF for dlxtp_1
in the kit's ss, -40 C, 1.60 V Liberty), takes macro_rw's access to
5.01 ns, over the 5 ns limit.

4 Electrical characteristics
----------------------------

The table below gives every row of the specification with its limit and
the worst figure over the corners that the row names. Corners are tt
(1.8 V, 27 C), ss (1.62 V, -40 C), ff (1.98 V, 85 C), sf (1.62 V, -40 C)
and fs (1.62 V, 85 C), and in the kit's models sf has the fast NMOS and
the slow PMOS. Every figure of the table is from `signoff run
signoff/diem.toml -j 3` as `bash .ci/run` ran it on a clean clone of
07298f0, 2026-12-28, with
every periphery net carrying its wire estimate and the kit cells
extracted (section 1).

.. list-table::
   :header-rows: 1
   :widths: 30 14 12 22 22

   * - Row
     - Limit
     - Figure
     - Corner
     - Source
   * - Write and read of a checkerboard and its inverse, bits wrong
     - 0
     - 0
     - every corner
     - extracted array
   * - Cells flipped by a read
     - 0
     - 0
     - every corner
     - extracted array
   * - Read access, clk to dout, each dout into one kit inv_1 input and no
       wire
     - 5 ns max
     - 4.05 ns and 3.73 ns
     - ss, -40 C and 85 C
     - extracted array
   * - Bitline split at sense enable
     - 110 mV min
     - 897 mV
     - fs
     - extracted array
   * - Sense amplifier offset, sigma of 100 samples
     - 15 mV max
     - 10.5 mV
     - ss
     - schematic
   * - Split less 4 sigma of offset (goal)
     - 50 mV min
     - 855 mV
     - fs and ss
     - extracted array and schematic
   * - Read static noise margin
     - 120 mV min
     - 241 mV
     - sf, 85 C
     - schematic
   * - Read SNM over 100 mismatch samples, mean minus 4 sigma
     - 20 mV min
     - 225 mV
     - tt
     - schematic
   * - Write margin
     - 300 mV min
     - 483 mV
     - fs, -40 C
     - schematic
   * - Standby current, pd high, clock stopped
     - 1000 nA max
     - 24.5 nA
     - ff
     - extracted array
   * - Standby current (stretch), with the clock stopped; with the clock
       running at 50 MHz the figure is 231 nA, also inside it (section 8)
     - 300 nA max
     - 24.5 nA
     - ff, clock stopped
     - extracted array
   * - Supply current, read and write alternating at 50 MHz: checkerboard
       words written over themselves, each read of a word of opposite
       data, so that dout turns over in every read and no cell flips
     - 80 uA max
     - 76.7 uA
     - tt
     - extracted array
   * - Data kept with the supply at 1.0 V (stretch)
     - 0 cells lost
     - 0
     - ss
     - extracted array
   * - Model access against the transistors
     - 15% max
     - 1.0%
     - tt
     - model and extracted array
   * - Self-test engine, bench failures
     - 0
     - 0
     - tt
     - RTL and model
   * - Self-test engine, unknown outputs after reset
     - 0
     - 0
     - RTL
     - RTL
   * - Self-test engine, setup and hold slack
     - 0 ns min
     - 2.052 ns and 0.101 ns
     - slow and fast Liberty, 5% derate
     - routed engine
   * - Self-test engine, routing violations
     - 0
     - 0
     - stock flow
     - routed engine

The project's own rows below guard the timing and the blocks, from the same
run. The decoder bench loads each word line with its eight cells as one
cell of eight fingers and with its extracted wire (design note 8.2).

.. list-table::
   :header-rows: 1
   :widths: 30 14 12 22 22

   * - Row
     - Limit
     - Figure
     - Corner
     - Source
   * - dout transitions that no read asked for
     - 0
     - 0
     - every corner
     - extracted array
   * - Precharge on while a word line is up
     - 0 ns
     - 0 ns
     - every corner
     - extracted array
   * - Reads at 3.5 ns high and 1.0 ns low, dout read 5 ns after each
       edge: bits wrong and cells flipped
     - 0
     - 0
     - every corner
     - extracted array
   * - Writes of opposite data back to back at 3.5 ns high and 1.0 ns
       low, then reads: bits wrong and cells not holding the last word
     - 0
     - 0
     - every corner
     - extracted array
   * - en_wl after the last register edge and precharge turn-off
     - 0 ns min
     - 0.16 ns
     - ff
     - extracted array
   * - Split at sense enable, worst of 16 mismatch samples, against the error budget
     - 560 mV min
     - 1,100 mV
     - sf
     - extracted array
   * - Split at sense enable, worst of 16 mismatch samples, at the corner of the smallest nominal split
     - 375 mV min
     - 642 mV
     - fs
     - extracted array
   * - Word line to sae time, sigma of 16 mismatch samples
     - 19 ps max
     - 10.2 ps
     - fs
     - extracted array
   * - Power-down, wake-up and input-timing cycles, bits wrong, cells flipped, glitches
     - 0
     - 0
     - every corner
     - extracted array
   * - Cell ratio over its read-stability bound
     - 2 min
     - 3.05
     - ff
     - schematic
   * - Pull-up ratio bound over the ratio used
     - 2 min
     - 3.82
     - fs
     - schematic
   * - Read SNM of a 3-sigma cell
     - 120 mV min
     - 150 mV
     - sf, 85 C
     - schematic
   * - Word line to 50% after en_wl
     - 0.8 ns max
     - 0.74 ns
     - ss
     - schematic decoder, lumped cells, extracted wire
   * - Word-line fall after en_wl
     - 0.5 ns max
     - 0.40 ns
     - ss
     - schematic decoder, lumped cells, extracted wire
   * - Bitline restore from 0 V
     - 1 ns max
     - 0.85 ns
     - ss
     - schematic
   * - Write time, word line to the cell's nodes crossing
     - 1 ns max
     - 0.18 ns
     - fs
     - schematic
   * - Amplifier resolved before done
     - 0 ns min
     - 0.053 ns
     - ff
     - schematic
   * - Delay chain reset
     - 1 ns max
     - 0.61 ns
     - ss
     - schematic
   * - Power-down current with the clock running at 50 MHz
     - 1000 nA max
     - 231 nA
     - ff
     - extracted array
   * - Time for one cell to pull its bitline to a 110 mV split
     - 0.5 ns max
     - 0.053 ns
     - ss
     - extracted array (diem_array)

The project's rows below keep room under the locked limits for the wire
that drawing the periphery will add, from the same run.

.. list-table::
   :header-rows: 1
   :widths: 30 14 12 22 22

   * - Row
     - Limit
     - Figure
     - Corner
     - Source
   * - Read access, clk to dout
     - 3.6 ns max
     - 4.05 ns and 3.73 ns, not met
     - ss, -40 C and 85 C
     - extracted array
   * - Sense amplifier offset, sigma of 100 samples
     - 12 mV max
     - 10.5 mV
     - ss
     - schematic
   * - Supply current, read and write alternating at 50 MHz, the pattern
       above
     - 72 uA max
     - 76.7 uA, not met
     - tt
     - extracted array

5 Read stability
----------------

The read static noise margin is taken from the butterfly curve of one cell
with both bitlines and the word line at vdd, as the side of the largest
square inside each lobe. The worst corner is sf at 85 C.

.. figure:: read_snm_butterfly.png

   Read butterfly of the bitcell at tt, 27 C (344 mV) and at sf, 85 C
   (241 mV). Schematic cell, made by `make plots` from `signoff sim
   signoff/diem.toml snm` at each corner, 2026-12-26.

Over 100 fixed-seed mismatch samples at tt the read SNM has a mean of
323 mV and a sigma over mean of 0.076, so the mean less 4 sigma is 225 mV.
A 3-sigma cell at sf, 85 C keeps 150 mV.

6 Read access against supply and temperature
--------------------------------------------

The read access falls with the supply at every process corner, from
3.98 ns at ss, 1.62 V to 2.43 ns at ss, 1.98 V, and changes little with
temperature: at 1.62 V it goes from 3.98 ns at -40 C to 3.78 ns at 85 C at
ss, and from 3.15 to 3.01 ns at tt. The delay chain's stages discharge
through stacks like the cell's, and the sense section starts from the
decoder's replica row, so the sense point moves with the cell current and
the word line, and the access follows the chain. The specification's worst
case (ss, 1.62 V, either temperature end) lies 1.0 ns inside the 5 ns
limit. These runs read every word once at read_path's 4.5 ns cycles, on
the files of 0a614ec with every periphery net carrying its wire estimate.
The access is the slowest clk-to-dout edge of any read that changes dout.
The curves and the figures of this paragraph predate the sense path of
design note 11.1 and the extracted kit cells of section 1, and were not
rerun on them. On the current netlist macro_rw reads 4.05 ns at ss,
-40 C and 3.73 ns at 85 C (section 4).

.. figure:: access_supply_temperature.png

   Read access against supply at tt (27 C), ss (-40 C) and ff (85 C), and
   against temperature at 1.62 V. Extracted array, made by `make plots`
   from `signoff sim signoff/diem.toml read_path --samples 0` with
   `--at vdd=1.62,1.8,1.98` and `--at temp=-40,27,85`, 2026-12-26.

7 Supply current
----------------

With reads and writes alternating at 50 MHz, checkerboard words written
over themselves and each read of a word of opposite data, so that dout
turns over in every read and no cell flips, the macro draws 76.7 uA at tt
(supply_current, extracted array), 2.76 pJ a cycle. Data that flips its
word in every write draws more. ``make power-split`` on 07298f0 reads
77.5 uA in its own deck, of which the control draws 30.4 uA (6.3 uA of
it in the eight output latches), the amplifiers 13.0, the chain 11.9,
the decoder with its replica row 11.7, the precharge 9.9 and the write
drivers 0.5. ``make energy-floor`` puts the floor of the switched
capacitance at 64.6 uA (design notes 12.6 and 13.2). The current scales with the clock
frequency from the energy of one read and one write, which the model takes
from a short run of the whole macro at each corner, plus the standby
current.

In the model the current is f (e_read + e_write) / (2 vdd) plus the standby
current. In ``make model-corners`` on 07298f0 the model gives 76.3 uA at
tt, 50 MHz against the 76.7 uA of supply_current, and 87.4 uA at ff (the
energies are in section 10). The curve below is from a run on the files
of 0a614ec, before the sense path of design note 11.1 and the extracted
kit cells, when the model gave 78.1 uA at tt, and was not remade.

.. figure:: supply_frequency.png

   Supply current against clock frequency, reads and writes alternating, at
   tt, ss and ff. Model, with the energies of a short read and write of the
   whole macro on the extracted array, made by `make plots` from `signoff
   sim signoff/diem.toml model_access --corner tt,ss,ff`, 2026-12-26.

8 Standby current
-----------------

With pd high and the clock stopped low the macro draws 24.5 nA at ff,
85 C (standby, extracted array), against the 1 uA limit and the 300 nA
stretch limit. The PMOS pull-ups of the delay chain's stage inverters are
drawn at L=0.18, which cut their leakage at ff, 85 C from 57 nA to 1.4 nA
per um of width. The standby bench averages the supply current from 0.2 us
to 1 us after pd rises, and below about 10 nA the figure still holds
current of nodes that settle after power-down: the curve below falls with
temperature at tt and is flat at ff below 55 C, where leakage alone would
rise. A copy of the deck run for 6 us and averaged from 5 us to 6 us gives
2.25 nA at tt, 27 C, 6.65 nA at tt, 85 C and 34.9 nA at ff, 85 C
(standby_late, extracted array, from ``signoff sim bench/standby_late.toml
standby_late`` at those corners on the files of 2eae7f9, as
``make standby-late`` runs it, with the kit's netlists and the control
before design note 12.6; not rerun).
The low end of the curve is uncertain by a few nA, and at ff,
85 C the later window reads 6 nA above the sign-off figure, well inside
both limits. On the netlist before the wire estimates the later window
gave 2.4 nA, 8.5 nA and 42.0 nA.

.. figure:: standby_temperature.png

   Standby current against temperature at ff (1.98 V) and tt (1.8 V).
   Extracted array, made by `make plots` from `signoff sim
   signoff/diem.toml standby --corner ff,tt --at temp=-40,0,27,55,85`,
   2026-12-26.

With the clock running at 50 MHz and pd high, clk_g stays low and the
macro draws 231 nA at ff (standby_clocked, extracted array), inside the
1 uA limit. The 300 nA stretch is met with the clock stopped (the
standby row) and, by this figure, with the clock running as well.

9 Sense amplifier offset
------------------------

The sense amplifiers' offsets are untrimmed. Each amplifier's input offset
is found by a bisection on floating, precharged bitlines carrying the
column's own load, so the kickback of the latch is part of it. Over 100
fixed-seed mismatch samples at ss the sigma is 10.5 mV against the 15 mV
limit and the 12 mV margin row, with the input pair at 3.5/0.25 (design
note 7.5), and the smallest split at sense enable in macro_rw less 4 sigma
is 855 mV (split_margin_mv, at fs). The histogram below is from the
amplifier before the SR stage of design note 12.5, with 11.0 mV sigma,
and was not remade.

.. figure:: sa_offset_histogram.png

   Input offset of the sense amplifier, 100 mismatch samples at ss. Schematic
   amplifier with its column, made by `make plots` from `signoff sim
   signoff/diem.toml sa_offset --corner ss --samples 100`, 2026-12-26.

10 Model
--------

model/diem_model.sv is a real-number SystemVerilog model with the macro's
pins and cycle behaviour. A write stores din, a read returns the stored word
on dout after the modelled access time, pd gates every access, and dout
holds between reads. Each read is built from its physical steps, with times
from the rising clock edge:

- word line at 50%: t_wl = t_gate + t_chain_wl + t_decode
- word line closed: t_close = t_gate + t_chain_cut + t_wl_fall
- sense enable: t_sae = t_gate + t_chain_sae + t_sae_buf
- split: v_split(t) = vdd (1 - exp(-i_cell (t - t_wl) / (c_bl vdd))) up to
  t_close, which is i_cell (t - t_wl) / c_bl for splits well below vdd
- the read is right when v_split(t_sae) exceeds the offset, and the
  amplifier resolves in t_res = tau_sa ln(vdd / (2 (v_split - offset))),
  taken as zero for a split above vdd / 2
- t_access = max(t_sae + t_res + t_sr, t_gate + t_done) + t_latch

The model also checks the 0.5 ns setup, the 1.0 ns hold and t_wake. A read
that breaks one leaves dout unknown, and a write that breaks one leaves the
word unknown. Every parameter is measured at the model's corner by the
block benches below, which the model_access bench runs through the sign-off
netlist of that corner, and the model stops when one is missing.

.. list-table::
   :header-rows: 1
   :widths: 18 42 40

   * - Block bench
     - Blocks and loads
     - Parameters
   * - model/timing.sp
     - clock gate, control and delay chain, loaded by the decoder, 8
       precharges, 8 write drivers and 8 amplifiers
     - t_gate, t_chain_wl, t_chain_cut, t_chain_sae, t_sae_buf, t_done,
       t_latch
   * - bench/decoder.sp
     - decoder into the extracted array
     - t_decode, t_wl_fall
   * - model/column.sp
     - extracted array with its column circuits
     - c_bl (charge of a 200 mV ramp), i_cell (cell current 100 mV below vdd)
   * - model/amplifier.sp
     - two amplifiers on floating bitlines with their column loads, split
       of about 50 mV and 200 mV
     - tau_sa and t_sr from the two resolve times
   * - bench/sa_offset.sp
     - one amplifier, bisection
     - offset (nominal)
   * - bench/standby.sp
     - whole macro, pd high
     - i_leak
   * - bench/model_read.sp
     - whole macro, a read, a write and a read at 50 MHz
     - e_read, e_write, and the transistor access and split for comparison

The table below gives the parameters and the model's figures at every
corner from `make model-corners` on 07298f0, 2026-12-28
(build/model-corners), with the access and split of the short transistor
read of the same run. model/timing.sp measures t_chain_sae through the
decoder's replica row and t_chain_cut from tap_sae. The model's access is
within 2.2% of the transistors' at every corner (0.6% at tt, where
model_agreement takes it), because done sets the access and the model
times done from the same chain. Its split at sae is 11% to 14% below the
transistors', because one cell current and one bitline capacitance stand
for a discharge whose current falls with the bitline and whose word line
has finite edges.

.. list-table::
   :header-rows: 1
   :widths: 30 14 14 14 14 14

   * - Figure
     - tt
     - ss
     - ff
     - sf
     - fs
   * - vdd (V)
     - 1.80
     - 1.62
     - 1.98
     - 1.62
     - 1.62
   * - t_gate (ns)
     - 0.193
     - 0.296
     - 0.162
     - 0.273
     - 0.230
   * - t_chain_wl (ns)
     - 0.602
     - 0.974
     - 0.449
     - 0.826
     - 0.758
   * - t_decode (ns)
     - 0.460
     - 0.739
     - 0.338
     - 0.644
     - 0.604
   * - t_chain_cut (ns)
     - 1.612
     - 2.637
     - 1.181
     - 2.316
     - 2.004
   * - t_wl_fall (ns)
     - 0.268
     - 0.399
     - 0.206
     - 0.378
     - 0.310
   * - i_cell (uA)
     - 128.6
     - 85.7
     - 179.3
     - 133.8
     - 73.5
   * - c_bl (fF)
     - 12.61
     - 12.89
     - 12.37
     - 12.28
     - 13.17
   * - t_chain_sae (ns)
     - 1.086
     - 1.737
     - 0.810
     - 1.482
     - 1.402
   * - t_sae_buf (ns)
     - 0.156
     - 0.233
     - 0.132
     - 0.204
     - 0.197
   * - tau_sa (ns)
     - 0.0276
     - 0.0283
     - 0.0191
     - 0.0253
     - 0.0341
   * - t_sr (ns)
     - 0.153
     - 0.251
     - 0.121
     - 0.208
     - 0.213
   * - t_done (ns)
     - 1.661
     - 2.691
     - 1.213
     - 2.333
     - 2.091
   * - t_latch (ns)
     - 0.568
     - 1.029
     - 0.411
     - 0.903
     - 0.669
   * - e_read (pJ)
     - 3.35
     - 2.62
     - 4.21
     - 2.55
     - 2.80
   * - e_write (pJ)
     - 2.14
     - 1.66
     - 2.70
     - 1.64
     - 1.79
   * - i_leak (nA)
     - 6.3
     - 5.4
     - 24.5
     - 4.6
     - 20.2
   * - Model access (ns)
     - 2.422
     - 4.016
     - 1.786
     - 3.509
     - 2.990
   * - Transistor access (ns)
     - 2.436
     - 4.038
     - 1.796
     - 3.531
     - 3.056
   * - Difference (%)
     - 0.57
     - 0.55
     - 0.56
     - 0.63
     - 2.17
   * - Model split (mV)
     - 1153
     - 1057
     - 1349
     - 1241
     - 903
   * - Transistor split (mV)
     - 1342
     - 1225
     - 1526
     - 1391
     - 1050
   * - Model current at 50 MHz (uA)
     - 76.3
     - 66.2
     - 87.4
     - 64.7
     - 70.9

11 Self-test engine
-------------------

rtl/diem_bist.sv is a March C- engine that runs once after power-up. When
rst_n rises it takes the macro's inputs through a multiplexer and runs the
six elements {either (w0); up (r0, w1); up (r1, w0); down (r0, w1); down
(r1, w0); either (r0)} over the 8 words for each background 0x00, 0x55,
0x33 and 0x0F, with its inverse as the other value, 320 operations in
6.5 us at 50 MHz. The backgrounds expose coupling between bits of one word,
which share a word line. mem_* and the select are launched from
falling-edge flip-flops, so the macro's inputs change half a cycle from the
edge that captures them. Each read is compared with its expected word at
the next rising edge, and the inputs are then handed back to the user.

.. list-table::
   :header-rows: 1
   :widths: 40 8 12 40

   * - Pin
     - Dir
     - Width
     - Function
   * - clk, rst_n
     - in
     - 1
     - clock and active-low reset, the test starts when rst_n rises
   * - user_cs, user_we, user_pd, user_addr, user_din
     - in
     - 1, 1, 1, 3, 8
     - the user's access, passed through once the test is over
   * - mem_cs, mem_we, mem_pd, mem_addr, mem_din
     - out
     - 1, 1, 1, 3, 8
     - to the macro
   * - mem_dout
     - in
     - 8
     - from the macro
   * - bist_busy, bist_done, bist_fail
     - out
     - 1
     - status
   * - fail_map
     - out
     - 8
     - one bit for each word that read wrong

bist_bench runs the engine around the model at tt, with parameters made by
the same block benches as model_access. It injects, one at a time, stuck-at
0 and 1, rising and falling transition faults, inversion and idempotent
coupling faults between words and between bits 0 and 1 and bits 0 and 2 of
word 3, a word never reached and two addresses on one word. Each must end
with bist_fail set and the expected fail_map, a fault-free run must pass
with the model's timing checks on, and a user write and read must reach the
macro afterwards. In the run of section 4 all 16 cases
passed (failures = 0), and each of the 15 engine runs ended after 325
cycles. The planted rising-edge launch fails all 15 engine runs, because
the model sees every access break the hold time.

flow/bist_flow.tcl runs the stock OpenROAD flow on the engine at a 20 ns
clock with a 5% derate, the slow (ss, 100 C, 1.60 V) and fast (ff, -40 C,
1.95 V) Liberty corners, output delays on mem_* from the macro's 0.5 ns
setup and 1.0 ns hold, and 5 ns on mem_pd for t_wake. The engine
synthesises to 148 cells (50 flip-flops, 14 of them on the falling edge).
The table below gives the results of bist_flow in the same run.

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - Figure
     - Limit
     - Value
   * - Routing and antenna violations
     - 0
     - 0
   * - Worst setup slack, slow and fast
     - 0 ns min
     - 2.052 ns
   * - Worst hold slack, slow and fast
     - 0 ns min
     - 0.101 ns

The worst setup path runs from user_pd to mem_pd, and the worst hold
check is the reset removal at the fast corner.

12 Layout
---------

The array is drawn in Magic from the kit's device generators under the
ordinary logic rules, with a ring of 36 dummy cells whose lines are cut at
the core's edge and tied so that each ring cell holds a 0. It passes DRC
with zero errors and LVS against the generated netlist (600 devices).

.. list-table::
   :header-rows: 1
   :widths: 50 50

   * - Item
     - Value
   * - Cell pitch
     - 3.07 x 3.37 um (10.35 um2)
   * - Array with its ring
     - 1049.1 um2
   * - Word line, extracted wiring
     - 7.8 fF with 16 access gates
   * - Bitline, extracted wiring
     - 5.2 fF with 8 access drains

.. figure:: diem_array.png

   The drawn 8 x 8 array with its dummy ring, made by `make layout-plot`
   from the GDS that `make layout` builds.

13 DIEM16
---------

13.1 Description
~~~~~~~~~~~~~~~~

DIEM16 holds 256 bits as 16 words of 16 bits. It keeps DIEM's bitcell,
write driver, sense amplifier, delay chain and timing scheme, and adds a
4-to-16 decoder, a precharge sized for the 16-row bitline, a control
block with 16 data latches and 16 output latches, and a header on the
array's supply. The array runs from vdda, which the header's 40/0.25 pfet
switch joins to vdd in every mode but retention. In retention the switch
opens and a 1/0.25 pfet diode from vdd holds vdda where its current meets
the array's leakage.

::

   vdd --+-----------------------------------------------------+
         |                                                     |  periphery on vdd:
     +---+------------+  vdda   +---------------------------+  |  diem16_control, diem_delay_chain,
     | diem_header    |-------->| diem16_array 16x16 6T     |  |  diem16_decoder, diem16_precharge,
     | switch 40/0.25 |         | + ring of 68 dummies      |  |  write drivers and sense
     | clamp 1/0.25   |         +---------------------------+  |  amplifiers x16
     +---+------------+                                        |
         | sleep = pd & ret, held off while an access runs     |

13.2 Pins and modes
~~~~~~~~~~~~~~~~~~~

The pins are DIEM's (section 2) with addr 4 bits wide, din and dout 16
bits wide, and one more input, ret, which selects retention while pd is
high.

.. list-table::
   :header-rows: 1
   :widths: 8 8 24 24 36

   * - pd
     - ret
     - Mode
     - Array supply
     - Back to an access
   * - 0
     - any
     - active
     - vdd through the header
     -
   * - 1
     - 0
     - power-down, as DIEM
     - vdd
     - t_wake, 5 ns after pd falls
   * - 1
     - 1
     - retention
     - vdda on the clamp
     - t_wake_ret, 10 ns after the first of pd and ret to fall

sleep, which opens the header, rises only once act and its delayed copy
have fallen, so pd and ret rising inside an access leave it whole. Either
pd or ret falling closes the header at once, and the first access must
follow the first of the two falls by t_wake_ret.

13.3 Timing
~~~~~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 40 20 40

   * - Parameter
     - Value
     - Bench
   * - Setup time of addr, din, we before the rising edge
     - 1.5 ns min
     - macro16_rw, read_slice16, write_slice16
   * - Clock high time
     - 3.5 ns min
     - macro16_rw, read_slice16, write_slice16
   * - Clock low time
     - 1.0 ns min
     - read_slice16 and write_slice16 at every corner; 2.5 ns in macro16_rw
   * - pd low before the next access edge (t_wake)
     - 5 ns min
     - modes16
   * - First of pd and ret low before the next access edge (t_wake_ret)
     - 10 ns min
     - retention16, modes16

DIEM16's registers are DIEM's design on its own devices (a we
flip-flop, address latches and write-data latches on a write-gated
clock), sized for DIEM16's loads, but its benches give the inputs 1.5 ns
of setup and hold them to the next cycle: DIEM's 0.5 ns setup and 1.0 ns
hold are not run on DIEM16. read_slice16 reads words of opposite data
back to back at 3.5 ns high and 1.0 ns low at every corner and reads dout
5 ns after each edge, with no bit wrong and no cell flipped. write_slice16,
at the same clock with the inputs 1.5 ns ahead, writes eight words of
opposite data back to back and then reads them, with no bit wrong and
every cell of column 0 holding the word last written at every corner.

13.4 Electrical characteristics
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The table gives the worst figure over the corners that each row names,
from `signoff run signoff/diem16.toml -j 5` as `bash .ci/run` ran it
on a clean clone of 07298f0, 2026-12-28, with every periphery net
carrying its wire estimate, the sense path of design note 11.1 and the
kit cells extracted (section 1), and the drawn array's rows from
`signoff run signoff/diem16_array.toml` in the same run. Corners are
those of section 4.

.. list-table::
   :header-rows: 1
   :widths: 30 18 16 18 18

   * - Row
     - Limit
     - Figure
     - Corner
     - Source
   * - Write of a checkerboard over its inverse and read, bits wrong
     - 0
     - 0
     - every corner
     - extracted array
   * - Cells flipped by a read
     - 0
     - 0
     - every corner
     - extracted array
   * - Writes of opposite data back to back at 3.5 ns high and 1.0 ns
       low, then reads: bits wrong and cells not holding the last word
     - 0
     - 0
     - every corner
     - read slice
   * - Read access, clk to dout, each dout into one kit inv_1 input and no
       wire
     - 5 ns max
     - 4.32 ns and 3.96 ns
     - ss, -40 C and 85 C
     - extracted array
   * - Bitline split at sense enable
     - 110 mV min
     - 656 mV
     - fs
     - extracted array
   * - Bitline split, worst of 16 mismatch samples, against the error budget
     - 560 mV min
     - 1,035 mV
     - sf
     - read slice
   * - Bitline split, worst of 16 mismatch samples, at the corner of the smallest nominal split
     - 375 mV min
     - 541 mV
     - fs
     - read slice
   * - Word line to sae time, sigma of 16 mismatch samples
     - 19 ps max
     - 6.3 ps
     - fs
     - read slice
   * - Word-line enable after the registers and precharge
     - 0 ns min
     - 0.033 ns
     - sf
     - extracted array
   * - vdda below vdd through every access
     - 50 mV max
     - 40.1 mV
     - ff
     - extracted array
   * - Average supply current, read and write at 50 MHz, the pattern of
       section 4
     - 160 uA max (144 uA project row, not met)
     - 156.8 uA
     - tt
     - extracted array
   * - Standby current, power-down, clock stopped
     - 1000 nA max (300 nA stretch)
     - 57.3 nA
     - ff, 85 C
     - extracted array
   * - Supply current in retention
     - 300 nA max (stretch)
     - 50.5 nA
     - ff, 85 C
     - extracted array
   * - Cells lost in retention and after the wake-up
     - 0
     - 0
     - every corner
     - extracted array
   * - vdda's retention level
     - at most 1.68 V at ff
     - 0.902 V (sf) to 1.535 V (ff)
     - every corner
     - header on the extracted array
   * - Retention level above a 4-sigma cell's retention voltage
     - 100 mV min
     - 193 mV
     - ss
     - header on the extracted array
   * - vdda within 20 mV of vdd after pd or ret falls
     - 10 ns max (t_wake_ret)
     - 2.76 ns
     - sf
     - extracted array
   * - Array's current in retention over power-down
     - 0.333 max
     - 0.712, not met
     - ff, 85 C
     - header on the extracted array
   * - Word line rise after en_wl, 32 gates
     - 0.8 ns max
     - 0.73 ns
     - ss
     - schematic decoder, lumped cells, extracted wire
   * - Word line fall after en_wl
     - 0.5 ns max
     - 0.49 ns
     - ss
     - schematic decoder, lumped cells, extracted wire
   * - 16-row bitline restore from 0 V
     - 1 ns max
     - 0.53 ns
     - ss
     - schematic, extracted wire
   * - Write time on a 16-row column
     - 1 ns max
     - 0.31 ns
     - fs
     - schematic, extracted wire
   * - Amplifier resolved before done, 50 mV split
     - 0 ns min
     - 0.141 ns
     - ff
     - schematic, extracted wire
   * - Word line to a 110 mV split, drawn array
     - 0.5 ns max
     - 0.070 ns
     - ss
     - extracted array
   * - Array with its ring
     - 3,400 um2 max
     - 3378.1 um2
     - drawn
     - layout

The rows of bits wrong, cells flipped, read access, bitline split,
standby current, retention current and cells lost are the
specification's locked rows; the others are the project's. The retention level, its margin and the
array's share come from the header bench: the header and the extracted
array alone, with the array's data-retention voltage from the hold
butterflies of a 4-sigma cell (0.28 V at tt to 0.75 V at ss). The
array's share is the one row not met (README section 8).

13.5 Layout
~~~~~~~~~~~

The 16 x 16 array is drawn by the same script and cell as DIEM's, with a
ring of 68 dummy cells. It passes DRC with zero errors and LVS against
the generated netlist.

.. list-table::
   :header-rows: 1
   :widths: 50 50

   * - Item
     - Value
   * - Cell pitch
     - 3.07 x 3.37 um (10.35 um2)
   * - Array with its ring
     - 3378.1 um2
   * - Word line, extracted wiring
     - 15.6 fF with 32 access gates
   * - Bitline, extracted wiring
     - 10.4 fF with 16 access drains

.. figure:: diem16_array.png

   The drawn 16 x 16 array with its dummy ring, made by `make layout-plot`
   from the GDS that `make layout` builds.

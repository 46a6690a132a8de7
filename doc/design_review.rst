.. =============================================================
.. design_review.rst  findings of the plan reviews and their fixes
.. =============================================================

DIEM design review
==================

1 Findings
----------

The plan was reviewed twice before design work, by reading and by hand
calculation, with no simulation. A second round (DR11 to DR17) covered the
drawn array, the model and the self-test engine, and the first cut as
built. A third round (DR18 to DR22) covered DIEM16, the 16 x 16 variant
with its retention supply header, the simulation budget and a first start
from a fresh clone. DR18 to DR21 belong to DIEM16, whose rows are in
signoff/diem16.toml. A fourth round (DR23 to DR29) covered the drawn
periphery. DR23 to DR26 are built on the schematic with every periphery net
carrying its wire estimate. DR27 to DR29 belong to the drawing of the
periphery and are not built yet, so their fixes are the plan's and no bench
covers them. A fifth round (DR30 to DR35) covered the supply current, the
sense point and the simulation budget, and a clean-clone run on a slower
machine of this project. DR36 came from a whole-macro run with the kit's
standard cells extracted, and DR37 from writes back to back at the
shortest clock. DR30 to DR37 are built, and the figures that
they set and that are not met yet stand on signoff/pending. Every finding below gives the failing
case, its severity, the fix now in the design and the bench and row that
cover it. Rows named in lower case are rows of signoff/diem.toml, and for
DR18 to DR21 of signoff/diem16.toml.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - The read qualifier came from a latch that reopens while the delay
       chain is still high, so sae fired on a write's bitlines. The output
       latch closed on the same edge that reset the amplifiers.
     - high
     - rd_q comes from a flip-flop and is stable all cycle. sae and wen lie
       inside act. An SR stage of two kit nand2 cells holds each amplifier's
       result through its reset. The output latch opens at done, after
       the SR stage has resolved, and closes when the chain resets, so it
       never sees a moving input.
     - macro_rw: function, dout_glitches, at every corner
   * - DR2
     - Input latches closed by the late clk_g let a new address through, so
       a write went to the wrong word.
     - high
     - A flip-flop captures we, and latches that close as clk_g rises hold
       addr and din, inside the 1.0 ns hold. en_wl rises a chain delay
       after clk_g, later than the decoder's address inverters. Setup and
       hold are in the datasheet.
     - macro_rw: en_wl_margin. modes: cycles with inputs changing at the
       setup and hold times, modes_read_errors and modes_flipped_cells
   * - DR3
     - macro_rw at 640 ns and 11 runs did not fit the 30-minute run.
     - high
     - macro_rw runs 32 cycles of 6 ns. Only read_access adds the two ss
       temperatures. Planted faults aim at single-cell benches.
     - CPU and wall times recorded in the README
   * - DR4
     - With the bitlines at vdd the input pair has little gain, so latch
       mismatch reaches the input almost whole.
     - high
     - Every pair of the amplifier is sized from the kit's mismatch
       formula. The design target is 12 mV against the 15 mV limit.
     - sa_offset: sa_offset_sigma, 100 samples at ss
   * - DR5
     - The read-access budget left out the real loads of clk_g, sae and the
       output latch.
     - medium
     - The drivers of clk_g, pre_n, en_wl, wen and sae, each sized at its
       load.
     - macro_rw: read_access at ss, -40 C and 85 C, with the stage
       crossings printed beside it
   * - DR6
     - The precharge was still on while the word line rose.
     - medium
     - en_wl waits for the chain's first tap, after pre_n is high.
       pre_n = act | act_late | pd keeps the precharge off until the word
       line has fallen.
     - macro_rw: precharge_overlap and en_wl_margin. modes:
       modes_precharge_overlap and the wake-up read
   * - DR7
     - With pd rising during an access and the clock parked high, the word
       line, sae and wen stayed on.
     - medium
     - act = clk_g & !done ends by itself.
     - modes: late_active, with the clock parked high for 1 us
   * - DR8
     - The clock gate's own clock pin costs about 0.8 uA at 50 MHz, so a
       standby row with the clock running would fail.
     - medium
     - The standby row is taken with the clock stopped low. The current
       with the clock running is reported against frequency.
     - standby: standby_current. standby_clocked: standby_clocked and
       standby_clock_gated at 1 MHz and 50 MHz, every corner
   * - DR9
     - A word line held for the whole high phase swings one bitline of
       every column fully in a read.
     - medium
     - The word line closes when the sense tap fires in a read. A cell
       still discharges its bitline almost fully before the word line is
       down, so supply_current is open (design notes 2.5).
     - supply_current: supply_current, with the bitline and pre_n charge
       printed beside it
   * - DR10
     - Minimum cell devices have a Vth sigma near 55 mV, so the read SNM
       mean alone does not assure its mismatch row.
     - medium
     - The cell's areas are set from the mismatch rows and from leakage
       after the ratios are fixed.
     - snm: read_snm_mc_mean and read_snm_mc_spread, 100 samples at tt
   * - R1
     - The 12 input flip-flops were clocked by clk in power-down, while the
       standby row stops the clock and cannot show it.
     - medium
     - The registers are clocked by clk_g, so only the clock gate sees the
       clock in power-down. The macro's hold time grows by the clock-gate
       delay and is checked in the modes bench.
     - modes: hold-time cycles. standby_clocked: standby_clocked and
       standby_clock_gated, with the clock running at 1 MHz and 50 MHz
   * - R2
     - act could end before an amplifier with a 4-sigma offset had
       resolved, and the output latch kept the old bit.
     - medium
     - The output latch opens at done and closes when the chain resets on
       the falling clock, never during a resolve. The amplifier must
       resolve a 50 mV input before done, and that margin is a row.
     - sa_resolve: resolve_margin, at every corner
   * - R3
     - A clock low time shorter than the chain delay left done high, so the
       next access started late and sae fired before the word line.
     - medium
     - The chain's tracking stages reset together through strong pull-ups,
       so it is ready well within the bitline restore. The minimum low time
       in the datasheet covers both.
     - delay_chain: reset_ns. modes: reads and writes at the minimum low
       time
   * - R4
     - wen followed act and pulsed with the stale we_q at the start of a
       read after a write.
     - medium
     - wen = en_wl & we_q, so it waits for the flip-flops. The en_wl margin
       includes we_q and din_q.
     - macro_rw: the read of word 0 after the write of word 7 with every
       bit different, and en_wl_margin
   * - DR11
     - The extraction of the array is flat and joins hierarchy with an
       underscore, so every .ic and probe of a storage node written as
       xr0c0.q named a node that the extracted array does not have.
     - high
     - scripts/gen_array.tcl types diem_array flat, six devices a cell at
       the sizes read from diem_bitcell, with storage nodes xrRcC_q and
       xrRcC_qb. The .ic files, save lists and diem/macro.py use those
       names, so schematic and extraction agree.
     - macro_rw, modes and standby on the extracted array: function,
       read_disturb and modes_flipped_cells, with every cell checked
   * - DR12
     - A 10 x 10 grid stepped from one cell puts ring cells on the active
       word lines and bitlines, and tying the ring's lines to the rails
       would short them.
     - high
     - The ring's line segments are cut at the core's edge. The schematic
       holds the ring on its own tied lines. Each ring cell is held as a
       written 0 (word line and blb on vdd, bl on vss) rather than with its
       word line on vss, because a ring cell that keeps both states was
       left at mid-supply by the operating point and drew 3 uA (design
       notes 4.1).
     - diem_array: drc and lvs. In the extraction wl0 reaches 16 gates and
       bl0 8 drains. standby at ff on the extracted array
   * - DR13
     - The self-test engine changes the macro's inputs inside its hold
       time, and the model samples them in zero time.
     - high
     - The engine launches mem_* and its multiplexer select from
       falling-edge flip-flops. The flow's constraints put output delays
       on mem_* from the macro's 0.5 ns setup and 1.0 ns hold. The model
       checks setup, hold and t_wake, and a broken access leaves dout or
       the written word unknown.
     - bist_flow: bist_setup_slack and bist_hold_slack at the slow and fast
       corners. bist_bench: failures, with the model's violation count
       held at zero in every case. The planted fault
       tests/faults/bist_rising_launch.patch fails bist_bench
   * - DR14
     - Solid data backgrounds miss coupling between bits of one word.
     - medium
     - The six elements run for each background 0x00, 0x55, 0x33 and 0x0F
       with its inverse, 320 operations.
     - bist_bench: coupling faults between bits 0 and 1 and bits 0 and 2
       of word 3, each ending with fail_map 0x08
   * - DR15
     - The engine's bench would find no model parameters on a clean clone.
     - medium
     - bist_bench runs the same block benches as model_access at tt in its
       own run folder, and fails when any parameter is missing or printed
       twice with different values.
     - bist_bench in every CI run on a clean clone. tests/test_model.py
       removes each block's figures in turn and expects a failure
   * - DR16
     - write_margin loaded its column with hand-typed copies of the
       periphery at sizes the blocks no longer had.
     - medium
     - write_margin instantiates diem_precharge, diem_write_driver and
       diem_sense_amp, each off as in a write. The decoder bench holds its
       bitlines with diem_precharge in place of typed pull-ups.
     - write_margin at every corner and both temperature ends
   * - DR17
     - sa_offset drove its bitlines through 2 kOhm, which drained the
       charge that the amplifier kicks back when sae rises.
     - medium
     - sa_offset precharges the column with diem_precharge, lets it float
       with its cells, write driver and wire, and sets the split through a
       coupling capacitor. The offset is the split read off the bitlines as
       sae rises.
     - sa_offset: sa_offset_sigma, 100 samples at ss
   * - DR18
     - DIEM16 holds about three times DIEM's devices. Scaled from DIEM's
       run times, its whole-variant write and read and its 16 split samples
       would take far more than the 120 CPU minutes that the 240-minute
       budget leaves it.
     - high
     - One corner run of macro16_rw and one slice sample were timed on a
       first DIEM16 netlist before the benches were written (design note
       6.1). The split's 16 samples run on read_slice16, column 0 of the
       variant with every other block whole, the whole-variant benches use
       KLU and bypass, and ``make test`` runs DIEM16 six runs at a time for
       memory. On DIEM, with the cheaper settings of design note 3.8,
       ``make test`` fell from 294.5 to 113.9 CPU minutes.
     - The CPU table of README section 7, printed by ``make sim-cost`` in
       every CI run, with each run's ngspice time and peak memory
   * - DR19
     - With pd high, ret falls 1 ns before pd, and an access 5 ns after pd
       falls finds vdda still about 0.2 V low.
     - medium
     - The first access follows the first of pd and ret to fall by
       t_wake_ret, 10 ns, in the mode table of the README and the
       datasheet. The header closes within 3 ns of the fall at every
       corner.
     - retention16 at every corner: ret falls 1 ns before pd from the
       retention operating point, the first edge comes 10 ns after ret
       falls (retention_wake, wake_read_errors). modes16 at every corner:
       both orders of the fall, pd and ret rising inside a write and a
       read, ret toggling with pd low (modes_read_errors, wake_droop)
   * - DR20
     - An operating point with nodesets on the cells alone can leave
       DIEM16's output latches, SR stages and flip-flop slaves at
       mid-supply in retention.
     - medium
     - A transient writes and reads a word and raises pd and ret, and
       every storage node of the variant (cells, kit latches and
       flip-flops, SR stages: 664 nodes) is set by nodeset from its last
       point, the cells' high nodes at 0.55 vdd (design note 6.8). The
       power-down current is read at an operating point seeded the same
       way, because a transient starts with the bitlines charged.
     - retention16 and standby16 at every corner: storage_near_mid and
       standby_near_mid, 0 nodes within 20% of mid-supply. The
       periphery's current in retention at ff (retention16,
       periphery_ret_na) against standby16's less the array's power-down
       current from the header bench: 41.7 nA against 41.6 nA at ff
       (README section 8.1)
   * - DR21
     - DIEM's precharge restores a 16-row bitline of about 22 fF in about
       1.1 ns at ss, over the 1 ns row.
     - low
     - diem16_precharge has 1.26 um pull-ups and a 1.0 um equaliser, and
       pre_n is driven by a buf_8 for 16 columns (design note 6.6).
     - precharge16 at every corner: bitline_restore on a 16-row column
       with 15 more columns on pre_n; supply16 at tt with the wider
       devices
   * - DR22
     - On a fresh clone, ``make``, the README's first command, stopped at
       once because macro_rw needs the drawn array and the default target
       did not draw it.
     - medium
     - The default target depends on the layout, as the signoff target
       does.
     - ``make`` and then ``make test`` on a fresh clone with an empty HOME
       (design note 3.9)
   * - DR23
     - supply_current read the drain current of every precharge pull-up
       by instance name, which an extraction renumbers, so the locked row
       would stop running once the precharge is drawn.
     - high
     - No bench reads a device of a block that will be drawn. supply_current
       reads the macro's supply branch alone and prints the average
       current and the energy of a cycle. The split by block and device
       is made by ``make power-split``.
     - supply_current at tt: average_ua and energy_per_cycle_pj from
       vdd_macro's branch alone
   * - DR24
     - The drawn wiring uses up the supply-current margin: with
       length-based wire estimates the current reads over 80 uA.
     - high
     - Every periphery net carries a wire estimate from its planned length
       and the extracted capacitance of its layer (make wire-cap), the
       chain has seven stages in place of fourteen, and the control's
       paths, the amplifier's input pair and the decoder's row gates are
       smaller (design notes 7.1 and 7.5).
     - supply_current at tt (locked, 80 uA) and supply_current_margin
       (72 uA since the energy account, on signoff/pending with three
       recorded attempts)
   * - DR25
     - split_low_end had 18 ps of room against the decoder's wire, because
       the chain started from clk_g and saw none of it.
     - high
     - The chain's sense section starts from the decoder's replica row,
       which rises through the same gated lines and row gate as the word
       line. read_path prints the time from the word line to sae of its
       worst read (wl_to_sae_ps). Since DR31 the replica line is light
       and leads the word line.
     - split_low_end at sf, 16 samples; 1 fF more on each gated line
       before and after (design notes 7.4 and 11.3)
   * - DR26
     - The CPU budget has no room for the extracted periphery.
     - medium
     - A read slice of column 0 was tried for split_low_end. It saved
       about 40% of a run, but its split without mismatch read 99 mV
       above the whole macro's at sf, so the whole macro stays (design
       note 7.7). The figure of the landing run is in README section 7.
     - ``make sim-cost`` of the landing run
   * - DR27
     - The slices cannot abut the array's lines, and no check sees a seam.
     - medium
     - Not built yet. The bridges over the ring keep their 1 fF estimates
       in diem.spice until the top level is drawn.
     - not built yet
   * - DR28
     - A systematic amplifier offset is never measured.
     - medium
     - Not built yet. The amplifier's schematic has no systematic term, and
       its wire estimates are equal on both halves.
     - not built yet
   * - DR29
     - The area budgets do not add up.
     - low
     - Not built yet. The plan's budgets hold until the blocks are drawn.
     - not built yet
   * - DR30
     - Output latches opened early can move twice and close inside their
       setup time.
     - high
     - The latches still open on done and close at the chain's reset
       after clk_g falls. macro_rw prints the time from the last SR stage
       output to the latch gate's fall (latch_setup_ns), and modes starts
       every SR stage opposite its latch before its first read (design
       notes 9.1 and 9.2).
     - latch_setup at every corner, at least the 0.48 ns setup of
       dlxtp_1 at ss, 1.60 V; modes_dout_glitches and modes_read_errors
   * - DR31
     - A tracking delay after the replica row cannot bring sae earlier.
     - high
     - The replica row drives a light line, which leads the word line by
       the drivers' latency, and sae follows it through the sense stage,
       a nand3_4 and an inv_8. The read cut moved to tap_cut, a stage
       later, so the word line is up first. sae still comes about 0.2 ns
       after the word line, because three inversions follow the replica's
       row gate (design note 11.1).
     - bitline_split and wl_peak_v of macro_rw at every corner; the 1 fF
       run of design note 11.3
   * - DR32
     - The sense point's budget leaves out the timing spread, and the
       smallest split is at fs.
     - high
     - read_path prints the split's slope at sae. The budget is four sigma
       of offset, 50 mV and four sigma of the word line to sae time at
       that slope, 560 mV at sf and 375 mV at fs with the largest spread
       measured, 21.1 ps. The spread has its own row at 19 ps, which fs
       misses and which stands on signoff/pending. DIEM16 takes the same
       budget on its slice (design note 11.2).
     - split_low_end at sf and split_low_end_fs at fs, 16 samples each;
       wl_to_sae_sigma at both; the same rows of signoff/diem16.toml
   * - DR33
     - A 200 CPU-minute budget cannot hold without dropping coverage.
     - high
     - One budget of 300 CPU minutes (aim 240), with every lever's
       saving measured and recorded (design notes 8.1 to 8.9). The budget
       is not met on the slower machines of this project.
     - ``make sim-cost`` of the landing run in README section 7
   * - DR34
     - A 3.0 ns access is below the sum of the stages that remain.
     - medium
     - The row is 3.6 ns (aim 3.3 ns), set from the stage table at ss.
       The earlier sense point gave 0.25 ns, and the rest of the 1.0 ns
       from the SR stage to dout is done's margin, the latch gate and
       the latch itself (design note 11.4).
     - read_access_margin and read_access_hot_margin at ss, with the
       stage times of macro_rw in README section 4
   * - DR35
     - CI failed on an 8-core machine 1.6 times slower than the one that
       set the time-outs: five of macro16_rw's six runs passed their
       20-minute limit, and the run took 90 minutes and 557 CPU minutes.
     - high
     - Every bench's time-out is at least three times its longest run in
       two clean-clone runs on machines as slow. DIEM16 runs beside the
       other configurations within about 19 GB. The decoder benches load
       their word lines with lumped cells and the extracted wire, and
       sa_offset's search starts from a bracket (design notes 8.1 to
       8.7). The budget of 300 CPU minutes is not met on the slow
       machine, and README section 7 gives each lever's saving.
     - ``bash .ci/run`` on a clean clone: each bench's longest run against
       its time-out and ``make sim-cost`` in README section 7
   * - DR36
     - Kit cells ran without junctions or wiring; extracted, the tt supply
       reached 98 uA and shortest-clock reads failed at ss.
     - high
     - Kit cells extracted from their layouts; control on own devices;
       precharge released by the replica line.
     - supply_current; short_low_read_errors
   * - DR37
     - Writes back to back at 1.0 ns low stored the previous write's data
       at ss: a minimum PMOS left the data latches closed.
     - high
     - Write gate's clk_g PMOS widened; latch input PMOS 0.84 um.
     - short_low_write_errors; short_low_write_cells

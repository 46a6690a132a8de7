.. =============================================================
.. design_notes.rst  design failures met, with cause and fix
.. =============================================================

DIEM design notes
=================

Each note gives a failure met while designing, its cause and its fix.

1 Bitcell and cell checks
-------------------------

1.1 Butterfly margin on a cell that had lost a state
   The margin read 168 mV because the widest gap was taken along the whole
   diagonal, beyond the outer crossings. Only a gap bounded by two crossings
   now counts as a lobe, and a test case with a lost state must give zero.

1.2 Read-disturb onset out of reach by narrowing the pull-down
   At the minimum width of 0.42 um the pull-down cannot take the cell ratio
   below 1.0, while the onset lies between 0.03 and 0.5. The sweep widens the
   access device instead, which also lowers its threshold and so gives the
   higher, safer onset.

1.3 A lost state without a flip
   With both bitlines at vdd a symmetric cell that loses its state settles
   at q equal to qb and never flips, so a transient flip test missed it. The
   onset is taken where the read SNM of the swept cell reaches zero.

1.4 No solution of the read-stability equation at ss, -40 C
   Vtn is above half of 1.62 V, so the access device turns off before the
   low node reaches Vtn, and the equation has no root. The bound is taken as
   zero there.

1.5 Pull-up leakage
   With a 0.15 um pull-up the array leaked 240 nA at ff, 85 C, most of its
   300 nA allocation. A 0.25 um pull-up leaks 0.09 nA a cell.

1.6 Skewed corners are named the other way round
   In the PDK's combined models the sf corner has the fast NMOS and the
   slow PMOS, and fs the reverse (drain currents at tt, 1.8 V: nfet 476,
   sf 514, fs 438 uA). The worst write margin is at fs, -40 C, and the
   slowest read at ss and fs, 85 C. The tracking chain and every row cover
   all five corners, so no sizing rests on the names.

2 Periphery
-----------

2.1 PMOS leakage at ff, 85 C
   pfet_01v8 at 0.15 um leaks about 80 nA per um, so the eight word-line
   drivers alone would have used the periphery allocation. Every pull-up
   that can be off in power-down is 0.25 um long, at the cost of about half
   its drive at ss.

2.2 Decoder standby current that kept falling
   After an access the NAND3 stack nodes are kicked below ground and take
   hundreds of nanoseconds to recover. The decoder bench measures leakage on
   idle copies that start in standby.

2.3 Address inverter delay read as zero at sf
   When en_wl opens the transmission gate, addr_b dips below half supply as
   it shares charge with its discharged line, and the measure caught the dip.
   The search starts at the address edge, and the inverter was enlarged.

2.4 dout moves twice in the first read after power-up
   In the modes bench at tt and in macro_rw at ff, dout went first to the
   SR stage's power-up state, when rd_q opened the output latch, and then
   to the data when sae fired. The SR stage and the output latch settle
   independently at power-up, and the SR stage changes only in a read. The
   latch is now opened by rd_q and done, after the SR stage has resolved,
   and closes when the chain resets, so dout moves at most once in a read.
   The access grows by the done section of the chain.

2.5 Supply current over its limit at tt
   supply_current read 87.7 uA against 80 uA. A copy of the deck with a
   zero-volt source in each block's supply, run at tt and not committed,
   split it as delay chain 17.3, precharge (bitline restore) 13.9, input
   flip-flops 13.5, amplifiers 12.4, decoder 7.1, pre_n buffer 5.5, clock
   gate 4.3, sae buffer 4.3, output latches 3.7, and less than 2 uA each
   for the rest. The split at sae was over 1 V at every corner, so the
   sense section of the chain waited far longer than the 110 mV budget
   needs. The same split is now made by ``make power-split``
   (scripts/power_split.tcl), on the extracted array.

   Attempt 1 took the sense section from five tracking stages to three
   and closes the word line when the sense tap fires in a read. The
   current fell to 86.0 uA, but the split at sf fell to 91 mV, below its
   110 mV row. The bitlines still swing almost fully in a read, because a
   cell discharges 20 fF at 3 to 5 V/ns and the word line takes 0.2 to
   0.3 ns to close. The section went back to four stages (split 900 mV at
   sf), and with the output latch opened at done (note 2.4) the current
   was 87.8 uA.

   Attempt 2 gated the clock of the eight din flip-flops with we (a
   second kit clock gate on clk_g), lightened the sense loads and closed
   the read word line from a tap one stage ahead of the sense tap. On the
   schematic array the din gate alone gave 86.6 uA: the data registers
   draw mostly on their data edges, not their clock. With the drawn
   array (bitline wiring 5.2 fF against the 10 fF estimate) the current
   was 82.4 uA with the close one stage ahead of sae and 81.2 uA with it
   two stages ahead. Two stages ahead cut the word line at sf before it
   had risen (1.39 V of 1.62 V at its peak) and left 107 mV of split, so
   the close stays one stage ahead.

   Attempt 3 went through the remaining loads: chain reset pull-ups
   halved to 0.42 um, precharge pull-ups 0.7 um and equaliser 0.6 um
   (bitlines now 13 fF), decoder enable-gate pull-ups 1.0 um, sae buffer
   buf_6, wen buffer buf_2 and the main clock gate dlclkp_2, with the
   sense section at three stages. supply_current is 78.1 uA at tt. The
   split by block is control 31.9 (data registers 4.9, pre_n buffer 4.2,
   output latches 3.5, sae buffer 3.5, clock gates 4.4, address and we
   registers 4.0), amplifiers 11.9, chain 14.7, precharge 9.8 and decoder
   9.3 uA. Halving the address inverters' pull-ups as well made the word
   line 170 ps later at sf, because those inverters drive the gated
   lines through the enable gates, and the split there fell to 110 mV.
   They keep 2.52 um.

2.6 Power-down current with the clock running at ff
   With pd high and the clock at 50 MHz the macro drew 1072 nA at ff,
   85 C, against 675 nA with the clock stopped. The clock gate's own clock
   inverters switch with every edge even while its enable is low. A lone
   dlclkp draws 0.40 uA at 50 MHz at ff, whichever drive strength. Gating
   the clock ahead of the cell with pd would cut act short when pd rises
   during an access, which the modes bench covers. The leakage share was
   the lever that worked (note 2.8).

2.7 Address flip-flop output pulled below half supply at sf
   en_wl_margin read -0.17 ns at sf. The flip-flop output drove the true
   rail's transmission gate directly, and when en_wl opened the gate onto
   the discharged line, addr_q fell from 1.62 to 0.79 V. The dip crossed
   half supply after en_wl and counted as a late register edge. The true
   rail is now driven by a second inverter, so the flip-flop sees one
   inverter's gate (5.3 fF in place of 21 fF). The margin at sf is now
   0.34 ns.

2.8 Standby current taken almost whole by the delay chain
   Split by block at ff, 85 C (``make power-split``), 656 nA of the
   678 nA standby current was the chain. Its fifteen stage inverters sit
   with their outputs low in power-down, and their 0.84/0.15 pull-ups
   leak 57 nA per um there. Every other block together drew 22 nA. At
   L=0.25 the leakage went, but the read access at ss grew from 3.3 ns to
   4.5 ns and done from 2.8 ns to 3.8 ns. At L=0.18 the kit's pfet leaks
   1.4 nA per um at ff, 85 C and keeps 76% of its drive at ss, so the
   stage inverters and the run driver are 0.18 long. standby is 47 nA at
   ff on the extracted array, which also meets the 300 nA stretch, and
   standby_clocked falls by the same 630 nA.

2.9 Split spread under mismatch at sf
   With a nominal split of 275 mV at sf, 16 mismatch samples of
   read_path gave 75 to 363 mV (sigma 88 mV), three below the 110 mV row.
   The bitline split grows at about 5 V/ns there, and the time from the
   word line to sae spreads by about 18 ps sigma, mostly in the decoder
   path, so a sample's split follows that time. The sense loads were
   raised until the nominal split at sf was about 450 mV, and the 16
   samples then gave 171 to 570 mV.

2.10 Chain reset and loads after the leakage fix
   The 0.18 pull-ups made the sense section slower at every corner, so it
   went from four to three tracking stages with 0.75/1 loads. The done
   section keeps its delay relative to tap_sae, so resolve_margin does
   not move with the sense section.

2.11 Bitlines swing far beyond the split that the amplifiers need
   The word line closes one chain stage ahead of sae, yet a read still
   swings the bitlines almost fully. In macro_rw of the run of
   ``make test`` on 247dffe (extracted array), over the 16 reads the split
   at sae is 1,083 to 1,263 mV at tt, 833 to 1,089 at ss, 1,254 to 1,369
   at ff, 527 to 889 at sf and 866 to 1,011 at fs, against the 110 mV
   that the error budget needs. The falling bitline ends at 0.11, 0.08,
   0.14, 0.01 and 0.36 V, and the other bitline dips 563, 462, 659, 507
   and 459 mV below vdd as the amplifiers fire (read_split_max_mv,
   read_low_bitline_v and read_high_dip_mv, which macro_rw prints at every
   corner). The cell keeps discharging its bitline until the word line has
   fallen, 0.2 to 0.3 ns after tap_cut (note 2.5, attempt 1), so the
   bitline keeps falling well past the sense point. The precharge puts
   that charge back on every access: in supply_current at tt the
   precharge pull-ups draw 0.21 pC a cycle (bitline_charge_pc), 13% of
   the macro's 1.58 pC, writes and reads together. Cutting the swing
   (an earlier close, a bitline clamp or a shorter word-line pulse, each
   against split_low_end at sf) is later work, and the energy figures of
   the datasheet include it.

3 Testbenches
-------------

3.1 Redirection inside a let
   In an ngspice control block, ``>`` inside ``let`` is an output
   redirection and wrote a file named after the right-hand side. The
   comparisons use ``gt``.

3.2 A second time column in wrdata
   ``set wr_singlescale`` still writes a second scale column for vectors of
   subcircuit nodes. The table reader drops every repeated scale after
   checking that it equals the first.

3.3 A print step that set the largest step
   The first standby_clocked deck took 5 minutes for 5.2 us, because
   ngspice takes the print step of .tran as its largest step when it is
   below a fiftieth of the run. The step is now a hundredth of the clock
   period, and the 1 MHz run takes 34 s.

3.4 The modes bench stopped at its time limit
   The CI run of 2026-12-25 ended in SIGNOFF FAIL, because signoff stopped
   all five modes runs at the bench's 40-minute limit. On that machine, an
   AMD EPYC at 2.0 GHz, a modes run at a 20 ps step takes 48 to 49
   minutes, against about 20 minutes on the machine of the earlier runs.
   The 20 ps print step was the largest step over all 1236 ns, 1 us of
   which has the clock parked. A 1 ns largest step alone put the access
   200 ps late at tt and gave a false precharge overlap of 0.12 ns at tt
   and 0.28 ns at ff. At the default trtol of 7, word line and pre_n ran
   as straight lines over 60 to 80 ps across their edges, so ngspice had
   taken those edges in long steps. A 1 ns largest step with
   trtol=1 gave the same rows as the 20 ps step at tt, ff and sf, the
   access within 22 ps and the split within 10 mV. A run took 9 to 14
   minutes on that machine and 3.7 to 4.4 minutes in the next CI run, on
   an AMD EPYC at 2.4 GHz.

3.5 Output latches left between states in the standby bench
   standby read 51.9 uA at ff after the chain change, against 47 nA with
   the chain alone changed in the split deck. The output latches are
   never opened in that bench, and the operating point had left them at
   mid-supply with both inverters of each latch conducting. Which state
   the operating point finds depends on the whole netlist, so it came and
   went with unrelated changes. The standby and standby_clocked benches
   now read word 0 before pd rises, so every register and latch holds a
   real state.

3.6 Reads of stored words
   The read_path bench reads the words that checkerboard_inverse.ic
   stores, with no writes first, which halves its run. Its schedule names
   those words on 'S' lines, which take no time, so the figures know what
   each read must return.

3.7 Whole-macro runs twice as long on the extracted array
   A full signoff run on the drawn array took 60 min of wall time and
   410 min of CPU time, with macro_rw at up to 27 minutes a run. The
   extraction added about 27% to a run and the dummy ring and the
   tighter timing the rest. macro_rw now takes a largest step of 100 ps
   with trtol=1, which against the 20 ps step put the access 33 ps later
   at ss and the split 22 to 37 mV lower at ss and sf. sa_offset and the
   decoder bench print at 20 ps in place of 5 ps, which moved every
   offset by less than 0.6 mV and wl_rise by 0.4 ps. read_path keeps the
   20 ps step, because a 100 ps step gained it little and moved its split
   by 28 mV. The next CI run took 25 minutes.

3.8 A sign-off run over twice the CI aim in CPU time
   The whole ``make test`` on a clean clone of 6cc345c, with an empty
   HOME on the 8-core AMD EPYC, took 39 min 23 s of wall time and 294.5
   CPU minutes (user 291.5, system 3.0), against 120 CPU minutes that a
   2-core machine can give in CI's 120-minute limit. Every deck now ends
   its control block with ``rusage all``, and ``make sim-cost``
   (scripts/sim_cost.tcl) tabulates what each bench's runs printed. In
   that run ngspice's own time summed to 303.7 minutes: read_path 68.5
   (16 runs, up to 5.8 minutes each), macro_rw 62.0 (6 runs, up to 11.4),
   modes 42.6, sa_offset 31.7 (100 runs), standby_clocked 20.3,
   supply_current 16.3 (one run), model_access 9.8, bist_bench 9.2 and
   the planted bist_rising_launch fault 6.6, standby 7.8, decoder 6.8,
   and less than 4 minutes for each other bench. Expanding the kit's
   subcircuits and parameters took 4 to 8 s of a whole-macro run, not
   the 90 s of an earlier profile, so running two benches in one deck
   to save an expansion would gain at most about 5 minutes over the 50
   whole-macro runs, and it was not done. A macro_rw run at tt spent
   562 s in its transient, of which 322 s evaluating devices, 156 s
   factoring and 53 s solving, over about 9,000 accepted and 2,300 to
   2,900 rejected time points.

   Each cheaper setting below was first run on one bench against the
   figures of that run. A figure that moved beyond its accuracy (access
   and timing 20 ps, split 10 mV, currents 2%, margins 1 mV, counts not
   at all) rejected the setting, with one exception at fs, taken up at
   the end of this note.

   - KLU in place of Sparse, every transient deck: the block benches at
     tt printed the same figures in 18% less time; read_path at sf gave
     the same split, access and 2,796 time points; standby_clocked at tt
     moved by 0.015% and standby at tt by 0.14%; macro_rw at tt printed
     the same split and margin in 287 s against about 590 s. In the full
     run on b164947, where KLU was the only change to them, read_path
     took 25.3 minutes (68.5 before), modes 15.3 (42.6), standby_clocked
     7.6 (20.3) and standby 3.6 (7.8). KLU alone moved the split of
     macro_rw at sf by 9 mV, its step choices being not quite the same.
   - macro_rw at 6 ns cycles (3.5 ns high) in place of 12 ns: 15% less
     time, the access within 3 ps and the split within 5 mV at ss and
     sf, but 12 mV lower at fs. A 4.5 ns cycle gained no more, because
     the time goes into the edges, and moved the split at tt by 9 mV.
   - read_path at 4.5 ns cycles (3.5 ns high, 1 ns low) with its first
     edge at 3 ns: 25% fewer time points, ten sf samples within -1.6 to
     +2.7 mV of split and 1 ps of access. A 25 ps step in place of
     20 ps moved two samples by +24 and -11 mV, and a 100 ps largest
     step with trtol=1 moved the worst sample by -10 mV, so the step
     stays at 20 ps.
   - supply_current at a 100 ps largest step with trtol=1 and KLU: 78.72
     against 78.52 uA at tt, in 3.2 minutes against 16.3. Averaged over
     the 8 cycles after the first read and write pair in place of 14, it
     read 78.80 uA in half the time again.
   - sa_offset: the step sources altered in place of a reset for each
     trial, 22% less time with the same offsets; a bisection range of
     0.2 V in place of 0.8 V, two trials fewer at the same 0.4 mV
     resolution, and 7 ns runs in place of 8 ns. Over the 100 samples at
     ss two offsets moved by one resolution step (0.5 mV) and the sigma
     by 0.01 mV. A 50 ps largest step moved one sample by 3.6 mV and was
     not kept.
   - decoder at a 100 ps largest step with trtol=1: wl_rise and wl_fall
     within 2.4 and 4.8 ps at every corner, in 40% less time.
   - bypass, where a device whose terminal voltages moved less than the
     solver's tolerances keeps its last evaluation: read_path 22% faster
     with ten sf samples within 1.3 mV; sa_offset within one bisection
     step on all 100 samples; modes 20% faster with the same counts. It
     stays off elsewhere: it moved standby by 26% at tt, standby_clocked
     by 1 to 2.3%, and macro_rw's split at sf by 5 mV on top of the cycle's
     change.
   - Not kept: standby with a 10 ns or 2 ns largest step (-8% and -5% at
     tt, where the figure still holds settling current, note 5.5),
     standby_clocked with a step of a fiftieth of the period (-3.3% at
     tt, 50 MHz), and modes with a 2 ns largest step (no faster).

   Three full runs were recorded, each ``make test`` on a clean clone with
   an empty HOME. On b164947 (KLU everywhere, macro_rw at 6 ns cycles,
   sa_offset by alter over 0.4 V, supply_current at 100 ps) it took
   17 min 10 s and about 128 CPU minutes. On 2f732e9 (read_path at the
   shortest clock, sa_offset over 0.2 V in 7 ns runs, supply_current over
   8 cycles, decoder at 100 ps) it took 17 min 4 s and 125.6 CPU minutes:
   the machine's load moved whole benches by 10 to 15% between the two
   runs, as much as those levers gained. On 247dffe, with ``bypass`` in
   read_path, sa_offset and modes as well, it took 15 min 27 s and
   113.9 CPU minutes (user 111.8, system 2.1), and ngspice's own time
   summed to 116.4 minutes against 303.7: read_path 68.5 to 18.1,
   macro_rw 62.0 to 26.9, modes 42.6 to 13.4, sa_offset 31.7 to 17.3,
   standby_clocked 20.3 to 7.8, supply_current 16.3 to 2.5, model_access
   9.8 to 4.5, bist_bench 9.2 to 3.8, its planted fault 6.6 to 2.6,
   standby 7.8 to 3.6 and decoder 6.8 to 1.6 minutes. The longest run
   fell from 16.3 to 5.1 minutes, and the largest held 1,345 MB. Two
   later runs of ``bash .ci/run`` with the same settings and the same
   figures, on clean clones of 5844303 and 5ac6871, took 106.9 and 121.5
   CPU minutes, so the load of the machine alone moves the total by about
   7% either way, and the 120-minute aim holds with little margin.

   The rows' figures of that run against the run on 6cc345c (the same
   figures as the CI run on 69c71de that the README gave before; where
   only the README's rounding of a figure was recorded, that is given):

   .. list-table::
      :header-rows: 1
      :widths: 30 24 16 16

      * - Row
        - Where
        - Before
        - After
      * - function_tt, function, read_disturb
        - every corner
        - 0
        - 0
      * - read_access
        - ss, -40 C
        - 3.7702 ns
        - 3.7703 ns
      * - read_access_hot
        - ss, 85 C
        - 3.7702 ns
        - 3.7732 ns
      * - bitline_split
        - sf
        - 531.50 mV
        - 526.88 mV
      * - sa_offset_sigma
        - ss, 100 samples
        - 10.120 mV
        - 10.099 mV
      * - split_margin_mv (goal)
        - sf and ss
        - 491.0 mV
        - 486.5 mV
      * - read_snm, read_snm_mc_mean, read_snm_mc_spread, read_snm_mean_minus_4sigma_mv, write_margin, cell_ratio_margin, pullup_ratio_margin, read_snm_hot_3sigma
        - as in the README
        - 241 mV, 323 mV, 0.076, 225 mV, 483 mV, 3.05, 3.82, 150 mV
        - 241.05 mV, 323.1 mV, 0.0760, 224.93 mV, 483.4 mV, 3.046, 3.817, 149.52 mV
      * - standby_current, standby_current_stretch
        - ff
        - 43.999 nA
        - 43.851 nA
      * - supply_current
        - tt
        - 78.525 uA
        - 78.802 uA
      * - retention_1v0
        - ss, 1.0 V
        - 0
        - 0
      * - model_agreement
        - tt
        - 0.421%
        - 0.418%
      * - bist_bench, bist_reset, bist_route_violations
        - tt
        - 0
        - 0
      * - bist_setup_slack, bist_hold_slack
        - Liberty corners
        - 2.052 ns, 0.101 ns
        - 2.052 ns, 0.101 ns
      * - dout_glitches, precharge_overlap, modes rows, wrong_lines, standby_clock_gated
        - every corner
        - 0
        - 0
      * - en_wl_margin
        - ff
        - 0.2525 ns
        - 0.2524 ns
      * - split_low_end
        - sf, worst of 16 samples
        - 200.20 mV
        - 199.01 mV
      * - wl_rise
        - ss
        - 0.6126 ns
        - 0.6150 ns
      * - wl_fall
        - ss
        - 0.3022 ns
        - 0.3070 ns
      * - bitline_restore, write_ok, write_time, resolve_margin, chain_reset
        - worst corner
        - 0.6678 ns, 1, 0.1781 ns, 0.0988 ns, 0.5080 ns
        - the same
      * - standby_clocked
        - ff, 50 MHz
        - 431.79 nA
        - 432.10 nA
      * - split_time (diem_array)
        - ss
        - 0.053 ns
        - 0.0534 ns

   At the corners that do not set a row's figure, two figures moved by
   more than the accuracy above. bitline_split at fs fell from 878.27 to
   866.38 mV, and the 6 ns cycle was kept all the same. It is the cycle,
   not the solver: KLU at the 12 ns cycle gave 878.27 mV at fs, and the
   6 ns cycle gave 866.27 mV with Sparse. Inputs 3 ns ahead of the edge
   gave 854.24 mV, and with the first edge at 10 ns as well 871.55 mV,
   with the word line within 0.4 ps in all three: the bitline falls at
   several volts a nanosecond when sae fires, so 10 mV of split is 2 to
   3 ps of sae against the bitline, and legal input timings alone spread
   the fs figure over 17 mV. The row's figure, at sf, moved by 4.6 mV.
   standby_current at ss fell from 6.17 to 5.94 nA (-3.7%) with KLU, a
   figure that still holds settling current (note 5.5). Every other
   figure at every corner stayed within its accuracy: the largest moves
   were en_wl_margin at sf (-6.3 ps), wl_fall at ss (+4.8 ps) and the 16
   split samples (-4.2 to +2.9 mV).

3.9 ``make`` stopped at once on a fresh clone
   The default target typed the generated files and ran macro_rw at tt,
   which needs the drawn array, but did not draw it, so the run stopped
   with "there is no file build/layout/diem_array.gds". The default
   target now depends on the layout. On a fresh clone of b164947 with an
   empty HOME, ``make`` exited 0 after 266 s and ``make test`` then
   exited 0 after 17 min 10 s, with SIGNOFF PASS for diem and
   diem_array.

3.10 Earlier run times
   README section 7 gives the current run. The runs before it, each of
   the whole of ``bash .ci/run`` on a clean clone on an 8-core AMD EPYC:
   on e296c99, before the model and the self-test engine, 25 min 0 s of
   wall time and 190 CPU minutes; on 69c71de, 32 min 39 s and 247 CPU
   minutes, with macro_rw at 9.2 to 11.6 minutes a run (6 runs), modes
   5.5 to 6.9 (5), read_path 2.6 to 4.7 (16 samples), supply_current
   13.3 (1), standby_clocked 0.8 to 1.7 (10), standby 1.1 to 2.0 (5),
   sa_offset 0.3 to 0.4 (100 samples), model_access 3.2, bist_bench 3.0
   and bist_flow 2.4 minutes of wall time; on 6612603, 43 min 10 s and
   about 250 CPU minutes. Note 3.8 gives the run on 6cc345c. On 247dffe,
   DIEM alone, 15 min 27 s and 113.9 CPU minutes; two more runs on
   5844303 and 5ac6871, with the same figures, took 14 min 40 s with
   106.9 CPU minutes and 16 min 41 s with 121.5 CPU minutes (ngspice's
   time summed to 108.9 and 124.2 minutes), so the same work costs a
   different CPU time from run to run on this machine.

4 Drawn array
-------------

4.1 Ring cells balanced at mid-supply
   With their word lines on vss and both bitlines on vdd, the 36 ring
   cells keep both states, and at ff, 85 C the operating point left all
   of them at q = qb = 0.78 V, drawing 117 uA in power-down. Each ring
   cell is now held as a written 0 (word line and blb on vdd, bl on vss),
   which leaves it one state and no current path.

4.2 vss rails joined through the ring word lines
   The vertical vss rails met only through the ring rows' word lines,
   which were tied to every rail. With those lines on vdd, LVS found the
   pull-downs joined to vss through the substrate alone. A metal3 strap
   across each ring row now joins the rails with a via2 on each.

4.3 A via2 that Magic drew without a cut
   A via2 of 0.2 um square, the cut's own size, passed DRC in Magic but
   made no connection in the extraction. Magic's via2 contact layer is
   drawn at 0.28 um, the cut with its metal2 enclosure, and Magic puts in
   the cut.

4.4 Word lines heavier than their estimate
   The extracted wiring is 7.8 fF on a word line, against the 5 fF
   estimate, and 5.2 fF on a bitline, against 10 fF. The word line rises
   later, and at sf the split at sae fell from 172 mV to 106 mV when the
   drawn array replaced the schematic one.

5 Model and self-test engine
----------------------------

5.1 A linear split above the transistors' at tt
   The model's first split grew as i_cell (t - t_wl) / c_bl. At tt the
   column bench gives 128.6 uA into 13.2 fF, so over the 0.17 ns from the
   word line to sae the model read 1,660 mV where the short macro read of
   model_access gave 1,196 mV. The cell current falls once the access
   device leaves saturation as the bitline drops. The model now
   discharges the bitline as a resistor would, from the same starting
   slope, and reads 1,080 mV (model_access at tt, 2026-12-25). The access
   did not move, because done sets it.

5.2 A hold break at the clock edge itself
   The model first flagged only inputs that moved after the edge. In a
   zero-delay simulation an engine that launches on the rising edge moves
   mem_* in the same time step as the edge, so the planted rising-edge
   launch passed bist_bench with no failure. A change at or after the
   edge within the hold time now spoils the access, and the planted fault
   fails every one of the 15 engine runs.

5.3 Kit cells missing from a command bench's netlist
   The netlist that signoff gives a command bench holds the listed blocks
   and the kit cells that they place, but not the buffers and loads that
   the bench places itself. model_access and bist_bench list those kit
   cells in cell as well. ngspice then warns that a kit cell is defined
   twice and keeps the first definition, which is the same text.

5.4 Three sizing slips that no short bench caught
   The planted circuit fault must be caught by a short bench and must
   move a model figure. Three slips were tried on a copy first, and each
   left its row met. The done stage's MOS load at L=0.15 gave a
   resolve_margin of 0.051 ns at ff (0.099 ns clean). The stage-9 pull-up
   at 0.84 um gave 0.060 ns at ff. Word-line driver PMOS devices at 1.5 um
   gave a wl_rise of 0.689 ns at ss against the 0.8 ns limit. The latch
   pairs of the amplifier at L=1 (tests/faults/latch_at_unit_length.patch)
   miss resolve_margin by 1.45 ns at tt and by 0.90 ns at ff
   (signoff sim of sa_resolve on the patched copy, 2026-12-25). In
   model_access at tt on the same copy the model's tau_sa rose from
   0.026 ns to 0.939 ns, and t_sr went from 0.224 ns to -0.813 ns, because
   the slow latch no longer follows the logarithmic law between the two
   splits. The model's access stayed at 2.389 ns and the transistors' at
   2.39 ns, because at tt the split at sae is above 1 V and done sets the
   access. The fault is caught at the 50 mV split of sa_resolve, which is
   where the amplifier's speed counts.

5.5 Standby figures below 10 nA hold settling current
   The standby curve against temperature fell from 6.0 nA to 4.2 nA at
   tt between 27 C and 85 C, which leakage does not do. The standby bench
   averages from 0.2 us to 1 us after pd rises, while nodes that
   power-down leaves floating still settle. The same decks averaged from
   5 us to 6 us gave 2.4 nA and 8.5 nA at tt, 27 C and 85 C, 3.9 nA at ff,
   27 C, and 42.0 nA at ff, 85 C against 44.0 nA (decks of the plot runs,
   edited by hand, outside CI). The row figure at ff, 85 C moves by 5%,
   but figures below 10 nA are uncertain by a few nA, and the datasheet
   says so.

6 DIEM16
--------

6.1 Cost of a first DIEM16 netlist
   Before its benches were written out, a first whole DIEM16 netlist
   (schematic array, a stand-in header) ran macro16_rw at ss with the
   schedule that it keeps: 998 s of ngspice time, 6,513 accepted and
   2,275 rejected time points, 2.9 GB at its peak and 18.5 s expanding
   the kit's models. One sample of read_slice16 at sf, on the slice that
   scripts/gen_top.tcl types from column 0, took 168 s and 1.45 GB. At
   those costs the locked rows alone (six macro16_rw runs, five
   standby16 and five retention16 runs) fill most of the 120 CPU minutes
   that DIEM leaves, and 16 whole-variant split samples would take
   another 266. The split's samples therefore run on the slice, and
   ``make test`` runs at most six DIEM16 runs at once, 18 GB at their
   peak. README section 7 gives what the whole configuration
   cost.

6.2 An operating point held by 512 initial conditions
   A DIEM16 run spent 80 to 170 s in its first operating point, against
   a few seconds for DIEM. ngspice holds every .ic node in each
   iteration and walks the whole node list for each of them, so the cost
   grows with the count of .ic nodes times the count of nodes; nodesets
   cost the same, and the Sparse solver was slower than KLU. Solving the
   operating point with no .ic and starting the transient from it with
   ``uic``, the cells set from the .ic files, gave the same figures at
   tt and saved that time. It was measured on macro16_rw at tt (938 s
   against 997 s on a loaded machine) and is not used by any bench,
   because the saving is below the spread of CPU time from run to run
   on this machine.

6.3 ``bypass`` in the whole-variant benches
   With ``.option bypass=1``, which lets ngspice skip a device whose
   terminal voltages have not moved, macro16_rw at tt ran in 754 s
   against 997 s, with the access 0.1 ps and the split 0.6 mV from the
   run without it. macro16_rw and read_slice16 use it.

6.4 Word-line fall on 32 access gates
   With DIEM's row gate and driver on 32 gates and 15.6 fF of extracted
   wire, wl_fall was 0.52 ns at ss against 0.5 ns. The row NAND2's
   pull-ups widened to 2 um and the driver's NMOS to 3 um, which gave
   0.43 ns.

6.5 Gated address lines slow on eight predecoder gates
   Each gated address line of the 4-to-16 decoder drives two 2-to-4
   predecoders, and wl_rise was 0.68 ns at ss. The enable gates' PMOS
   widened to 2 um and the address inverters' pull-ups to 4 um, both at
   L = 0.25 for standby leakage, which gave 0.63 ns.

6.6 DIEM's precharge on a 16-row bitline
   DIEM's precharge restored the 16-row bitline from 0 V in 0.95 ns at
   ss, inside the 1 ns row with no room for the drawn wiring.
   diem16_precharge has 1.26 um pull-ups and a 1.0 um equaliser and
   takes 0.54 ns, and pre_n is driven by a buf_8 in place of a buf_4
   for its 16 columns.

6.7 Hold butterflies whose curves meet at the rails
   The data-retention voltage is the lowest supply at which the hold
   butterfly of a 4-sigma cell keeps both lobes. The lobe finder of the
   read-SNM check dropped both lobes of every hold curve, because a
   cell at rest has its two curves meet at the very ends of the sweep,
   which it counts as crossings. diem.header.hold_lobes counts gaps
   within 1 mV at the ends of the sweep as the same crossing.

6.8 Nodeset guesses that inverted the array
   The header bench sets its cells by nodeset before the retention
   operating point. High nodes set to 1 V inverted every cell at a
   0.73 V retention level, and 0.5 V or 0.8 V left cells balanced with
   vdda at vdd. High nodes start at 0.55 vdd, above the cells' trip
   point at vdd and not far above any retention level.

6.9 The array's current in power-down, inside the whole variant
   retention16 first read the array's current from the header's devices
   in both modes. In power-down the 40 um switch conducts with almost no
   voltage across it, and its channel current read -550 nA against
   5.6 nA for the whole variant at tt: a few nA through the switch's
   on-resistance drop far less than the solver resolves. The sign was also wrong: the kit's pfet reports
   id as the current out of its drain (a clamp feeding a 1 GOhm load
   read +1.318 nA against the load's 1.319 nA). The array's share of
   the retention current is now read on the header bench, where the
   header has a supply of its own, and retention16 prints the array's
   retention current from the header's devices, which are then off or
   in saturation, with the whole variant's current in power-down.

6.10 The array's share of the retention current at ff, out of reach
   The plan asks that the array draw at most a third in retention of
   what it draws in power-down, at ff, 85 C. The header bench gives the
   array a supply of its own through the header, and three clamps were
   run on it at ff, sf and ss (``signoff sim signoff/diem16.toml header
   --corner ff,sf,ss`` on copies of the project with the clamp changed):

   - a pfet diode of 1/0.25 from vdd: 0.712 at ff, vdda 1.535 V and
     17.2 nA against 24.2 nA at vdd; 0.943 V at ss and 0.902 V at sf,
     193 mV and more above the 4-sigma cell's retention voltage. It
     stands.
   - a pfet diode of 0.42/1: 0.614 at ff (1.296 V), but 0.774 V at ss
     and 0.728 V at sf, 24.5 and 28.3 mV of retention margin against
     the 100 mV row.
   - two pfet diodes of 1/0.25 in series: 0.521 at ff (1.042 V), but
     0.301 V at ss and 0.227 V at sf, where all 256 cells were lost.

   An earlier 2/0.15 clamp put vdda at 1.80 V at ff, over the 1.68 V row.
   Between the three points the ratio falls about 0.37 for each volt of
   vdda at ff, so a third needs vdda near 0.5 V at ff (by extrapolation,
   not simulated), while the retention margin needs 0.85 V at ss. Any
   clamp from vdd sits higher at ff than at ss (lower thresholds at 85 C
   and 0.36 V more supply outweigh twelve times the load), and a level
   held at 0.85 V at every corner would give about 0.46 by the same
   slope. The row stays unmet in signoff/pending with 0.712.

6.11 Precharge on before a write's word line was down
   modes16 gave modes_precharge_overlap 0.28 ns at ff and 0.12 ns at fs,
   20 to 40 ps at the end of every write. A write keeps its word line
   until act falls, and on 32 access gates the line falls about 0.1 ns
   after act_late, one dlygate4sd1 (0.12 ns at ff, 85 C), while pre_n's
   buf_8 pulls the precharge on. act_late is now two dlygate4sd1 in
   series, 0.21 ns at ff and 0.50 ns at ss, -40 C (a deck of the kit
   cells alone with 5 fF loads, outside CI); dlygate4sd3 stops ngspice
   at ss on a negative parameter of its high-threshold pfet.

6.12 Retention and power-down points that fell to gmin stepping
   retention16 at ss first gave 256 cells lost and 544 storage nodes at
   mid-supply, with 4.2 uA from vdd. The settling run ends 12 ns after pd
   and ret rise, with vdda still near vdd, so each cell's high node was
   set to 1.62 V against a 0.94 V retention level; Newton failed, and
   ngspice's gmin stepping, which drops the nodesets, balanced the cells
   and 32 periphery nodes. Setting the cells' high nodes to 0.55 vdd, as
   in the header bench (note 6.8), mended ss but failed the same way at
   tt (all 256 cells lost), and in power-down it balanced every cell at ss
   and 156 cells at sf, 52.6 uA and 47.6 uA, in a CI run on 62da499.
   retention16 now finds vdda's level on the header and array alone first
   (bench/retention16_level.sp, about 10 s, the cells there at 0.55 vdd),
   and the whole variant's operating point starts with vdda and the
   cells' high nodes at that level and the periphery where the settling
   run left it. standby16 starts from the settled values, which hold
   vdda at vdd. Neither then needed gmin stepping at any corner.

6.13 A power-down current read while the bitlines drained
   standby16 first averaged the supply current from 0.2 to 1 us after pd
   rose, as DIEM's standby bench does, and gave 60.2 nA at ff against
   81.6 nA at the seeded operating point. pd holds the precharge off, and
   for microseconds the bitlines' own charge, not vdd, feeds the leakage
   of the 256 access devices into the cells' low nodes, about 0.65 nA a
   bitline at ff, 85 C. standby16 now reads the current at an operating
   point seeded as retention's, which prints storage_near_mid too.

6.14 A wake time that counted the first accesses
   retention16 first gave retention_wake 17.4 ns at ff, because it took
   the last time that vdda was more than 20 mV below vdd over the whole
   run, and the first reads dip vdda by up to 20 mV at ff. The wake time
   now ends at the first clock edge; the droop of the accesses is the
   vdda_droop and wake_droop rows' part. The same run gave 1.3 ns.

6.15 DIEM's delay chain on the 16-row column
   The plan lets the chain's sense loads change for the 16-row bitline.
   DIEM's chain is kept: the bitline's doubled load slows the split, not
   the chain, and the split at sae stays above 110 mV at every corner in
   macro16_rw and in each of read_slice16's 16 samples at sf (README
   section 8). A later sae would only lengthen the access.

6.16 The first CI runs with DIEM16
   On 62da499 ``bash .ci/run`` took 48 min 15 s and 299.5 CPU minutes
   and ended SIGNOFF FAIL for diem16, on the operating points of note
   6.12; ngspice's time summed to 299.9 minutes, 187 of them DIEM16's.
   On e83e834 it took 46 min 40 s and 290.9 CPU minutes, with SIGNOFF
   OPEN for diem16 on array_retention_share alone (README section 7).
   Both runs are 50 to 60 minutes over the 240 that DIEM and DIEM16 may
   take together. The split samples on the slice, ``bypass`` and the six
   runs at a time are in; the levers not yet tried are in README
   section 7.

7 Margin before the periphery is drawn
--------------------------------------

7.1 Wire estimates on the periphery
   Every net of the decoder, the chain, the amplifiers and the write
   drivers, and every line between them and the control, now carries a
   capacitor from its planned length in the floorplan of the plan's
   section 12.2 and the capacitance per micrometre of its layer.
   ``make wire-cap`` (layout/wire_cap.tcl) extracts a 20 um wire between
   two grounded neighbours in Magic. At minimum pitch a metal1 or metal2
   wire reads 0.23 fF/um and li1 0.18 fF/um, above the 0.154 fF/um of the
   array's bitline, which bounds the estimate, so the wires are planned
   with a free track beside them: li1 at 0.51 um pitch gives 0.126,
   metal1 and metal2 at 0.56 um give 0.147 and 0.149 fF/um. A block's own
   nets are a labelled group at the end of its file, to be deleted when the
   block is drawn. The rails and the lines to and from the control are
   typed into diem.spice by scripts/gen_top.tcl from the rows and columns:
   pre_n 70 um (10.5 fF, in place of the 15 fF estimate), sae and wen
   30 um (4.4 fF, sae in place of 15 fF), the taps 32 um each past the
   decoder (4.8 fF), en_wl and the address lines 10 um, and each din_q and
   amplifier output from the control's edge to its column. The 1 fF
   bridges of the bitlines and word lines stay. DIEM16's decoder, its
   rails and its lines get the same treatment.

7.2 The first run with the estimates
   ``bash .ci/run`` on a clean clone of 6ed9bc2, which adds the estimates
   and changes nothing else, ended SIGNOFF FAIL for diem on four rows:
   supply_current 85.1 uA at tt, precharge_overlap 0.06 ns and
   modes_precharge_overlap 0.04 ns at ff, and late_active 1.02 ns at ss.
   The split did not shrink as the trial of the plan's section 12.1 had
   found, because the taps now drive 5.9 fF of line to the control and
   sae moved later than the word line. bitline_split read 1,529 mV at tt,
   1,431 at ss, 1,605 at ff, 1,405 at sf and 1,174 at fs, and
   split_low_end 920 mV (16 samples at sf, 920 to 1,427 mV). read_access
   was 4.53 ns at ss, -40 C and 4.39 ns at 85 C (3.77 ns before),
   sa_offset_sigma 9.97 mV and standby_current 44.6 nA at ff. The run
   took 51 min 52 s and 256.6 CPU minutes, DIEM 135.6 of them by
   ``tclsh scripts/sim_cost.tcl build/signoff/diem``. Design runs went on
   beside it, so its times are high, and the memory they took killed
   several DIEM16 runs (ngspice exit -9): DIEM16's figures of that run are
   not a starting point and are not given.

7.3 Sense timing from a replica row
   The sense section of the chain now starts from the decoder's replica
   row instead of from tap_wl. The row is a ninth row on the six gated
   lines: each input of its NAND is a pair of devices on both lines of one
   address bit, so it fires in every access through the same gated lines,
   row gate and driver as the word line, and its driver charges a dummy
   line with the access gates of eight cells and the word line's
   extracted wire. One tracking stage with the cell's shape at twice its
   width fires on that line and gives tap_sae, which opens the amplifiers
   and closes the word line in a read. The line falls with en_wl in a
   read, so a keeper pair holds the stage until the chain resets;
   without it the stage would reset and open the word line again.

   The first cut kept the three loaded sense stages after the replica, and
   at sf sae came 1.1 to 1.3 ns after the word line and done after the
   clock fell: 32 bits read wrong in read_path. The three stages had been
   set to run beside the decoder, and now ran after it. The section
   became one stage, its tap inverter was sized for the 6 fF of tap line,
   tap_cut was merged into tap_sae, the sense enable became a nand3b and
   an inverter (two inversions from the tap, four before), and the word
   line's cut a nand2 and an and3 (three inversions, seven before). At ss
   the access was still 4.1 to 4.3 ns with reads wrong, because done came
   after the clock fell. The word-line section went from five stages to
   three (en_wl_margin 0.16 ns at ff) and the done section from six to
   three, with loads re-set so that resolve_margin holds at ff. The split
   at sae is now about 1.5 V at every corner, set by the logic between the
   replica and sae rather than by a tracking delay, so it no longer moves
   with the decoder's wire.

7.4 1 fF more on each gated line
   On 6ed9bc2 (estimates, sense section from tap_wl), 1 fF more on each of
   the six gated lines moved the word line at sf in macro_rw by 16 ps and
   sae by 1 ps, and the split from 1,405 to 1,367 mV (-38 mV). The split
   was already near the full swing there, so the move is smaller than the
   527 to 370 mV of the plan's trial. On 63b3e0f (sense section from the replica row) the same capacitors
   moved macro_rw's split at sf from 1,523.13 to 1,523.10 mV. In read_path at
   sf without mismatch they moved the word line by 20 ps and sae by 21 ps,
   so the time from one to the other changed by 0.75 ps (wl_to_sae_ps 520.24
   to 520.99) and the split by 0.1 mV.

7.5 Supply current
   With the estimates the current at tt was 85.1 uA. ``make power-split``
   on the first replica design read control 32.8, decoder 14.8,
   amplifiers 12.9, chain 11.9 and precharge 10.4 uA. The replica row
   costs about 2.5 uA, since its line is charged in every access. Each
   step below was run at tt, with the access at ss and resolve_margin at
   every corner:

   - chain of seven stages in place of fourteen, taps merged, decoder at
     its old sizes: 83.0 uA, read access 3.98 ns at ss
   - word-line section of three stages: 82.5 uA, 3.88 ns
   - and3_2 for en_wl and inv_4 for sae: 81.4 uA, 3.93 ns
   - input pair 3/0.25: 80.2 uA, but sa_offset_sigma 12.0 mV at ss; at
     3.5/0.25 it is 11.3 mV
   - decoder row gates 0.84 um N and 0.42 um P (five row gates on each
     gated line): 79.3 uA

   Upsizing the decoder's address inverters and enable gates gained
   0.11 ns at ss for 1.7 uA and was taken back. In the run on 63b3e0f
   supply_current read 79.7 uA, and with the sense-enable gate of note
   7.11 it reads 79.6 uA, under the locked 80 uA and over the 76 uA of
   supply_current_margin, which is on signoff/pending.

7.6 Read swing
   A read still empties the low bitline. At tt the cell pulls its bitline
   down at about 7 V/ns (6 V/ns at sf), so it is near 0 V within 0.25 ns of
   the word line's rise, while the word line stays up 0.66 ns: the
   replica, the sense stage and the cut through the control and the
   decoder's fall take that long. Three levers were weighed:

   1. The word-line close. The cut now leaves from the sense stage and
      reaches en_wl in three inversions, but the decoder's own fall takes
      0.2 to 0.4 ns (wl_fall), longer than the cell needs to empty its
      bitline. read_low_bitline_v stays near 0 V at every corner.
   2. The input pair's coupling. 4/0.25 to 3.5/0.25 cut the high bitline's
      dip at ss from 475 to 445 mV and the current by about 0.6 uA, and 3/0.25
      would take the offset over its 12 mV goal.
   3. The chain's own current, from 18.4 uA with the estimates to about
      11 uA with seven stages.

   The landing run's macro_rw gives read_split_max_mv, read_low_bitline_v
   and read_high_dip_mv in README section 1. A swing well below the full
   supply needs a word-line pulse of about 0.1 ns at sf, which a pulse
   formed at the row driver could give, and is later work.

7.7 The split's samples on a slice
   A slice of column 0 (bench read_slice with diem_column and a load of
   seven cells and the extracted wire on each word line, as DIEM16's) ran
   read_path's reads at sf in 40.8 s against 68.4 s for the whole macro,
   both beside other runs, about 40% less. Without mismatch its split was
   1,640 mV against 1,541 mV for the whole macro, with the word line and
   sae within 26 ps of the whole macro's. In the drawn array the high
   bitline couples to its falling neighbours, which a lumped wire to vss
   leaves out. The slice missed the 5 mV agreement at the first corner
   tried, so split_low_end stays on the whole macro and the slice was not
   kept.

7.8 Simulation time
   In the run on 63b3e0f, with diem and diem16 each running four
   benches at once beside the other, DIEM's benches took 120.5 minutes of
   ngspice time (``tclsh scripts/sim_cost.tcl build/signoff/diem``):
   macro_rw 30.3, sa_offset 22.2, read_path 17.1, modes 12.0,
   standby_clocked 7.0 and less than 4 minutes each for the rest. That is
   over the 100 minutes that would leave room for the periphery's
   configuration inside the 120 of the plan's section 12.5. The chain's
   seven stages in place of fourteen made each whole-macro run a little
   cheaper, and the slice of note 7.7 was the one lever tried for
   read_path. README section 7 gives the landing run.

   The run of ``bash .ci/run`` on a clean clone of c797486, with no other
   load, gave DIEM 103.8 minutes (macro_rw 22.9, read_path 16.7,
   sa_offset 16.7, modes 10.7). One lever was tried on sa_offset, on eight
   ss samples with ``signoff sim ... sa_offset --corner ss --samples 8``:
   with the largest step at 40 ps in place of 20 ps a sample fell from
   11.2 to 8.7 s, but the offsets moved by up to 0.56 mV, more than a
   bisection step, and at 100 ps the latch no longer decided the ends of
   the range right, so every sample failed. The step stays at 20 ps.

7.9 DIEM16 with the estimates and the replica row
   DIEM16's decoder got its own replica row, a fifth row on the
   predecoded lines whose NAND has four parallel devices on each
   predecoder's lines, and a dummy line with sixteen cells' access gates
   and the word line's extracted 15.6 fF. Its rails and lines are typed
   from its size, pre_n 122 um (18.2 fF in place of 30 fF) and sae 54 um
   (8.1 fF in place of 30 fF). The first whole run on 63b3e0f failed four
   rows. wl_fall read 0.527 ns at ss with the row gates' pull-ups cut to
   1 um for current, and they are now 1.5 um (0.49 ns). resolve_margin
   read -0.007 ns at ff, because the nand3b_2 before the inv_8 of sixteen
   amplifiers was slow, and a nand3b_4 gives 0.033 ns. supply_current
   then read 159.99 uA against 160 uA, and an and3_2 for en_wl, as in
   DIEM, gives 159.6 uA. retention16 lost every cell at tt and sf with
   300 uA from vdd at tt: ngspice fell to gmin stepping from the seeded
   operating point, which dropped the nodesets and balanced the cells and
   the SR stages (note 6.12). The next run, on 5a0d31b, passed
   retention16 but gave the same failure in standby16 at tt (1.18 mA) and
   sf. In the run that deck at tt took 235 iterations with gmin stepping.
   A standalone rerun of it with ``.option itl1=400`` converged without
   gmin stepping (102 iterations in all, the transient's included) and
   read 5.6 nA. Why the default limit failed where 102 iterations in all
   sufficed was not found. bench/retention16_wake.sp, which both benches
   use, now allows 400 iterations, and the settling run now seeds every
   node of the macro, the floating bitlines and stack nodes too, not only
   the storage nodes. With both, standby16 at tt read 5.6 nA, but at sf
   Newton converged in 90 iterations, without gmin stepping, on every cell
   balanced at 0.57 V (74 uA). standby16 now holds the cells at vdd and 0
   by initial conditions while its operating point is solved; in
   power-down vdda sits at vdd, so those are the cells' own values. A
   first cut read the current at the operating point and gave 46.9 nA at
   ff, low by the cells' leakage, which the held nodes fed. The current is
   now averaged over the second nanosecond of the transient, after the
   cells are freed, and standby_near_mid reads every storage node at the
   transient's end. retention16 keeps nodesets, because its cells' level
   is what it solves for.

7.10 A sense-enable bench faster than the control
   sa_resolve is meant to fire the amplifiers through the control's own
   sense-enable gate, but it kept an inv_6 after the control's driver
   became an inv_4 (note 7.5), so its sae rose early and resolve_margin
   read 0.019 ns at ff on 63b3e0f. With the inv_4 it reads 0.0089 ns at ff
   and 0.061 to 0.170 ns at the other corners, still met. DIEM16's
   sa_resolve16 already matched its control (nand3b_4 and inv_8).

7.11 The amplifier's resolve at ff, 1.62 V, 85 C
   ``make crossings`` on 9d3ac1d, the first since the wire estimates and
   the replica row, read resolve_margin -0.0015 ns at ff_hot_low (ff,
   1.62 V, 85 C), where the amplifiers resolve slowest against the chain:
   the read of a 0 from a 50 mV split put dout at 10% 0.345 ns after sae,
   and done rose 0.377 ns after sae. Every other row held at every
   crossing. The locked ff corner read 0.0089 ns. The done section could
   not take the time, because done opens the output latches and a later
   done adds about twice as much to the access at ss, which is 3.99 ns
   against its 4.0 ns goal. A stronger sae driver or SR stage would add
   to a supply current 0.34 uA under its locked limit.
   The sense-enable gate had tap_sae, its last input, on C of a
   nand3b_2, the device at the foot of the NMOS stack, so the gate had to
   discharge the stack's inner nodes after tap_sae rose. The control now
   uses a nand3_2 with tap_sae on A, next to the output, and rd_q, which
   the control already makes, on C in place of the nand3b's own inverter
   of we_q. tap_sae to sae fell from 219 to 212 ps at ff_hot_low, and
   resolve_margin reads 0.005 ns there and 0.011 ns at ff (``signoff sim
   bench/crossings.toml sa_resolve`` and ``signoff sim signoff/diem.toml
   sa_resolve``). sa_resolve's own gate follows the control's. In the
   whole sign-off run of diem on the new control the access stayed at
   3.99 ns at ss, the supply current at tt fell from 79.66 to 79.62 uA and
   bitline_split at fs from 1489 to 1468 mV, because sae rises a little
   earlier. DIEM16's control keeps its nand3b_4: its resolve_margin is
   0.033 ns at ff, and its crossings have not been run.

7.12 DIEM16's sense-enable gate as DIEM's
   DIEM16's control now builds sae_n as DIEM's does (note 7.11), with a
   nand3_4 in place of the nand3b_4: tap_sae on A, act on B and rd_q on
   C. sa_resolve16's gate follows the control's. The table below gives
   resolve_margin from ``signoff sim signoff/diem16.toml sa_resolve16
   --corner tt,ss,ff,sf,fs -j 2`` on 4552a42 (nand3b_4) and on 1ed39ed
   (nand3_4), schematic column with the extracted bitline wire.

   .. list-table::
      :header-rows: 1

      * - Corner
        - nand3b_4 (ns)
        - nand3_4 (ns)
        - Change (ps)
      * - tt
        - 0.1044
        - 0.1050
        - +0.7
      * - ss
        - 0.2283
        - 0.2309
        - +2.7
      * - ff
        - 0.0334
        - 0.0314
        - -2.0
      * - sf
        - 0.1835
        - 0.1827
        - -0.8
      * - fs
        - 0.0954
        - 0.1015
        - +6.2

   Unlike DIEM's, sae did not come earlier. It rose 4 to 11 ps later at
   tt, ss, ff and sf and 1.5 ps earlier at fs. done, which the chain
   takes from tap_sae, rose 4.5 to 10 ps later at every corner, so tap_sae
   itself is slower. The likely cause is the input next to the output,
   whose gate-to-drain charge swings with sae_n, on the tap stage that
   also drives 8.8 fF of line. The worst margin stays at ff and is met
   with 31 ps, which the crossings leave the worst too (DIEM and DIEM16
   corner crossings, section 3). supply16 at tt reads 159.69 uA against
   its 160 uA limit (``signoff sim signoff/diem16.toml supply16 --corner
   tt`` on 9728be2, extracted array), against 159.6 uA with the nand3b_4
   in the run of README section 8.1. macro16_rw, modes16, standby16 and
   retention16 have not been run on the new gate, so the access and split
   of that section are those of the nand3b_4.


8 Simulation budget
-------------------

8.1 Time-outs passed on a slower machine
   A clean-clone ``bash .ci/run`` of 43c618f with an empty HOME, on
   another 8-core machine of this project, ended SIGNOFF FAIL for diem16
   and exited 1 after 90 minutes and 557 CPU minutes. Five of
   macro16_rw's six runs passed their 20-minute time-out. That machine
   is about 1.6 times slower (macro_rw at ss took 432 s there against
   264 s), and its finished runs of macro16_rw, standby16, retention16
   and modes16 took up to 18.5, 13.1, 10.8 and 15.9 minutes. The
   time-outs had been set a little above the run times of one machine.
   Each bench's time-out is now at least three times its longest run in
   the two clean-clone runs of notes 8.5 and 8.7, both on machines as
   slow as that one or slower: macro16_rw 120 minutes, modes16 90,
   standby16 65, retention16 60, supply16 40, macro_rw 35 and modes 20.
   Every other bench keeps signoff's 30 minutes, and its runs took at
   most 4.3 minutes. A time-out this long no longer ends a run that hangs
   before CI's own 120 minutes do.

8.2 Word-line loads of the decoder benches
   decoder16 loaded its word lines with the whole extracted 16 x 16
   array and sixteen precharges, 3 to 5 minutes a run. Each word line
   now carries its sixteen cells as one lumped cell
   (``scripts/gen_array.tcl diem16_wordlines 16 16 vdda lumped``) whose
   devices have a finger for each column, so that the kit's model bins
   each finger at the cell's own width. Its bitlines are held at vdd, as
   the precharge holds them, and the line carries its extracted wire
   (15.6 fF on wl0, 15.50 to 15.54 fF on wl1, wl8 and wl15) and the 1 fF
   run to the array's edge. The kit's mult parameter is not passed to
   the device inside the kit's subcircuit, so it cannot stand in for the
   fingers. Against the same bench on 43c618f, run at every corner,
   wl_rise moved by -0.6 to +1.5 ps and wl_fall by -0.1 to +0.4 ps, and
   wrong_lines stayed 0. A run took 46 to 55 s against 302 to 315 s,
   each beside seven other runs, and 38 s alone.

   DIEM's decoder bench takes the same load from diem_wordlines, with
   7.8 fF extracted on wl0. At every corner wl_rise moved by -0.8 to
   +1.6 ps and wl_fall by -1.8 to +0.1 ps against 43c618f, and wrong_lines
   stayed 0. A run took 8.3 s against 42.4 s.

8.3 The offset search from a bracket
   sa_offset bisected the whole range of the step, 0.4 V, from both of
   its ends, ten transients a sample. The search now tries zero step
   first, then steps away from it by an eighth of the range, doubling
   the distance until the decision flips, and bisects that bracket. Every
   step that it tries lies on the grid of the old bisection, so it ends
   in the same bracket. On the 100 samples at ss every offset agreed with
   the old search's within 0.1 uV and the sigma stayed 11.25192 mV, in
   2,810 time points a sample on average against 4,120 (6.8 transients
   against 10). An end of the range is now tried only by a sample whose
   flip lies beyond the first steps, and a trial there must still resolve
   to the right value at dout. The largest offset of the 100 is 34.5 mV
   of split, inside the range's 50 mV.

8.4 Configurations side by side
   ``make test`` ran the configurations one after another, so most cores
   idled while diem16's last whole-variant runs finished. DIEM16 now runs
   in one lane five runs at a time, and the two arrays and DIEM in a
   second lane three at a time. A whole-variant run holds up to 2.9 GB,
   a whole-macro run 1.3 GB and an array run 1.6 GB, so the two lanes
   hold at most about 19 GB. Each lane's output is printed whole when the
   lane ends, and ``make test`` fails when any configuration fails.
   ngspice's elapsed time, which ``make sim-cost`` sums, grows with the
   runs that share the machine: the new decoder16 took 38 s alone and 46
   to 55 s beside seven other runs.

   In the first run with the lanes (note 8.5) bist_flow failed: the
   OpenROAD flow's own make stopped with "No rule to make target
   2_1_floorplan.sdc". It had inherited the lanes' parallel jobs, -k and
   output sync through MAKEFLAGS, and the flow's makefile is written for
   one job. The lanes now start signoff with MAKEFLAGS empty, and
   bist_flow run that way under a two-job make gave the slacks of
   43c618f (2.052 and 0.101 ns).

8.5 The first clean-clone run with the levers
   ``bash .ci/run`` on a clean clone of 8966843 with an empty HOME ended
   SIGNOFF FAIL for diem, on bist_flow alone (note 8.4), SIGNOFF OPEN for
   diem16 and SIGNOFF PASS for both arrays, after 77 min 58 s of wall
   time and 515.8 minutes of ngspice time (DIEM 160.7, DIEM16 350.9,
   arrays 4.2). Every other figure equalled the one that the README gave
   for the circuits of 43c618f, the decoder rows within the 2 ps of note
   8.2. The machine was as slow as the one
   of note 8.1: macro_rw at ss took 382 s in the run and 425 s run alone
   afterwards, against 264 s on the machine that ran c797486. Every
   unchanged bench took 1.3 to 2.6 times its minutes in the table of
   c797486, the single-cell benches 1.3 to 1.4 times and the
   whole-variant benches 1.5 to 2.4 times, so the machine itself was
   slower, and more so for the larger decks. Its longest runs were
   modes16 23.4 minutes at sf, macro16_rw 22.2 at tt, retention16 13.2
   and standby16 12.0 at sf, supply16 11.7 and macro_rw 7.9. The DIEM
   lane ended after 55 minutes and the DIEM16 lane after 78, because
   modes16's runs started last. signoff had started DIEM16's benches in the order
   of the rows that read them, so modes16's rows now come first among the
   project's rows.

8.6 The operating point of a whole-variant deck
   In that run the initial operating point of each whole DIEM16 deck took
   29 to 529 s, the difference between its total and its transient
   analysis time: macro16_rw 29 to 341 s, modes16 56 to 529 s, the
   settling transient of standby16 and retention16 62 to 493 s. With the
   operating points that standby16 and retention16 solve by design, they
   took 88 of DIEM16's 351 minutes. It is longest where ngspice falls
   back to gmin stepping (macro16_rw at sf and tt, modes16 at sf and fs,
   the settling transient at sf). A copy of macro16_rw's sf deck that
   stopped after its first 2 ps, run with the configuration's start-up
   file and 400 Newton iterations allowed, converged without gmin
   stepping in 138 iterations and 350 s, against the 290 s that the run
   spent with gmin stepping. An iteration of the operating point
   evaluates every device, about 2.5 s, where the transient's bypass
   skips most of them. A seed for every storage node, as retention16
   uses, is the lever that remains, and it is not tried yet.

8.7 The landing run
   ``bash .ci/run`` on a clean clone of 53ce94b with an empty HOME ended
   SIGNOFF OPEN for diem and diem16, whose failing rows are the two on
   signoff/pending, and SIGNOFF PASS for both arrays, and no step of it
   failed. It
   took 100 min 46 s of wall time and 690 CPU minutes by the shell's
   count, 697.3 minutes of ngspice time (DIEM 211.3, DIEM16 476.1,
   arrays 6.9). Every figure equalled that of note 8.5, bist_flow's
   slacks equalled those of 43c618f, and each planted fault was caught.
   The machine was slower again: macro16_rw at sf took 2,320 s against
   1,232 s in note 8.5, with the same 41,829 Newton iterations and 6,836
   time points, and macro_rw at ss 515 s against 382 s. The longest runs
   were macro16_rw 38.7 minutes at sf, modes16 29.1, standby16 20.4 and
   retention16 19.7 at sf, supply16 12.4 and macro_rw 10.1, which set
   the time-outs of note 8.1 after the run. The DIEM lane ended after 75
   minutes. DIEM16's supply16, one run of 12.4 minutes, had started last
   and ended the run with the fault's header runs, so its row now comes
   first among the project's rows with modes16's.

8.8 A seed for DIEM16's operating point
   The lever of note 8.6 was tried on macro16_rw. A script settled the
   macro's schematic switch by switch from the bench's input levels and
   typed a nodeset at 0 or {vdd} for every periphery node, which ngspice
   accepts at every corner. ``signoff sim signoff/diem16.toml macro16_rw
   --corner sf`` on the sense path of section 11 (extracted array,
   schematic periphery) gave the figures below.

   .. list-table::
      :header-rows: 1
      :widths: 34 22 22 22

      * - Figure
        - No seed
        - Every node
        - Free latches left out
      * - Operating point
        - 259 iterations, gmin stepping, 754 s
        - 44 iterations, 252 s
        - 57 iterations, 276 s
      * - Run
        - 2,020 s
        - 1,510 s
        - 1,562 s
      * - access_ns
        - 3.7362
        - 3.7369
        - 3.7328
      * - stage_sr_ns
        - 2.6779
        - 2.6178
        - 2.6401
      * - split_mv
        - 1375.2
        - 1372.0
        - 1371.5

   Without a seed the operating point leaves each amplifier's output
   latch balanced at 0.60 V, and a seed that puts it at a rail moved the
   slowest read's SR stage by 60 ps. Leaving those latches free still
   moved it by 38 ps, because the data and we registers, rd_q and the
   output latches start in other states. At tt the unseeded point took 42
   iterations without gmin stepping, so the seed gains nothing there. The
   lever saves about 8 minutes a run where gmin stepping happens and
   moves figures, so it was not kept.

8.9 The run of the sense path
   ``bash .ci/run`` on a clean clone of 5928fff with an empty HOME took
   103 min 7 s of wall time and 748.1 minutes of ngspice time (DIEM 235.2,
   DIEM16 505.6, arrays 7.3). The second corner of split_low_end added 16
   runs of read_path (26.3 minutes) and 16 of read_slice16 (about 62
   minutes). The arrays ended SIGNOFF PASS and DIEM16 SIGNOFF OPEN on its
   two pending rows. DIEM ended SIGNOFF FAIL on two rows that were not on
   the pending list. model_agreement gave no value, because read_path's
   new word-line peak reads every read's word line and model_read saved
   only wl1 (it now saves wl0 as well). wl_to_sae_sigma read 21.0 ps at fs
   against 19 ps and is now on signoff/pending (note 11.2). supply16's one
   run took 13.9 minutes against a 40-minute time-out, and its time-out is
   now 45 minutes. ``signoff run signoff/diem.toml -j 6`` on a clean clone
   of 246ecf4, which holds both fixes, ended SIGNOFF OPEN in 37 minutes:
   its three failing rows are on signoff/pending, model_agreement read
   0.65%, and every other figure equalled the run on 5928fff.

9 Output latches and standby
----------------------------

9.1 The output latches' setup
   The output latches open on done and close when the chain resets after
   clk_g falls, so the SR stage must be settled a setup time before q_open
   falls. macro_rw and macro16_rw save q_open and print, for each read,
   the time from the last SR stage output to cross half supply to
   q_open's fall, counted from the read's edge where no output moves.
   latch_setup_ns is the smallest of these. The row latch_setup holds it
   against dlxtp_1's setup of D before GATE falls in
   sky130_fd_sc_hd__ss_n40C_1v60.lib, the kit's Liberty of the slow
   corner at the macro's lowest supply, 0.478 ns.

   A first cut held the row at 1.773 ns, the setup for a rising D in
   sky130_fd_sc_hd__ss_n40C_1v28.lib, the slowest Liberty that the kit
   ships. That library is for a 1.28 V supply, below the 1.62 V of the
   specification's slow corner, and its setup is nearly four times that
   of 1.60 V. ``signoff sim signoff/diem.toml macro_rw`` on the files of
   8f78fa0, before the sense path of section 10 (extracted array,
   schematic periphery), gave latch_setup_ns 2.212 ns at tt, 1.482 ns at
   ss, 1.897 ns at sf and 1.676 ns at fs, each above 0.478 ns by at
   least 1.0 ns. The earlier sense point of section 10 moves the SR stage
   earlier and the closing edge not at all, so the time grows.

9.2 The first read after power-up with the SR stages opposite the latches
   A write never fires the amplifiers, so the SR stage keeps its
   power-up state until the first read, and a latch open before the
   stage resolves would pass that state to dout before the data. The
   modes bench now starts the output latches at 0f, by their storage
   nodes a_560_47# and a_713_21# and dout, and each SR stage at the
   opposite value, by sa and doutb. Its first read is of 3c, after four
   writes, so bits 2, 3, 6 and 7 must hold while their SR stages move,
   and bits 0, 1, 4 and 5 must move once. ``signoff sim
   signoff/diem.toml modes --corner tt`` on the files of 91ebce5
   (extracted array, schematic periphery) gave modes_read_errors 0 and
   modes_dout_glitches 0, and modes_flipped_cells, late_active and
   modes_precharge_overlap 0. In that read the SR stages of bits 2, 3, 6
   and 7 moved 2.03 to 2.08 ns after the edge with their dout still, and
   dout of bits 0, 1, 4 and 5 moved once, 2.54 to 2.57 ns after it.
   modes16 starts as before.

9.3 Standby current late after power-down
   The standby bench averages from 0.2 us to 1 us, where the figure
   below about 10 nA still holds current of nodes that settle after
   power-down. ``make standby-late`` runs a copy of the deck,
   bench/standby_late.sp, for 6 us and averages from 5 us to 6 us,
   through bench/standby_late.toml, which adds the bench to DIEM's
   configuration outside sign-off. On the files of 2eae7f9 (extracted
   array, schematic periphery) it gave 2.25 nA at tt, 27 C, 6.65 nA at
   tt, 85 C and 34.9 nA at ff, 85 C, against 2.4, 8.5 and 42.0 nA on the
   netlist before the wire estimates. At ff, 85 C the later window reads
   6 nA above the 28.6 nA of standby, inside the 300 nA stretch limit.

10 Supply current
-----------------

10.1 Energy account
   The account sets each block's current from ``make power-split`` beside
   the floor that its switched capacitance gives. ``make energy-floor``
   (scripts/energy_floor.py) flattens the macro from its netlists, the
   kit's cell netlists and the extracted array, and gives every net the
   capacitance of the gates and junctions on it and of its wire estimates
   and extracted capacitors. Each distinct gate and junction is ramped from
   0 V to 1.8 V in an ngspice run of the kit's tt models, and the charge
   that its source delivers is its capacitance. A gate whose device has
   its source or drain on a rail is taken with its channel formed, and any other
   gate (stacks, pass gates, the input pair) with overlap and depletion
   charge alone, which gives the bitline 13.5 fF. The power split's
   supply deck, run again with every node saved, gives each net's rises in the 8
   cycles from 50 to 210 ns: a rise counts once a net has gone from below
   30% to above 70% of vdd, so a bump that coupling puts on a net and
   takes back is left out. The floor of a net is its capacitance times the
   sum of its rises in volts, over the 160 ns, and it is charged to the block whose PMOS
   drives it, as the power split charges it. The kit's cells are counted
   by their own transistors, internal nodes included.

   Both columns below come from ``make power-split`` and ``make
   energy-floor`` at tt on the circuits of 4552a42, the schematic
   periphery with its wire estimates on the extracted array. The power
   split's deck uses ngspice's default solver and reads 80.10 uA in all,
   against the bench's 79.6 uA:

   .. list-table::
      :header-rows: 1
      :widths: 40 16 16 16

      * - Block
        - Current (uA)
        - Floor (uA)
        - Excess (uA)
      * - Control
        - 31.85
        - 26.08
        - 5.77
      * - Decoder
        - 13.57
        - 11.23
        - 2.34
      * - Amplifiers, eight
        - 12.59
        - 9.62
        - 2.96
      * - Delay chain
        - 11.45
        - 9.90
        - 1.55
      * - Precharge, eight
        - 10.16
        - 10.50
        - -0.34
      * - Write drivers, eight
        - 0.48
        - 0.44
        - 0.05
      * - Array
        - 0.00
        - 0.04
        - -0.04
      * - Total
        - 80.10
        - 67.81
        - 12.29

   The control's share is split by cell group in the table below:

   .. list-table::
      :header-rows: 1
      :widths: 40 16 16 16

      * - Control cells
        - Current (uA)
        - Floor (uA)
        - Excess (uA)
      * - Clock gate (xclkgate)
        - 3.00
        - 2.71
        - 0.29
      * - Address and we registers
        - 4.28
        - 3.46
        - 0.82
      * - Write-data clock gate and registers
        - 6.87
        - 5.46
        - 1.41
      * - act, act_late, rd_q
        - 2.33
        - 2.05
        - 0.28
      * - Precharge logic (xpre_or, xpre_buf)
        - 4.47
        - 3.26
        - 1.21
      * - Word-line and write enables
        - 3.48
        - 2.93
        - 0.55
      * - Sense enable (xsae_nand, xsae_inv)
        - 2.94
        - 2.47
        - 0.47
      * - Output latches and their gate
        - 4.48
        - 3.74
        - 0.74

   The floor is 85% of the current, so the macro spends most of its
   current on capacitance that it switches by design, and crowbar current
   is the smaller part. The floors of the plan's section 13 (about 10,
   6 to 7, 5 to 6 and 6 uA for the bitlines, decoder, chain and
   amplifiers) counted the nets inside each block but not the loads that
   a block drives in the others or the kit cells' internal nodes. The
   heaviest nets a cycle are:

   .. list-table::
      :header-rows: 1
      :widths: 30 20 14 14 14

      * - Net
        - Driven by
        - Capacitance (fF)
        - Rises a cycle
        - Floor (uA)
      * - bitlines, sixteen
        - precharge
        - 13.5 each
        - 0.54
        - 10.50
      * - pre_n
        - xpre_buf
        - 26.4
        - 1.04
        - 2.47
      * - wl_replica
        - decoder
        - 21.5
        - 1.04
        - 2.02
      * - sae
        - xsae_inv
        - 42.8
        - 0.52
        - 2.01
      * - clk_g
        - xclkgate
        - 21.5
        - 1.03
        - 1.98
      * - word lines, one an access
        - decoder
        - 17.0 each
        - 1.0 in all
        - 1.61
      * - gated lines, six
        - decoder
        - 11.0 to 13.3
        - 0.13 to 0.91
        - 3.33
      * - tap_sae
        - chain, stage 4
        - 16.1
        - 1.05
        - 1.52
      * - run
        - chain input
        - 16.1
        - 1.04
        - 1.51
      * - en_wl_b
        - decoder
        - 13.5
        - 1.05
        - 1.27
      * - en_wl
        - xwl_and
        - 12.7
        - 1.04
        - 1.19
      * - rep_b
        - decoder, replica row
        - 11.7
        - 1.02
        - 1.07

   Where each block's current goes:

   - Precharge is at its floor. A read and a write each empty one bitline
     a column, and the high bitline's dip under the input pair's coupling
     comes back without charge from the supply. Its only lever is the
     swing, which design note 7.6 weighed.
   - Decoder. The gated lines rise in 0.3 to 0.4 ns through their
     transmission gates, against about 0.1 ns for their fall through the
     clamps (10 to 90%, from the saved waveforms), so the row NAND gates
     and the replica NAND conduct through both networks while the lines
     rise, and the row drivers (4/0.25 PMOS over 1.5 um NMOS) switch on a
     row_b that falls in about 0.2 ns. The switched part is the replica
     line and its driver's gate (3.1 uA), the gated lines
     and en_wl_b (4.6 uA) and the selected word line (1.6 uA).
   - Amplifiers. sae carries 42.8 fF, of which 20 fF are the eight
     2/0.15 tail devices, and its 2.0 uA is charged to the control. Each
     amplifier's own 1.2 uA of floor is its latch and buffer nodes. The
     excess of 0.37 uA an amplifier lies in the latch, which draws
     through both pairs while it regenerates, and in the buf_1 inputs,
     whose outl and outr move in 0.1 to 0.22 ns.
   - Delay chain. Every node of every stage rises once a cycle in reads
     and writes. The done section's three MOS loads (5.4 to 5.7 fF each)
     pad its delay and take 1.5 uA, run takes 1.5 uA for its seven stack
     feet and reset pull-ups, and tap_sae 1.5 uA. stage5 rises in about
     0.3 ns through its weak pull-up, so stage 6's hold device and stack
     are both on during that edge, and the tracking stages' hold devices
     overlap their stacks in the same way on their rising inputs.
   - Control. The excess is the cells' own crowbar: the pre_n buffer (a
     buf_4 on 26 fF, 0.97 uA above its floor), the write-data registers
     and their clock gate (1.41 uA), the address and we registers
     (0.82 uA) and the output latches (0.63 uA). The registers' clock and
     data nodes count in the floor, because the address and we registers
     must take every cycle and the data registers already take only
     writes (design note 2.5).

   The excess is 12.3 uA in all, and only part of it can go, because
   every edge of finite slope draws some. 72 uA needs 8.1 uA less than
   the split's total, so most of it must come from switched capacitance,
   whose largest blocks are the sixteen bitlines (10.5 uA), the chain
   (9.9 uA), the sense-enable and replica nets (sae, tap_sae, rep_b and
   wl_replica, 6.6 uA) and the clocked registers.

10.2 Cuts
   Each attempt below changed only the parts named, in DIEM's own
   control, precharge and decoder. The chain, the amplifier and the write
   driver are shared with DIEM16, whose whole-variant runs take 20 to 40
   minutes each, so no cut was tried in them yet. Currents are
   supply_current at tt and the access is macro_rw's at ss, both by
   ``signoff sim signoff/diem.toml BENCH --corner CORNER`` on the
   schematic periphery with its wire estimates and the extracted array,
   each on b9b005a with the attempt's changes. Attempt 4 is 58c41e7. The
   starting point reads 79.6 uA and 3.99 ns at ss, -40 C (3.81 ns at
   85 C) in the landing run of note 8.7.

   .. list-table::
      :header-rows: 1
      :widths: 34 14 52

      * - Attempt
        - supply_current
        - Other figures
      * - 1. pre_n buffer buf_2 in place of buf_4
        - 78.91 uA
        - taken back: precharge_overlap 0.12 ns at ff, 85 C, with 2 and 3
      * - 2. write-data clock gate dlclkp_1 in place of dlclkp_2, with 1
        - 78.74 uA
        - access 3.9895 ns at ss, -40 C and 3.7995 ns at 85 C, en_wl_margin
          0.285 ns at ss
      * - 3. wen buffer buf_1, rd_q inverter inv_1, precharge pull-ups
          0.55 um and equaliser 0.42 um, with 1 and 2
        - 77.87 uA
        - access 3.9908 ns at ss, -40 C and 3.8007 ns at 85 C, split
          1,530.7 mV and en_wl_margin 0.289 ns at ss, bitline_restore
          0.84 ns at ss (0.65 ns before), 0.54 at tt, 0.40 at ff, 0.79 at
          sf and 0.54 at fs
      * - 4. attempts 2 and 3 without 1, kept
        - 78.58 uA
        - precharge_overlap 0, en_wl_margin 0.152 ns, access 1.810 ns and
          no read errors at ff, 85 C
      * - 5. decoder enable-gate pull-ups 0.6/0.25 in place of 1/0.25,
          with 4
        - 78.16 uA
        - taken back: access 4.174 ns at ss, -40 C and 3.895 ns at 85 C

   Attempt 4 is what the netlists now hold, 1.0 uA under the starting
   point. Its ss figures are those of attempt 3, whose only other change
   was the pre_n buffer, and at ss attempt 2 still read 3.99 ns because
   en_wl waits for tap_wl there and not for pre_n. modes at ss, whose
   writes take din that moves at the 1.0 ns hold behind the slower
   write-data clock gate, read no errors, flipped cells, glitches, late
   activity or precharge overlap on 58c41e7. sa_offset and write_driver
   were not run with the narrower precharge, nor any bench at sf or fs
   but the precharge bench.

   Attempt 1 slowed pre_n's rise as well as its fall. At ff, 85 C the
   word line rises 0.96 ns after the clock, and pre_n was still below vdd
   less the PMOS threshold when the word line passed half vdd, so the
   precharge conducted into the read for 0.12 ns in all. en_wl_margin
   fell from 0.16 to 0.115 ns there. The buffer stays a buf_4.

   Attempt 5 took about 3.5 fF off en_wl_b and 0.4 uA off the current,
   but above the level that the enable gate's NMOS passes, the gated
   lines rose through a weaker PMOS. At ss, -40 C the word line came
   169 ps later (2.256 against 2.087 ns) and the access with it, so the
   enable gates keep their 1/0.25 pull-ups.

   In attempt 3 the narrower precharge leaves less junction on each
   bitline, so the input pair's coupling dips the high bitline 11 mV more
   at ss (459 against 448 mV) and the SR stage resolves 21 ps later, but
   the access, set by done and the output latch, moved by 1.2 ps.

   The cuts that DIEM's own blocks allow without moving the read path are
   worth about 1 uA, because their nets are light beside the shared ones.
   The 72 uA target needs about 6.6 uA more, and the account places it in
   the shared and the sense-path blocks: the done section's three MOS loads (1.5 uA), whose
   delay could come from a weaker current into a smaller load, run's
   16 fF (1.5 uA), the eight 2/0.15 tail devices on sae (about 1 uA), the
   replica line and its driver (3.1 uA), and the bitlines' swing
   (10.5 uA). Each of these moves DIEM16's rows as well, or the sense
   path, and is left to those changes.

10.3 The account after the cuts
   With the kept cuts of note 10.2 and the sense path of section 11 (light
   replica line, lighter done section, nand3_4 and inv_8 for sae), ``make
   power-split`` and ``make energy-floor`` at tt on e7c72e7 gave the table
   below (schematic periphery on the extracted array). The bench itself
   read 77.64 uA (``signoff sim signoff/diem.toml supply_current --corner
   tt`` on the same files).

   .. list-table::
      :header-rows: 1
      :widths: 40 16 16 16

      * - Block
        - Current (uA)
        - Floor (uA)
        - Excess (uA)
      * - Control
        - 32.27
        - 27.54
        - 4.74
      * - Decoder
        - 11.47
        - 8.99
        - 2.48
      * - Amplifiers
        - 12.69
        - 8.83
        - 3.86
      * - Chain
        - 11.38
        - 9.86
        - 1.52
      * - Precharge
        - 9.98
        - 10.25
        - -0.27
      * - Write drivers
        - 0.53
        - 0.44
        - 0.09
      * - Total
        - 78.33
        - 65.96
        - 12.37

   The decoder fell by 2.1 uA, nearly all of it the replica line and its
   driver. The chain kept its current, because the MOS loads that it lost
   came back as the sense stage's wider pull-up and tap_cut's line. The
   control rose by 0.4 uA, the sae gate and inverter taking 0.5 uA more
   than the cuts of note 10.2 saved. The floor is now 66.0 uA, so the
   72 uA target needs the excess nearly gone or the switched capacitance
   itself cut: the bitlines' swing (10.2 uA of precharge), the sae rail
   and its tails, the registers clocked every cycle. supply_current_margin
   stays on signoff/pending.

11 Sense point
--------------

11.1 The sense path
   sae now starts from a light replica line. The replica row's NAND still
   sits on the six gated lines, so it follows the gated lines and the row
   gate as before, but its driver (2/0.25 over 0.42/0.15) charges only
   5 um of wire and the chain's sense stage, where it charged eight cells'
   access gates and the word line's extracted wire. The line therefore
   rises ahead of the word lines by the drivers' latency. The sense
   stage's inverter pulls tap_sae up through 3.36 um, and the control's
   sense-enable gate is a nand3_4 and an inv_8 for the 43 fF of the sae
   rail. The word-line cut of a read moved off tap_sae, which now fires
   about 50 ps after the word line's midpoint, to tap_cut, the output of
   the done section's P-weighted stage (stage 5). Its 32 um line to the
   control's nand2 takes the place of the stage's 0.9/1 MOS load. The
   done section's two cell-tracking stages carry 0.5/1 and 0.42/0.5 MOS
   loads in place of 0.85/1 each (section 11.5).

   The timing below is the first read of read_path at sf without
   mismatch, on the first cut (replica driver 1/0.25, inv_4, sense-stage
   pull-up 1.68 um), each node at half supply, in ns after the clock's
   edge.

   .. list-table::
      :header-rows: 1
      :widths: 30 15 55

      * - Node
        - Time
        - Stage
      * - gated0_b
        - 1.35
        - gated line through its transmission gate
      * - rep_b
        - 1.54
        - replica row's NAND
      * - wl_replica
        - 1.65
        - light replica driver
      * - wl0
        - 1.75
        - word-line driver
      * - tap_sae
        - 1.84
        - sense stage and its 6 fF line
      * - sae_n
        - 1.92
        - nand3_2
      * - sae
        - 2.12
        - inv_4 on the sae rail

   The word-line driver gives the replica path a lead of only about
   0.2 ns, and the three inversions after the replica's NAND take
   0.45 ns, so sae stays about 0.2 ns behind the word line. The inv_4 on
   the rail alone took 0.21 ns. Copies of that deck, run by hand, gave sae
   earlier by 93 ps with the 2 um replica driver, the 3.36 um pull-up and
   an inv_8, and by 125 ps with a nand3_4 as well, which the design took.
   Taking sae's gate straight from the replica line, with no sense stage,
   gained another 23 to 42 ps but needs the line run 32 um to the
   control, and sae would then fall when the cut takes the word line
   down, before act ends. It was not taken.

11.2 The error budget
   The split at sae must cover four sigma of the amplifier's offset,
   50 mV, and four sigma of the word line to sae time times the split's
   slope at sae. read_path prints that slope (split_slope_mv_ps) beside
   the time (wl_to_sae_ps) for the read with the smallest split.
   ``signoff sim signoff/diem.toml read_path --corner sf,fs --samples 16``
   on 3b4bb31 (extracted array, schematic periphery) gave the figures
   below.

   .. list-table::
      :header-rows: 1
      :widths: 16 28 28 28

      * - Corner
        - split_mv over 16 samples
        - wl_to_sae_ps, sigma
        - split_slope_mv_ps
      * - sf
        - 924 to 1,249
        - 185 to 243, 16.8
        - 3.5 to 5.2
      * - fs
        - 545 to 780
        - 197 to 257, 17.8
        - 2.4 to 3.3

   The clean-clone run on 5928fff, whose circuits add the cuts of note
   10.2, read the same samples as below.

   .. list-table::
      :header-rows: 1
      :widths: 16 28 28 28

      * - Corner
        - split_mv over 16 samples
        - wl_to_sae_ps, sigma
        - split_slope_mv_ps
      * - sf
        - 907 to 1,235
        - 177 to 236, 16.7
        - 3.4 to 5.5
      * - fs
        - 518 to 771
        - 184 to 258, 21.0
        - 2.4 to 3.3

   The rows were set from the first run with the spread held at 19 ps
   (wl_to_sae_sigma), which the second run misses at fs, so that row is
   on signoff/pending. The split rows take the larger spread: with
   sa_offset_sigma at 11.0 mV the budget is 44 + 50 + 4 x 21.1 x 5.5 =
   560 mV at sf and 44 + 50 + 4 x 21.1 x 3.3 = 375 mV at fs, which
   split_low_end and split_low_end_fs hold. The spread did not shrink
   with the shorter path (18 ps before the replica row, design note 2.9),
   which suggests that most of it lies in the word-line driver against the
   replica driver rather than in the stages after them. That was not
   measured. DIEM16's rows take DIEM's budget, whose slopes bound those of
   its 22 fF bitline: read_slice16 without mismatch on 3b4bb31 gave
   1,490 mV at 1.4 mV/ps at sf and 870 mV at 2.5 mV/ps at fs, against
   DIEM's 3.6 mV/ps at fs.

11.3 1 fF more on each gated line
   1 fF more on each of the six gated lines (cw_gated0 to cw_gated2_b at
   4.97 fF in a copy of the tree) was run against the same tree without
   it, with ``signoff sim signoff/diem.toml read_path --corner fs
   --samples 0`` on 0adc1b0 (extracted array, schematic periphery). fs
   gives the smallest split, and there the bitline is still falling at
   sae (3.6 mV/ps).

   .. list-table::
      :header-rows: 1
      :widths: 30 23 23 24

      * - Figure
        - Before
        - With 1 fF
        - Change
      * - split_mv
        - 813.1
        - 808.1
        - -5.0 mV
      * - wl_to_sae_ps
        - 220.9
        - 219.3
        - -1.6 ps
      * - stage_wl_ns
        - 1.6620
        - 1.6789
        - +16.9 ps
      * - stage_sae_ns
        - 1.8987
        - 1.9154
        - +16.7 ps

   The replica row loads the same gated lines as the word lines, so sae
   moves with the word line and the split by 5 mV, under the 40 mV that
   the plan allows.

11.4 Read access at ss
   The earlier sae brought the SR stage 0.31 ns earlier at ss, but dout
   follows done, not the SR stage. The trials below ran on the sense path
   of note 11.1. Each access at ss is the slowest read of read_path's
   second read at ss in a copy of the deck run by hand, except where
   macro_rw is named, and each resolve_margin is from ``signoff sim
   signoff/diem.toml sa_resolve`` (schematic).

   .. list-table::
      :header-rows: 1
      :widths: 46 18 36

      * - Change
        - Access at ss
        - resolve_margin
      * - 1. light replica, cut on tap_cut, whose line replaces stage 5's
          0.9/1 MOS load
        - 3.873 ns in macro_rw (3.670 ns at 85 C)
        - 0.096 ns at ff, 0.390 ns at ss
      * - 2. with the cell-tracking stages' loads at 0.5/1
        - 3.730 ns
        - 0.045 ns at ff, 0.059 ns at ff, 1.62 V, 85 C, 0.276 ns at sf
      * - 3. with stage 7's load at 0.42/0.5, kept
        - 3.721 ns, 3.740 ns in macro_rw (3.525 ns at 85 C)
        - 0.025 ns at ff, 0.035 ns at ff, 1.62 V, 85 C
      * - 4. with stage 5's pull-up at 0.84/0.18
        - 3.524 ns
        - -0.043 ns at ff, 0.036 ns at sf: taken back
      * - 5. with active-low latches (dlxtn_1 or dlxtn_2) from a nand2_2
        - 3.711 and 3.719 ns
        - no gain, taken back

   In the kept design the second read at ss reaches the SR stage at
   2.72 ns, done 0.34 ns later, the latch gate 0.27 ns after done and
   dout 0.39 ns after that. done's delay after sae grows from ff to ss
   faster than the amplifier's resolve: on the first trial it was
   0.262 ns at ff and 0.824 ns at ss, against 0.237 and 0.434 ns for the
   amplifier from a 50 mV split. A done section that holds ff is
   therefore about 0.4 ns late at ss, and trimming it further fails
   resolve_margin at ff first. Two levers remain and were not tried: a
   completion signal from all eight columns, each when exactly one of
   setn and resetn is low, ORed with done and cleared by the chain's
   reset (DR30), which would open the latches about 0.25 ns sooner at ss
   for roughly 2.5 uA of switched capacitance, or a replica amplifier
   that times done. read_access_margin stays on signoff/pending at
   3.74 ns, and read_access_hot_margin is met at 3.52 ns.

   DIEM16 shares the chain. ``signoff sim signoff/diem16.toml
   sa_resolve16 --corner ff,ss`` on 1f4baaf gave resolve_margin 0.058 ns
   at ff and 0.397 ns at ss, against 0.031 ns at ff with the former done
   section (note 7.12).

12 Kit cells with their junctions and wiring
--------------------------------------------

12.1 Kit cells without junctions or wiring
   The kit's standard-cell netlists give no ad, as, pd or ps, and the
   kit's device subcircuits set them to zero, so every kit cell in the
   macro (the clock gates, the input flip-flops, the output latches, the
   control's gates and the amplifiers' SR stage) was simulated with no
   drain or source junction capacitance and none of the cell's internal
   wiring, while the hand-written blocks carried their junction areas.
   The energy account counted the kit cells by the same netlists. The
   benches now take every kit cell as Magic extracts it from the kit's
   own layout (``signoff extract``, capacitance only), built by ``make
   kit-cells`` into build/extracted and build/kit and never committed.

   signoff's ``parasitics`` key takes a kit cell's extraction only where
   a deck places the cell itself: kit cells inside the project's own
   subcircuits stay the kit's netlists (sa_resolve with nand2_1 and
   buf_1 listed extracted the first and left the amplifier's buf_1
   plain). The configurations therefore include the extracted netlists
   through ``[spice] include``, which comes ahead of the netlists that
   signoff types, and ngspice keeps the first definition of a subcircuit
   and ignores the later copies ("redefinition of .subckt ..., ignored"
   in each run's log). A kit cell missing from build/kit would silently
   fall back to its plain netlist, so the Makefile takes its list from
   every cell name in spice/, bench/ and model/, and a missing folder
   stops every run.

   The extracted capacitors cost time, not the junctions. On read_slice16
   at tt, three runs started together took 97.7 s on the plain netlists,
   116.2 s extracted and 99.7 s extracted without the capacitors, all
   with 4,040 time points. Every instance ties VNB to VGND and VPB to
   VPWR (tests/test_kit_cells.py reads every instance), so
   diem/kit_cells.py moves each capacitor on a body pin to its rail,
   sums those between the same two nets and drops those with both ends
   on one net, about 40% of the capacitors, into build/kit. The figures
   are the same (read_slice16 at tt: split 1333 mV and access 2.862 ns
   either way; supply_current 96.108 uA either way) and the run about 5%
   shorter (160.9 s against 168.5 s beside other runs). supply16 at tt
   took 432 s against 371 s on the plain netlists.

12.2 What the junctions and wiring moved
   ``signoff run signoff/diem.toml -j 5`` on 6fb91ef, the circuits of
   628d03d with the extracted kit cells, ended SIGNOFF FAIL. Against the
   clean-clone run on 5928fff (note 8.9):

   .. list-table::
      :header-rows: 1
      :widths: 40 20 20 20

      * - Row
        - Kit netlists
        - Extracted cells
        - Corner
      * - supply_current
        - 77.6 uA
        - 96.1 uA
        - tt
      * - read_access
        - 3.74 ns
        - 4.31 ns
        - ss
      * - read_access_hot
        - 3.52 ns
        - 4.03 ns
        - ss, 85 C
      * - resolve_margin
        - 0.025 ns
        - -0.060 ns
        - fs (-0.048 ns at ff)
      * - en_wl_margin
        - 0.15 ns
        - -0.073 ns
        - sf
      * - standby_clocked, 50 MHz
        - 419 nA
        - 875 nA
        - ff
      * - bitline_split
        - 806 mV
        - 980 mV
        - fs
      * - wl_to_sae_sigma
        - 21.0 ps
        - 19.5 ps
        - fs
      * - model_agreement
        - 0.65%
        - 0.69%
        - tt

   The model still agrees because model_access takes its parameters
   from block benches on the same netlists. latch_at_unit_length could
   catch nothing while resolve_margin failed on the clean design. The
   modes runs stopped at their initial states, which named the kit
   latch's nodes with the '#' that the kit's netlists carry and Magic's
   extraction drops, as did DIEM16's operating-point seeds
   (diem/retention.py). ``signoff run signoff/diem16.toml -j 3`` on the
   same files read supply_current 185.1 uA against 160 uA, the access
   4.79 ns at ss against 4.23 ns, resolve_margin -0.016 ns at ff, and at
   ss 98 cells lost in retention, 26 storage nodes near mid-supply, 14
   wake reads wrong and late_active 3.1 ns. Its read_slice16 samples
   gave no value in that run, because the schedule changed under it
   (note 12.4).

12.3 Precharge after an access
   With the extracted cells the path from done through act (and2b_2),
   act_late (dlygate4sd1_1), the or3_1 and the pre_n buffer took 1.9 ns
   at ss, -40 C, the or3_1's stack of three PMOS alone 0.73 ns. At the
   shortest clock the precharge came on 0.86 ns into the next cycle and
   was turned off again 0.49 ns later, so read_path's bitlines entered
   each read at 1.38 to 1.47 V and its split at sae fell to 973 mV. In
   DIEM16, with two dlygate4sd1_1 in series, the precharge never came
   on at ss, and reads of the slice wrote the other word's value into
   eight cells. The precharge is now held off from the rising act until
   en_wl falls (an a21oi_1 on act, wl_keep and pd) and after that until
   the decoder's replica line falls, through an inverter in the chain
   (wl_replica_b, a new port of the chain and the control) and a nand2_1
   into the pre_n buffer. The replica line falls 10 ps (ff) to 90 ps (ss)
   after DIEM's word lines and 60 to 340 ps after DIEM16's, and the three
   gates after it add about 0.2 ns at ff. Trials at ss in read_path:

   .. list-table::
      :header-rows: 1
      :widths: 60 20 20

      * - Release
        - Precharge after the word line
        - Split
      * - replica inverter 0.42/0.42, a nand2 and a nand3b_1
        - 0.74 ns
        - 1316 mV
      * - the inverter's PMOS at 0.84 um
        - 0.62 ns
        -
      * - an a21oi_1 and a nand2_1 in place of the nand3b_1, kept
        - 0.55 ns
        - 1338 mV

   The precharge now conducts 0.21 ns (ff) to 0.55 ns (ss) after DIEM's
   word line is down in reads and writes, precharge_overlap stays 0 at
   every corner, and the bitlines enter every read at 1.667 V at ss. The
   inverter's load on the replica line makes sae 15 to 25 ps later, and
   the access 10 to 26 ps longer. DIEM16's sleep waits for the same line.

12.4 Reads at the shortest clock
   read_path and read_slice16 run at 3.5 ns high and 1.0 ns low, words
   of opposite data back to back, and print the bits read wrong and,
   now, the cells flipped, which short_low_read_errors and
   short_low_flipped_cells hold at 0 at every corner. The post read dout
   0.3 ns before the next edge, and at ss the access (4.30 ns) ends
   inside that window, so 62 bits counted wrong after the precharge was
   mended although every word was read right. The access that the timing
   table gives is 5 ns, so the schedules set sample_ns 5 and end with an
   idle cycle, and both benches then read no bit wrong at ss. At this
   clock dout settles after the next edge at ss.

12.5 The amplifier's SR stage
   With the kit cells extracted, the amplifier's buf_1 isolation buffers
   and nand2_1 pair slowed and resolve_margin failed at ff (-0.048 ns)
   and fs (-0.060 ns). At fs, 0.16 ns went in the buffer, and a read of
   a 0 passed four gates after the latch, dout falling to 10% 0.548 ns
   after sae against done at 0.488 ns. A later done adds to the access at
   ss, where DIEM16 reads 4.79 ns, so the stage is hand-written instead:
   identical isolation inverters make set and reset, an inverter makes
   setn, a pull-up on setn and a pull-down on reset drive dout, and a
   keeper whose opposing half the acting driver cuts holds it. A 0 passes
   two gates and a 1 three. Trials in sa_resolve (resolve_margin, ns):

   .. list-table::
      :header-rows: 1
      :widths: 40 10 10 10 10 10 10

      * - Trial
        - tt
        - ss
        - ff
        - sf
        - fs
        - Outcome
      * - plain 0.42/0.5 keeper, 1.26/0.18 pull-up
        - 0.047
        - -0.086
        - 0.008
        - -0.647
        - 0.047
        - drivers fought the keeper
      * - keeper cut by the drivers
        - 0.103
        - 0.271
        - 0.038
        - 0.258
        - 0.096
        -
      * - pull-up 2/0.18
        - 0.125
        - 0.311
        - 0.053
        - 0.290
        - 0.122
        - standby 77.6 nA at ff
      * - high-threshold pull-ups, 3/0.15, kept
        - 0.136
        - 0.313
        - 0.054
        - 0.295
        - 0.129
        -

   pfet_01v8 at L=0.18 leaks 1.45 nA/um at ff, 85 C, against 0.095 nA/um
   for the high-threshold pfet at 0.15, so every pull-up that is off in
   power-down is the high-threshold device. sa_resolve16 reads 0.085 ns
   at ff, and at the ff crossing of 1.62 V and 85 C sa_resolve reads
   0.066 ns. The offset (10.54 mV sigma at ss), the access and the split
   did not move, the supply current fell 1.4 uA and latch_setup gained
   0.2 ns. latch_at_unit_length fails resolve_margin at every corner
   again (-1.17 to -2.43 ns). The bench's amplifier output carries no
   wire: with sa7's 3.87 fF of wire on it, the margin at ff is 36 ps.

12.6 The control on its own devices
   With the SR stage hand-written (note 12.5) supply_current read
   94.7 uA at tt. The control was most of the excess: its kit cells
   carried eleven flip-flops clocked in every write (three address, we
   and, through the write-data clock gate, eight din), two clock gates,
   an inverter, and gates and buffers on act, en_wl, wen, sae and the
   latch gate, each with its junctions and the cell's internal wiring.
   A flip-flop's clock and internal nodes switch in every cycle whether
   or not its data moves. The control is now drawn from the kit's
   devices, as the other blocks are, in spice/diem_control.spice:

   - the clock gate is a latch that passes gate_en (cs and not pd) while
     clk is low and a NAND with clk at the foot of its stack, so a clock
     running in power-down charges no node inside the gate;
   - we is held by a C2MOS flip-flop whose master output also gates the
     write-data clock;
   - the address is held by latches that follow addr while clk_g is low
     and close as it rises. The decoder's enable gates open a word line
     only after tap_wl, so the address may settle while clk_g is low. Each
     latch's input NAND with the clock gate's enable holds addr_q low
     while the macro is deselected or powered down;
   - din is held by latches on clk_w, clk_g gated by we's master, so
     they follow din until a write's clk_g rises and hold it until clk_g
     falls, and no data latch moves in a read;
   - act, the word-line cut, en_wl, wen, sae and the latch gate are single
     NAND stages with an inverter, the pull-ups high-threshold devices
     for the standby current.

   The kit's and2b_1 on pd and cs, the precharge gates of note 12.3 and
   the eight dlxtp_1 output latches stay. A first cut with sae's NAND
   device on tap_sae at 1 um read split_low_end_fs 364.7 mV at fs
   against 375 mV: sae fired earlier than the error budget allows there.
   At 2 um its load on tap_sae holds sae and done late enough, and the
   sae inverter's PMOS is 6 um for the eight amplifiers' 44 fF.
   The gate is a subcircuit of its own, diem_control_sae, through which
   sa_resolve fires its amplifiers, so that the bench cannot drift from
   the control. The sizes beside each device give its load.

   ``make power-split`` and ``make energy-floor`` on 5de244c read 76.9 uA
   in the split's own deck, of which the control draws 30.0 uA (the
   eight output latches 6.3 uA and the pre_n buffer 3.7 uA of it), the
   amplifiers 13.0, the chain 11.8, the decoder 11.7, the precharge 9.9
   and the write drivers 0.5. The floor of the switched capacitance is
   64.3 uA, 25.0 uA of it in the control.

   ``signoff run signoff/diem.toml -j 3`` on a clean clone of 5de244c
   read, against the extracted survey of note 12.2:

   .. list-table::
      :header-rows: 1
      :widths: 40 20 20 20

      * - Row
        - Survey (6fb91ef)
        - Own control (5de244c)
        - Corner
      * - supply_current
        - 96.1 uA
        - 76.4 uA
        - tt
      * - read_access
        - 4.31 ns
        - 4.04 ns
        - ss
      * - read_access_hot
        - 4.03 ns
        - 3.72 ns
        - ss, 85 C
      * - en_wl_margin
        - -0.073 ns (sf)
        - 0.158 ns
        - ff
      * - resolve_margin
        - -0.060 ns (fs)
        - 0.053 ns
        - ff
      * - standby_clocked, 50 MHz
        - 875 nA
        - 229 nA
        - ff
      * - standby_current
        - 28.9 nA
        - 24.3 nA
        - ff
      * - wl_to_sae_sigma
        - 19.5 ps
        - 10.2 ps
        - fs
      * - model_agreement
        - 0.69%
        - 1.0%
        - tt

   In power-down the running clock now drives only the clock gate's
   input inverter, its latch's clocked devices and the NAND's foot
   device, in place of the kit's clock gate, and the clocked power-down
   current fell from 875 to 229 nA at ff. sae fires 0.16 ns (ff) to
   0.28 ns (ss) after the word line, and the spread of that time over
   read_path's 16 samples at fs fell from 21.0 ps (kit netlists) and
   19.5 ps (survey) to 10.2 ps; the cause was not isolated (note 11.2). supply_current_margin
   (72 uA) and read_access_margin (3.6 ns) stay on signoff/pending, and
   read_access_hot_margin, met on the kit's netlists at 3.52 ns, joins
   them at 3.72 ns. Of the slowest read at ss, -40 C, 0.74 ns goes from
   the SR stage to the latch gate through done and 0.69 ns in the kit's
   dlxtp_1, against 0.61 ns and 0.39 ns on the kit's netlists (note 11.4).

12.7 DIEM16's control on its own devices
   DIEM16's control takes the same design, sized for its loads: the
   address latches' output at 1/2 um for the decoder's 15 fF, sixteen
   write-data latches and the same clock gate and access gates; its
   enable gate, precharge path (its buffer a buf_8), the sleep gates and
   the sixteen dlxtp_1 output latches stay kit cells.
   diem/retention.py finds the storage nodes of the
   control's own flip-flop and latches, so retention16 and standby16 still
   check every latch for a node near mid-supply, and sa_resolve16 fires
   its amplifiers through the control's own sense-enable gate,
   diem16_control_sae. Moving each gate from a copy in the bench into a
   subcircuit that the control and the bench share left resolve_margin
   at ff (0.053 ns and 0.141 ns) and the supply currents at tt (76.4 and
   156.0 uA) unchanged to the last printed digit (``signoff sim`` of
   sa_resolve, sa_resolve16, supply_current and supply16).
   ``signoff run signoff/diem16.toml -j 5`` on 5de244c ended SIGNOFF OPEN
   with supply_current 156.0 uA at tt (185.1 uA in the survey of note
   12.2), the access at ss 4.32 ns at -40 C and 3.95 ns at 85 C (4.79 and
   4.42 ns), late_active 0 at every corner (3.1 ns at ss), every cell kept
   in retention and on wake-up at every corner, resolve_margin 0.141 ns
   at ff and en_wl_margin 0.024 ns at sf, the thinnest row of the run.
   Only supply_current_margin (144 uA) and array_retention_share fail,
   both on signoff/pending.

12.8 The runs and their cost
   The figures of README sections 1, 4 and 8.1 and of the datasheet are
   from ``signoff run signoff/diem.toml -j 3`` and ``signoff run
   signoff/diem16.toml -j 5`` started together on two clean clones of
   5de244c, the arrays' configurations after them, as ``make test``
   divides the eight cores. Beside them ran ``make model-corners``,
   ``make power-split`` and ``make energy-floor`` in a third clone and
   two runs of note 12.9, so the machine held up to eleven runs at a
   time for the first half hour. DIEM's run took 60 minutes of wall time
   and DIEM16's 67 minutes; ``make sim-cost`` over both reads 511 CPU
   minutes (DIEM 179, DIEM16 329, the arrays 3.8), with the longest run
   macro16_rw's at 18.9 minutes. ``bash .ci/run`` on a clean clone of
   db29f80, with an empty HOME and no other load on the same machine,
   repeated every figure of both runs and took 54 min 19 s of wall time
   and 406 CPU minutes by ``make sim-cost`` (README section 7). The
   extracted capacitors add work to every run that holds kit cells (note
   12.1), and the control on its own devices takes away most of the kit
   cells and their capacitors. The landing run on 5928fff took 103
   minutes and 748 CPU minutes on the machine of note 8.7; the two
   machines were not timed against each other, so the runs are not
   compared here.

12.9 The load on dout
   The benches load each dout with one kit inv_1 input and no wire. In
   a copy of macro_rw at ss with 72 fF more on each dout, which brings
   the load to about the dlxtp_1's max_capacitance of 0.076 pF in the
   kit's ss, -40 C, 1.60 V Liberty, ``signoff sim signoff/diem.toml
   macro_rw --corner ss`` on 5de244c read an access of 5.01 ns at -40 C
   and 4.46 ns at 85 C, every bit right. A copy of read_path at ss with
   the same load read 28 bits wrong at its 5 ns sample, the rising dout
   crossing half supply 4.99 ns after clk. The load is a condition of the
   access figure, and the documents give it beside the figure.

13 Writes back to back
----------------------

13.1 A write that stored the previous write's data
   With addr, din and we valid only from 0.5 ns before to 1.0 ns after
   each edge, or with words of opposite data written one after another
   at 3.5 ns high and 1.0 ns low, DIEM and DIEM16 stored the data of the
   write before at ss and sf. Between two writes the write-data latches
   are open only while clk_g is low, 0.84 ns at ss, -40 C in DIEM and
   0.74 ns in DIEM16. clk_w_b, the NAND of clk_g and we_held, was lifted
   by one minimum hvt PMOS, 0.42 um in DIEM for eight latches and 30 um
   of metal1 and 0.64 um in DIEM16 for sixteen and 60 um. At ss it rose
   0.57 ns after clk_g fell in DIEM and did not reach half supply inside
   the low time in DIEM16, so clk_w stayed high and the latches never
   followed din. No bench wrote after a write at this clock: read_path
   and read_slice16 only read, the writes of modes follow reads, when
   clk_w is already low, and macro_rw and macro16_rw run with 2.5 ns
   low.

   write_path (DIEM) and write_slice16 (DIEM16's slice) now write eight
   words of opposite data back to back at 3.5 ns high and 1.0 ns low,
   each write the inverse of the word's initial data, then read them,
   and short_low_write_errors and short_low_write_cells hold the bits
   read wrong and the cells not holding the last word at 0 at every
   corner. write_path gives the inputs the timing table's 0.5 ns of
   setup, write_slice16 DIEM16's 1.5 ns. On the netlists before the mend
   (``signoff sim`` at ss on ea5df7b) write_path read 32 bits wrong and
   found 32 cells wrong, and write_slice16 4 and 4: every write of the
   second polarity stored the first.

13.2 The mend
   we_held moves only while clk_g is low, when the clk_g PMOS already
   holds clk_w_b high, so that PMOS alone lifts clk_w_b at clk_g's fall
   and the we_held PMOS only holds it. The clk_g PMOS is 1.26 um in DIEM
   and 2.52 um in DIEM16, DIEM16's clk_w pull-down 1.26 um, and each
   latch's input PMOS pair, two hvt in series that lift x once clk_w
   falls, 0.84 um. From ``signoff sim`` of write_path and write_slice16
   at every corner on the circuit of 07298f0, the benches saving the
   latch node x as well, at ss, -40 C clk_w falls 0.44 ns (DIEM)
   and 0.38 ns (DIEM16) after clk_g, and x settles 0.32 and 0.30 ns and
   din_q 0.20 and 0.18 ns before the latches start to close, as clk_w_b
   falls; at sf x settles 0.37 and 0.31 ns before, and at tt, ff and fs
   0.60 ns or more. With 0.8 ns in place of 1.0 ns of low time both
   benches still wrote and read every bit right at ss and sf. Attempts,
   each at ss with ``signoff sim``, the times against the start of the
   close:

   - DIEM, clk_g PMOS at 1.26 um alone: every bit right, din_q 0.05 ns
     before;
   - DIEM, clk_g PMOS at 0.84 um and clk_w's pull-down at 0.64 um: every
     bit right, din_q 0.02 ns after, the latch's keeper finishing it;
   - DIEM, both NAND PMOS at 1.26 um: as the first, with the we flop's
     held node loaded for nothing;
   - DIEM16, clk_g PMOS at 1.92 um alone, inputs 0.5 ns ahead: every bit
     right, din_q 0.20 ns after;
   - DIEM16, 1.92 um with the latch PMOS at 0.84 um: x 0.10 ns before,
     din_q 0.02 ns after; with clk_w's pull-down at 1.0 um as well, x
     0.18 ns and din_q 0.06 ns before.

   The clock gate's latch is the same cell as the write-data latches, so
   its input PMOS pair grew with theirs.

13.3 The runs
   ``bash .ci/run`` on a clean clone of 07298f0 with an empty HOME ended
   green, diem and diem16 SIGNOFF OPEN with only the signoff/pending rows
   failing: short_low_write_errors and short_low_write_cells 0 at every
   corner for both, supply_current 76.7 uA (76.4 before the mend) and
   156.8 uA (156.0) at tt, the access at ss 4.05 ns at -40 C and 3.73 ns
   at 85 C for DIEM (4.04 and 3.72) and 4.32 and 3.96 ns for DIEM16
   (4.32 and 3.95), en_wl_margin 0.16 ns at ff and 0.033 ns at sf, and
   standby 24.5 nA (24.3) and 57.3 nA, standby_clocked 231 nA (229) and
   retention 50.5 nA at ff, against the runs of note 12.8. Each
   listed miss moved by under 1%. ``make power-split`` and ``make
   energy-floor`` on the same files read 77.5 uA in the split's own deck
   (76.9), the control 30.4 uA (30.0), 0.71 uA of it in the write gate's
   clk_g PMOS, and a floor of 64.6 uA (64.3); ``make model-corners`` put
   the model within 0.6% of the transistors at tt and 2.2% at fs. That
   CI run took 91 minutes of wall time and 681 CPU minutes by ``make
   sim-cost``, against 54 minutes and 406 CPU minutes for db29f80 the day
   before; the benches that did not change took about as much longer as
   the rest, and the sweeps above shared the machine for the first 12
   minutes (README section 7).

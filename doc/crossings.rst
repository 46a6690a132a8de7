.. =============================================================
.. crossings.rst  block benches at the corner crossings
.. =============================================================

DIEM and DIEM16 corner crossings
================================

1 Runs
------

The locked corners tie each process to one supply and one temperature.
``make crossings`` runs each block's shortest bench once at the crossings
that the specification's ranges allow and the locked corners leave out.
The run below was made on 2026-12-26 on the files of commit 0a614ec,
outside CI, with the extracted array and the schematic periphery, every
periphery net carrying its wire estimate, and without mismatch
(``--samples 0``). Its tables are build/crossings/diem/spec/table.md and
build/crossings/diem_array/spec/table.md.

The crossings are listed in the table below.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Process
     - vdd (V)
     - Temperature (C)
     - Passives
   * - ss_cold_high
     - ss
     - 1.98
     - -40
     - high
   * - ff_hot_low
     - ff
     - 1.62
     - 85
     - low
   * - ff_cold_high
     - ff
     - 1.98
     - -40
     - low
   * - ss_passives_low
     - ss
     - 1.62
     - -40
     - low
   * - ff_passives_high
     - ff
     - 1.98
     - 85
     - high

The macro's only passives are the extracted array wiring and estimated
wire loads, which no kit corner moves, so the two passives crossings give
the figures of the ss and ff corners exactly.

2 Results
---------

Every row held at every crossing. The table gives the worst figure of
each row over the five crossings (read_snm and write_margin also at both
temperature ends).

.. list-table::
   :header-rows: 1

   * - Bench
     - Row
     - Limit
     - Worst
     - Where
   * - snm
     - read_snm
     - at least 120 mV
     - 273 mV
     - ff_hot_low, 85 C
   * - write_margin
     - write_margin
     - at least 300 mV
     - 543 mV
     - ss_passives_low, -40 C
   * - disturb
     - cell_ratio_margin
     - at least 2
     - 3.05
     - ff_passives_high
   * - disturb
     - pullup_ratio_margin
     - at least 2
     - 5.24
     - ff_passives_high
   * - precharge
     - bitline_restore
     - at most 1 ns
     - 0.645 ns
     - ss_passives_low
   * - decoder
     - wl_rise
     - at most 0.8 ns
     - 0.730 ns
     - ss_passives_low
   * - decoder
     - wl_fall
     - at most 0.5 ns
     - 0.397 ns
     - ss_passives_low
   * - decoder
     - wrong_lines
     - 0
     - 0
     - every crossing
   * - write_driver
     - write_ok, write_time
     - 1, at most 1 ns
     - 1, 0.145 ns
     - ss_passives_low
   * - sa_resolve
     - resolve_margin
     - at least 0 ns
     - 0.005 ns
     - ff_hot_low
   * - delay_chain
     - chain_reset
     - at most 1 ns
     - 0.526 ns
     - ss_passives_low
   * - standby
     - standby_current
     - at most 1000 nA
     - 28.6 nA
     - ff_passives_high
   * - array_split
     - split_time
     - at most 0.5 ns
     - 0.053 ns
     - ss_passives_low

The read_path bench, the shortest whole-macro bench, read every word
without an error at every crossing. Its nominal figures follow.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Split at sae (mV)
     - Access (ns)
   * - ss_cold_high
     - 1860
     - 2.43
   * - ff_hot_low
     - 1532
     - 2.49
   * - ff_cold_high
     - 1831
     - 1.70
   * - ss_passives_low
     - 1558
     - 3.98
   * - ff_passives_high
     - 1807
     - 1.81

The smallest margin is the amplifier's resolve before done at fast, hot
and a low supply (0.005 ns). The run before, on 9d3ac1d, missed it there
by 0.0015 ns, and the control's sense-enable gate was changed for it
(design note 7.11). The split is near the full swing at every crossing,
because the cell empties its bitline before the word line falls.

3 DIEM16
--------

DIEM16's block benches and its read slice run at the same five crossings
in ``make crossings``, from bench/crossings16.toml, which includes the
DIEM16 sign-off configuration. The figures below come from the target's
DIEM16 step, ``signoff sim bench/crossings16.toml decoder16 precharge16
write_driver16 sa_resolve16 read_slice16 header --samples 0 -j 2 --corner
ss_cold_high,ff_hot_low,ff_cold_high,ss_passives_low,ff_passives_high
--out build/crossings/diem16``, on the files of commit 9df9b45, outside
CI and without mismatch. Its table is build/crossings/diem16/spec/table.md.
Those files predate the light replica line and the re-timed done section
of design note 11.1, which change sae's timing, the read cut and the done
section of both variants, and the crossings were not run again on them.
The netlists are those of README section 8.1: decoder16 holds the
schematic decoder with lumped cells and the extracted word-line wire, the
header bench the schematic header on the extracted array, read_slice16 the
schematic column 0 with the extracted bitline wire, and the other block
benches a schematic 16-row column with the extracted bitline wire. The
whole-variant benches (macro16_rw, modes16, standby16, retention16 and
supply16) take 20 to 40 minutes a run and were not run at the crossings.

The table below gives the worst figure of each row over the five
crossings. Every row held but array_retention_share, which is not met at
the locked ff corner either and stands in signoff/pending there.

.. list-table::
   :header-rows: 1

   * - Bench
     - Row
     - Limit
     - Worst
     - Where
   * - decoder16
     - wl_rise
     - at most 0.8 ns
     - 0.727 ns
     - ss_passives_low
   * - decoder16
     - wl_fall
     - at most 0.5 ns
     - 0.490 ns
     - ss_passives_low
   * - decoder16
     - wrong_lines
     - 0
     - 0
     - every crossing
   * - precharge16
     - bitline_restore
     - at most 1 ns
     - 0.529 ns
     - ss_passives_low
   * - write_driver16
     - write_ok, write_time
     - 1, at most 1 ns
     - 1, 0.262 ns
     - ss_passives_low
   * - sa_resolve16
     - resolve_margin
     - at least 0 ns
     - 0.031 ns
     - ff_passives_high
   * - header
     - retention_margin
     - at least 100 mV
     - 193 mV
     - ss_passives_low
   * - header
     - retention_level_ff
     - at most 1.68 V
     - 1.535 V
     - ff_passives_high
   * - header
     - header_wake
     - at most 10 ns
     - 2.07 ns
     - ss_passives_low
   * - header
     - array_retention_share
     - at most 0.333
     - 0.761 (not met)
     - ff_hot_low

The header bench's figures at each crossing are listed below. The share
is under its limit only at ss_cold_high, and is worst at ff_hot_low
(0.761 against 0.712 at the locked ff corner).

.. list-table::
   :header-rows: 1

   * - Crossing
     - vdda in retention (V)
     - Array in retention (nA)
     - Array in power-down (nA)
     - Share
   * - ss_cold_high
     - 1.288
     - 1.35
     - 5.50
     - 0.246
   * - ff_hot_low
     - 1.188
     - 13.87
     - 18.22
     - 0.761
   * - ff_cold_high
     - 1.359
     - 1.43
     - 4.20
     - 0.341
   * - ss_passives_low
     - 0.943
     - 0.98
     - 2.00
     - 0.491
   * - ff_passives_high
     - 1.535
     - 17.24
     - 24.20
     - 0.712

read_slice16 carries no row at the crossings (its split row runs at sf
with mismatch). Its nominal figures follow.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Bits read wrong
     - Split at sae (mV)
     - Access (ns)
   * - ss_cold_high
     - 0
     - 1871
     - 2.64
   * - ff_hot_low
     - 0
     - 1541
     - 2.70
   * - ff_cold_high
     - 0
     - 1910
     - 1.86
   * - ss_passives_low
     - 16
     - 1367
     - 4.31
   * - ff_passives_high
     - 0
     - 1815
     - 1.98

At ss_passives_low (ss, 1.62 V, -40 C) every one of the 16 reads was
counted wrong. The slice runs DIEM's shortest clock, a 4.5 ns period, and
checks dout 0.3 ns before the next edge, 4.2 ns after its own. dout
settled to the right value in every read, but between 4.2 and 4.4 ns
after the edge, because DIEM16's access at ss is 4.31 ns on the slice and
4.33 ns in macro16_rw, which runs a 6 ns period. The other four crossings
read every bit right. The slice's schedule, not the data, fails there.
The locked ss corner has the same transistors, so the slice is expected
to read the same there (not simulated), while macro16_rw meets the read
access row at ss.

The passives crossings give the figures of the locked ss and ff corners
exactly (resolve_margin 0.231 ns and 0.031 ns, as in design note 7.12),
as for DIEM. The smallest margin is again the amplifier's resolve before
done at ff, but for DIEM16 it is thinnest at 1.98 V (0.031 ns) rather
than at 1.62 V (0.032 ns at ff_hot_low), and wl_fall at ss is the next,
10 ps inside its limit.

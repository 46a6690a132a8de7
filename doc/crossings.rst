.. =============================================================
.. crossings.rst  block benches at the corner crossings
.. =============================================================

DIEM corner crossings
=====================

1 Runs
------

The locked corners tie each process to one supply and one temperature.
``make crossings`` runs each block's shortest bench once at the crossings
that the specification's ranges allow and the locked corners leave out.
The run below was made on 2026-12-25 on commit de08dcc, outside CI, with
the extracted array and the schematic periphery, and without mismatch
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
     - 0.668 ns
     - ss_passives_low
   * - decoder
     - wl_rise
     - at most 0.8 ns
     - 0.613 ns
     - ss_passives_low
   * - decoder
     - wl_fall
     - at most 0.5 ns
     - 0.302 ns
     - ss_passives_low
   * - decoder
     - wrong_lines
     - 0
     - 0
     - every crossing
   * - write_driver
     - write_ok, write_time
     - 1, at most 1 ns
     - 1, 0.146 ns
     - ss_passives_low
   * - sa_resolve
     - resolve_margin
     - at least 0 ns
     - 0.098 ns
     - ff_cold_high
   * - delay_chain
     - chain_reset
     - at most 1 ns
     - 0.508 ns
     - ss_passives_low
   * - standby
     - standby_current
     - at most 1000 nA
     - 44.0 nA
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
     - 1527
     - 2.41
   * - ff_hot_low
     - 684
     - 2.35
   * - ff_cold_high
     - 1298
     - 1.63
   * - ss_passives_low
     - 876
     - 3.75
   * - ff_passives_high
     - 1229
     - 1.77

The smallest margins are the amplifier's resolve before done at fast and
cold (0.098 ns) and the split at fast and hot with a low supply (684 mV
nominal, against 578 mV at sf).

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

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

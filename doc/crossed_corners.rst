Crossed corners
===============

Beside the five corners that signoff holds the rows to, each block's short benches were run
once at the crossings that the specification's ranges allow: fast process at 70 C and the low
supply, both skews at both supplies and both temperatures, and the resistors and capacitors
skewed against the transistors. The corners are in ``benches/crossed.toml`` and ``make
crossed`` runs them (``stability``, ``startup``, ``detector`` and ``canary_sweep``); CI does
not. The figures below are from that run on the tree of commit be616c1, schematic simulation. The
stability bench sets its own temperatures (0 and 70 C) at each corner, so its figures for two
corners that differ only in temperature are the same.

.. list-table::
   :header-rows: 1

   * - Corner
     - Process, vdd, temp, passives
     - Phase margin, worst (deg)
     - Start-up (us)
     - Detector (us)
     - Set 0 / 4 / 7 fail at (mV)
     - Slowest flip (us)
     - Linearity (mV)
   * - ff_hot_low
     - ff, 1.62 V, 70 C, low
     - 66.9
     - 0
     - no value
     - 565 / 685 / 810
     - 0.36
     - 22.4
   * - sf_cold_low
     - sf, 1.62 V, 0 C
     - 66.8
     - 0.23
     - no value
     - 455 / 605 / 700
     - 10.0
     - 7.6
   * - sf_cold_high
     - sf, 1.98 V, 0 C
     - 66.9
     - 0
     - no value
     - 455 / 605 / 700
     - 17.0
     - 7.9
   * - sf_hot_high
     - sf, 1.98 V, 70 C
     - 66.9
     - 0
     - 0.78
     - 475 / 595 / 710
     - 1.31
     - 20.6
   * - fs_cold_low
     - fs, 1.62 V, 0 C
     - 81.4
     - 0
     - no value
     - 625 / 745 / 870
     - 1.09
     - 24.0
   * - fs_cold_high
     - fs, 1.98 V, 0 C
     - 81.4
     - 0
     - no value
     - 625 / 745 / 870
     - 1.06
     - 24.0
   * - fs_hot_low
     - fs, 1.62 V, 70 C
     - 81.4
     - 0
     - no value
     - 665 / 730 / 850
     - 0.38
     - 27.1
   * - ff_hot_res_high
     - ff, 1.98 V, 70 C, high
     - 74.4
     - 0
     - no value
     - 565 / 685 / 810
     - 0.72
     - 22.0
   * - ss_cold_res_low
     - ss, 1.62 V, 0 C, low
     - 61.7
     - 0
     - 9.35
     - 485 / 640 / 765
     - 12.7
     - 11.0

The regulator, the references and the canary bank work at every crossing: the phase margin
stays above 45 degrees, the references start, and the sets fail in ladder order with every
flip within the 35 us budget. The rail error at code 31 is 18 mV at the corners with a 2%
reference, as the reference itself gives.

The detector fails at seven crossings. Its bench holds the rail at the 0.30 V code, where the
set's output stage and the shifter work only near the slow corner. Scratch runs of the
generated decks with the set's outputs printed show three ways. At the fs crossings the set
inverter's 1.5 um lvt pull-up leaks more than its 0.42 um pull-down drives, so ``sense``
stays at the rail while the set holds and the shifter reads a failure. At sf_cold the
canary's own sense inverter cannot pull its output up after the flip, so ``senseb`` stays at
0.23 V and the failure is never seen. At the fast, hot crossings ``sense`` stays at 0.17 V
while the set holds, and the shifter, whose loads carry about 0.2 nA, stays high. None is
mended yet; the case stays open in ``signoff/pending`` (design failures, "Set outputs misread
at the 0.30 V code at crossed corners").

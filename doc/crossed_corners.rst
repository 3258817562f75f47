Crossed corners
===============

Beside the five corners that signoff holds the rows to, each block's short benches were run
once at the crossings that the specification's ranges allow: fast process at 70 C and the low
supply, both skews at both supplies and both temperatures, and the resistors and capacitors
skewed against the transistors. The corners are in ``benches/crossed.toml`` and ``make
crossed`` runs them (``stability``, ``startup``, ``detector`` and ``canary_sweep``); CI does
not. The phase margin, start-up and canary columns are from schematic simulation on the
tree of commit be616c1, with the schematic canary core. The detector column is from
``signoff sim`` of the detector alone at the crossings on this tree, with the drawn core's
C-only extraction, which holds the rail at the code-0 level of the corner's reference (0.30 V
at a 1.2 V reference) and at the 0.50 V code at the fs crossings. The stability bench sets its
own temperatures (0 and 70 C) at each corner, so its figures for two corners that differ only
in temperature are the same.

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
     - none
     - 565 / 685 / 810
     - 0.36
     - 22.4
   * - sf_cold_low
     - sf, 1.62 V, 0 C
     - 66.8
     - 0.23
     - 10.05
     - 455 / 605 / 700
     - 10.0
     - 7.6
   * - sf_cold_high
     - sf, 1.98 V, 0 C
     - 66.9
     - 0
     - 10.31
     - 455 / 605 / 700
     - 17.0
     - 7.9
   * - sf_hot_high
     - sf, 1.98 V, 70 C
     - 66.9
     - 0
     - 0.33
     - 475 / 595 / 710
     - 1.31
     - 20.6
   * - fs_cold_low
     - fs, 1.62 V, 0 C
     - 81.4
     - 0
     - -0.31 (0.50 V)
     - 625 / 745 / 870
     - 1.09
     - 24.0
   * - fs_cold_high
     - fs, 1.98 V, 0 C
     - 81.4
     - 0
     - -0.32 (0.50 V)
     - 625 / 745 / 870
     - 1.06
     - 24.0
   * - fs_hot_low
     - fs, 1.62 V, 70 C
     - 81.4
     - 0
     - 0.00 (0.50 V)
     - 665 / 730 / 850
     - 0.38
     - 27.1
   * - ff_hot_res_high
     - ff, 1.98 V, 70 C, high
     - 74.4
     - 0
     - none
     - 565 / 685 / 810
     - 0.72
     - 22.0
   * - ss_cold_res_low
     - ss, 1.62 V, 0 C, low
     - 61.7
     - 0
     - 7.87
     - 485 / 640 / 765
     - 12.7
     - 11.0

The regulator, the references and the canary bank work at every crossing: the phase margin
stays above 45 degrees, the references start, and the sets fail in ladder order with every
flip within the 35 us budget. The rail error at code 31 is 18 mV at the corners with a 2%
reference, as the reference itself gives.

At sf, 0 C the detector takes 10.05 and 10.31 us, over the 10 us that the specification
allows at ss_cold, because there only a weak n-stress lowers q and the chain's pull-up edges
are slowest. At ff, 70 C it gives no value at the 0.30 V code, because the set output already
reads failed while the canaries are held: the short lvt pull-ups of the set logic leak more
than its pull-downs conduct at 0.30 V there. Every set fails above 0.57 V at ff_hot, so the
rail never comes down to that code at the ff corners. At fs every set fails above 0.6 V, and
the detector is held at the 0.50 V code, where it reads correctly; its output there rises
before q has fallen through half the rail, hence the negative figures. Both misses stay open
in ``signoff/pending`` (project row ``crossed_detector`` of ``benches/crossed.toml``).

Crossed corners
===============

Beside the five corners that signoff holds the rows to, each block's short benches were run
once at the crossings that the specification's ranges allow: fast process at 70 C and the low
supply, both skews at both supplies and both temperatures, and the resistors and capacitors
skewed against the transistors. The corners are in ``benches/crossed_corners.toml``, and
``make crossed`` runs ``stability``, ``startup``, ``canary_sweep``, ``detector`` and
``margin`` through ``benches/crossed.toml``, the drawn core's ``release`` through
``benches/crossed_core.toml``, and the whole loop with the checkerboard. CI does not run them.

Every figure below comes from ``signoff sim`` runs of the same benches and corners as the
lines of ``make crossed`` (the target itself was not run whole) on this tree, whose circuits
are those of commit 8c95b4b, with the canary core as the C-only extraction of its layout and
every other block as its schematic. ``margin`` ran its two mismatch samples, the other
benches the nominal devices. The stability bench sets its own temperatures (0 and 70 C) at
each corner, so two corners that differ only in temperature give the same phase margin.

Blocks
------

.. list-table::
   :header-rows: 1

   * - Corner
     - Process, vdd, temp, passives
     - Phase margin, worst (deg)
     - References settle (us)
     - Shifters settle (us)
     - Detector (us)
     - Set 0 / 4 / 7 fail at (mV)
     - Slowest flip (us)
     - Linearity (mV)
     - Sets failed after release
     - Tail, margin (mV)
   * - ff_hot_low
     - ff, 1.62 V, 70 C, low
     - 66.9
     - 2.9
     - 32.7
     - none; -0.03 at 0.50 V
     - 575 / 720 / 875
     - 0.69
     - 27.9
     - 0
     - 448, 260.8
   * - sf_cold_low
     - sf, 1.62 V, 0 C
     - 66.8
     - 4.9
     - 11.0
     - 10.05
     - 435 / 485 / 485
     - 44.95
     - 29.4
     - 0
     - 319, 314.9
   * - sf_cold_high
     - sf, 1.98 V, 0 C
     - 66.9
     - 3.3
     - 10.5
     - 10.31
     - 430 / 460 / 445
     - 44.95
     - 21.8
     - 0
     - 319, 315.0
   * - sf_hot_high
     - sf, 1.98 V, 70 C
     - 66.9
     - 2.6
     - 30.8
     - 0.33
     - 475 / 595 / 720
     - 3.26
     - 22.4
     - 0
     - 257, 362.8
   * - fs_cold_low
     - fs, 1.62 V, 0 C
     - 81.4
     - 4.4
     - 41.3
     - -0.31 (0.50 V)
     - 625 / 750 / 885
     - 2.09
     - 26.9
     - 0
     - 576, 182.9
   * - fs_cold_high
     - fs, 1.98 V, 0 C
     - 81.4
     - 2.8
     - 40.6
     - -0.32 (0.50 V)
     - 625 / 750 / 885
     - 1.90
     - 25.2
     - 0
     - 576, 183.0
   * - fs_hot_low
     - fs, 1.62 V, 70 C
     - 81.4
     - 4.2
     - 56.5
     - 0.00 (0.50 V)
     - 680 / 775 / 910
     - 0.36
     - 29.0
     - 0
     - 608, 146.1
   * - ff_hot_res_high
     - ff, 1.98 V, 70 C, high
     - 74.4
     - 4.0
     - 42.5
     - none; -0.03 at 0.50 V
     - 580 / 720 / 875
     - 0.72
     - 30.6
     - 0
     - 448, 261.0
   * - ss_cold_res_low
     - ss, 1.62 V, 0 C, low
     - 61.7
     - 3.6
     - 22.5
     - 7.87
     - 480 / 630 / 750
     - 29.3
     - 11.2
     - 0
     - 350, 311.6

The tail is the higher of the two mismatch samples, and the margin the lower. The set
failure voltages and flip times are the canary sweep's, with its 45 us dwell and the flip
read at the set outputs.

The regulator, the references and the array's margin hold at every crossing. The phase margin
stays above 45 degrees, the references settle within 5 us of the ramp, and the settled rail
lies 146 mV or more above the 32 kb tail. The rail error at code 31 is 18 mV at the corners
with a 2% reference, as the reference itself gives. No set of the drawn core fails after a
release at code 31 or 40 mV above its own failure voltage. The shifters settle up to 56.5 us
after the ramp (fs_hot_low), longer than at any locked corner (listed, ``shifter_power_up``).

The canary bank fails in ladder order at every crossing but sf, 0 C. There, within the
sweep's 45 us, set 0 fails at 430 to 435 mV and sets 2 to 7 all read failed between 445 and
505 mV, out of order, with flips of 39 to 45 us. At 0 C only the n-stress lowers q, and at sf it
works against the fast pfets of the cell, so a canary near its failure voltage takes longer
than the dwell, and the sets read failed only where the n-stress alone tips them, whatever
their header, as in the soft failure at ss_cold. Listed as ``crossed_canary_order``.

The detector misses its limit at sf, 0 C, by 0.05 us at 1.62 V and 0.31 us at 1.98 V.
About 7.4 us of the 10 us pass while the canary's sense pull-up lifts its line across the
bank (28 fF of wiring for canary 0 of set 0) as q falls at about 6.6 mV/us. At ff, 70 C it
gives no value at the 0.30 V code, because the set inverter's output rests at 0.21 V with
its input at the rail: at 0.30 V an lvt pfet with no gate drive leaks 74 nA/um there, against
16 nA/um through a fully-on lvt nfet. The set logic reads a held set correctly from 0.40 V
at both ff crossings (scratch runs of the detector deck), and every set there fails above
0.56 V, so the search never brings the rail to where it misreads. The corners
``ff_hot_low_050`` and ``ff_hot_res_high_050`` hold the detector at the 0.50 V code, where it
resolves in -0.03 us. As at fs, the output rises before q falls through half the rail, hence
the negative figures. Both misses are listed (``crossed_corner_detector``), with three
attempts at sf, 0 C in the design failures ("Set outputs misread at the 0.30 V code at
crossed corners").

Whole loop
----------

The whole loop ran once at each crossing with the checkerboard (``signoff sim`` of ``loop``,
pattern 0, seven or two runs at once on eight cores, this tree). Every run wrote the array and
read it back with the rail at the corner's supply.

.. list-table::
   :header-rows: 1

   * - Corner
     - Settled
     - Code
     - Rail (mV)
     - Read errors
     - Low to first decision (mV)
     - Standby (uA)
     - Iterations
     - CPU (s)
   * - ff_hot_low
     - 1
     - 21
     - 730.7
     - 128
     - 791.8
     - 25.40
     - 36,341
     - 595
   * - sf_cold_low
     - 0
     - 17
     - 639.8
     - 0
     - 479.5
     - 3.12
     - 59,348
     - 870
   * - sf_cold_high
     - 0
     - 17
     - 640.2
     - 0
     - 479.6
     - 6.71
     - 62,263
     - 900
   * - sf_hot_high
     - 1
     - 15
     - 600.4
     - 0
     - 700.2
     - 2.97
     - 39,284
     - 630
   * - fs_cold_low
     - 1
     - 23
     - 758.9
     - 0
     - 858.6
     - 5.70
     - 34,867
     - 562
   * - fs_cold_high
     - 1
     - 23
     - 759.1
     - 0
     - 838.2
     - 5.75
     - 35,430
     - 580
   * - fs_hot_low
     - 1
     - 22
     - 734.7
     - 0
     - 814.0
     - 31.72
     - 53,277
     - 821
   * - ff_hot_res_high
     - 1
     - 19
     - 690.5
     - 128
     - 792.1
     - 20.13
     - 49,273
     - 757
   * - ss_cold_res_low
     - 0
     - 18
     - 646.8
     - 0
     - 685.2
     - 3.31
     - 39,785
     - 632

The loop settles with every bit read back at sf_hot_high and at the three fs crossings. It
misses at the other five, and each miss is listed (``crossed_loop``).

At sf, 0 C the search had not settled after the bench's 90 cycles. The lookout (set 6 for
threshold 4) read failed only when the walk had brought the rail to 488 mV, 430 mV under
code 31, so the first paced decision found the group failing, the code went back to 31 and
the paced search started again from there, three cycles a code. In that search set 6 read
failed 1.1 ms after the rewrite at 700 mV and set 4 1.45 ms after it at 620 mV, far above
their levels on the sweep's 45 us dwell. In a scratch run of the same deck with the
sequencer's window at 150 cycles the controller parked at code 17 (640 mV), about 92 cycles
after sleep, and every bit read back right. The loop bench keeps its 90 cycles. The plan's
bound of three codes under the lookout does not hold there.

At ss, 0 C with low resistors the search settled at code 18 (647 mV), and set 4 then read
failed inside the hold, as it nearly does at ss_cold (``ss_cold_soft_failure``).

At both ff crossings the search settled, and 128 of the 256 bits read back wrong, the same in
two reruns of each deck. In a rerun of the ff_hot_low deck with six cells' storage nodes saved,
every odd-row cell flipped within one 53 ns step at 843 us, with the rail at 720 mV, 270 mV
above the 32 kb tail there, in the middle of the search. The same deck with a 0.25 us step
limit parked at code 19 and read every bit right (41,045 iterations). The flip is therefore
the solver's jump of "Checkerboard read half wrong at ff_hot" in the design failures, which
the 0.5 us limit of the loop deck avoids at the locked corners but not here. The
ff_hot_res_high run was not rerun with its nodes saved.

The standby current exceeds 6 uA at sf_cold_high (6.71 uA, with the 1.98 V supply) and at
the fast, hot crossings, where the specification sets no limit. The runs at sf, 0 C and
fs_hot_low take 53,277 to 62,263 iterations, over the 40,000 of a loop run.

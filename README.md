# Rudlow

Rudlow is a canary-tracked standby supply for the 32 kb retention SRAM of a sleep-mode
radio SoC in SKY130. In standby it holds the array's rail at the lowest supply at which
the array keeps its data, found on the die by replica cells rather than by a worst-corner
guess. Eight sets of canary cells sit behind PMOS headers whose gates are biased from a
tapped res_high_po ladder, so the sets fail in order above the array's own retention
voltage. A search controller steps a 5-bit resistor-string DAC down from 0.92 V until the
chosen set fails and parks the rail one step above. A single-stage OTA and a PMOS pass
device hold the rail on a MIM decoupler. The IP runs from 1.8 V (1.62 to 1.98 V, 0 to
70 C), a 1.2 V reference and a 32.768 kHz sleep clock.

```
 vref 1.2 V --+----------------------------+
              |                            |
         +----+-----+  vctrl[7:0]    +-----+------+ code[4:0]
         |  ladder  +--------------->| DAC 0.20-  |<----------+
         +----------+    |           | 0.61 V     |           |
                         v           +-----+------+           |
   vrail ------>+--------------+     vdac  |  +-- 2/3 vrail   |
   (header src) | canary bank  |     +-----v--v--+  gate  +---+----+   vdd 1.8 V
                |  8 sets of 4 |     |    OTA    +------->|  pass  |<-- bypass (awake)
                +--+-------^---+     +-----------+        | stage  |
      sense/senseb |       | write                        +---+----+
                +--v-------+--+                 decoupler ====+==== divider
                | 8 level     | fail[7:0]  +----------+       |
                | shifters    +----------->|controller|       +--> 16x16 array + 32 kb load
                +-------------+            +----------+
                     clk 32.768 kHz, sleep, threshold[2:0], start_code[4:0] from pins
```

## Results

The canary bank and its ladder are simulated as the C-only extraction of the drawn core in
every bench, and every other block as its schematic. The rows come from `signoff sim` runs of
this tree at the five locked corners, eight to ten simulations at once on eight cores, except
the phase margin and start-up, whose blocks and benches are unchanged since the CI run of
commit cfffccc and a `signoff sim` of commit 511a578. CI runs the same benches.

| Row | Limit | Result | Status |
|---|---|---|---|
| Whole loop settles one step above the threshold set, typical (`function_typical`) | settled = 1 | 1 in both patterns | met |
| Same, every corner (`function`) | settled = 1 | 1 at every corner in both patterns | met |
| Checkerboard and inverse held 20 us, read at 1.8 V (`retention`) | 0 errors | 0 in every run | met |
| Retention with mismatch, two samples at tt (`retention_mismatch`) | 0 errors | 0 in both samples and both patterns | met |
| Settled rail above the 32 kb tail (`margin`) | at least 30 mV | 146.5 to 412.6 mV | met |
| Regulator phase margin, 0 and 70 C (`stability`) | at least 45 deg | 66.3 deg worst (tt, 0 C) | met |
| Self-biased references after a 10 us ramp (`startup`) | at most 20 us | 6.0 us worst (ss_cold), branch currents | met |
| Detector resolves a canary at the code-0 rail, ss_cold (`detector`) | at most 10 us | 7.87 us | met |
| Standby current of the analog IP, tt (`standby_current`) | at most 6 uA | 3.33 and 3.34 uA | met |
| Model and transistors on the same code (`model_agreement`) | 0 | no model yet | open |
| Logic bench, reset test, OpenROAD flow | 0 / 0 / 0, slack at least 0 | not built yet | open |
| Detector on the drawn core (`rudlow_canary_core`) | at most 10 us | 7.87 us | met |
| Release on the drawn core (`rudlow_canary_core`, project row) | 0 sets failed | 0 at every corner | met |
| Settled rail at tt, highest settled rail (stretch) | at most 920 mV | 680.0 mV at tt, 735.3 mV highest (fs_hot) | met |
| Canary linearity (`linearity`, stretch) | at most 10 mV | 12.1 mV at ss_cold, 16.1 at tt, 22.4 to 30.1 at the hot corners | unmet |

The detector bench holds the rail at the code-0 level of the corner's own reference (a quarter
of vref, 0.294 V at ss_cold) through 2 kOhm and times a canary of set 0 from the moment its q
falls through half the rail to the shifter's output. No release kick helps it: the release
bench fails no set at code 31 or 40 mV above each set's failure voltage at any corner. The
standby figure holds the analog IP only, because the controller runs in Icarus, and its share
waits for the flow's power report.

The loop at each corner, pattern 0 (checkerboard), with the drawn core's extraction in the IP
and the canaries released at the fourth edge after entry:

| Corner | Code | Rail (mV) | Errors | Standby (uA) | Rail at release (mV) | Low to first step (mV) | Low to first decision (mV) | Iterations | CPU (s) |
|---|---|---|---|---|---|---|---|---|---|
| tt | 19 | 680.0 | 0 | 3.33 | 918.0 | 917.9 | 779.8 | 37,836 | 703 |
| ss_cold | 18 | 646.9 | 0 | 2.50 | 846.5 | 846.4 | 646.5 | 37,435 | 701 |
| ff_hot | 19 | 690.6 | 0 | 20.79 | 934.7 | 933.3 | 792.2 | 45,911 | 838 |
| sf_hot | 15 | 600.3 | 0 | 2.93 | 919.0 | 918.9 | 700.1 | 38,786 | 724 |
| fs_hot | 22 | 735.3 | 0 | 31.90 | 914.3 | 911.5 | 814.6 | 58,642 | 1008 |

The inverse pattern parks at the same code with 0 errors at every corner, in 37,576 to
59,594 iterations. The two tt mismatch samples park at codes 19 and 21 in both patterns with
0 errors, in 42,682 to 43,509 iterations. The runs at ff_hot, fs_hot and the mismatch samples
are over the 40,000 iterations allowed (listed), and a run holds 2,453 MB (ngspice's figure).
The low to the first decision includes the lookout walk, which ends under the lookout set's
failure voltage by design and further at ss_cold, where a set under its failure voltage takes
about 100 us to read failed (listed, `release_low`, `ss_cold_soft_failure`). At ss_cold set 4
fails slowly at the parked code, about 220 us after the last rewrite and 0.1 us after the hold
window closes. The short lvt pull-ups that the detector needs at ss_cold leak at the fast, hot
corners, so the analog IP draws 20.8 and 31.9 uA there, against 45.2 uA that the 32 kb load
itself draws at fs_hot.

The margin bench (two mismatch samples a corner) gives the 32 kb tail at 385 and 393 mV at
tt, 345 and 350 at ss_cold, 440 and 448 at ff_hot, 248 and 257 at sf_hot and 599 and 608 at
fs_hot, with the settled rail 146.5 to 412.6 mV above it. The canaries do not track the tail
yet. With a 45 us dwell the eight sets fail at 525, 555, 590, 625, 670, 710, 755 and 795 mV of
rail at tt, and set 4 at 595 (sf_hot) to 775 mV (fs_hot) over the corners. A redesign that
tracked the tail (set 4 55 to 107 mV above it at the five corners) was built and run through
the loop, and was taken out because its loop runs reached the bench's time limit (design
failures, "Tracking canaries miss the loop's time limit").

At the crossed corners (`make crossed`, outside CI) the regulator, the references, the drawn
core's release and the array's margin hold everywhere. The detector misses 10 us at sf, 0 C
(10.05 and 10.31 us) and reads a held set as failed at the 0.30 V code at ff, 70 C. At sf,
0 C the sets fail out of ladder order on the sweep's 45 us dwell, and the loop is unsettled
after its 90 cycles there. At ss, 0 C with low resistors set 4 fails in the hold, and at both
ff, 70 C crossings a solver jump flips half the array. Each is listed, with its figures in
`doc/crossed_corners.rst`.

## Use

| Command | What it does |
|---|---|
| `make` | builds the controller and the loop sequencer for ngspice's `d_cosim`, the controller test, the retention model and its tests, and the canary core's GDS and LVS netlist |
| `make loop` | runs the whole loop at the typical corner, both patterns, and prints its figures |
| `make crossed` | runs each block's short benches, the drawn core's release bench and the loop (checkerboard) at the crossed corners of `benches/crossed_corners.toml`, outside CI (results in `doc/crossed_corners.rst`) |
| `make check` | runs the project's tests and then `signoff run`, whole, on each configuration in `signoff/`; this is what CI runs (`.ci/run`) |

The project needs `signoff`, the sign-off command installed on the development machines,
with ngspice 45, Icarus Verilog 13, Yosys and the SKY130 kit under `$PDK_ROOT`. Only a run
whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every check that
failed is on the list of open items in `signoff/pending`, which CI prints.

The KLayout deck that `signoff` runs for DRC has no rule for the enclosure of diffusion or
tap by its implant (the kit's psd.5a, psd.5b, nsd.5a and nsd.5b: 0.125 um, butting edges
aside).
`layout/implant_check.py` stands in for it. The tests run it on small cases with known
answers, on missing and garbled files, on the drawn core's GDS, which must give no violation,
and on a copy of the layout script with `tests/faults/tap_flush_layout.patch` applied, which
must give ten.

## Layout of the repository

| Folder | Contents |
|---|---|
| `spice/` | one block a file, hand-written subcircuits; `rudlow_array`, `rudlow_canary_core` and `rudlow_top` are parents |
| `benches/` | ngspice decks, the 32 kb load, and the margin command bench |
| `rtl/` | the search controller and its `d_cosim` wrapper |
| `tb/` | the controller test and the loop sequencer |
| `model/` | hold SNM statistics and the 32 kb retention tail |
| `signoff/` | the signoff configurations (`rudlow.toml` for the whole IP, `rudlow_canary_core.toml` for the drawn core), the copies of the locked limits, and the open items |
| `tests/` | measurement and controller tests, with their inputs in `tests/cases/` |
| `layout/` | the klayout.db script that draws the canary core, the script that writes its netlist for LVS, and the implant enclosure check |
| `doc/` | design review, design failures, the crossed-corner runs and a picture of the drawn canary core |

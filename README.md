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

All figures are from schematic simulation unless a line names the extracted layout (C
only). The canary bank, the regulator and their benches are those of commit cfffccc, so the
block figures come from the `.ci/run` on a clean clone of that commit, where
`signoff/rudlow.toml` ended in `SIGNOFF OPEN` and `signoff/rudlow_canary_core.toml` in
`SIGNOFF PASS` in 51 minutes on eight cores. The loop figures come from `signoff sim` runs
of the loop bench on the tree of commit 3c17b8c, which has this tree's controller, loop deck
and canaries (eight runs, two at once, on a loaded machine), and the start-up figures from
`signoff sim` of this tree. The whole `.ci/run` of this tree has not been run; the drawn
core's configuration now also holds the release row, which is open.

| Row | Limit | Result | Status |
|---|---|---|---|
| Whole loop settles one step above the threshold set, typical (`function_typical`) | settled = 1 | 1 in both patterns | met |
| Same, every corner (`function`) | settled = 1 | 1 at every corner (pattern 0; both patterns at tt) | met |
| Checkerboard and inverse held 20 us, read at 1.8 V (`retention`) | 0 errors | 0 in every run | met |
| Retention with mismatch, two samples at tt (`retention_mismatch`) | 0 errors | 0 in both samples (pattern 0) | met |
| Settled rail above the 32 kb tail (`margin`) | at least 30 mV | 158 to 373 mV (CI of cfffccc) | met |
| Regulator phase margin, 0 and 70 C (`stability`) | at least 45 deg | 66.3 deg worst (tt, 0 C) | met |
| Self-biased references after a 10 us ramp (`startup`) | at most 20 us | 6.0 us worst (ss_cold), branch currents | met |
| Detector resolves a canary at the 0.30 V code, ss_cold (`detector`) | at most 10 us | 8.30 us | met |
| Standby current of the analog IP, tt (`standby_current`) | at most 6 uA | 2.99 and 3.01 uA | met |
| Model and transistors on the same code (`model_agreement`) | 0 | no model yet | open |
| Logic bench, reset test, OpenROAD flow | 0 / 0 / 0, slack at least 0 | not built yet | open |
| Detector on the drawn core (`rudlow_canary_core`) | at most 10 us | 8.71 us on the extracted core | met, see below |
| Release on the drawn core (`rudlow_canary_core`, project row) | 0 sets failed | 1 to 8 sets over the corners (extracted) | open |
| Settled rail at tt, highest settled rail (stretch) | at most 920 mV | 680 mV at tt, 736 mV highest (fs_hot) | met |
| Canary linearity (`linearity`, stretch) | at most 10 mV | 11.3 mV at ss_cold, 13.8 at tt, 21 to 28 at the hot corners | unmet |

The standby figure holds the analog IP only: the controller runs in Icarus, and its share
waits for the flow's power report. The detector is timed from the moment the canary's q
falls through half the rail. On the drawn core that figure holds only because each release
of `write` kicks the n-stress bias and pulls q down; the release bench shows the same kick
as sets failing after a release, 3 at code 31 at tt, ff_hot and fs_hot, 1 at ss_cold and all 8 at sf_hot 40 mV above their failure voltages (`signoff run` of the drawn core's configuration on the tree of commit 121d736, where it ends in `SIGNOFF OPEN` with DRC, LVS, extraction, the detector row at 8.71 us and the layout fault met), and a layout shielded against it reads 15.9 us (design
failures, "Drawn core flipped at every release" and the entry after it).

The loop at each corner, pattern 0 (checkerboard), with the canaries released at the fourth
edge after entry:

| Corner | Code | Rail (mV) | Errors | Standby (uA) | Rail at release (mV) | Low to first step (mV) | Low to first decision (mV) | Iterations | CPU (s) |
|---|---|---|---|---|---|---|---|---|---|
| tt | 19 | 680.2 | 0 | 2.99 | 916.4 | 916.4 | 759.9 | 36,217 | 997 |
| ss_cold | 18 | 646.9 | 0 | 2.47 | 848.5 | 848.5 | 725.0 | 37,777 | 1038 |
| ff_hot | 19 | 691.3 | 0 | 8.19 | 935.4 | 935.2 | 772.6 | 36,770 | 1027 |
| sf_hot | 15 | 600.4 | 0 | 2.75 | 919.0 | 919.0 | 680.1 | 36,963 | 1081 |
| fs_hot | 22 | 736.0 | 0 | 11.97 | 915.3 | 914.8 | 795.7 | 34,352 | 949 |

A `signoff sim` of the tt checkerboard on the tree of commit 5ceff4b gave the same figures (36,217 iterations, 983 CPU-seconds). The tt inverse pattern parks at 19 with 0 errors and 3.01 uA in 35,789 iterations. The two
tt mismatch samples park at codes 18 and 20 with 0 errors, in 44,825 and 43,630 iterations,
over the 40,000 allowed (listed). A run holds 2,450 MB (ngspice's figure). The low to the
first decision includes the lookout walk, which ends under the lookout set's failure voltage
by design, so it misses its 20 mV aim (listed, `release_low`); the low to the first step is
the undershoot that the release waits for.

The margin bench (two mismatch samples a corner) gives the 32 kb tail at 385 and 393 mV at tt,
345 and 350 at ss_cold, 440 and 448 at ff_hot, 248 and 257 at sf_hot and 599 and 608 at
fs_hot, with the settled rail 158 to 373 mV above it (CI of cfffccc). The canaries do not
track the tail yet. At tt the eight canary sets fail at 525, 555, 590, 625, 665, 705, 745 and
785 mV of rail, and set 4 at 595 to 735 mV over the corners. A redesign that tracked the
tail (set 4 55 to 107 mV above it at the five corners) was built and run through the loop,
and was taken out because its loop runs reached the bench's time limit (design failures,
"Tracking canaries miss the loop's time limit").

## Use

| Command | What it does |
|---|---|
| `make` | builds the controller and the loop sequencer for ngspice's `d_cosim`, the controller test, the retention model and its tests, and the canary core's GDS and LVS netlist |
| `make loop` | runs the whole loop at the typical corner, both patterns, and prints its figures |
| `make crossed` | runs the short benches at the crossed corners of `benches/crossed.toml`, outside CI (results in `doc/crossed_corners.rst`) |
| `make check` | runs the project's tests and then `signoff run`, whole, on each configuration in `signoff/`; this is what CI runs (`.ci/run`) |

The project needs `signoff`, the sign-off command installed on the development machines,
with ngspice 45, Icarus Verilog 13, Yosys and the SKY130 kit under `$PDK_ROOT`. Only a run
whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every check that
failed is on the list of open items in `signoff/pending`, which CI prints.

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
| `layout/` | the klayout.db script that draws the canary core, and the script that writes its netlist for LVS |
| `doc/` | design review, design failures, the crossed-corner runs and a picture of the drawn canary core |

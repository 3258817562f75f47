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

All figures are from schematic simulation, except the drawn core's detector figure, which
is from its extracted layout (C only). They come from the `.ci/run` on a clean clone of commit
cfffccc ("Loop steps limited to 0.5 us ...") (its `spec/table.md`, and the run logs for the
figures that the table does not hold). `signoff/rudlow.toml` ended in `SIGNOFF OPEN`, with
every failing row on the open list, and `signoff/rudlow_canary_core.toml` in `SIGNOFF PASS`.
The whole run took 51 minutes on eight cores, over its 45 (listed in `signoff/pending`). The
canary core is drawn and passes DRC, LVS, extraction and its detector row in its own
configuration; the system benches still simulate its schematic.

| Row | Limit | Result | Status |
|---|---|---|---|
| Whole loop settles one step above the threshold set, typical (`function_typical`) | settled = 1 | 1 in both patterns | met |
| Same, every corner (`function`) | settled = 1 | 1 in all ten runs | met |
| Checkerboard and inverse held 20 us, read at 1.8 V (`retention`) | 0 errors | 0 in all ten runs | met |
| Retention with mismatch, two samples at tt (`retention_mismatch`) | 0 errors | 0 in all four runs | met |
| Settled rail above the 32 kb tail (`margin`) | at least 30 mV | 158 to 373 mV | met |
| Regulator phase margin, 0 and 70 C (`stability`) | at least 45 deg | 66.3 deg worst (tt, 0 C) | met |
| Self-biased references after a 10 us ramp (`startup`) | at most 20 us | 0.23 us worst (ss_cold) | met |
| Detector resolves a canary at the 0.30 V code, ss_cold (`detector`) | at most 10 us | 8.30 us | met |
| Standby current, tt (`standby_current`) | at most 6 uA | 2.99 uA in both patterns | met |
| Model and transistors on the same code (`model_agreement`) | 0 | no model yet | open |
| Logic bench, reset test, OpenROAD flow | 0 / 0 / 0, slack at least 0 | not built yet | open |
| Detector on the drawn core (`rudlow_canary_core`) | at most 10 us | 8.71 us on the extracted core | met |
| Settled rail at tt, highest settled rail (stretch) | at most 920 mV | 680 mV at tt, 736 mV highest (fs_hot) | met |
| Canary linearity (`linearity`, stretch) | at most 10 mV | 11.3 mV at ss_cold, 13.8 at tt, 21 to 28 at the hot corners | unmet |

The detector is timed from the moment the canary's q falls through half the rail (design
failures, "Detector clock started late"). The loop at each corner, one run per pattern
(checkerboard / inverse):

| Corner | Code | Rail (mV) | Read errors | Standby current (uA) | Lowest rail at entry (mV) | CPU time (s) |
|---|---|---|---|---|---|---|
| tt | 19 / 19 | 680.2 | 0 / 0 | 2.99 | 733.0 | 1177 / 1201 |
| ss_cold | 18 / 18 | 646.9 | 0 / 0 | 2.47 | 771.3 | 1181 / 1241 |
| ff_hot | 19 / 19 | 691.3 | 0 / 0 | 8.19 | 852.2 | 1222 / 1225 |
| sf_hot | 15 / 15 | 600.4 | 0 / 0 | 2.76 | 733.9 | 1285 / 1261 |
| fs_hot | 22 / 22 | 736.0 | 0 / 0 | 11.96 | 826.9 | 979 / 948 |

The two mismatch samples at tt park at codes 18 and 20 in both patterns and read every bit
right (1238 to 1279 CPU-seconds a run). A loop run holds 2.45 GB. The loop's time steps are
limited to 0.5 us, because with 1 us a single step in mid-search flipped half the array in
one mismatch sample (design failures, "Checkerboard read half wrong at ff_hot"). Ten of the
fourteen runs took more than their 20 CPU-minutes, because each iteration cost about a
quarter more than in the previous CI run (design failures, "Loop runs slower in the CI of
commit cfffccc").

The margin bench (two mismatch samples a corner) gives the 32 kb tail at 385 and 393 mV at tt,
345 and 350 at ss_cold, 440 and 448 at ff_hot, 248 and 257 at sf_hot and 599 and 608 at
fs_hot, with the settled rail 158 to 373 mV above it. The canaries do not yet track the tail,
which is the next work. At tt the eight canary sets fail at 525, 555, 590, 625, 665, 705, 745
and 785 mV of rail, and set 4 at 595 to 735 mV over the corners (`canary_sweep` in the same
run).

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

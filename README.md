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

All figures are from schematic simulation (no block is drawn yet). No whole `signoff run` of
this version has ended: its loop bench runs past its limit (see below), so the table gives
the runs that did end, each named, and the status that `signoff/pending` holds. Every binding
row of the specification is listed.

| Row | Limit | Result | Status |
|---|---|---|---|
| Whole loop settles one step above the threshold set, typical (`function_typical`) | settled = 1 | first pattern settled 1 at code 19; no run has reached the second pattern | open |
| Same, every corner (`function`) | settled = 1 | first pattern settled 1 at tt, ff_hot (code 19), sf_hot (15) and fs_hot (22); 0 at ss_cold (code 18), where the hold saw the group or the code move | open |
| Checkerboard and inverse held 20 us, read at 1.8 V (`retention`) | 0 errors | no run of this version has reached its reads | open |
| Retention with mismatch, two samples at tt (`retention_mismatch`) | 0 errors | as above | open |
| Settled rail above the 32 kb tail (`margin`) | at least 30 mV | 286 and 319 mV at tt, 318 and 352 at ss_cold, 384 and 487 at sf_hot; no tail found at fs_hot, where the hold SNM puts it above 0.50 V | open |
| Regulator phase margin, 0 and 70 C (`stability`) | at least 45 deg | 66.3 deg worst (tt, 0 C), earlier run | not run on this version |
| Self-biased references after a 10 us ramp (`startup`) | at most 20 us | 0.23 us worst (ss_cold), earlier run | not run on this version |
| Detector resolves a canary at the 0.30 V code, ss_cold (`detector`) | at most 10 us | 9.33 us, earlier run | not run on this version |
| Standby current, tt (`standby_current`) | at most 6 uA | measured in the loop's hold window, which no run of this version has reached as a whole | open |
| Model and transistors on the same code (`model_agreement`) | 0 | no model yet | open |
| Logic bench, reset test, OpenROAD flow | 0 / 0 / 0, slack at least 0 | not built yet | open |
| Canary linearity (`linearity`, stretch) | at most 10 mV | 9.3 mV at ss_cold, 13.8 at tt, 20 to 29 at the hot corners, earlier run | unmet |

Runs behind these figures: the loop's first patterns come from the loop runs of the `.ci/run`
started on a clean clone of the commit "Loop and margin benches free of d_cosim time reversal",
stopped after 60 minutes, and from a `signoff sim` run of the loop with microsecond access
phases (ss_cold's settled 0 in both). The margin figures at tt and ss_cold come from the margin runs
of that `.ci/run` that ended (100-cycle settle), at sf_hot from `signoff sim ... margin
--corner sf_hot` on this version (75-cycle settle), and at fs_hot from the same command on the
version before the 1 us tick, whose butterfly deck is the same. The "earlier run" figures come from the `.ci/run` of the
commit "Commit the butterfly test inputs", whose stability, startup and detector decks are
unchanged here; the canary sweep deck has changed since, and has not been run whole again.

The loop bench is over its budget: the first pattern's search ends after 40 to 50 minutes,
and the stretch after the first wake has taken over 20 minutes without ending, against a
budget of 20 CPU-minutes a run. Scratch runs place the time in the 16 reads after the wake;
their cause is not yet found (`doc/failures.rst`).

At tt the eight canary sets fail at 525, 555, 590, 625, 665, 705, 745 and 785 mV of rail
(`signoff sim` runs of `canary_sweep`), and the default set 4 parks the rail at code 19. The
32 kb tail from the margin bench's 500-cell hold SNM Monte Carlo is 384 to 390 mV at tt.

## Use

| Command | What it does |
|---|---|
| `make` | builds the controller and the loop sequencer for ngspice's `d_cosim`, the controller test, the retention model and its tests |
| `make loop` | runs the whole loop at the typical corner, both patterns, and prints its figures |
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
| `doc/` | design review and design failures |

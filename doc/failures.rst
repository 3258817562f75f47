Design failures
===============

Each entry is a failure met while building Rudlow, with its cause and the fix that was made.
Figures come from schematic simulation at the corner named.

Leakage load settled at the metastable point
--------------------------------------------

The first 32 kb leakage load was a bitcell instance with ``m`` of 16256 per state. Its
operating point had both storage nodes at 0.80 V, which draws 15 uA a cell at 1.8 V.
``m`` on an instance of a subcircuit that holds several kit devices was also ignored by
ngspice 45, so the load carried one cell's leakage. The load is now written out as the six
devices of a cell in its hold state, with q tied to the rail and qb to ground, each with
``m`` and ``mult`` of 32512 on the kit device line. ``mult`` scales the kit's mismatch term
with the copies, so the load is the array's average and not one cell's draw. At 0.40 V and
tt it draws 163 nA, within 0.1% of 32512 single cells.

Two Icarus images in one ngspice run
------------------------------------

The loop bench first ran the controller and the test sequencer as two ``d_cosim``
instances. ngspice 45 runs one Icarus image per process, and the second instance stopped
the run. The controller RTL and the sequencer are now one image (``tb/loop_cosim.sv``),
with one input and one output vector.

Butterfly sweep setup time
--------------------------

The 500-cell hold SNM deck spent 3.5 minutes building its 3000 mismatched devices without
``ngbehavior=hsa``, against 14 s of analysis. With the compatibility mode that signoff sets
for every run, the whole deck takes about 85 s at 10 mV steps.

SNM test answers from ideal squares
-----------------------------------

The first known answers for the SNM extraction were the squares of ideal step inverters.
Logistic curves of 1 mV width lose up to 7 mV at the bends, so two cases failed although
the extraction was right. The answers are now taken from a direct search for the largest
square between the same curves, which uses no rotation, and agree with the extraction
within 0.7 mV.

Loop bench stalled at the first array write
-------------------------------------------

The loop bench stopped advancing at 68.66 us, the first write of the array, and used
1.7 GB in 17 CPU-minutes. Small decks showed that ngspice 45's ``d_cosim`` with Icarus
handles output vectors of at most 32 bits: with 33 bits or more, a change in some bits
stalled the run and changes in others never reached the analog side, so the IP saw code 0
with the bypass open while the controller held code 31. A 32-bit output and a 25-bit input
work. The loop image had 44 outputs. It now has 30, because the columns take their data from
two lines, even and odd, which is all that a checkerboard and its inverse need.

Time reversal in the Icarus image voided every loop run
-------------------------------------------------------

signoff voids a run in which ngspice prints an error. In the first CI run that reached the
end, none of the loop's five corner runs gave a value, and the tt log held 16 lines of
``Error: time reversal ... in Icarus Shim VPI``, so no loop row was met. The
Icarus image ran on a 1 ps tick. When ngspice rejects an analog step after it has called
``d_cosim`` inside that step, it calls it again at an earlier time, which Icarus cannot
take back; the shim reports this whenever the time goes back by more than one tick. Small
decks here showed it both for inputs from analog crossings (63 ps back, at a clock edge) and
for the image's own delays (20 to 50 ns back, with a 2 us step limit); the loop showed
1.7 ns and 157 ns. The images that ngspice runs now have a 1 us tick (the controller RTL,
its ``d_cosim`` wrapper and the loop sequencer), and the decks that run them limit the
step to 1 us, so a rejected step can never take the time back by a whole tick. The same
small decks then ran with no error, and so did the first 1.2 ms of the loop at tt. The image
sees its inputs and sends its outputs up to one tick late, 3% of the 30.5 us clock.

Array accesses cost a minute each
---------------------------------

The loop bench stalled after the first wake, in its 16 reads. Nothing was wrong with the
reads. Each access cost 650 to 700 accepted time points, packed into the first 2 ns after
each of its edges (steps of 1 to 40 ps while the wordline driver, the bitlines and the sense
latch switch), and with the default sparse solver and ``abstol=1e-15`` a point cost about
0.21 s, so one read took over two minutes. The deck now uses KLU with ``chgtol=1e-17`` and
the default ``abstol``, and gives each access only the edges that a real access needs, with
edges that can coincide given together. The sense latch holds its answer until the next
access, so the strobe's fall moves nothing. XSPICE forces ``trtol`` to 1 in any deck with
``A`` devices; in scratch runs at tt of the same two writes and four reads (30 us) the
accepted points fell from 3714 with ``trtol`` at 1 to 1916 with it given back at 7
(``set xtrtol=7``), and to 1869 with the shared edges, about 215 a read. A whole pattern at
``trtol`` 1 still took 17,385 points and 31 CPU-minutes, 45% of them in the reads.

A looser truncation tolerance is not safe in this deck. In scratch runs of a whole pattern
at tt with ``xtrtol`` 7 every array cell changed state in one 15 ns step in mid-search, at a
0.70 V rail, so all 256 bits read back wrong. With ``xtrtol`` 3 half the array flipped, and
trapezoidal integration parked at code 23, where the group had failed at 0.74 V. With
``trtol`` 1 in the search and 7 in the reads alone, the reads at vdd flipped 72 to 104 cells
at sf_hot, ff_hot and fs_hot, where the first cut's settings had read every bit right. The
deck therefore keeps ``trtol`` at 1, and a run costs 25 to 31 CPU-minutes, over its budget
(see the open items).

Every cell flips at code 20 in the checkerboard run at tt
---------------------------------------------------------

Not fixed. In the checkerboard run at tt, with ``trtol`` at 1, every array cell changed
state in one 121 ns time step at 754 us, after five steps of 1 us at code 20 with the rail
at 0.703 V. Canary sets 0 to 2, which fail near 0.53 to 0.59 V, flipped in the same step.
Nothing had moved before it: code, ``canary_write`` and every detector output were steady.
The search then parked at code 21 and every bit read back wrong. The inverse pattern at tt
held every bit, and so did both patterns at ss_cold, ff_hot and sf_hot and the inverse at
fs_hot. A scratch run of the same deck with another power-up (the
array at its metastable point, writes 24 us earlier) passed code 20 without a flip and
parked at 19. This is the numerical jump of the entries below, now at ``trtol`` 1: a
storage node holds under a femtocoulomb, and after long steps the truncation check does not
reject a short step in which Newton's method has landed every cell in its other state. A
scratch run of the same checkerboard deck with the step limited to 0.5 us instead of 1 us
passed code 20 without a flip, parked at 19 and read every bit right, with 16% more time
points (18,837 against 16,223). One run does not show that the shorter limit removes the jump,
so the deck keeps 1 us for now.

Cells left unwritten at fs_hot
------------------------------

The fs_hot checkerboard run of the CI run of commit b6f40ae read 24 errors. A scratch run
of the same deck with every storage node saved shows that the first write (eight rows at
once) left the cells of columns 1, 9 and 15 in those rows holding their old data, and that
these were the columns in which seven of the eight written cells held the opposite bit
before the write, while the columns that were written held at most one. The test column's
driver only pulled one bitline down, and with the precharge off the other bitline floated,
so the cells that still held the old data pulled it down as well and wrote themselves back.
The write driver now drives the other bitline to the rail through a pfet stack. Scratch runs
of both patterns at fs_hot with it wrote and read every bit. A scratch run with the old
driver, a 200 ns wordline pulse and the array started from its ``.ic`` state also wrote
every cell, so the race depends on the power-up state; the driver was changed because it
does not.

Read errors that the array did not make
---------------------------------------

The first loop runs that ended counted 16 read errors at tt while every storage node held its
data and every read was right on the analog ``dout`` nodes. The sequencer took ``dout`` one
tick after the strobe, and the image receives a change of its inputs up to a tick after the
deck makes it, so a read could be compared with the latch's previous answer. The sequencer
now takes ``dout`` two ticks after the strobe, and the latch holds its answer until the next
access. A scratch run that expects a wrong bit in one column of the first row counted exactly
that one error, with the sixteen bits of each row read right.

Sense amplifier held the standby rail near vdd
----------------------------------------------

In the first loop run the rail stayed at 1.26 V after the bypass opened, whatever the
code. The column's isolation pfets were on whenever ``sense_enable`` was low, so the latch's
pull-ups reached the bitlines, and through the precharge devices the rail, one threshold
under vdd. The isolation gate is now low only between precharge and sense
(``precharge_n`` high and ``sense_enable`` low). With a 0.5 V rail and precharge on, a
column now draws 84 pA from it (tt, scratch run).

Every array cell flipped in one time step
-----------------------------------------

In the first whole-loop runs at tt the search settled correctly but all 256 bits read back
inverted. A debug run showed every cell of the array change state between two time points
44 ns apart, 16 us into the hold at 0.68 V, with no signal moving. A storage node holds
under a femtocoulomb, far below ngspice's default charge tolerance of 10 fC, so the
truncation check accepted a step over which Newton's method landed in the cells' other
state. The loop deck sets ``chgtol=1e-17``. It first also set ``abstol=1e-15``, which with
KLU doubled the iterations a point; with ``trtol`` at 1 the default ``abstol`` keeps every
cell, and it is what the deck now uses (see the next entries for ``trtol``). The canary
sweep met the same effect in idle canary sets and sets tighter tolerances of its own.

The array started at its metastable point
-----------------------------------------

The controller's outputs are all low until its first step, so at the operating point the
bypass is open, the rail sits near the code-0 level and every array cell rests at its
metastable point, 0.23 V on both storage nodes. When the bypass closed, the 256 cells drew
about 3.8 mA and the first pattern was written at 1.57 V instead of 1.8 V. The loop deck now
gives the operating point a state for every cell, the opposite of the bit that the pattern
will write, through ``.nodeset`` lines generated with the array, so the cells are resolved
before the rail rises to vdd and every cell must be written.

Entry and one-code settling miss their budgets
----------------------------------------------

With about 118 pF on the rail, the pass stage's output pole sits near 20 kHz at the 0.5 uA
minimum load, so a one-code step settles within 2 mV in 11 to 16 us (budget 8 us), and the
1 to 0 step in up to 45 us at ss_cold. After the bypass opens, only the divider and the
array's leakage discharge the rail, and the OTA must then slew the pass gate through the
Miller capacitor, so the rail reaches 0.925 V after 67 us at tt and 70 us at ss_cold
(budget two cycles, 61 us), with its undershoot at 0.700 V at ss_cold. These are scratch
runs of the regulator alone. The search still works at tt, because the first decision at
code 31 comes five edges after the bypass opens and the canaries sample a full cycle after
each step. Not fixed in this cut; a class-AB output stage or a larger minimum load would
serve both.

Canary levels above their first targets
---------------------------------------

The first cut aimed set 0 at 0.34 V and set 4 at 0.50 V at tt. The stress must flip a
canary within 12 us at ss, 0 C, where nfet_01v8 conducts about 50 times less than at tt,
and that sets a floor near 0.5 V at every corner. At tt the sets now fail at 525 to 785 mV
(set 4 at 665 mV), in ladder order at every corner, and the rail parks near 0.68 V. With
weaker stress the floor falls to about 0.41 V but flips at ss_cold take 20 us or more. The
linearity stretch goal of 10 mV is met only at ss_cold (13.8 mV at tt, 29 mV at fs_hot),
because the lowest sets sit where the header leaves saturation. Taps are to be placed
again from the mismatch runs.

Stress taken from the ladder could not carry the bank
-----------------------------------------------------

Stress devices biased straight from ladder taps were 35 to 60 times weaker at ss, 0 C than
at tt, and at fs_hot the p-side stress needs about 100 nA a canary, which a 0.4 uA ladder
cannot supply. The stress devices are now mirrors set by pull-up replicas at a fixed drive
from the reference, and the ladder drives only the replicas' gates. The bank then draws
about 0.21 uA at tt against its 0.1 uA budget, mostly n-side stress.

Idle canaries flipped with their neighbours
-------------------------------------------

In the canary sweep a set that flipped sometimes carried idle sets into their other state
within one time step, the same numerical fault as the array's. The sweep uses KLU and
tighter tolerances (reltol 3e-4, abstol 1e-15, chgtol 1e-16, trtol 2), reruns any trial
whose failures come out of ladder order, and searches again any set that does not flip
20 mV under its failure voltage. The sweep then takes 175 to 209 CPU-seconds a corner on a
loaded machine, over its 2-minute budget.

Fixed butterfly supplies missed the fs_hot tail
-----------------------------------------------

The margin bench first swept the hold butterflies at 0.30, 0.40 and 0.50 V at every corner.
At fs_hot the lobes measured 47.9 mV with a sigma of 20.1 mV at 0.50 V, so the tail lay above
the highest supply and the row had no value there. The supplies are now taken from the cells.
A survey of the first 100 cells at 0.15 to 0.85 V in 0.1 V steps gives the lowest supply above
which no more than 1% of lobes are clipped at zero, and an estimate of the tail from the
survey's mean over sigma. The three fit supplies are placed 50 mV apart about that estimate
and never below the clip-free supply. The retention model refuses a fit supply with more than
1% of its lobes clipped, and a tail that lies more than 100 mV from the fit supplies, so the
bench then fails rather than print a margin. With the schematic (signoff sim, two samples) the
fs_hot fit supplies are now 0.55 to 0.65 V and the tail is 599 and 608 mV.

Lobe extraction counted the gap beyond a stable point
-----------------------------------------------------

The first extraction took the largest gap between the two rotated curves over their whole
shared range. When a cell has lost an eye, its curves cross once, at its stable point, and
part again beyond it, and that sliver was read as a lobe. In the fs_hot sweep at 0.30 V
(sample 1), where no cell has an eye, all 1000 lobes read between 0.04 and 18 mV and none read
zero, so a rule on clipped lobes would have passed a supply at which no cell holds data. Each
lobe is now taken on its own side of the metastable crossing. A cell without that crossing
keeps the eye on the near side of its stable point, and its other lobe is clipped at zero. On
the same sweeps the model now counts 500 of 1000 lobes clipped at 0.30 V, 437 at 0.40 V (160
before) and 9 at 0.50 V.

Settle read before the controller had settled
---------------------------------------------

The bench read the rail after a fixed 56 cycles. In one ss_cold sample the controller had not
raised ``settled`` by then (code 18), so its rail may have been taken in mid-search. The settle
run now stops where ``settled`` rises, takes the rail over the two cycles before it, and runs
for at most 150 cycles, which covers the longest search from start code 0: the walk to code 0,
a return to code 31 after a failing first decision, three cycles a code down to code 0 and the
verify. The bench fails without a margin if ``settled`` has not risen by then, or if ``floor``
or ``ceiling`` is set. Searches longer than 56 cycles do occur: in runs made while a redesign
of the canary core was under way (not in this tree), one ff_hot sample settled after 96.5
cycles and one sf_hot sample after 125.5.

Butterfly deck over the memory budget
-------------------------------------

The kit gives every mismatched device its own model card, so the 500-cell butterfly deck held
2.4 GB, at the edge of the 2.5 GB budget of a run. The cells are now swept in ten decks of 50,
of about 260 MB each, and the settle run (about 715 MB) sets the bench's peak. Each deck takes its own seed, derived from the sample's, ahead of the
header, because ngspice keeps the first seed option that it reads and the header's seed alone
would draw the same 50 cells in every deck. The bench compares two decks' sweeps and fails if
they are the same.

Margin runs over their CPU budget
---------------------------------

A margin run may take 6 CPU-minutes. With the survey and the settle run to ``settled``, the
runs took 304 to 666 CPU-seconds (schematic, signoff sim at five corners with two samples
each, on a machine shared with other simulations, and partly while a redesign of the canary
core, not in this tree, was under way), and only two of the twelve stayed within 360 s. The butterflies take about 100 s of a
run (survey 17 to 30 s, fit 65 to 82 s, Icarus included) and the settle the rest, 213 to
574 s. The settle deck then started from an operating point, which with the controller image
needs gmin stepping, and used ``chgtol=1e-17``. It now starts from ramped supplies with
``uic`` and ``chgtol=1e-15``, as the loop deck does (see the entries at the end). With that,
signoff sim of margin at tt on this tree took 286 and 296 CPU-seconds, with settles of 185
and 196 s that parked at codes 18 and 20 after 43.5 and 51.5 cycles.

Drawn canary core misses the detector limit
-------------------------------------------

These figures come from the extracted layout (C only), in runs of the detector deck at
ss_cold. On the first drawn ``rudlow_canary_core`` the detector resolved in 11.9 us against
its limit of 10 us, where the same deck on the schematic without its estimated wire loads
gave 8.8 us. Each set's four canaries span the 206 um bank, so every nor input carries 11 to
30 fF of wiring, and the canary's channel routing puts about 9 fF on each storage node,
against the 0.15 fF that the schematic assumes. Earlier routings resolved in 20 to 91 us.
Contacts one grid step further from the gate on the latch, write and sense devices, write
and write_n moved away from the storage nodes, the set inputs spaced apart and interleaved by
set in their channel, and sense and senseb labelled on the set row's own tracks brought it to
11.9 us.

A run of the extracted deck with every node of set 0 saved showed where the time went. The
canary's q fell within 0.2 us of the end of the write, but its sense inverter, an lvt
pull-up 0.42 um wide, then took about 8 us to lift its line across the bank to the nor's
threshold, and the nor, the set inverter and the shifter took about 4, 2.5 and 3.5 us. The
sense pull-up was made 1.26 um wide and its pull-down given l=0.5, which carries six times the
current of l=0.15 at 0.30 V, ss, 0 C, the nor's pull-downs 3 um, the set inverter 3 um on
both sides, and the shifter's inputs 6 um. That core (26,598 um2, no violation in signoff's DRC, LVS clean) resolved
in 8.71 us with the clock started as the next section describes (CI run of commit cfffccc,
core's configuration), where the first drawn core gives 16.2 us. The figure rested on the
release kick of "Drawn core flipped at every release", and the sizes that replaced these are
in "Detector slow without the release kick".

The canary's flip time follows the routing. With three track orders in the canary's channel,
canary 0 of set 0 flipped 8.9, 24 and 88 us after the write ended, against 3.6 us on the
schematic. In the slowest, the rising edge of write_n lifted q about 40 mV above the rail
through the stub coupling. The final routing flips it after 4.5 us, and the schematic with
cq and cqb raised to 10 fF after 10 us. The stress is therefore to be checked on the
extracted core at every corner.

The layout matches the schematic only without ``cq``, ``cqb`` and the ``cwire`` capacitors,
which signoff refuses as ideal elements, so ``layout/lvs_netlist.py`` writes the schematic
for LVS without them.

Extracted core too slow for the system benches
----------------------------------------------

Fixed in part. With the drawn core named in ``signoff/rudlow.toml`` by its layout, so that
every system bench simulates its C-only extraction, the canary sweep at tt first ran 13.7
CPU-minutes without ending, against its budget of 4 and about 5 on the schematic (see
"Canary sweep blind on an extraction"), and the loop took more time points. Side by side on
the same machine, the first 300 us of the tt checkerboard run (power-up and both writes) took
2,623 accepted points and 10,612 iterations with the extraction against 2,192 and 8,047 with
the schematic, at the same step limit. The extraction puts about 10 fF on each storage node
and couples the write lines to them, where the schematic estimates 0.15 fF.

Every system bench now simulates the extraction. The checkerboard runs of the loop took
37,836 (tt), 37,435 (ss_cold), 45,911 (ff_hot), 38,786 (sf_hot) and 58,642 (fs_hot)
iterations, against 34,352 to 37,777 with the schematic core, and 701 to 1,008 CPU-seconds
with eight simulations on eight cores (``signoff sim`` of ``loop``, this tree). The two fast,
hot corners are over the 40,000 of the budget (listed).

Detector clock started late
---------------------------

The detector bench timed its resolve from the moment q crossed qb. At the 0.30 V code a
canary of set 0 lies far under its failure voltage, so its q fell to ground within 0.2 us of
the end of the write, while qb, held down with the collapsed cell supply, crossed it about
4 us later (scratch run of the extracted deck at ss_cold), and the bench read the resolve
4 us short. The flip
is now taken where q falls through half the rail. On the first drawn core this reads 16.2 us
where the crossing gave 11.9 us.

The operating point took a third of each loop run
-------------------------------------------------

With the controller image in the deck and ngspice in the HSPICE compatibility mode that the
kit needs, the loop deck's operating point went to dynamic gmin stepping and took 205 to
842 CPU-seconds of each run (775 at tt, 842 at ss_cold, CI run of commit b6f40ae), although
every array cell had its ``.ic``. The deck now skips it (``uic``): the run starts from the
``.ic`` state with every other node at zero, and vdd, the test supply and the reference
ramp up over 1 us. The controller holds the bypass on from reset, so the rail follows vdd,
and the first write waits a cycle, so each pattern is still written at vdd (1799.4 mV at tt
in the scratch runs below).

Access edges limited by the charge tolerance
--------------------------------------------

With ``chgtol=1e-17`` each array access still cost 300 to 600 time points, packed at steps
of 3 to 10 ps into the 1 ns ramps of its edges. The truncation check holds each device
charge to 0.1% of the larger of the charge and ``chgtol``, so with ``1e-17`` the charges of
a few tenths of a femtocoulomb that move on those edges were each held to 0.1% of their own
size. A bench of the 16x16 array with its test columns and two writes and four reads
(scratch runs at tt, 29 us) took 4543 points with ``chgtol=1e-17``, 3393 with ``1e-16``
and 2377 with ``1e-15``, with every bit written and read right in each. Slower bridge edges
(5 ns) and 100 fF on every driven net took more points, not fewer. A storage node holds
about a femtocoulomb, so ``1e-15`` still holds its charge to the same error over a long
step, and the loop deck now uses it. Scratch runs of the whole loop with it and the start
from ``.ic`` took 8968 to 10142 points and 820 to 915 CPU-seconds at the five corners
(about nine runs at once on eight cores), against 16,150 to 18,670 points before, and read
every bit right in both patterns at tt and in the checkerboard at the other four corners.

Checkerboard read half wrong at ff_hot
--------------------------------------

With the supplies ramped after the bypass reaches the IP, the ff_hot checkerboard run parked
at code 19 and read 128 errors, half the array (CI run of commit 632dada). A scratch run of
the same deck with the storage nodes of two columns saved showed both writes right, and then
every cell of the even rows and canary set 4 changing state together in one 41 ns step at
446.24 us, in mid-search at code 24 with the rail at 0.796 V, after steps of 0.25 to 0.39 us
in which nothing moved. Set 4 fails near 685 mV at ff_hot, so its flip at 0.80 V is not the
circuit's. This is the numerical jump of "Every cell flips at code 20 in the checkerboard run
at tt", now with ``chgtol=1e-15``. It follows the run's step history rather than a setting.
After the set logic was resized (commit 8333c33), the same deck with the 1 us step limit read
every bit right at ff_hot, but the checkerboard of the second mismatch sample at tt parked at
code 22 and read 128 errors (scratch runs of all fourteen loop cases, ``signoff sim``).

The step limit is now 0.5 us. With it all fourteen loop cases read every bit right in
scratch runs of the same tree and in the CI run of commit cfffccc, and the second sample's
checkerboard parks at code 20. The shorter limit costs 3 to 4% more iterations (40,670
against 39,282 for the tt checkerboard).
The jump itself is not removed: a short step in which Newton's method lands cells in their
other state still passes the truncation check, because a storage node holds under a
femtocoulomb, and only the loop's ``errors`` would show one.

Checkerboard parks two codes high at tt
---------------------------------------

With the ramp of "The operating point took a third of each loop run" the tt checkerboard
parked at code 21 (720 mV) in the CI run of commit 632dada, where the inverse and the earlier
ramp parked at 19, and read every bit right. The group was seen failing at code 20, 35 mV
above set 4's failure voltage in the canary sweep. Whether a canary flipped during the rail's
undershoot after the step to code 20 or in a numerical step was not analysed. Since the set
logic was resized, the tt checkerboard parks at code 19 with either step limit, as the
inverse does.

Set outputs misread at the 0.30 V code at crossed corners
---------------------------------------------------------

The detector bench, which holds the rail at the 0.30 V code, gave no value at seven of the
nine crossed corners (``make crossed`` on the tree of commit be616c1, schematic), while it
resolved at ss_cold. At fs, 0 or 70 C, the set inverter's wide lvt pull-up, sized for speed
at ss, 0 C, leaked more than its narrow pull-down drove, so ``sense`` rested at the rail
(0.294 V with ``senseb`` at 0.299 V) while every canary held, and the shifter read a
failure. At sf, 0 C, the canary's sense pull-up could not lift its output after the canary
flipped, so the nor never pulled ``senseb`` down (0.23 V) and the failure was missed. At ff,
70 C, ``sense`` rested at 0.17 V while the set held, and the shifter, whose loads carry
about 0.2 nA, could not pull its output down against its input pair's leakage.

Operating points of single devices, 1 um wide with 0.30 V across them, show the spread that
the set logic must span (scratch runs with the corners' model sections):

.. list-table::
   :header-rows: 1

   * - Device, 0.30 V
     - ss, 0 C (nA)
     - sf, 0 C (nA)
     - tt, 27 C (nA)
     - fs, 70 C (nA)
   * - lvt nfet l=0.5, on
     - 0.29
     - 2.5
     - 2.1
     - 3.0
   * - lvt nfet l=0.15, on
     - 0.046
     - 1.9
     - 0.85
     - 0.82
   * - lvt pfet l=0.5, on
     - 3.1
     - 0.62
     - 84
     - 1420
   * - lvt pfet l=0.5, no gate drive
     - 0.0009
     - 0.0004
     - 0.12
     - 43

At fs, 70 C an lvt pfet with no gate drive leaks more than an lvt nfet of the same size
carries fully on, so an lvt gate cannot hold its output low at 0.30 V there. Every set
fails above 0.6 V at fs, so the rail never comes down to those codes. With the sizes of
"Drawn canary core misses the detector limit" (sense pull-down at l=0.5, set inverter 3 um
on both sides) the sense inverter holds its output low from 0.50 V at fs, 70 C and from
0.40 V at fs, 0 C (operating points of the sense inverter), against 0.60 V with the earlier
sizes. The crossed corners now hold the detector at the 0.50 V code at fs. The detector
resolves at every crossing (``make crossed`` on the tree of commit 8333c33, detector only,
schematic): 0.11 and 0.12 us at the fast, hot ones, 0.02 to 0.03 us at fs, 0.52 us at sf,
70 C, 8.3 us at ss, 0 C with low resistors, and 13.5 and 13.7 us at sf, 0 C. Not fixed at
sf, 0 C, where the two pull-up edges of the chain are slowest: this is over the 10 us that
the specification allows at ss_cold, and a project row of ``benches/crossed.toml`` lists it. A canary there
flips within 17 us of a step to 20 mV under its failure voltage (canary sweep at the crossed
corners, schematic), so a failure still reaches the controller before its decision, 61 us
after a code change.

On the drawn core's extraction, with the set logic of "Detector slow without the release
kick", the detector resolves in 10.05 us at sf, 0 C, 1.62 V and 10.31 us at 1.98 V, and gives
no value at ff, 70 C, where the set inverter's output rests at 0.21 V with its input at the
0.28 V rail (``make crossed`` on the tree of commit a2d305e). At 0.30 V and ff, 70 C an lvt
pfet with no gate drive leaks 74 nA/um at l=0.35 and an lvt nfet fully on carries 16 nA/um at
l=0.5, and at ss, 0 C the same nfet carries 0.30 nA/um, so no ratio of the two serves both
corners. The set logic reads a held set correctly from 0.40 V at both ff crossings (scratch
runs of the detector deck at 0.35 to 0.50 V), which lies 165 mV under set 0's failure voltage
there, and the crossed corners hold the detector at the 0.50 V code at ff as well as at
0.30 V.

Three changes to the chain were tried at sf, 0 C, each by editing the device sizes in the
extraction (scratch runs of the detector deck at sf, 0 C at both supplies and at ss_cold;
the unchanged extraction gave 10.05, 10.31 and 8.02 us there):

* The canary's sense pull-up 1.5, 2, 2.5, 3.5, 4 and 6 um wide instead of 3 um: 11.4 to
  16.3 us at sf, 0 C. A narrower pull-up lifts the set line more slowly, and a wider one
  loads q, which the n-stress lowers at about 6.6 mV/us.
* The nor's pull-downs 3, 4, 5 and 8 um wide instead of 6 um: 9.86 and 10.13 us at 3 um,
  with ss_cold at 9.35 us, and 10.03 to 10.29 us at the others. A narrower pull-down takes
  less of the set line's charge and pulls ``senseb`` down more slowly.
* The sense pull-down at l=1 instead of 0.5, alone and with 4 um nor pull-downs: 10.00 and
  10.25 us, and 9.85 and 10.11 us with ss_cold at 8.68 us.

None meets 10 us at 1.98 V. About 7.4 us of the 10 us pass while the sense pull-up lifts
the set line (28 fF of wiring across the bank for canary 0 of set 0) as q falls, so the
stage that sets the figure is the canary's own, and a shorter set line or a faster q needs a
new layout of the bank. The miss stays listed with its best figure, 9.85 and 10.11 us.

Loop runs slower in the CI of commit cfffccc
--------------------------------------------

Not fixed. In the CI run of commit cfffccc the loop runs took 948 to 1285 CPU-seconds, ten of
them over their 20 minutes, and the whole run took 51 minutes against its 45. The runs took
38,278 to 50,204 iterations, at most 15% more than the same cases in the CI run of commit
632dada (the 0.5 us step limit adds 3 to 4%, and the tt checkerboard now searches two codes
further), but each iteration cost about 29 ms against 23 ms then, with the same eight
simulations at once on the same kind of machine. A scratch batch of the same decks with the
1 us limit, seven loop runs at once, took 21 ms an iteration. The machine's speed under load therefore sets the CI
time as much as the deck does, and the loop needs a margin on its budget that it does not
have yet.

Start-up judged on node voltages
--------------------------------

The start-up bench loaded the references with an nfet that no block presents and with gate
areas up to five times off, and it judged node voltages within 5%, which on ``pbias``
admits a factor of about five in weak-inversion current. It now loads the references with
the eight shifters and the OTA, reads each stage's supply current through a 0 V source, and
judges the reference's own branches and the OTA's within 5% of their final values. With
that, the references settle 1.6 to 6.0 us after the ramp at the five corners (``signoff
sim`` of ``startup``, schematic), against 0.23 us on node voltages.

The same runs show a fault that the old bench could not see. A shifter's supply current
settles only 26 to 55 us after the ramp (55 us at fs_hot), because the cross-coupled nodes
slew through the output inverter's threshold on their 0.2 nA loads, and the inverter draws
up to 14.5 uA of crossing current a shifter meanwhile (fs_hot, operating points of the
first shifter). The fail outputs are undefined for that time. The controller ignores them
while awake, so the search is not affected, but 115 uA flow for about 40 us at each
power-up. Not fixed; the bench prints the shifters' figure as ``shifter_settle_us``, and
it is listed as an open item.

Drawn core flipped at every release
-----------------------------------

Fixed. On the first drawn core every fall of ``write`` flipped canaries within 0.1 us, sets
3 to 7 at the release after entry and every set at each later rewrite, with the rail 35 to
200 mV above their failure voltages (design review X8). Scratch decks on the extraction, at
tt, found the cause: each canary's ``write_n`` track ran beside the global n-stress bias for
22.8 um, 2.69 fF a canary and 86 fF over the bank, so at the release the bias rose from 461
to 637 mV and stayed up for about 20 us. Moving those capacitors to ground in the extracted
netlist removed the kick and set 7 held. The release bench counted 3 failed sets at code 31
at tt, ff_hot and fs_hot, 1 at ss_cold and 8 at sf_hot (``signoff run`` of the drawn core's
configuration on the tree of commit 121d736). With that core in the loop at tt the search
raised the code after every rewrite and ended unsettled at code 28 (860 mV) after 90 cycles
(design review X8, scratch run on commit e4da93d).

The canary's channel now has vss tracks on both sides of the n-stress bias, and vdd between
the cell supply and the p-stress bias. The ``write_n`` tracks couple 4.5 fF into the bias
over the whole bank, and the release bench counts no failed set at any of the five corners
(``signoff sim`` of ``release`` on the extraction of this tree). The core, with the set logic
of the next entry, was 29,395 um2 and passed signoff's DRC and LVS (``signoff run`` of its configuration).

Detector slow without the release kick
--------------------------------------

Fixed. The kick above had carried the detector row. At the code-0 rail of ss_cold (0.294 V,
a quarter of its 1.176 V reference) a canary of set 0 lies far under its failure voltage,
and without the kick only its n-stress lowers q, at about 12 mV/us on about 10 fF of wiring.
The sense pull-up (lvt, 1.26/0.5) tripped the set line only with q near 50 mV, so the
detector resolved 20.3 us after q fell through half the rail, against 10.06 us with the kick
(scratch runs of the detector deck on the extraction at ss_cold, the kick removed by moving
the ``write_n`` capacitors of the n-stress bias to ground). With shield tracks alone the
earlier bench, at 0.30 V, read 15.9 us.

The sense pull-up is now 3/0.35, which trips the set line with q near half the rail, the
nor's pull-downs are 6 um, and the set inverter has a 4.5/0.35 pull-up and a 6/0.5 pull-down,
because at ss, 0 C and 0.30 V an lvt nfet conducts a tenth of an lvt pfet and l=0.35 pfets
switch the chain faster than l=0.5. The drawn core then resolves in 7.87 us (``signoff sim``
of ``detector`` at ss_cold on the extraction of this tree). Scratch variants on the extraction
gave 12.0 us with a 5 um sense pull-up, which loads q more, 14.5 us with the 3 um pull-up at
l=0.5 and 10.4 us with the set inverter's pull-up at l=0.5. With a 4.5 um pull-down the set
inverter let ``sense`` rest at 0.12 V at fs, 1.62 V, 70 C, and the shifter read a held set as
failed at the 0.50 V code.

The short lvt pfets leak at the fast, hot corners, where the analog IP now draws 20.8 uA
(ff_hot) and 31.9 uA (fs_hot) from vdd and the reference at its parked rail, against 8.2 and
12.0 uA before (``loop``, pattern 0). At tt it draws 3.33 uA, against 2.99. At ff, 70 C the
set output reads failed while the canaries are held at the 0.30 V code, a rail that the
search never reaches at the ff corners (see the crossed corners).

Tracking canaries miss the loop's time limit
--------------------------------------------

Not in this tree. A redesigned canary bank tracked the 32 kb tail: each 6T device as two
bitcell-size instances, the n-stress two copies of the pull-down on q with its gate on a
ladder tap (90 mV), the p-stress two plain and two hvt pfets on qb from vref with gates on
per-set ladder taps (plain taps 21 to 34 units and hvt taps 33 to 44 units under the top),
and a cut-off that opens a flipped canary's p-stress. Its five-corner sweep (45 us dwell,
schematic with the drawn cell's wiring estimates) put set 4 at 475, 405, 545, 345 and 715 mV
at tt, ss_cold, ff_hot, sf_hot and fs_hot, 55 to 107 mV above the tail, with sets in ladder
order, and its drawn core (57,883 um2) passed signoff's DRC, LVS and the detector row (8.66 us, scratch
run on the extraction). In a ``.ci/run`` on a clean clone of commit 705345e, stopped after the
loop runs, every loop run that ended settled one code above set 4 with 0 read errors: codes
9, 8, 12, 3 and 20 (rails 481, 451, 546, 361 and 691 mV) and code 11 (531 mV) in the tt
mismatch samples, with 2.74 uA of standby current at tt. But the runs took 35,608 to 49,552
iterations and about 2.8 GB each, and the fs_hot inverse run reached the bench's 30-minute
limit before its search ended, so the function row would have failed. It also drew 15.8 and
25.4 uA of standby current at ff_hot and fs_hot, its drawn storage nodes carry 14 fF, so a
canary flips about 65 us after the write at the 0.30 V code against 35 us, and the release
row had no value at ss_cold and fs_hot. The product was therefore kept on the earlier canary
core, and the redesign waits for a loop deck cheap enough to carry it. Its netlists, benches
and drawn core stand in the history at commit 705345e.

On the way the redesign met four failures of its own (``signoff sim`` of ``canary_sweep``,
schematic). A p-stress cut-off gated from qb starved the stress before the cell reached its
trip point, so no set failed down to 0.30 V; it was gated from a 1.8 V node instead.
Plain-pfet p-stress alone left set 4 only 17 mV above the tail at fs_hot, and hvt-only
p-stress 22 mV at ss_cold, so the two were mixed. With 5 fF of storage-node wiring set 0
flipped at the 0.30 V code only after about 50 us at ss_cold, because only the p-stress
charges qb; a smaller unread inverter on qb and more p-stress on set 0 brought it to 28 us.
A sense pull-up at l=0.5 tripped the 28 fF set line only with q near 50 mV; a 3/0.35 pull-up
brought that stage from 6.6 to 0.9 us.

Canary sweep blind on an extraction
-----------------------------------

Fixed. The sweep built its storage-node names at run time, which signoff does not rewrite to
an extraction's flat names, so on a drawn core every flip time read 999994 us, every bracket
was reopened and the search ran twice (1,874 CPU-seconds at tt against 650 on the schematic).
The sweep now times each flip from the set outputs, which are ports of the core, and sets
with the same bracket share one flip run.

With the flip read at the set output, the 17 us dwell of the sweep was too short on the
extraction at ss_cold. There a canary far under its failure voltage reads failed only when its
n-stress has brought q down to about half the rail, 15 to 17 us after a step to 0.6 V, so sets
4 to 7 all read 560 mV and set 7 showed no flip 20 mV under it (``signoff sim`` of
``canary_sweep`` at ss_cold). The sweep now holds each level 45 us, the time that the loop
leaves between one-code settling and its deciding sample (design review X2), and gives sets 4
to 7 at 630, 670, 710 and 755 mV there, with flips of 22 to 31 us 20 mV under each.

Soft failure at ss_cold
-----------------------

Not fixed. On the extraction at ss_cold a set fails over a band of about 25 mV rather than
at one voltage. Held at a fixed rail after a write, set 4 read failed 63 us after the
release at 637 mV, 196 us after it at 647 mV, and not within 670 us at 657 and 667 mV
(scratch runs of the detector deck), while the sweep's 45 us dwell puts it at 630 mV. Only
the n-stress lowers q there, at about 12 mV/us on about 10 fF of wiring, so a canary near
its failure voltage takes hundreds of microseconds.

The loop at ss_cold parks at code 18 (647 mV), one code above the highest code at which set 4
reads failed within the loop's 61 us, and set 4 then fails about 220 us after the last
rewrite, 0.1 us after the loop's hold window has closed (scratch run of the checkerboard
with the detector outputs saved). The lookout is slow in the same way: set 7 read failed
about 100 us after the walk took the rail under its sweep level, so the walk ended at 647
mV, 108 mV under it, where the plan allows three codes. With the lookout table taken again
by the rule of 80 mV from this sweep (set 6 for the default threshold), the walk ran to code
16, under set 4, and both ss_cold patterns ended with set 4 failing inside the hold
(``signoff sim`` of ``loop``), so the table keeps the lookouts 110 mV or more above
thresholds 0 to 4. A stronger stress would sharpen the failure but raises every set, and set
7 at fs_hot already fails at 910 mV, under the 920 mV of code 31.

Canaries released into the entry undershoot
-------------------------------------------

Fixed. At ss_cold the canaries were released three edges after the bypass opened, with the
rail at 0.773 V and still falling to 0.701 V 13 us later (design review X1). The controller
now holds ``canary_write`` to the fourth edge, and the loop prints the rail at the release
and its lows after it. A controller test case holds the rail at 650 mV until 25 us after
the third edge and passes only if the walk, the code and the rewrites match a run without
the dip; with the release at the third edge it fails.

Sequencer reset without an edge
-------------------------------

Fixed. The loop sequencer declared ``rst_n`` low, which raises no event, so the controller's
asynchronous reset never fired and its flops ran from unknown values until the reset
synchroniser cleared. Once the sleep clock moved into the Icarus image this opened the bypass
at 107 us instead of 137 us. The sequencer now drives ``rst_n`` low at time zero.

Loop runs over their iteration budget
-------------------------------------

Not fixed. With the sleep clock made inside the Icarus image (each analog clock edge had
cost about twenty time points) the loop runs took 34,352 to 37,777 iterations and the two tt
mismatch samples 43,630 and 44,825, against 40,000 (``signoff sim`` of ``loop`` on the tree
of commit 3c17b8c, schematic). The 0.5 us step limit sets a floor in the quiet stretches and
the 16 reads take about a third of the points.

Loop misses at the crossed corners
----------------------------------

Not fixed. The whole loop, run once with the checkerboard at each crossed corner (``signoff
sim`` of ``loop``, this tree, extraction), settled with every bit right at sf, 70 C and at
the three fs crossings, and missed at the other five:

* At sf, 0 C, at both supplies, the search had not settled after the bench's 90 cycles. The
  lookout read failed only with the rail at 488 mV, the first paced decision then found the
  group failing, and the search went back to code 31 and came down three cycles a code. Near
  their failure voltages the canaries there read failed only after 1.1 to 1.5 ms. A scratch
  run with a 150-cycle window parked at code 17 (640 mV) after about 92 cycles with every
  bit right.
* At ss, 0 C with low resistors set 4 read failed inside the hold at code 18, the soft
  failure that passes at ss_cold by 0.1 us ("Soft failure at ss_cold").
* At both ff, 70 C crossings 128 bits read wrong. In a rerun with storage nodes saved every
  odd-row cell flipped within one 53 ns step with the rail at 720 mV, the solver's jump of
  "Checkerboard read half wrong at ff_hot". With a 0.25 us step limit the same deck read
  every bit right in 41,045 iterations, 13% more than with the 0.5 us limit, and the loop
  runs are already over their iteration budget.

The first two need canaries that fail sharply at the cold corners, which is the canary
redesign that ``canary_tracking`` describes. All three are listed as ``crossed_loop``, with
the figures in the crossed corners.

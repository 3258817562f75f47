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
--------------------------------------------------------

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

Not fixed. The fs_hot checkerboard run read 24 errors. A scratch run of the same deck with
every storage node saved shows that the cells were never written: the second write (the odd
rows) left the cells of columns 1, 9 and 15 in their power-up state, 24 cells, and they held
it through the search, the hold and the reads. The write pulled the rail from 1.96 V to
1.65 V through the bypass, and at the slow-n, fast-p skew the 0.42 um pass gate against the
0.42 um pull-up has the least write margin. The inverse pattern wrote every cell. A stronger
write (a wider write driver or a longer wordline pulse in the test column) or a bitcell with
more write margin is the fix to try.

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

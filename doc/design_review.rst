Design review
=============

The plan in "Comparator architecture" has been read by five reviews. The
first is "Design review of the comparator architecture". It raised twelve
findings (DR-01 to DR-12), and the plan now carries the fix for each. A second
review read the plan and the specification without simulating and raised four
more cases, which we call R2-1 to R2-4. A third review, in the same document,
read the plan as changed after the first cut and raised DR-13 to DR-17. A
fourth review read the requirements of the compact layout and the change we
proposed to the plan's Layout section before it was built, and raised eight
cases, which we call R4-1 to R4-8. A fifth review, the third round of
"Design review of the comparator architecture", read the plan as changed
after the compact cut and raised DR-18 to DR-22.

This page tracks each case with its failure, its severity, the fix and what
covers it. The first cut builds the decision bench, its cases and the sign-off
files, so much of the coverage comes in later work. Where it does, the case
names the row of the pending list that keeps it open until its test exists.
The severities of DR-01 to DR-12 are the first review's. The second-review
cases are graded on the same scale, by comparison with a first-review finding.

Summary
-------

=====  ========  ==============================================================
Case   Severity  Covered by
=====  ========  ==============================================================
DR-01  high      signoff's common_mode row at five corners
DR-02  high      later work (``hacora:model:double_tail``)
DR-03  high      both static checks in ``make noise-static`` (``make test``)
DR-04  high      ``tests/noise_repeat.sh``, noise row at five corners
DR-05  high      ``make crossings`` at c8c2d4a (decision at the 60
                 crossings, wiring scaled at tt and ss); the rows
                 ``hacora:crossings:*`` of its failing points
DR-06  high      later work (``hacora:sizing``)
DR-07  high      one CI run under ``taskset -c 0,1`` (17 min 4 s at d57a608)
DR-08  medium    signoff's offset row at tt with 40 samples; ``make mc`` with
                 500, open for the population bound
                 (``hacora:offset:population``)
DR-09  medium    decision bench cases (with a memory case), noise bench
                 refusals
DR-10  medium    open; the hand check of the clock energy term is a listed
                 miss (``clock_energy``)
DR-11  medium    table lookups just past each grid edge; later work
                 (``hacora:model:vx_vy_curve``)
DR-12  medium    signoff's [[rebuilt]] entries
R2-1   high      noise bench (``tests/noise_test.tcl``, ``make noise-static``,
                 sign-off's noise row)
R2-2   medium    fixed, decision bench cases
R2-3   high      probit tests with a known split (``tests/noise_test.tcl``)
R2-4   high      ``make crossings`` at c8c2d4a and 33e1333 (decision at the
                 1.26 V crossings, noise at 125 C at tt and ff)
DR-13  high      extracted noise corner timed, CI timed under ``taskset -c 0,1``
                 (17 min 4 s at d57a608)
DR-14  high      ``tests/wiring_cell.tcl`` after sign-off, ``tests/wiring_test.tcl``
DR-15  medium    the plan's mirror check (``tests/plan_test.tcl``); the layout
                 check's symmetry part after sign-off
DR-16  medium    probit tests with a known split (``tests/noise_test.tcl``)
DR-17  medium    the layout check's symmetry part (``tests/layout_check_test.py``,
                 and after sign-off); listed miss
                 ``layout_symmetry_double_tail_outputs``
R4-1   high      the symmetry part after sign-off; listed miss
R4-2   high      Magic DRC in sign-off; the plan's track and spine pitch
R4-3   medium    open; named in the floor plan note
R4-4   medium    the plan's mirror check on the split rows
R4-5   medium    ``tests/wiring_test.tcl``, ``tests/wiring_cell.tcl``
R4-6   medium    ``tests/layout_check_test.py`` (a finger between the dummy and
                 the pair)
R4-7   medium    open (``hacora:leaf:latch_half``)
R4-8   low       the floor plan note; LEF written by Magic
DR-19  high      the reset fix, measured by ``make crossings`` at c8c2d4a
                 (hysteresis at ss, sf and fs, 125 C, 1.14 V); later work
                 for the reset check (``hacora:sizing``)
DR-21  medium    the output static check at the second static point in
                 ``make noise-static`` (ratio 0.942 at 33e1333), the fault
                 ``output_source_on_fn``, the noise row at five corners
DRIVE  medium    open, with no bench for a buffered clock, 2 kOhm inputs or
                 each output read alone. "double_tail first-cut sizing"
                 states the benches' drive and how the outputs are read
                 (Results, and the MR item of Circuit)
=====  ========  ==============================================================

First review
------------

DR-01 An nfet-only first stage misses the common-mode row
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

At vicm 0.5 V an lvt nfet finger (8 um by 0.35 um) loaded only by its own
junctions needs 1.49 ns at ss and 2.02 ns at fs to pull its drain down by
0.4 V. Current and capacitance grow together with width, so no sizing of an
nfet-only stage meets the common-mode row.

Both cells now use a complementary first stage, in which an nfet pair
discharges two nodes from vdd and a pfet pair charges two nodes from ground
("Comparator architecture", opening section). fs is taken as the slow corner
of the nfet pair and sf as that of the pfet pair ("Comparator architecture",
Risks).

It is covered by signoff's common_mode row at all five corners, which two
points at ss still miss (``double_tail:spec:common_mode``). The sizing's
corner order comes with the sizing and stays open as ``hacora:sizing``.

DR-02 The double tail has no stable point in phase 1
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Both first-stage nodes of the double tail run to ground. At tt, vicm 0.7 V and
1 mV the differential peaks at 14.4 mV after 0.23 ns and is down to 39 nV at
2.1 ns. Integrating until Vx and Vy settle ("Implementation of Low Voltage,
High Speed Dynamic Comparators", section 3.2.4) would hand the latch almost
nothing and add about 12 time constants to every predicted delay.

For the double tail, phase 1 now ends where the first-stage nodes reach the
switching level of the second-stage devices they drive, and dV0 is taken there
("Comparator architecture", Hacora, Model). The modified latch keeps the
settling point.

The model is not built yet. A unit test of dV0 against a schematic transient
at tt and the accuracy check on the delay will cover it. It stays open as
``hacora:model:double_tail``.

DR-03 The noise sources were sized at a bias the pair never sees
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With the clock held part-way (tt, vicm 0.7 V) the input device carries 5.3 uA
(gm 116 uS) instead of the 51 uA (gm 715 uS) it has when evaluation starts.
Sources sized there are 3.3 to 6.2 times too strong in density and read sigma
1.8 to 2.5 times high. The static check shares the wrong bias and still
passes.

The static case now holds clk high, the first-stage nodes at mid-swing and the
latch outputs at reset, and the sources are sized at that point
("Comparator architecture", Benches, Noise). The static check then confirms
only their amplitude.

The static case is built (hacora/noise.tcl). The first-stage sources are sized
at that point at every corner, and its transient with the two input sources
alone runs in ``make noise-static`` (part of ``make test``) at tt on the
schematic. It read the first-stage output 5.4% under its .noise total at
commit 33e1333, within the 10% bound. The second stage's outputs have left
their reset level when fn crosses mid-swing, so MR and the latch are sized at
a second static point instead (DR-21).

DR-04 trnoise does not repeat under a fixed seed
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With ``.options seed=7`` a 1 mV trnoise source gave 0.816, 0.840 and 0.839 mV
rms in three runs, while a trrandom source gave 1.030 mV each time. The noise
figures would move on landings that change nothing. A trnoise step of 40 or
50 ps also stopped ngspice with "timestep too small" against the 50 ps clock
edges.

The bench uses trrandom Gaussian sources with a 137 ps step (DR-13), steps the
S-curve levels inside one transient, and the README notes the substitution.

Covered by ``tests/noise_repeat.sh``, which runs the bench a second time on the
inputs of sign-off's tt run and expects the same sigma_mv, and by the noise
bench at all five corners in sign-off.

DR-05 Crossings at the nominal common mode pass where the cell breaks
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

At ss and vicm 0.5 V the pair current drops from 4.9 uA at 27 C to 1.16 uA at
-40 C, but at vicm 0.7 V only from 96 to 79 uA, so a crossing at the nominal
common mode passes. The res and cap settings do not move the extracted wiring,
so the passives crossing tested nothing.

Every crossing now runs at vicm 0.5, 0.7 and 0.9 V, slow and cold also at
1.14 V. The passives crossing scales the extracted wiring capacitance by plus
and minus 19% on a copy of the netlist ("Comparator architecture", Studies).

The decision bench ran once at all 60 points on the extracted cell of
5983da3 (``signoff sim signoff/double_tail.toml decision --corner
tt,ss,ff,sf,fs --at temp=-40,125 --at vdd=1.14,1.26 --at vicm=0.5,0.7,0.9``,
161 s of wall time on three cores). 49 points pass. ss and sf at -40 C and
1.14 V fail at every vicm, ss and fs at 125 C and 1.14 V fail at vicm 0.5 V
(ss also at 0.7 and 0.9 V), and fs at 125 C, 1.26 V and vicm 0.5 V is late.
Each failing group is a row of the pending list with its figures.

``make crossings`` now records the study (doc/crossings.md). At c8c2d4a, on the
cell with the reset fix (DR-19), 53 of the 60 decision points pass. ss and sf
at -40 C and 1.14 V make no decision at vicm 0.5 and 0.9 V, and ss (vicm 0.5
and 0.7 V) and fs (vicm 0.5 V) at 125 C and 1.14 V are late, all in the right
sense. With the wiring scaled by 0.81 and 1.19, 11 of 12 points pass, and ss
at 1.19 and vicm 0.5 V is late (1.778 ns). Each failing group is a row
``hacora:crossings:...`` with its figures.

DR-06 An exhaustive sizing search takes hours
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

A table lookup costs 7 to 9 us in tclsh and one phase-1 integration 22 ms. At
25 integrations per candidate and 7,776 candidates, one cell takes about
71 minutes, and CI sizes again on each landing.

The search is now guided from a hand-sized start, one device group at a time,
and rejects each candidate at its cheapest failing row, within 2 core-minutes
per cell ("Comparator architecture", Hacora, Sizing).

The sizing is not built yet. A unit test that counts the model evaluations of
one search, and the CI time, will cover it. It stays open as
``hacora:sizing``.

DR-07 CI does not fit on 2 cores
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Counted in core-minutes for both cells, the earlier plan needed 87 before
sizing and tiling (noise 37, tables 17, fault copies 12, offset 10, decision
and kickback 7, DRC, LVS and extraction 4). That is 44 minutes on 2 cores even
at perfect packing.

The fix is cheaper noise sources, nested DC sweeps for the tables within
4 core-minutes, a budget with every line ("Comparator architecture", Budgets)
and one whole CI run measured on two cores.

One whole CI run is timed under ``taskset -c 0,1`` whenever the flow grows,
and must stay under 50 minutes. ``bash .ci/run`` on a fresh clone of commit
d57a608, with an empty HOME and under ``taskset -c 0,1``, passed in 17 min
4 s of wall time, of which sign-off's spec group took 637 s. On eight cores
the same commit took 8 min 30 s.

DR-08 The offset split leaves no margin
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

A split of 4.5 mV from the pairs and 3.5 mV from the second stage gives
5.70 mV, above the 5.22 mV that a 15% margin allows. With 40 samples a true
5.70 mV reads above the specification's 6 mV for about one seed set in three.

The split is now 4.0 mV and 2.6 mV (4.8 mV in all), with about 4 um2 of gate
per side for each pair, and the sizing aims at 4.9 mV (a 22% margin).

The offset row at tt with 40 samples covers it (4.82 mV in the sign-off run
at commit 5983da3, met). ``make mc`` (``signoff sim
signoff/double_tail.toml offset --samples 500``) gave a sigma of 5.57 mV at
the same commit, 5.24 to 5.94 mV at 95% (doc/offset.md). Both meet the
specification's 6 mV, but the population misses the 5.0 mV that the plan now
asks of its upper bound, which stays open as ``hacora:offset:population``.

DR-09 A failed measure keeps its previous value
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

In ngspice 45 a ``meas`` that finds nothing leaves its vector at the previous
value and still exits 0. A late or unreset cycle can inherit a good time (a
small deck showed 1.05 ns carried over) and read as a pass.

Each cycle of the decision bench has its own measure names, preset to the clock
period and to wrong before they run. The noise bench fails on any "failed" or
"Error" line and on fewer than 900 counted decisions.

The decision bench has bench cases for a late
decision, an unreset output and a wrong sense, each of which must give
``correct = 0``. The noise bench fails on any "failed" or "Error" line and on
fewer than 900 counted decisions, and prints no figure then.

The decision must also hold until the falling edge. The bench looks for a fall
of the output difference back through vdd/2 between the rising and the falling
clock edge, and not for the least difference after the crossing, because
ngspice substitutes the crossing time with six significant digits and a window
opened there could start before the last point under vdd/2. Probes failed
correct, on-time decisions on that rounding alone (ss, -40 C, 1.26 V and vicm
0.9 V among them). The bench cases include a stand-in whose crossing lies
1.7 fs after such a point (correct) and one that falls back for 20 ps just
after its crossing (``correct = 0``).

DR-10 The clock's energy is returned to an ideal source
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

At tt the clock delivered 34 fC on its rising edge (41 fJ as a real driver
draws it), but the ideal source's net energy was 7.6 fJ per cycle. About
33 fJ per decision went uncounted, so a cell drawing 420 fJ would read 387 fJ.

energy_fj now adds vdd times the charge that the clock source delivers on its
rising edges.

The decision bench counts the clock charge on rising edges. The hand check of
the clock energy term against the bench figure misses its 10% band (80.8 fJ
from the full oxide and overlap capacitance against 57.3 fJ from the bench at
tt on the compact cut, and 114.2 against 81.2 fJ with the reset fix's eight
more precharge gates at bb16fe0) and is a listed miss (``clock_energy`` in
tests/misses), so the case stays open. Up to ea6c0a7 the check stopped earlier
than the miss said, on the error lines of the decision bench's drop measures,
which fail in every good run. It now lets through only the measures that the
decision bench's may_fail lists, and reaches the comparison.

DR-11 The tables stopped short of the switches' source voltage
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The Ms switches of the modified latch sit at VSB up to about 0.5 V in phase 1.
With the grid ending at 0.3 V, a clamped lookup overstated the switch current
1.9 times (about 30 mV of threshold), which is the whole tolerance of the Vx
and Vy test.

The VSB grid now reaches 0.6 V, and a lookup outside the grid is an error
rather than a clamp.

The tables are built to VSB 0.6 V, and the table tests look up a point just
past each edge of the grid (VGS, VDS and VSB, low and high) and expect an
error. The Vx and Vy test against ngspice DC comes with the model and stays
open as ``hacora:model:vx_vy_curve``.

DR-12 Rebuilt views compared a file with itself
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``make size`` and ``make views`` wrote the committed netlist and LEF paths, so
in CI [[rebuilt]] compared each file with itself. The datasheet also needed
the sign-off report, whose folder is emptied at the start of each run.

Every step now writes under build/, the committed copies change only through
``make update-views``, and the datasheet is made after sign-off.

The committed views are refreshed only by
``make update-views`` and held by signoff's [[rebuilt]] entries. The datasheet
is not built yet (``hacora:views:datasheet``).

Second review
-------------

R2-1 Reset and latch noise are missing from the noise bench
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The noise bench injects only the input pairs and tails, so the kT/C noise of
the reset switches and the noise of the second stage never reach the S-curve,
although the model counts both. With 5 fF on each first-stage node and a
first-stage gain of 4, the reset noise is 1.29 mV differential, or 0.32 mV at
the input. A bench reading of 0.75 mV then passes the 0.8 mV row while the
true figure is 0.82 mV before any latch noise. The equal-noise study is skewed
the same way towards the cell with the noisier latch.

Severity is high, because like DR-03 it lets the binding noise row pass a cell
that misses it.

The rule is that the noise bench must also inject second-stage and latch noise
and a fresh kT/C sample on each reset node each cycle, held to the same limit.

Fixed. The bench injects MR and latch noise as currents at the outputs, with
the drain current densities of a second static point (DR-21). The kT/C of fn,
fp, qn and qp, sized from each node's capacitance in the netlist under test,
is referred to the input as a fresh Gaussian value every cycle, and each
output gets a fresh kT/C charge at the end of every reset.
``tests/noise_test.tcl`` checks a kT/C term, a reset charge, the amplitude of
a voltage and of an output source, and the referral of a synthetic static case
against worked figures, and ``make noise-static`` holds both static points'
sources to .noise. The output charge lands while MR still holds the outputs,
and it changed no decision at fs (doc/noise.md).

R2-2 Invalid logic levels count as correct
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The decision bench asked only that the outputs come back within 0.1 vdd of
each other, so a reset that leaves both at 0.6 V (or both at 1.2 V) read as
correct, and SAR logic that watches for either output going high would fire in
reset. In evaluation, outp at 1.2 V with outn stuck at 0.6 V, or outp at 0.7 V
with outn at 0 V, holds vdd/2 of difference until the falling edge and also
passed. This is most likely at vicm 0.5 or 0.9 V, where the weak pair's
second-stage devices may still fight the latch.

Severity is medium, because like DR-09 it is a gap in the decision measure that
reads a bad cycle as correct.

Fixed. The winner must be above 0.9 vdd and the loser below 0.1 vdd at the
falling edge, and both outputs must be below 0.1 vdd before the next rising
edge.

The decision bench has a case for each (both outputs mid-rail in reset, a weak
winner and a weak loser), each of which must give ``correct = 0``.

R2-3 Memory of the previous decision hides noise
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Suppose incomplete reset favours the previous decision by 0.5 mV at the input
and the true noise is 1.0 mV. The decision row still passes, because the
alternating 1 mV input leaves 0.5 mV. In the S-curve the decisions at one level
follow each other, so at vid 1 mV a high follows a high with probability 0.93
and a low with 0.69, which settles at 0.91 against 0.84 for noise alone. The
fit then reads about 0.74 mV and passes the 0.8 mV row. Nothing in the model
bounds this, and the least-energy search favours small reset switches.

Severity is high, because like DR-03 it lets the binding noise row pass a cell
that misses it.

The rule is that an uncounted cycle with a large input of alternating sign
precedes each counted S-curve decision. The noise line of the CI budget must
allow for the extra cycles.

Fixed in a different way, which the later review allows (DR-16). The levels
follow a shuffled order, so the decision before any level is high about as
often as low, and the fit has one sigma and two means split by that decision.
An uncounted cycle would have doubled the run time. The bench prints the split
as ``hysteresis_mv``. The probit tests cover the split.

R2-4 The crossings skip 1.26 V and hot noise
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The operating range reaches 1.26 V and 125 C, but every supply crossing is at
1.14 V and only the decision bench runs. At fs, -40 C and vicm 0.5 V the nfet
pair's current is set by vicm while its nodes start at vdd. At the plan's rate
of 0.4 V in 2.0 ns, starting from 1.26 V instead of 1.14 V delays the devices
they drive by 0.6 ns, against the specification's 1.6 ns limit. A cell with
0.75 mV of noise at 27 C reaches about 0.86 mV at 125 C from thermal noise
alone (a factor of sqrt(398/300)).

Severity is high, because like DR-05 it leaves part of the operating range
where a cell can fail unsimulated.

The rule is that the crossings add ss, fs and sf at -40 C and 1.26 V and ff at
125 C and 1.26 V, and run the noise bench at 125 C.

The decision bench ran once at every crossing of process, -40 and 125 C and
1.14 and 1.26 V on the extracted cell of 5983da3 (DR-05). Every point at
1.26 V passes except fs at 125 C and vicm 0.5 V, whose odd cycles decide in
1.65 ns. In this cell the pfet pair carries vicm 0.5 V, so the high supply is
not the slow end there, and the cold 1.14 V points fail instead
(``hacora:crossings:cold_low_supply``).

The noise bench ran once at 125 C on the same cell (``signoff sim
signoff/double_tail.toml noise --corner tt --at temp=125`` and the same at
ff). It read 0.405 mV at tt and 0.427 mV at ff, within the 0.8 mV row
(doc/noise.md).

``make crossings`` at c8c2d4a, on the cell with the reset fix, passes every
1.26 V point, fs at 125 C and vicm 0.5 V included (1.528 ns), and reads
0.372 mV at tt and 0.413 mV at ff at 125 C. At 33e1333, with MR and latch
noise at the outputs, it reads 0.389 and 0.392 mV there.

Third review
------------

DR-13 The noise bench takes CI past 60 minutes on 2 cores
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

On a schematic double tail at tt, 200 cycles with 37 ps trrandom sources took
21 s with the two input sources and 62 to 85 s with sources on the tails, fn,
fp and the outputs, because every trrandom step is a breakpoint. At 1,800
cycles per corner the sources the plan asked for needed 560 to 770 s, and CI
about 69 minutes on 2 cores. A per-cycle kT/C source on a reset node also
stopped ngspice with "timestep too small".

Severity is high, because CI could not finish within its bound.

Fixed. The tails and Mx are referred to the two input pins through the
static case's gain, the white steps are 137 ps long and sit 0.5 ps off the
25 ps grid of the other edges, the first-stage reset samples ride on the level
sources, and the S-curve uses the natural previous decision, so 916 cycles
serve 915 counted decisions. MR and the latch came back as four noise currents
at the outputs on the same step (DR-21), with the output reset charges on one
piecewise-linear source per output. One extracted corner takes about four
minutes of wall time on one core (219 to 232 s at 33e1333 in a CI run on six
cores, against 197 s at fs with the inputs' sources alone at ea6c0a7,
doc/noise.md).

Covered by the timed extracted corner and by one CI run on a clean clone under
``taskset -c 0,1`` (17 min 4 s at d57a608, DR-07).

DR-16 Hysteresis makes the noise row read high
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Decisions that follow mixed histories form two probit curves offset by the
hysteresis h, and one fitted probit reads sqrt(sigma^2 + (h/2)^2). With the
0.82 mV of the first floor plan at ss, a true 0.69 mV reads 0.804 mV and fails
the row,
and the model, which has no hysteresis term, would be compared with an unlike
figure.

Severity is medium, because it fails a cell that meets the row rather than
passing one that misses it.

Fixed. The fit has one sigma and two means, split by the preceding decision,
and prints the split as ``hysteresis_mv``.

Covered by ``tests/noise_test.tcl``, which reads back synthetic counts with a
known sigma, mean and split (both signs of each) within 5%, and reads 0.69 mV
from the case above where one probit would read 0.80 mV.

DR-14 The wiring estimate is three times low for dense routing
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

A 20 um by 0.14 um metal 2 wire over metal 1 beside a neighbour at minimum
spacing extracts 4.62 fF, against about 1.5 fF from area and fringe alone. An
estimate that counts only area and fringe would put a compact cell's wiring
far below its extraction, and the sizing would balance rows on the wrong
figure.

Severity is high, because the sizing's least margin rests on it.

Fixed. hacora/wiring.tcl follows Magic's extraction rules with the values of
the kit's tech file: area to the nearest shape below, sidewall coupling to the
nearest neighbour within the halo, fringe with its shielding, and the n-well
as a node (doc/wiring.md). The floor plan writes each net's estimate to
build/layout/CELL.wiring. Our Magic extracts the lone wire at 1.570 fF, the
value of area and fringe on every side, and not at the 1.41 fF that the
review quotes, so that figure is not a test case.

Covered by ``tests/wiring_test.tcl`` (hand figures, and small structures
extracted by Magic, each net held to 1%, the worst 0.07% off in ``make test``
at 5983da3) and by ``tests/wiring_cell.tcl`` after sign-off, which holds every
net of the cell within the bound of ``hacora::wiring::compare``, 0.85 to 1.15
of the extracted netlist (inp the worst at 0.932 at 5983da3).

DR-15 An A B B A D order cannot be mirrored
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

In D A B B A D the vertical mirror maps A onto A, so inp and fn would be their
own mirror images and fn could never be the reflection of fp.

Severity is medium.

The built rows already used orders that the mirror maps from A to B. The
plan's mirror check refuses a design in which a row is neither its own image
nor the image of another row, and names the row.

Covered by ``tests/plan_test.tcl`` (a design whose rows do not mirror), and by
the symmetry part of the layout check after sign-off.

DR-17 A per-element symmetry bound passes an offset of about 1 mV
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

A node with 4 fF to the substrate and four couplings, each 0.02 fF heavier
than its mirror's, passes a 2% bound per element while it is 0.16 fF heavier
in all, which is 0.76 to 0.95 mV of offset.

Severity is medium.

Fixed. The symmetry part of the layout check bounds each mirror pair's total
(wiring and junctions) within 0.02 fF and each coupling from a first-stage
node to an output within 0.01 fF (doc/layout_check.md).

Covered by ``tests/layout_check_test.py`` (each bound just past, in both
orders) and by the check on the extracted cell after sign-off. There every
item but the outputs' total gates ``make test``, and that total is a listed
miss (``layout_symmetry_double_tail_outputs``) while it differs by more than
the bound (see R4-1).

Fourth review
-------------

One fresh reviewer read the requirements of the compact layout and our
proposed change to the plan: metal 4 spines over the rows, split rows, one leaf
per finger drawing, a layout check that finds input rows by connectivity, a
plan that returns every rectangle, and a latch half across the n-well edge. It
built DRC and extraction cases in Magic for R4-1, R4-2, R4-3 and R4-5, worked
R4-4 out from the design file, and reasoned R4-6 to R4-8.

R4-1 Pairs that cross the axis cannot be mirror images
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

fn and fp, qn and qp, and the outputs have pins in both halves, so their
tracks must cross the axis, and two mirror images cannot both cross it on one
layer at one height. In one channel with spines at plus and minus 2.52 um the
reviewer extracted fn to outn at 0.233 fF against 0.342 fF for fp to outp.

Severity is high, because it is an offset the check must catch.

Partly fixed. A pair that crosses takes two levels between supply shields,
alternates which net is lower from one of its crossings to the next, and the
stubs of both nets run to both levels, so each net sees the same stubs. The
two spines of a pair run over the same height, a pair whose tracks only come
near the axis shares one level, and each track ends only as far past its pins
as its via needs. On the extracted cell every coupling pair is within its
bound, and all totals but the outputs' are within 0.02 fF (doc/layout.md).

Covered by the symmetry part of the layout check after sign-off. The
outputs' total (0.0508 fF at 5983da3) is a listed miss and the pending row
``hacora:layout:symmetry`` until it meets the bound, and every other item
gates.

R4-2 Via 3 does not fit a 0.6 um pitch
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Magic needs a 0.33 um metal 4 pad on via 3 and 0.03 um of metal 3 past it
along one axis. At 0.6 um the reviewer's structure failed met4.2 and met3.2,
and at 0.63 um it was clean.

Severity is high, because the cell would fail DRC.

Fixed. Spines stand 0.63 um apart, metal 3 runs 0.19 um past a via 3 at a
track's end, the packing keeps 0.3 um between track ends as drawn, and short
tracks and spines grow to the metal 3 and metal 4 area rules.

Covered by DRC in sign-off.

R4-3 The clkb spine on the axis couples to the outputs
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

A clkb spine on the axis crossing the output tracks gave 0.41 fF to each
output, and one metal 4 crossing over metal 3 is about 0.05 to 0.06 fF.

Severity is medium, because clkb switches every cycle.

Open. clkb's spines stand at plus and minus 0.945 um, and its couplings to
the outputs are equal on both sides but not small (1.18 fF each on the
estimate). Keeping clkb off the output channels needs a floor plan that puts
the clock inverter next to the rows it drives and away from the latch, which
the sizing's re-plan can take up.

R4-4 Splitting rows can break the mirror
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

A cut must fall on a contact whose net is its own mirror image. Cutting the
first cut's second-stage row four fingers from the axis puts outn and outp on
the axis.

Severity is medium.

Fixed by the choice of rows. Each split row of the design is its own mirror
image, which the plan's mirror check confirms on every build.

R4-5 An estimate from .mag shapes misses 15%
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Magic stores contacts as their own types, abutting leaves draw shared columns
twice, and Magic couples only to the nearest facing edge, so a sum over every
neighbour overcounts.

Severity is medium.

Fixed. The estimate merges each net's shapes on each layer, counts a contact
as the layers it joins, and couples each stretch of edge to its nearest
neighbour only.

Covered by ``tests/wiring_test.tcl`` and ``tests/wiring_cell.tcl``.

R4-6 The dummy rule can be fooled
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

A strip that ends in a rail-tied device passes even when a finger of another
role stands between that device and the pair.

Severity is medium.

Fixed. The check reads the devices right beside the outermost input devices.
The dummy's width and length against the pair's are not checked, which
doc/layout_check.md says.

Covered by ``tests/layout_check_test.py`` (a plain finger between the dummy
and the pair, which a check of the strip's ends passes).

R4-7 A latch half across the n-well edge opens the n-well ring
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

We had proposed to leave the latch pfets outside the n-tap ring. The reviewer
showed that the joined gates can instead hop the ring on metal 2 and keep it
closed.

Severity is medium.

Open. The latch half leaf with both devices is not built. The latch nfet and
pfet stay in separate, adjacent rows on the shared finger drawings, and
``hacora:leaf:latch_half`` stays pending.

R4-8 Metal 4 spines and ports
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The plan named metal 1 to 3 for wiring, and metal 4 in the cell blocks a
parent's metal 4 straps.

Severity is low.

Recorded. The spines and the signal ports are on metal 4, which doc/layout.md
states and Magic's LEF carries as pins and obstruction.

Fifth review
------------

After the compact cut, runs of our own showed that its floor-plan style cannot
carry the energy row, that the cell remembers its last decision at 125 C and
1.14 V and after large residues, and that the offset row has no margin in the
population. The plan changed (Wiring budget, Reset and memory, Offset margin,
the noise sources at the outputs, the full crossings). One fresh reviewer
read the requirements and the changed plan and raised DR-18 to DR-22. DR-19
is entered here with the reset fix and DR-21 with the noise sources at the
outputs. DR-18, DR-20 and DR-22 belong to the low-capacitance floor plan and
enter this page with that work.

DR-19 A five-time-constant reset check rejects the fix that works
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

A reset check that counts the precharge's time constants, g/C on fn and fp,
and asks for five, rejects the four-finger cut that measured 0.16 to
0.23 mV of hysteresis after 100 mV cycles, because the added fingers bring
their own drains to fn and fp and the count stays under 4.8. The check also
needed tables at 125 C that CI did not build, and it left out sf, the slow
pfet corner.

Severity is high, because the sizing would reject the cells that meet the
target.

Partly fixed. The reset is mended and measured, so the threshold has a cell to
be calibrated on. With the offset bench's large cycles at 300 mV, four fingers
a side still left 0.396 mV at ss and 0.366 mV at fs (125 C, 1.14 V, vicm
0.5 V) on the extracted netlist with devices added, so the cell has six a side
("double_tail first-cut sizing", Reset). The check's threshold, sf beside ss
and fs, and the tables at 125 C come with the sizing (``hacora:sizing``).

Covered by ``make crossings`` at c8c2d4a, whose offset bench with no mismatch
read the hysteresis that the check will be calibrated on:

=====  ==========  ==========  ==========
vicm   ss          sf          fs
=====  ==========  ==========  ==========
0.5 V  0.073 mV    0.015 mV    0.117 mV
0.7 V  0.059 mV    0.029 mV    0.029 mV
0.9 V  0.073 mV    0.029 mV    0.044 mV
=====  ==========  ==========  ==========

All at 125 C and 1.14 V, against the cell's target of 0.25 mV. The same cell
read at most 0.015 mV at the five corners at 27 C and 1.2 V (doc/offset.md).

DR-21 The output noise sources were sized at one bias and checked at another
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

At the reset level the latch nfets are off and MR sits at zero drain voltage,
where its noise is 1.5 to 2 times the saturated figure, while the output check
holds the outputs at 0.4 to 0.7 V. A bench built as first written fails the
10% check there, or passes only with sources sized at a point the plan did not
name.

Severity is medium.

Fixed. A noiseless cycle at zero input finds where the outputs pass when fn
and fp cross vdd/2, and a second static point holds them there. MR's and the
latch's drain current densities come from a .noise run at that point with the
devices' source nodes held as well, and the output check runs there with
those nodes free (doc/noise.md). At 33e1333 the outputs of that point sit at
0.391 V (sf) to 0.646 V (fs) on the extracted cell and at 0.450 V on the
schematic at tt.

Covered by ``make noise-static`` in ``make test``, whose output check read
8.00e-8 against 8.49e-8 (ratio 0.942) at 33e1333 beside the first-stage
check's 0.946, by the fault ``output_source_on_fn``, which puts the outp
side's sources on fn and reads 0.682, and by the noise row at five corners
(0.241 to 0.294 mV, doc/noise.md).

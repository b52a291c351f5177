Design review
=============

The plan in "Comparator architecture" has been read by two reviews. The first
is "Design review of the comparator architecture". It raised twelve findings
(DR-01 to DR-12), and the plan now carries the fix for each. A second review
read the plan and the specification without simulating and raised four more
cases, which we call R2-1 to R2-4.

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
DR-03  high      later work (``hacora:noise:static_case``,
                 ``double_tail:spec:noise``)
DR-04  high      later work (``hacora:noise:static_case``,
                 ``double_tail:spec:noise``)
DR-05  high      later work (``hacora:crossings:decision``)
DR-06  high      later work (``hacora:sizing``)
DR-07  high      one CI run under ``taskset -c 0,1``
DR-08  medium    later work (``double_tail:spec:offset``, ``hacora:mc:500``)
DR-09  medium    decision bench cases
DR-10  medium    hand check of the clock energy term against the bench
DR-11  medium    table lookups just past each grid edge; later work
                 (``hacora:model:vx_vy_curve``)
DR-12  medium    signoff's [[rebuilt]] entries
R2-1   high      not built yet (``double_tail:spec:noise``)
R2-2   medium    fixed, decision bench cases
R2-3   high      not built yet (``double_tail:spec:noise``)
R2-4   high      not built yet (``hacora:crossings:high_supply``,
                 ``hacora:crossings:hot_noise``)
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

It is covered in the first cut by signoff's common_mode row at all five
corners. The sizing's corner order comes with the sizing and stays open as
``hacora:sizing``.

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

The noise bench and its static case are not built yet. The static case in
``make test`` and the noise bench will cover this finding, which stays open as
``hacora:noise:static_case`` and ``double_tail:spec:noise``.

DR-04 trnoise does not repeat under a fixed seed
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With ``.options seed=7`` a 1 mV trnoise source gave 0.816, 0.840 and 0.839 mV
rms in three runs, while a trrandom source gave 1.030 mV each time. The noise
figures would move on landings that change nothing. A trnoise step of 40 or
50 ps also stopped ngspice with "timestep too small" against the 50 ps clock
edges.

The bench uses trrandom Gaussian sources with a 37 ps step, steps the S-curve
levels inside one transient, and the README notes the substitution.

This is not built yet. Two runs of the noise bench at tt that must give the
same sigma_mv, and the noise bench at all five corners, will cover it. It
stays open under the same rows as DR-03.

DR-05 Crossings at the nominal common mode pass where the cell breaks
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

At ss and vicm 0.5 V the pair current drops from 4.9 uA at 27 C to 1.16 uA at
-40 C, but at vicm 0.7 V only from 96 to 79 uA, so a crossing at the nominal
common mode passes. The res and cap settings do not move the extracted wiring,
so the passives crossing tested nothing.

Every crossing now runs at vicm 0.5, 0.7 and 0.9 V, slow and cold also at
1.14 V. The passives crossing scales the extracted wiring capacitance by plus
and minus 19% on a copy of the netlist ("Comparator architecture", Studies).

``make crossings`` with its result recorded will cover it. It has not been run
and stays open as ``hacora:crossings:decision``.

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
and must stay under 50 minutes.

DR-08 The offset split leaves no margin
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

A split of 4.5 mV from the pairs and 3.5 mV from the second stage gives
5.70 mV, above the 5.22 mV that a 15% margin allows. With 40 samples a true
5.70 mV reads above the specification's 6 mV for about one seed set in three.

The split is now 4.0 mV and 2.6 mV (4.8 mV in all), with about 4 um2 of gate
per side for each pair, and the sizing aims at 4.9 mV (a 22% margin).

The offset row at tt with 40 samples and ``make mc`` with 500 will cover it.
Neither exists yet, and the finding stays open as ``double_tail:spec:offset``
and ``hacora:mc:500``.

DR-09 A failed measure keeps its previous value
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

In ngspice 45 a ``meas`` that finds nothing leaves its vector at the previous
value and still exits 0. A late or unreset cycle can inherit a good time (a
small deck showed 1.05 ns carried over) and read as a pass.

Each cycle of the decision bench has its own measure names, preset to the clock
period and to wrong before they run. The noise bench fails on any "failed" or
"Error" line and on fewer than 900 counted decisions.

The decision bench is built in the first cut, with bench cases for a late
decision, an unreset output and a wrong sense, each of which must give
``correct = 0``. The noise bench half comes with the noise bench and stays
open under the same rows as DR-03.

DR-10 The clock's energy is returned to an ideal source
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

At tt the clock delivered 34 fC on its rising edge (41 fJ as a real driver
draws it), but the ideal source's net energy was 7.6 fJ per cycle. About
33 fJ per decision went uncounted, so a cell drawing 420 fJ would read 387 fJ.

energy_fj now adds vdd times the charge that the clock source delivers on its
rising edges.

The decision bench counts the clock charge on rising edges in the first cut,
and the clock energy term has a hand check against the bench figure.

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

In the first cut the committed views are refreshed only by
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

Not built yet. The rule stands in the reason of the pending row
``double_tail:spec:noise``, which stays open until the noise bench exists.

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

Not built yet. The rule stands in the reason of the pending row
``double_tail:spec:noise``.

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

We ran the shortest simulation of the first case, the extracted decision
bench of the first cut at fs, -40 C and vicm 0.5 V. It took 1.24 ns at
1.26 V and 1.62 ns at 1.14 V, where it misses. In this cell the pfet pair
carries vicm 0.5 V, so the high supply is not the slow end there, but the
low-supply point fails and the other corners were not run. The hot-noise
case needs the noise bench.

Not built yet. It stays open as ``hacora:crossings:high_supply`` and
``hacora:crossings:hot_noise``, and the failing point is named in
``hacora:crossings:decision``.

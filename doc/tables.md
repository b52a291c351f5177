# Device tables

Hacora's model and sizing read every device figure from tables that
hacora/tables.tcl builds from ngspice runs, never from hand formulas. `make
tables` writes them to build/tables/, and CI rebuilds them before the tests.

## Sweeps

Each table holds one geometry of one device at one corner. The geometries are
sky130_fd_pr__nfet_01v8_lvt and sky130_fd_pr__pfet_01v8_lvt at every finger
width that a leaf of cells/units.tcl draws (1 and 2 um for both) and at L of
0.35, 0.5, 0.7 and 1.0 um, which gives 16 geometries. The device carries the
leaf's own drain and source diffusion (half a contact column on each side, so
0.14 um times W of area and W plus 0.28 um of perimeter), because the models
are binned by W and L and a table scaled from another width would be wrong.

| grid | values |
|---|---|
| corner | tt, ss, ff, sf, fs at 27 C |
| VGS | 0 to 1.2 V in 10 mV steps (121 points) |
| VDS | 0.05, 0.1, 0.2, 0.4, 0.6, 0.9, 1.2 V |
| VSB | 0, 0.1, 0.2, 0.3, 0.45, 0.6 V |

For a pfet the table gives the magnitudes. The gate and drain sit below the
source by VGS and VDS and the bulk sits above it by VSB, and id is the
magnitude of the drain current.

All 16 geometries sit in one circuit, so one ngspice run serves a corner and
the model library is read once. Every run uses the kit's compatibility mode
(ngbehavior=hsa) and skips the model check, as the sign-off benches do. At every bias point the run does a DC
operating point, an AC analysis at 1 MHz and 100 MHz and a noise analysis at
1 GHz. Each analysis saves only the vectors that are written out, because
ngspice otherwise spends most of the run building the vectors of every node.

## Columns

| column | unit | source |
|---|---|---|
| id | A | drain current of the operating point |
| gm, gds, gmb | S | operating point of the model |
| cgg | F | imaginary part of the gate current with the gate driven, at 100 MHz |
| cgd | F | gate current with the drain driven in quadrature, at 100 MHz |
| cgs | F | cgg less cgd and the model's gate-bulk capacitance |
| cdd | F | change of the in-phase drain current between 1 MHz and 100 MHz |
| cbd | F | drain-bulk junction capacitance of the operating point |
| sid | A2/Hz | drain current noise density at 1 GHz |

The capacitances come from the AC currents and not from the operating point
because the AC currents hold every charge of the model, the overlaps
included. sid is the whole noise of the device seen in its drain current with
every terminal held by an ideal source. It contains the channel thermal noise,
the noise of the series and body resistances and the flicker noise, which is
negligible at 1 GHz. Below about 0.1 nA the resistance noise is larger than
the channel noise (about 4.5 times at 20 pA for the 2 by 0.35 um nfet at tt),
so sid there is not a shot-noise figure.

## Mismatch

A second run per geometry holds 200 pairs of the device at the tt_mm corner,
where the library draws a fresh threshold shift for every instance. The seed
is 4000 plus the geometry's index in the list above, so the draw repeats. Each
pair is swept from VGS 0 to 1.2 V in 5 mV steps at VDS 0.6 V and VSB 0, and
the gate voltage difference at equal drain current is read at 0.5, 2 and
8 uA per um of width. The table gives the mean and sigma of that difference
and the mean gm/ID at each current.

The Pelgrom coefficients are a straight-line fit of sigma squared against
(ID/gm) squared, so the intercept gives A_vt and the slope A_beta. A_beta is
signed and is negative where sigma falls with current.

| device | W (um) | L (um) | A_vt (mV um) | A_beta (% um) | sigma at 0.5, 2, 8 uA/um (mV) |
|---|---|---|---|---|---|
| nfet | 1 | 0.35 | 7.27 | -1.09 | 12.27, 12.25, 12.20 |
| nfet | 1 | 0.5 | 7.88 | -0.75 | 11.14, 11.12, 11.10 |
| nfet | 1 | 0.7 | 7.34 | 0.52 | 8.78, 8.78, 8.80 |
| nfet | 1 | 1.0 | 7.84 | 0.88 | 7.85, 7.86, 7.93 |
| nfet | 2 | 0.35 | 7.33 | -0.57 | 8.75, 8.75, 8.74 |
| nfet | 2 | 0.5 | 7.37 | 0.67 | 7.38, 7.38, 7.40 |
| nfet | 2 | 0.7 | 7.26 | 0.74 | 6.15, 6.15, 6.18 |
| nfet | 2 | 1.0 | 6.84 | 0.80 | 4.85, 4.85, 4.89 |
| pfet | 1 | 0.35 | 13.67 | -4.13 | 22.71, 21.49, 18.94 |
| pfet | 1 | 0.5 | 13.98 | -3.98 | 19.50, 18.15, 15.63 |
| pfet | 1 | 0.7 | 11.91 | -3.09 | 14.11, 12.97, 11.15 |
| pfet | 1 | 1.0 | 13.18 | -3.05 | 13.14, 11.90, 10.25 |
| pfet | 2 | 0.35 | 14.01 | -4.22 | 16.44, 15.59, 13.80 |
| pfet | 2 | 0.5 | 13.90 | -3.87 | 13.72, 12.97, 11.51 |
| pfet | 2 | 0.7 | 13.33 | -3.29 | 11.18, 10.49, 9.34 |
| pfet | 2 | 1.0 | 13.05 | -2.77 | 9.22, 8.56, 7.69 |

The sigma of one table carries a sampling error of about 5%, so the
geometries scatter. The nfet A_vt lies between 6.84 and 7.88 mV um, against
the library's own threshold mismatch of 5.456 mV um per device (7.72 mV um
for a pair). The 2 by 0.35 um nfet gives 6.19 mV for a 4 by 0.35 um pair,
against the 6.8 mV of the exploratory run in "Comparator architecture",
Budgets. The pfet does not follow a threshold-only model. Its sigma is 0.77
to 0.9 times the library's 15.4 mV um for a pair in weak inversion and falls
by another 15 to 20% at 8 uA/um, so the offset model should read the pfet
sigma at its operating current rather than from A_vt alone.

## Lookup

`hacora::tables::load` reads one table and checks its header, its row count,
the grid order and every number. `hacora::tables::at` interpolates any column
at a bias point, cubic along VGS and quadratic along VDS and VSB, with the
third node on the side nearer the point. id, gm, gds, gmb and sid are
interpolated on a log scale where all the nodes are positive. A point outside
the grid is an error. `hacora::tables::vgs_for_gm_id` returns the VGS and the
current per um of width at a given gm/ID, searching down from the top of the
grid so that it finds the strong-inversion solution where leakage makes gm/ID
fall again near VGS 0.

One lookup of two columns takes 50 to 100 us in tclsh on the build machine
(Tcl `time` over 2000 lookups). That is about ten times the 7 to 9 us per
lookup behind the search time in "Design review of the comparator
architecture" (the finding on the exhaustive sizing search), so the sizing
must count its lookups.

## Figures

`make tables` draws one gnuplot figure per device and corner in
build/tables/plots/, with gm/ID against id/W and fT against gm/ID for every
geometry at VDS 0.6 V and VSB 0.

The table below gives the 2 by 0.35 um devices at VDS 0.6 V and VSB 0, from
the `make tables` run of the change that added this note.

| device | corner | gm/ID at VGS 0.5 V (1/V) | id/W at VGS 0.5 V (uA/um) | gm/ID at VGS 0.7 V (1/V) | id/W at VGS 0.7 V (uA/um) |
|---|---|---|---|---|---|
| nfet | tt | 22.48 | 0.366 | 10.79 | 10.90 |
| nfet | ss | 23.36 | 0.183 | 12.37 | 7.50 |
| nfet | ff | 21.42 | 0.709 | 9.45 | 15.16 |
| nfet | sf | 20.75 | 0.912 | 8.84 | 16.36 |
| nfet | fs | 23.79 | 0.138 | 13.28 | 6.60 |
| pfet | tt | 7.55 | 3.43 | 4.66 | 11.03 |
| pfet | ss | 10.68 | 1.34 | 6.00 | 6.61 |
| pfet | ff | 5.58 | 6.56 | 3.80 | 16.19 |
| pfet | sf | 12.53 | 0.78 | 6.96 | 5.15 |
| pfet | fs | 4.88 | 7.93 | 3.47 | 17.79 |

## Rebuilding

`make tables` runs the five corner sweeps and the 16 mismatch runs in
parallel, one ngspice thread each, and then draws the figures and prints the
Pelgrom coefficients of every geometry. It prints its wall time and the
processor time of all its children. On the build machine (8
cores) it took 28 to 44 s of wall time and 206 to 254 processor seconds, and
under `taskset -c 0,1` 98 to 114 s and 189 to 219 processor seconds. The
two-core figure is within the 4 core-minutes that "Comparator architecture",
Budgets, gives the tables. With eight runs at once each run is slower, and
several eight-core runs went past 240 processor seconds. A sweep takes about
18 processor seconds and a mismatch run about 6, of which reading the model
library is about 4.

## Tests

tests/tables_test.tcl checks the tables against their own sources.

- A point between grid nodes (nfet 2 by 0.35 um at tt, pfet 1 by 0.5 um at
  ss) against a separate deck of the same device with its own drive of each
  terminal. id must agree within 1%, gm within 2% and the other columns
  within 3 to 5%. cbd is checked at VGS 0, where the drain-bulk capacitance
  of a bulk-driven AC run is almost all junction, within 5%.
- gm/ID at VGS 0.125 V against 1/(n UT), with n from the slope of id between
  the nodes at 0.10 and 0.15 V, within 3%.
- A_vt of the 2 by 0.35 um nfet against the exploratory 6.8 mV (within 20%)
  and against the library's coefficient (within 15%).
- A lookup just past each edge of the grid fails, the edges themselves pass.
- A missing, short, garbled or misordered table fails, as does a table of
  another corner and a missing or garbled mismatch table.
- The gm/ID search on synthetic tables whose greatest gm/ID lies at the
  bottom of the grid and in its middle.
- The crossing search of the mismatch runs on a synthetic curve of 1, 10
  and 100 nA. A current at the last point and just past the first point is
  found, and a current just past the last point, one at the first point and
  a curve with a zero current before the crossing are refused, each with its
  own message.

tests/spec_test.tcl reads the locked specification and checks that the
reader refuses a missing or garbled file, an unknown row or key, a row
without a figure or limit, a limit that is not a number and the kit nokit.
Hacora also refuses an unset or empty PDK_ROOT, to which the Makefile gives
its default.

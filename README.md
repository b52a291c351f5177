# Hacora

Hacora sizes, draws and signs off dynamic latched comparators for a SAR ADC on
SKY130 at a 1.2 V supply, with sky130_fd_pr__nfet_01v8_lvt and
sky130_fd_pr__pfet_01v8_lvt devices (L of at least 0.35 um) and the models of
libs.tech/combined/sky130.lib.spice. The first block is `double_tail`, a
double-tail comparator with a complementary first stage. Its finger counts
are a first cut (doc/sizing/double_tail.md) that Hacora's sizing will replace.
The second block, `modified_latch`, is not built yet.

## Commands

| command | what it does |
|---|---|
| `make` | installs missing Debian packages, builds the device tables, writes the netlist, tiles the layout and writes GDS, LEF and the wiring estimate under build/ |
| `make tables` | runs the ngspice sweeps and mismatch runs of every leaf geometry and writes the tables and their figures to build/tables/ (doc/tables.md), printing its time |
| `make test` | builds the tables, then runs the unit tests, the bench cases and `signoff run` on every cell, and is what CI runs through .ci/run |
| `make mc` | runs the offset bench over 500 mismatch samples at tt, outside CI, and writes build/mc/double_tail.md with a histogram (doc/offset.md). signoff takes every core it may use, so run it under taskset on a shared machine |
| `make crossings` | runs the decision bench at every crossing of process, temperature, supply and common mode, with the wiring scaled by 0.81 and 1.19 at tt and ss, the offset bench at the hot low-supply crossings and the noise bench at 125 C, outside CI, and writes doc/crossings.md. Run it under taskset on a shared machine too |
| `make noise-static` | holds the schematic at the noise bench's two static points at tt and checks the input and the output noise sources against .noise there (doc/noise.md). `make test` runs it |
| `make check-layout` | checks build/gds/double_tail.gds for one closed substrate ring round every device, the input rows of the design file and a dummy beside each end of every input row (doc/layout_check.md) |
| `make update-views` | copies the built netlist and LEF over the committed ones in netlist/ and lef/ |

## Tools

The flow needs Magic, Netgen, ngspice, KLayout, tclsh with tcllib, Python 3.11
or newer, gnuplot and the SKY130A PDK under PDK_ROOT. The Makefile gives
PDK_ROOT its default (/opt/pdk) and exports it, and Hacora's scripts refuse to
run without it.
`make` installs tcllib and gnuplot-nox with apt-get, without recommended
packages, when they are missing and stops when any other tool is absent.

Sign-off is the `signoff` command, which must be on the PATH. It judges the
extracted layout against the locked specification in signoff/CELL.limits.toml.
Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means
that every failing item is listed in signoff/pending with its reason, and
`make test` accepts it while the design is unfinished.

## Layout

Leaf cells under cells/ are drawn in Magic from paint, one finger each: an
nfet and a pfet finger at 1 um and at 2 um, a dummy of each polarity and a
ring segment of each kind. cells/units.tcl gives their geometry and the
drawing that serves each role of the design file. tests/leaf_pins.tcl checks
each leaf's pins and the pitch of its contact columns, and DRC is left to
sign-off, which judges every leaf as tiled in the cell. The floor plan,
hacora/plan.tcl, runs under tclsh: it places the rows of designs/CELL.tcl
mirror-symmetric about a vertical axis, assigns metal 2 stubs, metal 3 tracks
and metal 4 spines, and returns every rectangle with its net. hacora/layout.tcl
paints exactly that inside Magic. The plan's wiring estimate per net goes to
build/layout/CELL.wiring (doc/layout.md, doc/wiring.md).

## Benches

The benches under benches/ are ngspice decks that signoff runs on the
extracted cell (decision, offset, kickback). The noise bench is a signoff
command bench, `tclsh bin/hacora noise double_tail` (doc/noise.md). Its
sources are ngspice `trrandom` Gaussian sources rather than `trnoise`, because
trnoise does not repeat under a fixed seed in ngspice 45 and trrandom does.
The noise currents at the outputs are voltage-controlled current sources on a
unit trrandom voltage, because a trrandom current source in ngspice 45 keeps
its second value for the rest of the run.

## Test misses

tests/misses lists the test cases that fail today and why. They run and are
printed on every `make test` but do not fail it, and a listed case that starts
to pass fails until it is taken off the list.

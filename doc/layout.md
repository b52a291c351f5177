# Floor plan

The double tail is drawn as nine rows of abutted fingers, mirror-symmetric
about a vertical axis, inside a substrate ring. The rows, bottom to top, are
the design file's (designs/double_tail.tcl).

| row | fingers | contents |
|---|---|---|
| nfet_input_1, nfet_input_2 | 10 of 2 um each | nfet input pair, A A B B A A B B and B B A A B B A A, a dummy at each end |
| nfet_first | 16 of 1 um | Mx, nfet tail, qn and qp reset, clock inverter nfets |
| nfet_latch | 12 of 1 um | MR and the latch nfets |
| pfet_latch | 18 of 2 um | latch pfets and the second-stage tail |
| pfet_clock | 18 of 1 um | fn and fp precharge (six a side), clock inverter pfets |
| pfet_tail | 14 of 1 um | pfet tail |
| pfet_input_1, pfet_input_2 | 10 of 2 um each | pfet input pair, as the nfet pair |

Each input row is its own mirror image, and the two rows of a pair share one
centroid. The latch nfet and pfet rows are adjacent. The first pfet row stands
on the bottom of the n-tap ring, which closes round all pfet rows, and a row
of substrate taps runs under every nfet rail.

## Plan and painter

hacora/plan.tcl runs under tclsh. It places every finger, packs the tracks,
places the spines and returns every rectangle with its layer and net, every
leaf placement with the nets of its pins, the port labels and the outline.
hacora/layout.tcl paints that list inside Magic and writes the .mag, GDS and
LEF. `tclsh bin/hacora plan double_tail build/layout/double_tail.wiring`
writes the outline and, for every net, its wiring capacitance (doc/wiring.md)
and its wire length per layer.

| layer | use |
|---|---|
| metal 1 | contact columns and gate pads inside the leaves, rails |
| metal 2 | vertical stubs from each pin to its track |
| metal 3 | horizontal tracks in the channels between rows, supply shields |
| metal 4 | vertical spines over the rows, and the signal ports |

Metal 2 cannot cross a row, because the via 1 pads of the neighbouring gates
sit 0.315 um either side of every contact column. Spines are therefore on
metal 4, which the leaves leave free, and each stands where its tracks are
shortest. Spines and via 3 pads are on a 0.63 um pitch. The ports are on the
spines, so the LEF has metal 4 pins and obstruction, and a parent's metal 4
straps must keep clear of the cell.

## Symmetry

A pair of nets is drawn as mirror images wherever its tracks stay on their own
side of the axis. Some pairs must cross the axis (the input pairs, fn and fp,
qn and qp, and the cross-coupled outputs), and two mirror images cannot both
cross it on one layer. Such a pair takes two levels between supply shields,
the lower net alternates from one of its crossings to the next, the stubs of
both nets run to both levels, and the two spines of a pair cover the same
height. Every other shape of the plan has its exact mirror image, which
tests/plan_test.tcl checks, together with equal wire on every layer for the
two nets of each pair. For the pairs that cross, it checks instead that both
nets cross and have the same list of shape sizes (layer, width and height),
and it refuses any two nets whose shapes touch on one layer, which is how it
catches a crossing track moved onto its partner's level.

On the extracted cell of the run below, every coupling from a first-stage node
to an output agrees with its mirror within 0.0098 fF, and every pair's total
capacitance within 0.0161 fF, except the outputs, which differ by 0.051 fF
against the layout check's 0.02 fF. The difference is in their couplings to
t2 and to the vdd shields, which the two crossings of the outputs meet in
different surroundings. That one total is a listed miss
(layout_symmetry_double_tail_outputs) until it is closed, and every other
total and coupling gates `make test`.

## Results

All figures are from `signoff run signoff/double_tail.toml --only drc,lvs,pex,spec`
on this floor plan, and the first cut's from its last sign-off run before the
floor plan changed, at 27 C and vicm 0.7 V unless stated.

| figure | first cut | this floor plan |
|---|---|---|
| outline | 27.35 x 54.81 um | 14.68 x 57.79 um |
| area (bounding box with implants) | 1520 um2 | 866.5 um2 |
| energy at tt | 889 fJ | 767 fJ |
| decision at 1 mV, tt / ss / ff / sf / fs | 1.278 / 1.544 / 1.060 / 1.293 / 1.343 ns | 1.130 / 1.415 / 0.940 / 1.172 / 1.183 ns |
| common-mode points missed | ss at 0.5 and 0.6 V, sf at 0.5 V | ss at 0.5 V (1.69 ns) and 0.6 V (1.66 ns) |
| noise, worst corner (fs) | 0.757 mV | 0.748 mV |
| offset, 40 samples at tt | 5.34 mV | 4.82 mV |
| offset with no mismatch at tt | -0.227 mV | -0.146 mV |

The pfet_clock row grew from 10 to 18 fingers with the reset fix (six
precharge fingers a side, commit bb16fe0) and stays within the widest row, so
the outline and the area are unchanged. In the sign-off run of `make test` at
bb16fe0 the energy at tt is 861 fJ, the decisions at 1 mV take 1.183, 1.419,
0.988, 1.191 and 1.222 ns at tt, ss, ff, sf and fs, and the common-mode points
missed are ss at 0.5 V (1.669 ns) and 0.6 V (1.685 ns). The sizing note
("double_tail first-cut sizing", Reset) has the rest. The noise figures in the
table come from the bench that referred every source to the inputs. With MR
and latch noise at the outputs, the same layout reads 0.294 mV at fs, its
worst corner, in the sign-off run of `make test` at 33e1333 (doc/noise.md).

The input pairs have eight fingers on each side here against six in the first
cut. With six, the same floor plan gave 801 fJ and an offset of 6.35 mV over
40 samples, above the specification's 6 mV. Adding 3 fF or 6 fF to each output,
or 5 fF to fn and fp, in that run's extracted netlist moved the figure by less
than 3%, so the change came from the draw of mismatch samples, which follows
the device order of the extraction, and not from the wiring. Eight fingers
bring the pairs to 5.6 um2 of gate on each side.

The wiring, as the sum of every capacitor on each switched net of the
extracted netlist, fell from 255.7 fF to 208.4 fF. clkb fell most, from 44.8 to
27.5 fF. Channels still hold two to nine track levels, of which the supply
shields of the crossing pairs take up to four, so the cell is still mostly
channel.

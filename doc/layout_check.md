# Layout check

The layout check covers two properties of the double tail that DRC and LVS do
not see. In the GDS, it checks that the substrate ring is closed round every
device, that the GDS holds as many input rows as the design and that every
input row ends in a dummy at both ends. In the
extracted netlist, it checks that each net and its mirror carry the same
capacitance and that the first-stage nodes couple equally to the outputs.
Both parts are in scripts/check_layout.py and run under the Python that has
the KLayout module ($PYTHON_EXE). The symmetry part does not need KLayout.

| command | reads |
|---|---|
| `check_layout.py gds GDS --cell double_tail --design designs/double_tail.tcl` | the tiled GDS (build/gds/double_tail.gds), and the rows of the design |
| `check_layout.py symmetry NETLIST --design designs/double_tail.tcl` | the flat netlist that sign-off extracts, and the mirror map of the design |

The symmetry command also takes `--only ITEM` or `--without ITEM`, each
repeatable (see Judged items below). `make check-layout` runs the gds command
on the double tail.

| exit status | meaning |
|---|---|
| 0 | every check holds |
| 1 | a check fails, and the printed lines say where |
| 2 | the check cannot run (a missing or unreadable input, a design whose rows cannot be read or that has no input row, a missing cell or label, no device, no input device, an unparsed netlist line, an unknown item, no item left to judge) |

## Ring and dummies

The GDS part finds devices, nets and rings from layers and labels only, so it
does not depend on the names of the finger cells or on the metal that carries
the port labels. It takes the text of the top cell only and erases the pin
text of the leaf cells (g, sd1, tap) before it flattens the cell.

- A device is one merged polygon of poly over diffusion.
- The substrate tap is the tap layer outside the n-well, merged. A loop is a
  merged tap polygon with at least one hole. The ring holds when one loop has
  every device and every diffusion polygon inside its holes.
- When no tap polygon has a hole, the ring is open. The check then reports
  where a frame as wide as the tap, drawn on the bounding box of the largest
  tap piece, is not covered by tap. For a rectangular ring this is the gap.
- Nets are extracted with the KLayout LayoutToNetlist engine through
  poly, diffusion and tap, licon, li, mcon and metal 1 to metal 4 with their
  vias. A port label names the net of the conductor under it. Text on the
  label, pin or drawing purpose of poly, li and metal 1 to 4 is read (the
  current GDS has vdd and vss on 68/5 and the other ports on 71/5).
- An input row is a merged diffusion strip that holds at least one device
  whose gate net carries inp or inn. Its rail is vdd when the strip overlaps
  the n-well and vss otherwise.
- The input rows of the design are the rows with at least one finger whose
  gate is inp or inn (nfet_input_1 and nfet_input_2 on vss, pfet_input_1 and
  pfet_input_2 on vdd for the double tail). Both parts of the check read the
  design through hacora::read_design under tclsh (scripts/design_facts.tcl,
  which prints the mirror pairs and the input rows), so they refuse a design
  file that the plan would refuse. The GDS must hold as many
  input rows on each rail as the design. This catches a connection slip that
  cuts some rows off inp and inn, because the dummy check below only sees the
  rows that are still connected.
- The dummies of an input row are the devices right beside its first and last
  input devices along the long side of the strip. Each must have its gate on
  the rail net and must not be an input device itself. Checking the devices
  beside the pair, rather than the ends of the strip, catches a strip that
  ends in a dummy with a finger of another role between it and the pair.

The GDS part prints one line for each part. A failing part lists the devices
outside the ring or the strips and ends without a dummy, with their
positions in um, or the input rows of the GDS and of the design on each rail.

```
ring: closed, 110 devices inside
input rows: 4 in the GDS (2 on vss, 2 on vdd), as in designs/double_tail.tcl
dummies: 4 input rows, each with both end dummies
```

The ring line is printed before the labels are read, so a layout that has
lost its ring still reports it when the vss label sat on the ring's metal.

## Symmetry

The mirror map is the design's `mirror` variable as hacora::read_design reads
it (inp with inn, fp with fn, qp with qn and outn with outp), and it must pair
every first-stage node and output. The total capacitance of a net is every C
element on it, to any other node, plus the junction capacitance of every drain
and source on it. A drain or source on the device's own bulk net is left out.
The coupling C(f, o) is the sum of the C elements between f and o.

| quantity | compared with | bound |
|---|---|---|
| total of each net of the mirror map | total of its mirror | 0.02 fF |
| C(f, o) for f in fn, fp, qn, qp and o in outp, outn | C(mirror f, mirror o) | 0.01 fF |

The check prints the total of every pair (split into wiring and junction),
every coupling pair, the largest difference of each kind and a final
`symmetry: pass` or `symmetry: FAIL`.

### Judged items

Each total and coupling line is one item, named by the words before its colon
(`total outn/outp`, `coupling qn-outp/qp-outn`). For the double tail these are
the four totals inp/inn, fp/fn, qp/qn and outn/outp and the four couplings
fn-outp/fp-outn, fn-outn/fp-outp, qn-outp/qp-outn and qn-outn/qp-outp.

By default every item is judged. `--only ITEM` judges the named items alone
and `--without ITEM` judges all but the named items, so that one known miss
can be listed on its own while every other item still gates. The two options
cannot be combined. An item left out is still printed, with `not judged` in
place of its verdict, and the largest differences and the verdict count the
judged items only. The final line then says how many items were judged and
names the others:

```
total outn/outp: outn 24.2354 fF (wiring 17.7784, junction 6.4570), outp 24.2862 fF (wiring 17.8292, junction 6.4570), difference 0.0508 fF not judged
symmetry: pass, 7 of 8 items judged (not judged: total outn/outp)
```

A name that is not an item of the design is refused, with the list of
items, and so is a selection that leaves no item to judge. The bounds do not
change with the selection.

### Junction capacitance

The junction term is the zero-bias capacitance in the BSIM4 form that the
card selects with permod = 1, where the perimeter given includes the gate
edge:

C = cj x AS + cjsw x (PS - W) + cjswg x W

with AD and PD in place of AS and PS for the drain. The coefficients are read
when the check runs from the tt model cards of the PDK
(libs.ref/sky130_fd_pr/spice, sky130_fd_pr__nfet_01v8_lvt__tt.pm3.spice and
sky130_fd_pr__pfet_01v8_lvt__tt.pm3.spice), from the bin that holds the
device's W and L. The cards give the same values in all bins (88 for the nfet,
48 for the pfet), and these values already include the tt junction
multipliers of the corner files.

| device | cj (cjs) | cjsw (cjsws) | cjswg (cjswgs) |
|---|---|---|---|
| nfet_01v8_lvt | 1.2094836e-3 F/m2 | 3.230311424e-11 F/m | 1.795291232e-10 F/m |
| pfet_01v8_lvt | 7.653568198e-4 F/m2 | 9.1602368e-11 F/m | 2.39155046e-10 F/m |

The cards carry no drain values (cjd and so on), so the drain takes the
source values, as BSIM4 does. Magic writes the netlist in um without
`.option scale`, because the model library sets the scale to 1u, and the check
applies the same scale unless the netlist sets its own. W is the drawn width.

The bias dependence is left out. Both nets of a mirror pair sit at the same
bias in a balanced cell, so the zero-bias figure is enough to compare them,
but it is not the capacitance at the operating point.

## Tests

tests/layout_check_test.py runs the GDS part on the built GDS, which must
pass, and on copies under build/test/layout_check/ that it edits with KLayout:

- one guard_ring_segment_p of the bottom side removed (ring open, gap located),
- every guard_ring_segment_p removed (no substrate tap),
- a dummy_n cell placed below the cell (one device outside the ring),
- the lowest dummy_n removed (left end of an nfet row, rail vss),
- the highest dummy_p removed (right end of a pfet row, rail vdd),
- the lowest dummy_n moved one pitch out, with its rail contact, and a plain
  nfet finger in its place, whose gate is on no rail (the strip still ends in
  a dummy, so a check of the strip's ends alone passes this case),
- the inp or the vss label removed, every device removed, and every device
  but the dummies removed (no input device),
- the via 3 cuts that join the inp and inn spines to the gate tracks over the
  n-well removed, so that the pfet input rows lose their inputs (2 input rows
  on vss and none on vdd against the design's 2 and 2). The strips are then
  no longer input rows, so the dummy line still passes, and so did the check
  before it compared the rows with the design,
- a missing path, a text file in place of the GDS and a missing cell.

The clean GDS is also checked against design cases in tests/cases/layout/:
one with only the two nfet input rows (the GDS has more), one with four input
rows all on vss (the same count, on the wrong rails), one without an input
row, one with an unbalanced brace, one without rows, a missing design file,
no `--design` argument and a PATH without tclsh. The first two must fail and
the others must be refused.

The symmetry cases in tests/cases/layout/ are netlists written for the check.
The balanced case is checked against figures worked out from the tt card
(fn 9.9868 fF, of which 0.7068 fF is junction). Totals 0.0205 fF apart with fn heavier and with fp
heavier fail and 0.0195 fF passes. Couplings 0.0105 fF apart in both orders
fail and 0.0095 fF passes. Two cases place the largest difference in the first
and in the last pair. A drain 0.1 um2 larger on fn fails (0.1209 fF) and
passes when fp carries 0.12094836 fF more wiring. A missing net of the map, a
garbled C value, a resistor line, a device of the made-up kit nokit, an empty
netlist, a missing netlist, a design without a mirror map, one whose map
lacks the outputs and one without rows must fail with their reasons.

The item options are run on the same netlists. With the fp/fn total 0.0205 fF
apart, fn heavier and fp heavier, `--without "total fp/fn"` passes and
`--only "total fp/fn"` fails, and the same holds for the fn-outp/fp-outn
coupling 0.0105 fF apart in both orders. `--only` of another item passes.
Leaving out the larger of two failing totals still fails, with the other as
the largest difference, for the larger in the last and in the first pair. An
unknown item with `--only` and with `--without`, every item left out, and the
two options together must be refused.

## Results

On the extraction of commit 5983da3 that `make test` left (sign-off's
netlist, build/signoff/double_tail/netlists/double_tail.spice), the GDS part
passes with the three lines above, and the symmetry part fails on one item:

| item | figures | difference |
|---|---|---|
| total inp/inn | 24.3679 fF, 24.3841 fF | 0.0161 fF |
| total fp/fn | 23.7783 fF, 23.7782 fF | 0.0000 fF |
| total qp/qn | 22.9680 fF, 22.9687 fF | 0.0007 fF |
| total outn/outp | 24.2354 fF, 24.2862 fF | 0.0508 fF (fails) |
| coupling fn-outp/fp-outn | 0.1985 fF, 0.1980 fF | 0.0004 fF |
| coupling fn-outn/fp-outp | 1.0056 fF, 1.0060 fF | 0.0004 fF |
| coupling qn-outp/qp-outn | 0.2346 fF, 0.2444 fF | 0.0098 fF |
| coupling qn-outn/qp-outp | 0.2689 fF, 0.2640 fF | 0.0049 fF |

The junction terms of each pair agree (6.4570 fF on each output), so the
outputs differ in wiring alone, in their couplings to t2 and the vdd shields
where the two output tracks cross the axis. `make test` therefore runs the
check twice, every item but the outputs' total (layout_symmetry_double_tail,
which gates) and that total alone (layout_symmetry_double_tail_outputs, a
listed miss in tests/misses). The coupling qn-outp/qp-outn gates with 2% of
its bound left.

## What it does not check

- Gate and overlap capacitance of the devices on a net, and any resistance.
  A netlist with resistors, a device with nf other than 1 or another model
  is refused rather than read in part.
- The width and length of a dummy against the fingers beside it.
- The n-well tap ring, the tap rows under the rails, and whether the
  substrate ring is contacted and tied to vss.
- Rows without an input device, and the drain and source connections of a
  dummy. Only its gate net is read.
- Which strip of the GDS is which input row of the design. The rows are
  compared by count on each rail.
- Connections through the substrate or the n-well, which are not conductors
  here.
- Anything that DRC, LVS or the benches of the sign-off already cover.

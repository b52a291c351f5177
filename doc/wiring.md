# Wiring capacitance estimate

The floor plan places every finger and wire of a cell before anything is
drawn, and the model and the sizing need each net's wiring capacitance from it.
hacora/wiring.tcl gives that capacitance in plain tclsh. It follows the rules
of Magic's extraction and reads their values from the kit's tech file at run
time, so that the estimate and the extracted netlist of sign-off count the same
effects with the same numbers.

| procedure | result |
|---|---|
| `read_tech ?path?` | the values below from the extract section (the kit's sky130A.tech by default) |
| `estimate shapes tech` | net -> `total`, `ground` and `couplings` (other net -> fF), in fF |
| `read_leaf path` | `{layer pin x1 y1 x2 y2}` in um for every wiring shape of a Magic leaf |
| `compare estimates netlist ?substrate?` | each net's estimate, extracted total, ratio and verdict against the bound of 0.85 to 1.15 (inclusive), the nets outside it, and the worst ratio |

## Model

Shapes are `{layer net x1 y1 x2 y2}` in um. The shapes of one net on one layer
are merged first, as Magic merges paint, and the merged region is cut into
horizontal strips. Shapes of two nets on one layer that overlap or touch are
a short, and the estimate stops with both net names. A contact counts as each
layer it joins (viali as locali and metal 1, via1 as metal 1 and metal 2, and
so on), and a diffusion or tap contact as its local interconnect.

Each net's capacitance is built from three parts.

- Area. Every part of a region sees the nearest shape below it on any layer.
  Over another net it couples with that pair's overlap capacitance, over its
  own net it has none, and where nothing is below it has the area capacitance
  to the substrate.
- Sidewall. Each stretch of an edge finds the nearest shape of its own layer
  in front of it within the halo, whatever its net. A neighbour of another
  net at spacing s couples with C L / (s + offset). Each of the two facing
  edges counts half of it, as in Magic, so a neighbour that sees a third shape
  nearer than the first gets only its own half.
- Fringe. Every edge has the perimeter capacitance to the substrate. Its field
  spreads out to the nearest neighbour, or to the halo where there is none, and
  Magic takes the share of it between distances d1 and d2 from the edge as
  0.6366 (atan(k d2) - atan(k d1)) with k = 0.02 C per um. C is the overlap
  capacitance of the two layers, or the area capacitance towards the
  substrate. A shape of another layer in that area takes its share with the
  pair's sideoverlap capacitance, less the share that layers between the two
  hide. A shape below also takes its share away from the substrate, and a
  neighbour takes away all of the substrate fringe beyond it.

The fringe works upward too (a metal 1 edge onto the metal 2 above), without
taking anything from the substrate. The 0.02 is a constant of Magic's source
and not of the tech file.

The substrate is the `ground` of each net. In the cell it is tied to vss by
the taps, so `compare` counts every net's ground on the substrate net (vss by
default) and also reads Magic's own node VSUBS as that net. An n-well shape
(`nwell`, with the net of its taps, vdd in our cells) is a node of its own. The
layers above it couple to it with the same values as to the substrate, and it
has 120 aF/um^2 of area capacitance to the substrate.

## Tech file values

`read_tech` uses Magic's default style, which is the first style of the
extract section in its first variant (`ngspice()` in the kit). It follows the
`variants` lines, resolves type lists through the types, contact and aliases
sections, and fails on a missing file, a garbled line or a missing value.

| line | use |
|---|---|
| `units` | must be microns |
| `sidehalo` | halo of the sidewall search and of the fringe (8 um) |
| `planeorder` | which layer is above which, and which layers lie between two others |
| `defaultareacap` | area to the substrate, and k towards it |
| `defaultperimeter` | fringe to the substrate |
| `defaultsidewall` | sidewall value and offset |
| `defaultoverlap` | area coupling, and k of the pair (the first line of a pair counts, as in Magic) |
| `defaultsideoverlap` | fringe coupling in each direction (lines of one pair add up, as in Magic) |

`fringeshieldhalo` is not read, because Magic 8.3.629 ignores it. With a copy
of the tech file in which it was 2 um, metal 2 over a metal 1 plate
(`metal2 a 0 0 20 0.14` over `metal1 g -10 -10 30 10`) still extracted
3.327 fF; with `sidehalo` at 2 um instead it extracted 3.688 fF.

## Layers

| layers | treatment |
|---|---|
| poly, locali, metal1 to metal5 | wiring |
| polycont, viali, via1 to via4 | both layers they join |
| ndiffc, pdiffc, psubdiffcont, nsubdiffcont | local interconnect |
| nwell | well node, area capacitance only |
| ndiff, pdiff, psubdiff, nsubdiff, fet types, pwell | refused: no wiring capacitance of their own |
| anything else | refused as unknown |

`read_leaf` reads a leaf's `.mag` text (0.01 um units, 0.005 um with
`magscale 1 2`). It groups the shapes through shared layers and contacts, with
poly over diffusion taken as the gate, which joins the poly on its two sides
but not the diffusion under it. It returns every wiring and contact shape with
the label of its group, and fails on a wiring shape in no labelled group, on
two labels on one group and on a garbled line. Wells, diffusion and gates are
not returned.

## Departures from Magic

- Diffusion and gates are not wiring, so the layers over them see the
  substrate in the estimate where Magic couples them to the diffusion or gate
  net. This is the main difference on the whole cell (see below).
- Each stretch of an edge takes the exactly nearest neighbour. Magic walks its
  tiles to find it, which gives the same answer for the strips of Manhattan
  shapes.
- A contact counts as its two layers. Magic gives the contact tile one area
  value, which moves the total of a net by a few aF per contact.
- Only Manhattan rectangles are taken.

## Figures

### Small structures

`tclsh tests/wiring_test.tcl` paints each structure of
tests/cases/wiring/structures.tcl in Magic 8.3.629, writes it to GDS, reads it
back and extracts it with the commands of sign-off (`extract do local`,
`ext2spice lvs`, `ext2spice hierarchy off`, `ext2spice subcircuit top on`,
`ext2spice cthresh 0`, `extract no resistance`, `extract do aliases`, `extract
all`, `ext2spice -o`). Every net's total must agree within 1%. The whole test
runs in under a second.

| structure | net | estimate (fF) | Magic (fF) | ratio |
|---|---|---|---|---|
| metal 2, 20 um by 0.14 um, alone | a | 1.570 | 1.570 | 1.0000 |
| two such wires 0.14 um apart | a | 3.111 | 3.111 | 1.0000 |
| the pair over a metal 1 plate 2 um wider | a | 4.622 | 4.622 | 1.0000 |
| the pair over a metal 1 plate 2 um wider | g | 8.802 | 8.802 | 1.0000 |
| wire with a near and a far neighbour | a | 2.591 | 2.591 | 1.0000 |
| wire with a near and a far neighbour | far | 2.328 | 2.328 | 1.0000 |
| metal 3 track over metal 2 stubs | track | 1.908 | 1.908 | 1.0000 |
| metal 3 track over metal 2 stubs | m1a | 2.244 | 2.244 | 1.0000 |
| metal 1 strips between poly gates | g1 | 0.669 | 0.668 | 1.0006 |
| metal 1 strips between poly gates | strip2 | 0.521 | 0.520 | 1.0007 |
| metal 4 over metal 3 over metal 2 and 1 | top | 2.107 | 2.107 | 1.0000 |
| metal 4 over metal 3 over metal 2 and 1 | under2 | 1.120 | 1.120 | 1.0000 |
| local interconnect over an n-well | vdd | 3.129 | 3.129 | 1.0000 |
| local interconnect over an n-well | e | 0.673 | 0.673 | 0.9999 |

The test prints every net of every structure (35 in all) and holds each to
1%. In `make test` at commit 5983da3 none was off by more than 0.07%.

The design review's second figure, 4.62 fF for the wire over metal 1 beside a
neighbour at minimum spacing, is met with a plate reaching 2 um past the
wires. A plate reaching 8 um or more gives 4.44 fF. We could not reproduce its
first figure, 1.41 fF for the wire alone. Magic 8.3.629 extracts 1.570 fF for
it, which is its area and fringe all round, both from the painted cell and
from its GDS.

### Whole cell

The floor plan's first dump of double_tail (6,793 shapes, with the n-well as
vdd) was estimated in 2.1 s and compared with the Magic extraction of its GDS
that came with it, extracted with the sign-off commands.

| net | estimate (fF) | extracted (fF) | ratio |
|---|---|---|---|
| vdd | 100.595 | 95.867 | 1.049 |
| vss | 105.605 | 99.737 | 1.059 |
| fn | 16.316 | 16.665 | 0.979 |
| fp | 16.062 | 16.411 | 0.979 |
| tn | 20.618 | 20.989 | 0.982 |
| tp | 19.047 | 19.831 | 0.960 |
| inp | 20.692 | 21.943 | 0.943 |
| inn | 20.684 | 21.933 | 0.943 |
| qp | 15.147 | 15.571 | 0.973 |
| qn | 15.116 | 15.540 | 0.973 |
| clk | 12.196 | 12.921 | 0.944 |
| clkb | 26.874 | 28.402 | 0.946 |
| outp | 15.978 | 17.140 | 0.932 |
| outn | 15.523 | 16.682 | 0.931 |
| t2 | 9.750 | 10.457 | 0.932 |

Every net is within 7%. Our own extraction of the same GDS with the same
commands gave the same ratios within 0.3% (vdd 1.046, vss 1.056).

The gate nets read low and the supplies high because the dump has no
diffusion and no gates. To check that this is the whole difference, we
extracted the GDS again with ndiff and pdiff erased, which leaves the gates as
poly, and added the 102 gates as poly of their nets to the dump. The estimate
then agreed with that extraction within 0.6% on every signal net, 0.8% on vdd
and 2.2% on vss.

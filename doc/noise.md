# Noise bench

Transient devices are noiseless in ngspice, so the noise bench finds each
device's noise at two static bias points with .noise and injects it as random
sources where it acts. The first stage's noise goes in at the inputs, and the
noise of MR and the latch goes in at the outputs as currents. The bench then
steps the differential input through fifteen levels inside one transient and
fits a probit curve to the decisions. It is a signoff command bench (`tclsh
bin/hacora noise double_tail`, hacora/noise.tcl, with the fit in
hacora/probit.tcl) that runs once per corner on the netlist that signoff
hands it, and prints `sigma_mv`, `mean_mv` and `hysteresis_mv`.

## First static point

The first static point holds clk high, so the tails conduct and the reset
switches are off. Voltage sources hold fn, fp, qn and qp at vdd/2, the middle
of their run between the rails, and hold outp and outn at 0.1 vdd, the
decision bench's bound for a reset output. The load capacitors of the bench's
conditions are on the outputs.

From the currents in the holding sources we take:

| quantity | meaning |
|---|---|
| G1 | differential current of the four first-stage holders per volt of differential input (fn and fp discharge plus qn and qp charge, equal weights) |
| I1 | mean current of one first-stage node |
| g2 | differential output current per volt of fn - fp |
| I_o | mean current into one output |
| C of each reset node | from an AC run in the reset state (clk low, fn and fp at vdd, the others at 0 V) |

The first stage integrates its current from its reset level to vdd/2 in
t1 = C1 vdd / (2 I1), which gives a first-stage gain A1 = G1 t1 / C1.

A .noise run at the first-stage output gives the density of every device that
reaches it (the input pairs, the tails and Mx), referred to the input through
G1 by ngspice and averaged over 1 MHz to 1/(2 x 137 ps) = 3.65 GHz. The kT/C
charge of fn, fp, qn and qp is referred the same way, as sqrt(kT C) / (G1 t1)
for each node.

## Second static point

A noiseless cycle of the cell at zero input first finds where the outputs are
when fn and fp cross vdd/2, because they leave their reset level well before
then. The second static point holds the outputs there and fn, fp, qn and qp at
vdd/2 as before, so MR is saturated and the latch conducts. At the reset level
the latch nfets would be off and MR would sit at zero drain voltage, where
"Design review of the comparator architecture" (DR-21) puts its noise at 1.5
to 2 times the saturated figure.

Two .noise runs follow at the differential output current:

- with every other node free, through the same two poles as the transient
  below, which is the reference of the output check;
- with the source node of each MR and latch device held at its own level as
  well (t2 for the latch pfets), so that each device's noise reaches a held
  output whole and reads as its drain current density.

The densities, averaged over the same band as the first point's, are summed
for each output and each return node (vss and t2). On the extracted cell at
fs (the layout of bb16fe0, unchanged at 33e1333) the outputs pass 0.646 V,
and each output carries 2.32 pA/rtHz to vss (MR and the latch nfets) and
2.25 pA/rtHz to t2 (the latch pfets).

## Sources and S-curve

- Each input pin carries half the first point's density as a trrandom
  Gaussian source with a 137 ps step and sigma = sqrt(S / (2 x 137 ps)), the
  amplitude whose one-sided density at low frequency is S. Trrandom repeats
  under a fixed seed and trnoise does not. The steps sit 0.5 ps off the 25 ps
  grid of every other edge, because breakpoints that coincide but round apart
  stopped ngspice with "timestep too small".
- The first-stage reset samples are a fresh Gaussian value per cycle and pin,
  drawn in Tcl from a fixed seed and added to the level source during reset.
  A trrandom source with a one-period step stopped ngspice next to the level
  ramps.
- Each output and return node gets one noise current with the density of the
  second point, from the output to vss or to t2, in parallel with the devices
  it stands for. The current is a voltage-controlled current source on a unit
  trrandom voltage with the same step, because a trrandom current source in
  ngspice 45 keeps its second value for the rest of the run.
- Each output gets a fresh charge of sqrt(kT C_o) times a Gaussian value at
  the end of every reset, a 50 ps triangle that ends 75 ps before the rising
  clock edge, with C_o from the reset state.
- The fifteen levels span plus and minus 2.5 times the sigma that the input
  sources predict, sqrt(S / (2 t1) + the first-stage reset terms). Blocks of
  one visit to each level in a shuffled order repeat 61 times, so the decision
  before any level is high about as often as low without an uncounted cycle.
  The first of the 916 cycles is not counted.
- The decision is the sign of outp - outn 30 ps before the falling clock edge.
  Close to the switching point the latch may still be resolving there, and
  such a cycle counts by its sign. A difference under 1 uV, or more than half
  the cycles short of vdd/2, fails the bench.
- The fit has one sigma and two means, the switching points after a high and
  after a low decision, fitted by maximum likelihood. `mean_mv` is their
  average and `hysteresis_mv` is the point after a low decision minus the point
  after a high one, positive when the cell favours its last decision.

The bench fails without printing a figure on any ngspice error or "failed"
line, a netlist line that ngspice ignored, a run that stops before its end
marker, an output level outside the supply, a second static point without its
device block or with an unreadable or missing figure for an MR or latch
device, a device of another group on an output, fewer than 900 counted
decisions, fewer than five levels, a curve that is all high or all low after
either history, and a fit that does not converge. The ngspice runner that it
shares with the tables gives each of the first kinds its own message, and
tests/ngspice_test.tcl runs a small deck of each kind.

Each run folder holds noise.txt with the figures of both points, the density
of every device group at 100 MHz, each node's reset term and each output
source.

## Checks

tests/noise_test.tcl holds the fit to synthetic counts with known sigma, means
and split (both signs of mean and of split) within 5%, and shows that the split
fit reads 0.69 mV where one probit over both histories would read 0.80 mV. It
also checks against figures worked out beside it in the test, each within
0.1%:

- the kT/C term of 10 fF (0.6437 mV) and the reset charge of 34 fF (11.87 aC);
- the trrandom amplitude of a voltage source and the transconductance of an
  output source (0.60412 uA for 1e-22 A^2/Hz);
- a synthetic first static point (the referred reset terms, the second
  stage's referral, the sigma that every source predicts, 0.15808 mV, and the
  sigma that the input sources predict, 0.10243 mV);
- the output charge triangles of the S-curve deck (times and charge);
- the output sources read from a second-point log, with two devices on one
  output and node summed and the parts of a device ignored.

It also checks the refusals: too few levels, all high or all low, a step, a
garbled count or decision file, an undecided cycle, a crossing run whose
outputs sit just above the supply or just below ground or that printed no
outn level, a second-point log with no device block, a garbled figure or a
missing device, a reset device on an output, a latch device between the two
outputs, and a netlist with no MR or latch device.

`make noise-static` runs both static points as transients on the schematic
at tt and the noise row's conditions, and `make test` runs it. Each transient
must read within 10% of its .noise figure:

- the first point driven only by the two input sources, sized from its own
  input-referred density, at the first-stage output;
- the second point driven only by the output sources, sized from the held
  densities, at the differential output current, with the source nodes free
  as in the S-curve.

Both pass through two poles at 500 MHz, where the trrandom spectrum is flat,
because the edges of the steps reach the held nodes through the gate
capacitance of the pairs. At commit 33e1333 the first read 1.230e-7 against
1.300e-7 (ratio 0.946) and the second 8.00e-8 against 8.49e-8 (ratio 0.942),
with the outputs of the second point at 0.450 V.

The fault output_source_on_fn (tests/faults/output_source_on_fn.patch) places
every source of the outp side on fn. fn is held at that point, so half the
output noise never reaches the outputs, and the output check reads a ratio of
0.682 and fails. tests/noise_repeat.sh runs the bench again on the inputs of
sign-off's tt run and expects the same sigma_mv.

## Figures

From the sign-off run of `make test` at commit 33e1333 (the compact floor
plan with six precharge fingers a side, unchanged since bb16fe0), vicm 0.7 V,
27 C:

| corner | sigma_mv | mean_mv | hysteresis_mv | predicted by the input sources | outputs at the second point | late cycles |
|---|---|---|---|---|---|---|
| tt | 0.253 | -0.118 | -0.036 | 0.200 | 0.579 V | 4 |
| ss | 0.248 | -0.116 | -0.007 | 0.178 | 0.578 V | 80 |
| ff | 0.241 | -0.096 | -0.036 | 0.224 | 0.551 V | 0 |
| sf | 0.250 | -0.109 | -0.021 | 0.194 | 0.391 V | 5 |
| fs | 0.294 | -0.118 | -0.026 | 0.228 | 0.646 V | 0 |

Every corner meets the specification's 0.8 mV and the stretch row's 0.5 mV.
The same cell read 0.278, 0.309, 0.275, 0.274 and 0.674 mV with every source
referred to the inputs through the first point (sign-off run at bb16fe0). The
old referral overstated MR and the latch most at fs, where the slow nfet MR
gives little second-stage gain at outputs held at 0.1 vdd.

The figure moves with the seed of the trrandom sources. With the header's
seed at 1, 2 and 3 (the bench on sign-off's inputs of 33e1333 with only the
seed changed) it read 0.294, 0.264 and 0.287 mV at fs and 0.253, 0.238 and
0.260 mV at tt. The fs values differ by 5.6% rms, near the 5.4% that the fit
gives for 915 decisions over plus and minus 2.5 sigma. With levels over plus
and minus 2.5 times the old all-referred prediction (0.78 mV at fs, about
seven sigma) the same three seeds read 0.277, 0.271 and 0.317 mV, 8.7% rms,
which is why the span now follows the input sources' prediction. Three draws
only roughly measure a spread.

At 125 C, from `make crossings` at 33e1333 (doc/crossings.md), tt reads
0.389 mV (mean -0.115 mV, hysteresis -0.026 mV, predicted 0.288 mV, outputs
at 0.576 V) and ff 0.392 mV (mean -0.116 mV, hysteresis -0.061 mV, predicted
0.315 mV, outputs at 0.587 V). The old referral read 0.372 and 0.413 mV there
(c8c2d4a).

With the output sources alone (no input sources and no first-stage reset
samples, a scratch copy of the bench on sign-off's inputs of 33e1333), MR and
the latch read 0.138 mV at tt, 0.148 mV at ss, 0.127 mV at ff and 0.169 mV at
fs.

One extracted corner takes about four minutes of wall time on one core. The
five corners of the sign-off run above took 219 to 232 s each, side by side
on six cores of the eight-core machine, of which the two static points and the
crossing run take about 3 s. The S-curve at fs took 229 s there, against 197 s
with the sources at the inputs in the CI run of ea6c0a7, because the output
sources and charges add breakpoints. The two corners at 125 C took 225 and
232 s in `make crossings` on two cores.

## Mean

The mean is the cell's own offset. With the output sources alone the bench
read a mean of -0.079 mV at tt, -0.109 mV at ss, -0.057 mV at ff and
-0.096 mV at fs, against -0.081, -0.095, -0.066 and -0.095 mV from the offset
bench with no mismatch (doc/offset.md). With every source, the sign-off run
reads 0.021 to 0.037 mV more negative than the offset bench at all five
corners. Every corner runs with the same seeds, so the five fits share one
draw of the noise and err together. Over seeds 1, 2 and 3 the mean read
-0.118, -0.075 and -0.090 mV at tt and -0.118, -0.098 and -0.100 mV at fs, so
it scatters by about 0.02 mV from one draw to the next and moves no further
than that when the output sources are added.

The probe on the first floor plan that first put MR and latch noise at the
outputs moved the mean from -0.29 to -0.82 mV and read a sigma of only
0.206 mV. It used trrandom current sources, which in ngspice 45 keep their
second value for the rest of the run, so they injected a fixed current into
each output and no noise. The same sources on today's cell at fs moved the
mean from -0.118 to -0.346 mV and read 0.219 mV, the input sources' figure
alone, and with those sources only the fit found a step and did not converge.

## Approximations

- The sources sit at two bias points, while the real bias moves during the
  integration. The first stage's sources are sized with fn and fp at vdd/2
  and the outputs at 0.1 vdd, MR's and the latch's with the outputs where they
  pass when fn and fp cross vdd/2. The model will use the same points, so the
  two compare like with like.
- The first stage's nfet and pfet sides are weighted equally in current. The
  pfet pair acts through Mx, whose weight in the decision changes with time.
- The output sources carry the saturated densities through reset as well,
  where MR is in triode and the latch is off.
- The output reset charge lands while MR still holds the outputs low, and it
  decays through MR before fn falls. With the output sources only, the runs at
  fs with and without the charges gave the same 915 decisions. The charge the
  outputs really keep is set by MR's noise as it turns off, which the output
  sources carry at their saturated density.
- The prediction that sets the levels leaves out MR and the latch, and reads
  7 to 28% under the fitted sigma at 27 C and 20 to 26% under at 125 C. The
  first point's referral of the second stage through g2 A1, which noise.txt
  still reports, reads up to 2.7 times over it (fs).

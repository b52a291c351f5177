# Noise bench

Transient devices are noiseless in ngspice, so the noise bench finds each
device group's noise at one static bias point, refers it to the inputs and
injects it there as random sources. It then steps the differential input
through fifteen levels inside one transient and fits a probit curve to the
decisions. The bench is a signoff command bench (`tclsh bin/hacora noise
double_tail`, hacora/noise.tcl) that runs once per corner on the netlist that
signoff hands it, and prints `sigma_mv`, `mean_mv` and `hysteresis_mv`.

## Static case

The static case holds clk high, so the tails conduct and the reset switches are
off. Voltage sources hold fn, fp, qn and qp at vdd/2, the middle of their run
between the rails, and hold outp and outn at 0.1 vdd, the decision bench's
bound for a reset output. At 0 V the MR devices would carry no drain voltage
and the second stage would show no gain. The load capacitors of the bench's
conditions are on the outputs.

From the currents in the holding sources we take:

| quantity | meaning |
|---|---|
| G1 | differential current of the four first-stage holders per volt of differential input (fn and fp discharge plus qn and qp charge, equal weights) |
| I1 | mean current of one first-stage node |
| g2 | differential output current per volt of fn - fp |
| I_o | mean current into one output |
| C of each reset node | from an AC run in the reset state (clk low, fn and fp at vdd, the others at 0 V) |

Each node group integrates its current from its reset level, the first stage to
vdd/2 in t1 = C1 vdd / (2 I1) and the outputs to vdd/2 in
t2 = C_o 0.4 vdd / I_o. The first-stage gain is A1 = G1 t1 / C1, and the input
reaches the outputs through G_o = g2 A1.

Two .noise runs give the device densities: one at the first-stage output (the
pairs, the tails and Mx reach it) and one at the output holders (MR and the
latch). The first is referred to the input through G1 by ngspice, and the
second is divided by G_o squared. Both are averaged over 1 MHz to 1/(2 x
137 ps) = 3.65 GHz. Each reset node's kT/C charge is referred the same way, as
sqrt(kT C) / (G t) for its group. The report in each run folder (noise.txt)
lists the density of every device group at 100 MHz and every node's referred
reset term.

## Sources and S-curve

- Each input pin carries half the referred density as a trrandom Gaussian
  source with a 137 ps step and sigma = sqrt(S / (2 x 137 ps)), the amplitude
  whose one-sided density at low frequency is S. Trrandom repeats under a fixed
  seed and trnoise does not. The steps sit 0.5 ps off the 25 ps grid of every
  other edge, because breakpoints that coincide but round apart stopped ngspice
  with "timestep too small".
- The reset samples are a fresh Gaussian value per cycle and pin, drawn in
  Tcl from a fixed seed and added to the level source during reset. A trrandom
  source with a one-period step stopped ngspice next to the level ramps.
- The fifteen levels span plus and minus 2.5 times the sigma that the static
  case predicts. Blocks of one visit to each level in a shuffled order repeat
  61 times, so the decision before any level is high about as often as low
  without an uncounted cycle. The first of the 916 cycles is not counted.
- The decision is the sign of outp - outn 30 ps before the falling clock edge.
  Close to the switching point the latch may still be resolving there (99 of
  916 cycles at ss), and such a cycle counts by its sign. A difference under
  1 uV, or more than half the cycles short of vdd/2, fails the bench.
- The fit has one sigma and two means, the switching points after a high and
  after a low decision, fitted by maximum likelihood. `mean_mv` is their
  average and `hysteresis_mv` is the point after a low decision minus the point
  after a high one, positive when the cell favours its last decision.

The bench fails without printing a figure on any ngspice error or "failed"
line, a netlist line that ngspice ignored, a run that stops before its end
marker, fewer than 900 counted decisions, fewer than five levels, a curve that
is all high or all low after either history, and a fit that does not
converge. The ngspice runner that it shares with the tables gives each of the
first kinds its own message, and tests/ngspice_test.tcl runs a small deck of
each kind (a failed measure with the end marker still echoed, an error line,
an ignored line, a missing end marker and a non-zero exit).

## Checks

tests/noise_test.tcl holds the fit to synthetic counts with known sigma, means
and split (both signs of mean and of split) within 5%, and shows that the split
fit reads 0.69 mV where one probit over both histories would read 0.80 mV. It
also checks the kT/C term of 10 fF against its closed form (0.6437 mV), the
trrandom amplitude, and a synthetic static case against figures worked out
beside it in the test (the referred reset terms, the second stage's referral
and the predicted sigma of 0.15808 mV, each within 0.1%), and the refusals
(too few levels, all high or all low, a step, a garbled count or decision
file, an undecided cycle).

The static case itself runs in `make test` on the schematic at tt. The same
static point, driven only by the two input sources sized from its own
input-referred density, must give the rms of the first-stage output within 10%
of its .noise total. Both pass through two poles at 500 MHz, where the
trrandom spectrum is flat, because the edges of the steps reach the held nodes
through the gate capacitance of the pairs. In `make test` at commit 5983da3 it
read 1.225e-7 against 1.300e-7 (5.8% low). tests/noise_repeat.sh runs the bench again on the inputs
of sign-off's tt run and expects the same sigma_mv.

## Figures

From the sign-off run of `make test` at commit bb16fe0 (the compact floor
plan with six precharge fingers a side), vicm 0.7 V, 27 C:

| corner | sigma_mv | mean_mv | hysteresis_mv | predicted by the static case | late cycles |
|---|---|---|---|---|---|
| tt | 0.278 | -0.079 | -0.092 | 0.288 | 3 |
| ss | 0.309 | -0.097 | -0.075 | 0.279 | 44 |
| ff | 0.275 | -0.060 | -0.039 | 0.310 | 0 |
| sf | 0.274 | -0.113 | 0.005 | 0.212 | 9 |
| fs | 0.674 | -0.067 | -0.070 | 0.781 | 0 |

Every corner meets the specification's 0.8 mV. The stretch row's 0.5 mV is
missed at fs. At fs the second stage and latch dominate, because the slow
nfet MR gives little second-stage gain against the fast pfet latch's current
(at 5983da3, 13.7 of 15.0 nV/rtHz at the input, and 0.40 mV of reset noise
from each output). Before the reset fix, at 5983da3, the same run read 0.308,
0.341, 0.286, 0.277 and 0.748 mV.

At 125 C, from `make crossings` at c8c2d4a (doc/crossings.md), tt reads
0.372 mV (mean -0.083 mV, hysteresis -0.060 mV, predicted 0.442 mV) and ff
0.413 mV (mean -0.077 mV, hysteresis -0.044 mV, predicted 0.489 mV).

One extracted corner takes about three minutes of wall time on one core. The
two runs at 125 C at 5983da3 took 196 s (tt) and 171 s (ff), each one
process under `taskset` on three cores beside other runs of our own on an
eight-core machine, and the pair took 208 s of wall time in `make crossings`
at c8c2d4a.

## Approximations

- The sources sit at one bias point, while the real bias moves during the
  integration. The model will use the same point, so the two compare like with
  like.
- The first stage's nfet and pfet sides are weighted equally in current. The
  pfet pair acts through Mx, whose weight in the decision changes with time.
- The second stage and the latch are referred through g2 A1 at outputs held
  at 0.1 vdd, and the output reset samples through the time the outputs take
  to reach vdd/2 on I_o. Both depend on that level, and they set the fs
  result. With the static case alone on the extracted cell of 5983da3, the
  predicted sigma at fs is 1.000, 0.808, 0.770 and 0.806 mV for outputs held
  at 0.05, 0.1, 0.2 and 0.3 vdd (0.378, 0.303, 0.288 and 0.288 mV at tt),
  from hacora::noise::static_case and budget on sign-off's inputs of that
  run with only the held level changed.
- The outputs of this cell do not stay at their reset level while the first
  stage integrates. In a noiseless transient of the extracted cell of 5983da3
  at vid = 0 (first rising edge, each corner's models from sign-off's noise
  run) they pass 0.12 V 0.18 to 0.26 ns after the edge, while fn is still
  above 1.07 V, and they sit at 0.37 V (sf) to 0.65 V (fs) when fn crosses
  vdd/2. The static point therefore does not describe the second stage of
  this cut, and the output sources of the plan are open
  (`hacora:noise:static_case:output_sources` in the pending list).
- Their noise is injected at the input, where the first stage integrates it
  over t1, while it really integrates on the outputs over their own time. A
  probe on the first floor plan (commit 9955d76), at fs with the device noise
  alone and the same seeds, put the MR and
  latch densities of the static case on the outputs as two trrandom current
  sources instead. It read a sigma of 0.206 mV against 0.444 mV with the
  densities referred to the inputs, in the same run time (163 and 172 s), so
  the input referral overstates the second stage at fs. Its mean moved from
  -0.29 to -0.82 mV, which we have not explained.

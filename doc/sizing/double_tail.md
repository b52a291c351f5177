# double_tail first-cut sizing

This is a first cut. The finger counts in designs/double_tail.tcl come from
first-order estimates and a handful of schematic runs, and Hacora's sizing will
replace them once the tables and the model exist. The cut meets the decision
time at every corner after extraction and the area row, but it misses the
common-mode and energy rows, as listed below.

## Circuit

The cell is a double tail with a complementary first stage.

- An nfet pair (gates inp and inn) discharges fn and fp from vdd through the
  nfet tail, which is on while clk is high. Pfet switches on clk precharge fn
  and fp during reset, six fingers a side so that no decision depends on the
  one before it (see Reset).
- A pfet pair (gates inp and inn) charges qp and qn from ground through the
  pfet tail, which is on while clkb is low. Nfet switches on clkb discharge qp
  and qn during reset.
- Two nfets (Mx) with gates qn and qp pull fn and fp down, so the pfet pair
  helps the nfet pair in the same sense. Their sources sit on tn, the nfet
  pair's tail node, and not on vss. With the sources on vss, Mx kept pulling
  fn and fp down at the start of reset, against the precharge, until clkb rose
  and cleared qn and qp. That fight cost about 60 fJ per decision in the
  schematic runs.
- Two nfets (MR) with gates fn and fp hold outp and outn low while fn and fp
  are high. As fn and fp fall, MR releases the outputs, and a cross-coupled
  latch, fed by a pfet tail on clkb, regenerates. Both outputs rise together
  as MR releases them, and the losing one can pass vdd/2 before the latch
  pulls it back. At fs and zero input, the noise bench's noiseless cycle finds
  both outputs at 0.646 V, above vdd/2, when fn and fp cross vdd/2 (sign-off
  run at 33e1333, "Noise bench", Figures). The delay in Results is therefore
  taken from outp - outn past vdd/2, held until the falling edge, and outp and
  outn must be read as a pair (an SR latch, or both after the decision time),
  never by a rising edge on each.
- An inverter inside the cell makes clkb from clk.

All devices are sky130_fd_pr__nfet_01v8_lvt and sky130_fd_pr__pfet_01v8_lvt
at L = 0.35 um.

## Devices

| group | gate | fingers x width | total width |
|---|---|---|---|
| nfet input pair, each side | inp, inn | 8 x 2 um | 16 um |
| pfet input pair, each side | inp, inn | 8 x 2 um | 16 um |
| nfet tail | clk | 2 x 1 um | 2 um |
| pfet tail | clkb | 14 x 1 um | 14 um |
| fn, fp precharge, each | clk | 6 x 1 um | 6 um |
| qn, qp reset, each | clkb | 2 x 1 um | 2 um |
| Mx, each | qn, qp | 2 x 1 um | 2 um |
| MR, each | fn, fp | 2 x 1 um | 2 um |
| latch nfet, each side | outp, outn | 4 x 1 um | 4 um |
| latch pfet, each side | outp, outn | 6 x 2 um | 12 um |
| second-stage tail | clkb | 6 x 2 um | 12 um |
| clock inverter | clk | 6 x 1 um nfet, 6 x 1 um pfet | 6 um each |
| dummies | rail | one 2 um finger at each end of the four input rows | |

## First-order estimates

**Input pairs.** The exploratory mismatch run in "Comparator architecture"
(Budgets) gave 6.8 mV for a 4 um by 0.35 um nfet pair, a Pelgrom coefficient
of about 6.8 x sqrt(1.4) = 8.0 mV um. The first cut had 12 um by 0.35 um
(4.2 um2) per side, so one pair contributed 8.0 / sqrt(4.2) = 3.9 mV. With
the compact floor plan each side has 16 um (5.6 um2), or 3.4 mV per pair. The
pfet pair gets the same gate area until the mismatch tables give its own
coefficient. Each pair is drawn as two rows of eight fingers, A A B B A A B B
over B B A A B B A A with a dummy at each end, so both sides share one
centroid.

**Gate capacitance.** The clock-energy hand check (tests/clock_energy.sh)
counts oxide and overlap capacitance from the kit's model parameters, which
gives 79.3 fF for the gates on clk at bb16fe0, or 3.05 fF per um of width at
L = 0.35 um. At that rate clkb carries 30 um of gate, about 92 fF, before any
wiring. With its wiring (27.4 fF in the extraction at bb16fe0), clkb is the
largest switched node in the cell.

**Energy.** Each switched node costs about C vdd^2 per decision (1.44 fJ per
fF). For the first cut we took the gate loads at 3.1 fF per um (the hand
check's figure for that cut's 18 um of gate on clk), drains at about 0.5 fF
per um (junction and overlap together, an assumption until the tables exist)
and the wiring from that cut's tt extraction (clk 19 fF, fn 22 fF, qn 18 fF,
outp 23 fF). The clock network (clk and clkb) then came to about 320 fJ, the
four first-stage nodes to about 200 fJ and the output that goes high to about
130 fJ. That is about 650 fJ before the current that the second-stage tail
draws through MR while fn and fp are still falling. The bench measured 889 fJ
at tt. The estimate shows why the first cut misses the energy row by more than
a factor of two. The wide pfet tails, which the slow corners need, load clkb,
and the 0.35 um minimum length makes every gate heavy.

**Tails and latch.** The tail and latch widths were chosen from schematic
decision runs at tt, ss, fs and sf and vicm 0.5, 0.7 and 0.9 V, with the
extracted wiring of the earlier layout lumped on each net. Those runs were
exploratory and are not part of the repository. They showed the following,
which the extracted runs below confirm:

- A wide nfet tail makes fn and fp fall so fast at vicm 0.9 V that the latch
  starts only after MR has released both outputs, and the decision is left to
  layout asymmetry. After extraction, a 4 um nfet tail gave wrong decisions at
  ss and sf at vicm 0.9 V. The 2 um tail limits the current there.
- The pfet pair carries the decision at vicm 0.5 V, where the lvt nfet is in
  weak inversion. A narrow pfet tail starves it, so the pfet tail is wide
  (14 um).
- A clock inverter of 2 um nfet let clkb fall 0.4 ns late at ss, which
  delayed both the pfet pair and the latch. It is now 6 um.
- A wider latch made the extracted cell slower at ss and vicm 0.7 V: 1.64 ns
  with 6 nfet fingers per side and 1.56 ns with 8 pfet fingers per side,
  against 1.54 ns as drawn.

## Results

Figures from the sign-off run of `make test` at commit bb16fe0, on the
extracted layout of the compact floor plan ("Floor plan") with the reset fix,
1 mV input, 250 MHz, 10 fF per output, with clk driven straight onto the pin
by a pulse with 50 ps edges and each input from 1 Ohm. The earlier cuts'
figures are in the second table.

The clk pin carries 26 um of gate (the nfet tail, both precharge groups and
the clock inverter) and 19.5 fF of wiring. The inputs must come from a stiff
source. Behind 2 kOhm each they take the first stage's kickback, which the
kickback bench reads as 180 mV at tt and 126 to 206 mV over the five corners
(sign-off run of `make test` at 1d7227d, the cell of bb16fe0), against
the 5 mV of the specification's kickback stretch row. Our benches do not run
the decision or offset rows with a slower clock edge or a resistive source.
Runs outside them, which we have not repeated, found that a slower clock edge
lengthens the decision, that behind 2 kOhm the offset sigma over 40 samples
is above 6 mV at ss and fs, and that with clk also from the kit's
sky130_fd_sc_hd__clkbuf_16 at 1.2 V the decision at ss takes longer than
1.6 ns.

| corner | delay at vicm 0.7 V | correct at vicm 0.5 / 0.6 / 0.7 / 0.8 / 0.9 V |
|---|---|---|
| tt | 1.18 ns | all five |
| ss | 1.42 ns | 0.5 V late (1.67 ns), 0.6 V late (1.68 ns), others correct |
| ff | 0.99 ns | all five |
| sf | 1.19 ns | all five |
| fs | 1.22 ns | all five |

| row | first cut | compact floor plan | with the reset fix | specification | status |
|---|---|---|---|---|---|
| decision_time | 1.54 ns (ss) | 1.41 ns (ss) | 1.42 ns (ss) | at most 1.6 ns | met |
| common_mode | 3 of 25 points miss | 2 of 25 points miss | 2 of 25 points miss | all correct | pending |
| energy | 889 fJ (tt) | 767 fJ (tt) | 861 fJ (tt) | at most 400 fJ | pending |
| area | 1520 um2 | 866.5 um2 | 866.5 um2 (14.68 by 57.79 um and implants) | at most 900 um2 | met |
| offset | 5.34 mV (tt) | 4.82 mV (tt) | 4.38 mV (tt) | at most 6 mV | met |

The compact floor plan's figures are from the same run at 5983da3.

The input pairs went from six to eight fingers per side with the compact
floor plan. With six, that floor plan read 6.35 mV over the 40 samples,
because the draw of samples follows the device order of the extraction
("Floor plan").

The first cut's points that missed were slow, not wrong. Rerunning signoff's
extracted deck at ss and vicm 0.5 V with vid set to 1, 2, 4 and 8 mV gave
1.92, 1.75, 1.59 and 1.43 ns, so each halving of the input costs about
0.17 ns. That is a regeneration time constant of about 0.25 ns, which is what
the sizing has to shorten at the weak-pfet corners.

## Wiring

`double_tail.wiring_fF` is the sum, over the eleven switched nets (clk, clkb,
fn, fp, qn, qp, outn, outp, tn, tp, t2), of every capacitor on the net in the
extracted netlist. It is 208.4 fF on the compact floor plan at 5983da3 and
214.4 fF with the reset fix at bb16fe0, against 255.7 fF on the first cut. The
floor plan's own estimate (build/layout/double_tail.wiring, "Wiring
capacitance estimate") is in the third column and is what the model and the
sizing read.

| net | first cut | compact, extracted | compact, estimate | reset fix, extracted | reset fix, estimate |
|---|---|---|---|---|---|
| clk | 19.5 fF | 16.7 fF | 16.0 fF | 19.5 fF | 18.4 fF |
| clkb | 44.8 fF | 27.5 fF | 26.0 fF | 27.4 fF | 25.8 fF |
| fn, fp | 21.9, 21.8 fF | 16.7, 16.7 fF | 16.3, 16.3 fF | 18.1, 18.1 fF | 17.6, 17.6 fF |
| qn, qp | 18.5, 18.4 fF | 16.5, 16.5 fF | 16.1, 16.1 fF | 16.5, 16.5 fF | 16.0, 16.0 fF |
| outn, outp | 22.8, 22.7 fF | 17.8, 17.8 fF | 16.7, 16.7 fF | 18.0, 18.0 fF | 16.9, 16.9 fF |
| tn | 29.5 fF | 24.0 fF | 23.4 fF | 24.0 fF | 23.4 fF |
| tp | 25.9 fF | 24.9 fF | 23.8 fF | 25.1 fF | 24.0 fF |
| t2 | 10.0 fF | 13.3 fF | 12.6 fF | 13.3 fF | 12.6 fF |
| inp, inn | 23.9, 24.1 fF | 24.4, 24.4 fF | 22.7, 22.7 fF | 24.4, 24.4 fF | 22.7, 22.7 fF |

tn, tp and the input nets carry the two extra input fingers on each side. The
reset fix adds four precharge drains to each of fn and fp and eight gates to
clk.

## Reset

The compact cut remembered its last decision. At 125 C and 1.14 V clkb rises
slowly, so the latch tail stays on into reset and MR starts to pull the high
output down only about 0.5 ns after the falling edge. The difference between
fn and fp built meanwhile, and the one that the input step couples onto them
through the nfet pair, then decays only through the precharge. With two 1 um
precharge fingers a side, the offset bench with 300 mV large cycles read up to
9.95 mV of hysteresis there (ss, vicm 0.9 V), and 1.655 mV at ss at 27 C.

We tried each change below on the extracted netlist of the compact cut, with
devices added and no wiring of their own, at ss, sf and fs, 125 C, 1.14 V and
vicm 0.5, 0.7 and 0.9 V, with 300 mV large cycles and no mismatch. These runs
were exploratory and are not part of the repository.

| change | worst hysteresis | where | energy at tt |
|---|---|---|---|
| none | 9.95 mV | ss, vicm 0.9 V | 767 fJ |
| precharge 4 fingers a side | 0.396 mV | ss, vicm 0.5 V | 807 fJ |
| precharge 5 fingers a side | 0.176 mV | fs, vicm 0.5 V | 824 fJ |
| precharge 6 fingers a side | 0.117 mV | fs, vicm 0.5 V | 842 fJ |
| precharge 4 a side and a pfet on clk from fn to fp | 0.161 mV | fs, vicm 0.5 V | 824 fJ |
| precharge 4 a side and an nfet on clkb from qn to qp | 0.352 mV | ss, vicm 0.5 and 0.9 V | not run |
| precharge 4 a side and 4 qn and qp reset fingers each | 0.352 mV | ss, vicm 0.5 V | not run |
| precharge 4 a side and 4 more clock inverter pfets | 0.396 mV | ss, vicm 0.5 V | not run |

Only the precharge on fn and fp acts. A faster clkb and a stronger reset of qn
and qp leave the four-finger figure as it was. The cell now has six fingers a
side, the only change that keeps a margin of more than half the 0.25 mV
target. Five fingers, or four with a pfet between fn and fp, would cost 18 fJ
less, but the pfet would bring fn and fp to the middle of their row beside
the clock inverter, and five leave 30% of margin before the new wiring.

Drawn and extracted (bb16fe0), the six fingers read at most 0.117 mV at the hot
low-supply crossings (make crossings at c8c2d4a, "double_tail at the crossings
of the operating range") and at most 0.015 mV at the five corners at 27 C
("Offset bench", Results). The offset bench was
also run once with no mismatch at all 60 crossings of process, temperature,
supply and vicm on the same cell (`signoff sim signoff/double_tail.toml offset
--corner tt,ss,ff,sf,fs --at temp=-40,125 --at vdd=1.14,1.26 --at
vicm=0.5,0.7,0.9 --at large=300m --samples 0`), and read at most 0.117 mV. The
energy at tt rose from 767 to 861 fJ. The devices alone accounted for 75 fJ in
the runs above, and the drawn cell adds 1.4 fF of wiring to each of fn and fp
and 2.8 fF to clk.

## Variants tried after extraction

Each variant below changed one group of the first cut as drawn, was tiled
with the first tiler and run through signoff's spec check, and did worse on
the common-mode row (3 of 25 points missing as drawn).

| variant | points missing | ss delay at vicm 0.7 V | energy at tt |
|---|---|---|---|
| as drawn | 3 | 1.54 ns | 889 fJ |
| nfet tail 4 um | 6 | 1.51 ns | 841 fJ |
| latch nfet 6 fingers per side | 5 | 1.64 ns | 920 fJ |
| latch pfet 8 fingers per side | 4 | 1.56 ns | 921 fJ |
| second-stage tail 16 um | 4 | 1.55 ns | 916 fJ |
| clock inverter nfet 8 um | 6 | 1.59 ns | 924 fJ |
| pfet tail 18 um | 4 | 1.55 ns | 888 fJ |
| pfet input pair 16 um per side | 9 | 1.58 ns | 894 fJ |

The nfet tail of 4 um missed at vicm 0.9 V by deciding wrongly. Rerunning
its ss deck there with vid set to 1, 2 and 4 mV gave wrong decisions at 1 mV
and correct but late ones at 2 mV (1.84 ns), which puts its systematic offset
near 1 mV, as large as the test input. The wider pfet pair missed at vicm
0.5 V even at tt and ff, which was not traced further.

## What the sizing must change

- Shorten the latch time constant at ss without loading clkb further.
- Bring the clock network down. clkb is still the largest switched node.
- Fewer fingers on the second stage and the tails, which is where most of the
  energy now is.
- Keep the precharge strong enough against fn and fp at ss, sf and fs, 125 C
  and 1.14 V, where the six fingers a side leave at most 0.117 mV of
  hysteresis.

# Offset bench

The offset bench (benches/offset.sp) finds the differential input at which one
mismatch sample of the cell changes its decision. signoff runs it once for each
of the 40 fixed-seed samples of the specification's offset row at tt, and the
row takes the sigma of `vos_mv` over them. `make mc` runs the same bench over
500 samples outside CI.

## Method

Every run is one ngspice process holding one mismatch sample. The search sets
the test inputs with `alterparam` and `reset`, which keep the sample (three
equal steps in one run of seed 1 gave equal outputs). Each step is one
transient of four clock cycles, with the clock, supply, loads and `comparator`
wrapper of the decision bench (250 MHz, 50 ps edges, 10 fF on each output).

| cycle | input vid = v(inp) - v(inn) | use |
|---|---|---|
| 1 | +300 mV | must decide high, past vdd/2 |
| 2 | test input of search A | decision after a large positive input |
| 3 | -300 mV | must decide low, past vdd/2 |
| 4 | test input of search B | decision after a large negative input |

The large cycles are 300 mV because the comparator serves a SAR converter,
which hands it a residue under 1 mV right after a decision on about 300 mV of
the other sign. The memory grows with the size of the previous input. On the
extracted cell at ss with no mismatch, `hysteresis_mv` read 0.557, 1.655 and
3.516 mV after large cycles of 100, 300 and 600 mV (`signoff sim` at 50836a6).

The input changes 3/8 of a period after each falling clock edge. A test is read
from outp - outn 50 ps before the 50% point of the falling edge, and decides by
its sign once the outputs have parted by 1 mV. Close to the switching point the
latch is still resolving at the read (at ss within about 0.3 mV of it), and the
sign it has reached there is the one the input gave it.

The two searches bisect side by side from plus and minus 30 mV, one test each
per transient, and end when the bracket is 20 uV or less (14.6 uV after 12
steps). Because every test follows a large input of a known sign, the previous
decision never sets the result. A test whose outputs have not parted by 1 mV
is never read. The search then probes outward from it in 10 uV steps until
decided tests close both sides. The run fails, printing no figure and leaving
an ngspice error, when the undecided tests span more than 40 uV, when a search
needs more than 24 steps, when a large-input cycle does not decide in its own
sense and when a search never sees both a high and a low decision (its
switching point may lie outside plus and minus 30 mV).

| figure | meaning |
|---|---|
| vos_mv | mean of the two switching points, the input (inp - inn) at which the decision changes |
| hysteresis_mv | switching point after a large negative input minus that after a large positive one |
| bracket_uv | the wider of the two final brackets |

A +3 mV source in series with inp inside the cell therefore reads as
`vos_mv` = -3, and `hysteresis_mv` is positive when the cell favours its last
decision.

An earlier rule read a test only when the outputs had parted by vdd/2. It
failed 36 of the 40 samples at tt without probes, and with probes the
no-mismatch run at ss still failed, because its undecided tests spanned more
than 40 uV.

The transient runs with a 20 ps maximum step. On the extracted cell at tt with
no mismatch, maximum steps of 2 to 30 ps all gave -0.2271 mV, and on seeds 1 to
6 a 20 ps step moved `vos_mv` by at most 14.6 uV from 2 ps (these runs used the
vdd/2 rule).

## Results

On the extracted cell of commit bb16fe0 (the compact floor plan, eight input
fingers and six precharge fingers a side), vicm 0.7 V, 27 C, with the bench's
300 mV large cycles.

With no mismatch, from `signoff sim signoff/double_tail.toml offset --corner
tt,ss,ff,sf,fs --samples 0`:

| corner | vos_mv | hysteresis_mv |
|---|---|---|
| tt | -0.081 | 0 |
| ss | -0.095 | 0 |
| ff | -0.066 | 0 |
| sf | -0.088 | 0.015 |
| fs | -0.095 | 0 |

A hysteresis of 0 or 0.015 mV is one step of the search's last bracket. Before
the reset fix, with two precharge fingers a side, the same run read 0.659,
1.655, 0.278, 1.040 and 0.557 mV of hysteresis at 50836a6, and at 5983da3 with
100 mV large cycles 0.190, 0.557, 0.088, 0.366 and 0.190 mV. The cell's own target is 0.25 mV
("Comparator architecture", Reset and memory). At the hot low-supply crossings
the hysteresis is at most 0.117 mV (fs at vicm 0.5 V, doc/crossings.md).

The offset row, 40 samples at tt, read a sigma of 4.378 mV in the sign-off run
of `make test` at bb16fe0, which meets the specification's 6 mV. Over those 40
samples the hysteresis averaged 0.007 mV and was at most 0.103 mV. At 5983da3,
with two precharge fingers a side and 100 mV large cycles, the row read
4.818 mV.

`make mc` runs `signoff sim signoff/double_tail.toml offset --samples 500` and
reads every sample's log with scripts/mc_report.py into build/mc/double_tail.md
and the histogram build/mc/double_tail_vos.png. Its run at c8c2d4a (the cell
of bb16fe0, 715 s of wall time on seven cores, 4944 processor seconds) gave:

- a mean of 0.176 mV and a sigma of 4.995 mV, with a 95% confidence interval of
  4.704 to 5.326 mV (chi-square, 499 degrees of freedom);
- no sample outside 3 sigma about the mean;
- hysteresis of 0.002 mV on average (-0.117 to 0.103 mV);
- brackets of at most 14.6 uV.

The sigma meets the specification's 6 mV, but the upper end of its interval
is above the 5.0 mV that the plan asks of the population ("Comparator
architecture", Offset and kickback), which is listed in the pending list. The
run at 5983da3, before the reset fix and with 100 mV large cycles, read
5.568 mV (5.243 to 5.936 mV), with 0.192 mV of hysteresis on average. One
sample costs about 9.9 processor seconds, so the row's 40 samples take about
6.6 core-minutes.

## Tests

tests/offset_cases.sh runs the deck directly with ngspice on stand-in cells and
on the schematic with the kit's models at tt (cells in tests/cases/offset/).

- A +3 mV and a -3 mV source in series with inp in front of the schematic read
  back as -3 and +3 mV within 0.1 mV (-3.0029 and +3.0029 mV with 100 mV and
  with 300 mV large cycles).
- Stand-ins switching at plus and minus 29 mV read back, and at plus and minus
  31 mV, just outside the first bracket, fail. Four more switch at 31 or
  -31 mV after one previous decision and at 29 or -29 mV after the other, so
  that search A alone and search B alone must fail in the same way.
- Stand-ins with 0.5 mV and -0.5 mV of hysteresis read back with their sign.
  A stand-in whose switching point moves by 2.5 thousandths of the previous
  input reads 1.5 mV of hysteresis with the 300 mV large cycles. With 100 mV
  cycles it reads a third of that and fails.
- Stand-ins whose outputs never part, whose outputs part by 0.9 mV near the
  switching point, whose large cycles reach only 0.49 vdd (on both outputs, or
  on outn alone), or that decide 10 ps after the read fail. At 1.1 mV,
  0.51 vdd and 10 ps before the read they pass.
- Stand-ins undecided within 5, 25 and 35 uV of the switching point give a
  20 uV bracket, a 60 uV bracket and a failure. Two more are undecided only
  after a high or only after a low decision, so that `bracket_uv` must pick the
  wider bracket from either search.
- Stand-ins undecided at chosen points of the search's path leave brackets of
  19.3 uV, which ends the search, and of 20.5 uV, which is halved once more
  to 10.3 uV. Two more need exactly 24 steps, which passes, and 25 steps,
  which fails.
- A missing and a garbled cell fail, and the log parser refuses a missing,
  garbled or repeated figure and an ngspice error.
- Every case that must fail names the message it must fail with (a `* says`
  line, such as "no switching point inside the first bracket" for the 31 mV
  stand-ins). The message must be in the log no later than its first error
  line, so that an unrelated ngspice error fails the case. Each refused log of
  the parser names its message in the same way.

tests/mc_report_test.py checks the reader of `make mc` on run folders in
tests/cases/mc/. Its sigma and confidence interval are compared with figures
worked out in the test from the chi-square table, samples just outside and
just inside 3 sigma are placed on both sides, and a missing log, a missing,
garbled or repeated value, an ngspice error, a sample fewer or more than
asked, another corner and a missing run folder each fail with the message
that the case names.

## Not run

- The schematic under mismatch, other common modes, supplies and temperatures.

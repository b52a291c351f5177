Hacora comparator offset testbench
.param vicm=0.7 fclk=250meg cload=10f
.param rsource=1 ; femtoseconds against the input capacitance, and no zero-ohm warning from ngspice
* 300 mV as in a SAR converter, which asks for a decision on a residue under 1 mV right after one
* on about 300 mV of the other sign. The memory grows with the size of the previous input.
.param large=300m ; vid of the cycle before each test cycle
.param testa=0 testb=0 ; the tested inputs, set by the search
.param period={1/fclk}
.csparam period={period}
.csparam supply={vdd}

* DEVICE UNDER TEST
.subckt comparator clk inp inn outp outn vdd vss
xcell clk inp inn outp outn vdd vss double_tail
.ends
xdut clk inp inn outp outn vdd 0 comparator
cloadp outp 0 {cload}
cloadn outn 0 {cload}

* SUPPLY AND CLOCK
vsupply vdd 0 {vdd}
vclk clk 0 pulse(0 {vdd} {period/2-25p} 50p 50p {period/2-50p} {period})

* INPUTS
* Four cycles: large positive, test of search A, large negative, test of search B.
* Each input steps 3/8 of a period after a falling edge.
.param step1={period*11/8} step2={period*19/8} step3={period*27/8}
vinp sourcep 0 pwl(0 {vicm+large/2} {step1-25p} {vicm+large/2} {step1+25p} {vicm+testa/2}
+ {step2-25p} {vicm+testa/2} {step2+25p} {vicm-large/2} {step3-25p} {vicm-large/2} {step3+25p} {vicm+testb/2})
vinn sourcen 0 pwl(0 {vicm-large/2} {step1-25p} {vicm-large/2} {step1+25p} {vicm-testa/2}
+ {step2-25p} {vicm-testa/2} {step2+25p} {vicm+large/2} {step3-25p} {vicm+large/2} {step3+25p} {vicm-testb/2})
rinp sourcep inp {rsource}
rinn sourcen inn {rsource}

.control
set num_threads=1
* vos_mv is the vid (inp - inn) at which the decision changes, so a +3 mV source in
* series with inp inside the cell reads as vos_mv = -3. Search 0 (A) tests after a
* large positive input and search 1 (B) after a large negative one.
* Vectors made before the first analysis live in the const plot and outlast each run.
let half = supply/2
* A test decides by the sign of outp - outn once the outputs have parted by 1 mV. Near the
* switching point the latch is still resolving at the read (at ss within about 0.3 mV of it),
* and the sign it has reached there is the one the input gave it.
let parted = 1m
let resolution = 20u
let probe = 10u ; step of the probes round undecided tests
let widest = 40u ; span of the undecided tests of one search
let slack = 1n
let lower = vector(2)*0 - 30m
let upper = vector(2)*0 + 30m
let seenlow = vector(2)*0 ; lower is a decided test, no longer the first bracket's edge
let seenhigh = vector(2)*0
let undecided = vector(2)*0 ; undecided tests span ulow to uhigh
let ulow = vector(2)*0
let uhigh = vector(2)*0
let test = vector(2)*0
let tested = vector(2)*0
let active = vector(2)*0 + 1
let failed = 0
let steps = 0
* Decisions are read 50 ps before the 50% point of each falling edge.
let read0 = period - 50p
let read1 = read0 + period
let read2 = read1 + period
let read3 = read2 + period
let finish = read3 + 10p

save v(outp) v(outn)
while active[0] + active[1] gt 0
  * TEST INPUTS
  * A test whose outputs have not parted by the read is not read. Probes then step out from
  * the undecided tests, 10 uV at a time on each side, until decided tests close the bracket.
  let s = 0
  while s lt 2
    let test[s] = (lower[s] + upper[s])/2
    if undecided[s]
      if uhigh[s] + probe lt upper[s] - slack
        let test[s] = uhigh[s] + probe
      else
        if ulow[s] - probe gt lower[s] + slack
          let test[s] = ulow[s] - probe
        else
          let active[s] = 0
        end
      end
    end
    if upper[s] - lower[s] le resolution + slack
      let active[s] = 0
    end
    let s = s + 1
  end
  if active[0] + active[1] eq 0
    break
  end
  if steps ge 24
    echo "offset: no bracket after 24 steps"
    let failed = 1
    break
  end

  * STEP
  destroy all
  let testa = test[0]
  let testb = test[1]
  alterparam testa = $&testa
  alterparam testb = $&testb
  reset
  tran 1p $&finish 0 20p
  let steps = steps + 1

  * DECISIONS
  * A failed meas leaves its vector as it was and ngspice goes on, so every one starts undecided.
  let outdiff = v(outp) - v(outn)
  let positive = 0
  let testeda = 0
  let negative = 0
  let testedb = 0
  meas tran positive find outdiff at=$&read0
  meas tran testeda find outdiff at=$&read1
  meas tran negative find outdiff at=$&read2
  meas tran testedb find outdiff at=$&read3
  echo "offset: A at $&testa V gave $&testeda V, B at $&testb V gave $&testedb V"
  if positive lt half
    echo "offset: the large positive cycle gave $&positive V"
    let failed = 1
    break
  end
  if negative gt -half
    echo "offset: the large negative cycle gave $&negative V"
    let failed = 1
    break
  end
  let tested[0] = testeda
  let tested[1] = testedb

  * SEARCH
  let s = 0
  while s lt 2
    if active[s]
      if abs(tested[s]) lt parted
        if undecided[s] eq 0
          let ulow[s] = test[s]
          let uhigh[s] = test[s]
        end
        let undecided[s] = 1
        if test[s] lt ulow[s]
          let ulow[s] = test[s]
        end
        if test[s] gt uhigh[s]
          let uhigh[s] = test[s]
        end
        if uhigh[s] - ulow[s] gt widest + slack
          echo "offset: search $&s undecided over more than 40 uV"
          let failed = 1
        end
      else
        * A decided probe beyond the undecided tests leaves them outside the bracket.
        if tested[s] gt 0
          let upper[s] = test[s]
          let seenhigh[s] = 1
          if test[s] lt ulow[s]
            let undecided[s] = 0
          end
        else
          let lower[s] = test[s]
          let seenlow[s] = 1
          if test[s] gt uhigh[s]
            let undecided[s] = 0
          end
        end
      end
    end
    let s = s + 1
  end
  if failed
    break
  end
end

* An edge of the first bracket never seen to decide may hide a switching point outside it.
if failed eq 0
  if seenlow[0]*seenhigh[0]*seenlow[1]*seenhigh[1] eq 0
    echo "offset: no switching point inside the first bracket"
    let failed = 1
  end
end

* RESULT
* On a failure there are no figures, and a measure that cannot succeed makes ngspice report an error.
if failed
  meas tran search when v(outp)=-1
  quit 1
end
let switcha = (lower[0] + upper[0])/2
let switchb = (lower[1] + upper[1])/2
echo "offset: switching points $&switcha V after a positive input, $&switchb V after a negative one, $&steps steps"
let vos_mv = 1e3*(switcha + switchb)/2
let hysteresis_mv = 1e3*(switchb - switcha)
let bracket_uv = 1e6*vecmax(upper - lower)
print vos_mv hysteresis_mv bracket_uv
.endc
.end

Hacora comparator decision testbench
.param vicm=0.7 vid=1m fclk=250meg cload=10f
.param rsource=1 ; femtoseconds against the input capacitance, and no zero-ohm warning from ngspice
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
* The sign alternates every cycle and changes 3/8 of a period after the falling edge.
vinp sourcep 0 pulse({vicm+vid/2} {vicm-vid/2} {period*11/8-25p} 50p 50p {period-50p} {2*period})
vinn sourcen 0 pulse({vicm-vid/2} {vicm+vid/2} {period*11/8-25p} 50p 50p {period-50p} {2*period})
rinp sourcep inp {rsource}
rinn sourcen inn {rsource}

.control
set num_threads=1
let start = period/2 - 25p
let stop = start + 8*period
* Run 10 ps past the last cycle so that its reset sample lies inside the data.
let finish = stop + 10p
tran 1p $&finish 0 5p

let half = supply/2
let outdiff = v(outp) - v(outn)
let worst = 0
let correct = 1
let qclock = 0
let k = 0
while k lt 8
  * CYCLE TIMES
  let sign = 1 - 2*(k - 2*floor(k/2))
  let rise = start + k*period + 25p
  let fall = rise + period/2
  let deadline = fall
  if rise + 1.6n lt fall
    let deadline = rise + 1.6n
  end
  let next = start + (k+1)*period
  let sensed = sign*outdiff

  * A failed meas leaves its vector as it was and ngspice goes on, so every one starts wrong.
  * The drop starts at never, because finding no fall back through vdd/2 is the good outcome.
  let cross$&k = rise + period
  let drop$&k = rise + period
  let outp$&k = half
  let outn$&k = half
  let endp$&k = supply
  let endn$&k = supply

  * DECISION
  meas tran cross$&k when sensed=$&half rise=1 from=$&rise to=$&fall
  let at = cross$&k
  * The loss window opens at the clock edge, where the difference is still below vdd/2, and not
  * at the crossing, whose substituted time has six digits and can land before the last point
  * under vdd/2. The first fall through vdd/2 then always follows the crossing.
  meas tran drop$&k when sensed=$&half fall=1 from=$&rise to=$&fall
  meas tran outp$&k find v(outp) at=$&fall
  meas tran outn$&k find v(outn) at=$&fall
  let high = outp$&k
  let low = outn$&k
  if sign lt 0
    let high = outn$&k
    let low = outp$&k
  end
  meas tran endp$&k find v(outp) at=$&next
  meas tran endn$&k find v(outn) at=$&next

  * VERDICT
  let delay = at - rise
  let ok = (at le deadline) * (drop$&k gt fall) * (high gt 0.9*supply) * (low lt 0.1*supply)
  let ok = ok * (endp$&k lt 0.1*supply) * (endn$&k lt 0.1*supply)
  let correct = correct * ok
  if delay gt worst
    let worst = delay
  end

  * CLOCK CHARGE
  * From just before the rising edge to just before the falling one, where a real driver's pull-up conducts.
  let edge = rise - 50p
  let edge_end = fall - 50p
  meas tran qclk$&k integ i(vclk) from=$&edge to=$&edge_end
  let qclock = qclock - qclk$&k
  let k = k + 1
end

* ENERGY
meas tran qsupply integ i(vsupply) from=$&start to=$&stop
let clock_fj = 1e15*supply*qclock/8
let energy_fj = 1e15*(-supply*qsupply)/8 + clock_fj
let delay_ns = 1e9*worst
print delay_ns correct energy_fj clock_fj
.endc
.end

Hacora comparator kickback testbench
.param vicm=0.7 vid=1m fclk=250meg cload=10f
.param rsource=2k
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
let stop = start + 5*period
tran 1p $&stop 0 5p

* DEVIATION
* The first cycle starts from the operating point and not from a decision, so it is left out.
* The four cycles after it hold each input sign twice.
let first = start + period
let kickp = abs(v(inp) - v(sourcep))
let kickn = abs(v(inn) - v(sourcen))
* A failed meas keeps its vector, so both start at the supply, far past any limit.
let peakp = supply
let peakn = supply
meas tran peakp max kickp from=$&first to=$&stop
meas tran peakn max kickn from=$&first to=$&stop

* WORST PIN
let peak = peakp
if peakn gt peak
  let peak = peakn
end
let peak_mv = 1e3*peak
print peak_mv
.endc
.end

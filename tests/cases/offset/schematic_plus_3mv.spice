* cell schematic
* expect vos_mv=-3
* within 0.1
* the schematic behind a +3 mV source in series with inp
.subckt double_tail clk inp inn outp outn vdd vss
vplant shifted inp 3m
xschematic clk shifted inn outp outn vdd vss double_tail_schematic
.ends

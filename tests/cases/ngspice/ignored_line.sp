a resistor line without its value, which ngspice drops with a warning
v1 a 0 dc 1
r1 a b 1k
r2 b 0
.control
set num_threads=1
op
print v(b)
echo "deck done"
.endc
.end

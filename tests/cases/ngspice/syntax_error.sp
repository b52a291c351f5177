a control line that does not parse, with the end marker echoed after it
v1 a 0 dc 1
r1 a 0 1k
.control
set num_threads=1
op
let twice = v(a) * * 2
echo "deck done"
.endc
.end

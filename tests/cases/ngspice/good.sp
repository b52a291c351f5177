divider swept from 0 to 1 V in steps of 0.25 V
v1 a 0 dc 0
r1 a b 1k
r2 b 0 1k
.control
set num_threads=1
set wr_singlescale
dc v1 0 1 0.25
wrdata sweep.txt v(b)
echo "deck done"
.endc
.end

a run that ends without the end marker
v1 a 0 dc 1
r1 a 0 1k
.control
set num_threads=1
op
print v(a)
.endc
.end

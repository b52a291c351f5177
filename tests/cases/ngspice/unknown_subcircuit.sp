an instance of a subcircuit that is not defined, which stops ngspice with a non-zero exit
v1 a 0 dc 1
x1 a 0 nosuch
.control
set num_threads=1
op
echo "deck done"
.endc
.end

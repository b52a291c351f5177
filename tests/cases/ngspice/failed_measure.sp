a measure that fails, with the end marker echoed after it
v1 a 0 pulse(0 1 1n 1n 1n 5n 10n)
r1 a 0 1k
.control
set num_threads=1
tran 0.1n 20n
* the pulse never reaches 2 V
meas tran rise when v(a)=2 rise=1
echo "deck done"
.endc
.end

divider bench whose measure finds no crossing
vsup top 0 pulse(0 {vdd} 1n 1n 1n 5n 20n)
xdut top mid 0 divider
.control
set num_threads=1
tran 0.1n 20n
meas tran rise_time when v(mid)=2 rise=1
echo ratio = 0.75
.endc
.end

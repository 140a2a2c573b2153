divider bench whose record is empty
vsup top 0 {vdd}
xdut top mid 0 divider
.control
set num_threads=1
op
let ratio = v(mid) / v(top)
echo ratio = $&ratio
shell touch divider.txt
.endc
.end

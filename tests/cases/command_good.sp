divider bench, figures from the log and from a written record
vsup top 0 {vdd}
xdut top mid 0 divider
.control
set num_threads=1
op
let ratio = v(mid) / v(top)
echo ratio = $&ratio
tran 1n 10n
wrdata divider.txt v(mid)
.endc
.end

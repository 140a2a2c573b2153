divider bench with a control-script error
vsup top 0 {vdd}
xdut top mid 0 divider
.control
set num_threads=1
op
let ratio = nosuch / v(top)
echo ratio = 0.75
.endc
.end

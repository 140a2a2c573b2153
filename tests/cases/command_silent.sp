divider bench that prints no figure
vsup top 0 {vdd}
xdut top mid 0 divider
.control
set num_threads=1
op
.endc
.end

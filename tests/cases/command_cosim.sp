divider bench with a d_cosim model whose library is not built
vsup top 0 {vdd}
xdut top mid 0 divider
vclk clk 0 pulse(0 {vdd} 0 50p 50p 4.95n 10n)
aclk_in [clk] [d_clk] to_digital
actrl [d_clk] [d_out] controller
.model controller d_cosim simulation="$ROOT/build/no_such_folder/controller.so"
.model to_digital adc_bridge in_low={vdd/2} in_high={vdd/2}
.control
set num_threads=1
tran 1n 20n
echo ratio = 0.75
.endc
.end

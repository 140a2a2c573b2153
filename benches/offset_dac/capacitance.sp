offset DAC capacitance at IFP and IFN, both pins at 0.75 V driven in antiphase, one corner
vsup vdd 0 {vdd}
* the block's 20 uA reference, sunk into one IBIAS unit of four 5 um by 1 um fingers
iref vdd ibias 20u
xref ibias ibias 0 0 sg13_lv_nmos w=20u l=1u ng=4
vifp ifp 0 dc 0.75 ac 1
vifn ifn 0 dc 0.75 ac -1
vofs0 ofs0 0 0
vofs1 ofs1 0 0
vofs2 ofs2 0 0
vofs3 ofs3 0 0
vofs4 ofs4 0 0
vhalf ofs_half 0 0
xdut ifp ifn ofs0 ofs1 ofs2 ofs3 ofs4 ofs_half ibias vdd 0 offset_dac

.control
set num_threads=1
op
let high = v(vdd)
set supply = "$&high"
ac lin 1 1meg 1meg
let c_ifp_code0 = imag(-i(vifp)) / (2 * pi * 1e6) * 1e15
let c_ifn_code0 = imag(i(vifn)) / (2 * pi * 1e6) * 1e15
echo "cap_ifp_code0_ff = $&c_ifp_code0"
echo "cap_ifn_code0_ff = $&c_ifn_code0"
alter vofs0 dc = $supply
alter vofs1 dc = $supply
alter vofs2 dc = $supply
alter vofs3 dc = $supply
alter vofs4 dc = $supply
ac lin 1 1meg 1meg
let c_ifp_code31 = imag(-i(vifp)) / (2 * pi * 1e6) * 1e15
let c_ifn_code31 = imag(i(vifn)) / (2 * pi * 1e6) * 1e15
echo "cap_ifp_code31_ff = $&c_ifp_code31"
echo "cap_ifn_code31_ff = $&c_ifn_code31"
.endc

.end

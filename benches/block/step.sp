harmonic mixer block, operating point in low gain for the gain step by hand

.include corner.inc
.include harmonic_mixer.spice
.include code.inc

vsup vdd 0 {vdd}
ibias vdd ibias 20u
xdut vdd 0 lop lon rfp rfn ifp ifn ibias en gain tail0 tail1 tail2 tail3 tail4 tail5 strobe cmp ofs0 ofs1 ofs2 ofs3 ofs4 ofs_half cmp_ofs harmonic_mixer

* LO and RF sources at DC, IF loads, the conversion run's code, low gain
rlp lop 0 50
rln lon 0 50
rrp rfp 0 50
rrn rfn 0 50
rl_ifp ifp 0 10k
cl_ifp ifp 0 1p
rl_ifn ifn 0 10k
cl_ifn ifn 0 1p
ven en 0 {vdd}
vgain gain 0 0
vstrobe strobe 0 0
* the offset DAC at mid code, OFS_HALF low, which also keeps the IF comparator's preamplifier off
vo0 ofs0 0 0
vo1 ofs1 0 0
vo2 ofs2 0 0
vo3 ofs3 0 0
vo4 ofs4 0 {vdd}
voh ofs_half 0 0

.control
set num_threads=1
set numdgt=6
op
let rf_gds_p = @n.xdut.xmixing_stage_rf_pair_m2.nsg13_lv_nmos[gds]
let rf_gds_n = @n.xdut.xmixing_stage_rf_pair_m1.nsg13_lv_nmos[gds]
let source_gds_p = @n.xdut.xmixing_stage_load_sources_m1.nsg13_lv_pmos[gds]
let source_gds_n = @n.xdut.xmixing_stage_load_sources_m2.nsg13_lv_pmos[gds]
let switch_gds = @n.xdut.xmixing_stage_gain_switch_mn.nsg13_lv_nmos[gds] + @n.xdut.xmixing_stage_gain_switch_mp.nsg13_lv_pmos[gds]
let if_cm = (v(ifp) + v(ifn)) / 2
echo rf_gds_p = $&rf_gds_p
echo rf_gds_n = $&rf_gds_n
echo source_gds_p = $&source_gds_p
echo source_gds_n = $&source_gds_n
echo switch_gds = $&switch_gds
echo if_cm_v = $&if_cm
.endc
.end

harmonic mixer block, raw IF offset over fixed-seed mismatch samples at tt, RF off, LO on, high gain, no search

vsup vdd 0 {vdd}
ibias vdd ibias 20u
xdut vdd 0 lop lon rfp rfn ifp ifn ibias en gain tail0 tail1 tail2 tail3 tail4 tail5 strobe cmp ofs0 ofs1 ofs2 ofs3 ofs4 ofs_half cmp_ofs harmonic_mixer

* the LO from 100 ohm differential, -10 dBm (0.283 V peak open circuit)
vlp lps 0 sin(0 0.1415 1.225g)
vln lns 0 sin(0 -0.1415 1.225g)
rlp lps lop 50
rln lns lon 50

* RF sources off
rrp rfp 0 50
rrn rfn 0 50

* IF loads
rl_ifp ifp 0 10k
cl_ifp ifp 0 1p
rl_ifn ifn 0 10k
cl_ifn ifn 0 1p

* enabled, high gain, the tail code that the search chose at tt on the extraction (31) forced, the tail
* comparator's clock held low
ven en 0 {vdd}
vgain gain 0 {vdd}
vt0 tail0 0 {vdd}
vt1 tail1 0 {vdd}
vt2 tail2 0 {vdd}
vt3 tail3 0 {vdd}
vt4 tail4 0 {vdd}
vt5 tail5 0 0
vstrobe strobe 0 0
* the offset DAC at mid code, OFS_HALF low, which also keeps the IF comparator's preamplifier off
vo0 ofs0 0 0
vo1 ofs1 0 0
vo2 ofs2 0 0
vo3 ofs3 0 0
vo4 ofs4 0 {vdd}
voh ofs_half 0 0

.csparam avt_n = {sg13g2_lv_nmos_delvto_mm}
.csparam abeta_n = {sg13g2_lv_nmos_factuo_mm}
.csparam dw_n = {sg13g2_lv_nmos_dw_mm}
.csparam dl_n = {sg13g2_lv_nmos_dl_mm}
.csparam avt_p = {sg13g2_lv_pmos_delvto_mm}
.csparam abeta_p = {sg13g2_lv_pmos_factuo_mm}
.csparam dw_p = {sg13g2_lv_pmos_dw_mm}
.csparam dl_p = {sg13g2_lv_pmos_dl_mm}

.control
set num_threads=1
set numdgt=15
set seed = 20264

setplot new
set table = $curplot
let offset = vector(samples)

let avt_n_run = keep_nmos * avt_n
let abeta_n_run = keep_nmos * abeta_n
let dw_n_run = keep_nmos * dw_n
let dl_n_run = keep_nmos * dl_n
let avt_p_run = keep_pmos * avt_p
let abeta_p_run = keep_pmos * abeta_p
let dw_p_run = keep_pmos * dw_p
let dl_p_run = keep_pmos * dl_p

* pass 0 is the nominal circuit, passes 1 to samples the samples, the last pass the first sample again
let passes = samples + 2
let pass = 0
alterparam sg13g2_lv_nmos_delvto_mm = 0
alterparam sg13g2_lv_nmos_factuo_mm = 0
alterparam sg13g2_lv_nmos_dw_mm = 0
alterparam sg13g2_lv_nmos_dl_mm = 0
alterparam sg13g2_lv_pmos_delvto_mm = 0
alterparam sg13g2_lv_pmos_factuo_mm = 0
alterparam sg13g2_lv_pmos_dw_mm = 0
alterparam sg13g2_lv_pmos_dl_mm = 0
dowhile pass < passes
  if pass = 1
    alterparam sg13g2_lv_nmos_delvto_mm = $&avt_n_run
    alterparam sg13g2_lv_nmos_factuo_mm = $&abeta_n_run
    alterparam sg13g2_lv_nmos_dw_mm = $&dw_n_run
    alterparam sg13g2_lv_nmos_dl_mm = $&dl_n_run
    alterparam sg13g2_lv_pmos_delvto_mm = $&avt_p_run
    alterparam sg13g2_lv_pmos_factuo_mm = $&abeta_p_run
    alterparam sg13g2_lv_pmos_dw_mm = $&dw_p_run
    alterparam sg13g2_lv_pmos_dl_mm = $&dl_p_run
    setseed $seed
  end
  if pass = passes - 1
    setseed $seed
  end
  mc_source

  * 80 ns to settle from the sample's operating point, as the supply bench, then the mean over 20 LO periods
  tran 51.02040816326531p 96.3265306122449n 80n 51.02040816326531p
  meas tran ifp_dc avg v(ifp) from=80n to=96.3265306122449n
  meas tran ifn_dc avg v(ifn) from=80n to=96.3265306122449n
  set run = $curplot
  setplot $table
  let result = {$run}.ifp_dc - {$run}.ifn_dc
  if pass = 0
    let nominal = result
  end
  if pass > 0
    if pass < passes - 1
      let offset[pass - 1] = result
      echo raw_offset_sample $&pass $&result
    end
  end
  if pass = passes - 1
    let again = result
  end
  destroy $run
  remcirc
  let pass = pass + 1
end

let sigma_mv = 1e3 * stddev(offset)
let mean_mv = 1e3 * mean(offset)
let low_mv = 1e3 * vecmin(offset)
let high_mv = 1e3 * vecmax(offset)
let nominal_mv = 1e3 * nominal
let repeat_mv = 1e3 * (again - offset[0])
let count = samples
echo raw_offset seed $seed samples $&count
echo raw_offset_sigma_mv = $&sigma_mv
echo raw_offset_mean_mv = $&mean_mv
echo raw_offset_low_mv = $&low_mv
echo raw_offset_high_mv = $&high_mv
echo raw_offset_nominal_mv = $&nominal_mv
echo raw_offset_repeat_mv = $&repeat_mv
.endc
.end

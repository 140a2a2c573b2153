tail comparator input-referred offset at tt with the kit's mismatch, fixed seed, by bisection on the differential input
.include corner.inc
.include cmp_tail.spice

vsup vdd 0 {vdd}
vstrobe strobe 0 pulse(0 {vdd} 1n 50p 50p 9.95n 20n)
vp inp 0 0.25
vn inn 0 0.25
xdut inp inn strobe cmp vdd 0 cmp_tail

.csparam supply = {vdd}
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
set seed = 20261

setplot new
set table = $curplot
let offset = vector(samples)
let half = supply / 2
let common = 0.25
* 12 halvings of +-10 mV leave 5 uV
let span = 10e-3
let steps = 12

* kit sigmas, kept before the nominal pass zeroes them, and the ones this run keeps
let avt_n_kit = avt_n
let abeta_n_kit = abeta_n
let dw_n_kit = dw_n
let dl_n_kit = dl_n
let avt_p_kit = avt_p
let avt_n_run = keep_nmos * avt_n
let abeta_n_run = keep_nmos * abeta_n
let dw_n_run = keep_nmos * dw_n
let dl_n_run = keep_nmos * dl_n
let avt_p_run = keep_pmos * avt_p
let abeta_p_run = keep_pmos * abeta_p
let dw_p_run = keep_pmos * dw_p
let dl_p_run = keep_pmos * dl_p

* one bisection on the circuit as sourced: the input is above the offset where CMP ends at VDD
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
  * pass 0 is the nominal circuit, passes 1 to samples the samples, the last one the first sample again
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
  let low = -span
  let high = span
  let j = 0
  dowhile j < steps
    let middle = (low + high) / 2
    let plus = common + middle / 2
    let minus = common - middle / 2
    alter vp dc = $&plus
    alter vn dc = $&minus
    tran 10p 6n
    set run = $curplot
    setplot $table
    let level = {$run}.v(cmp)[length({$run}.time) - 1]
    if level > half
      let high = middle
    else
      let low = middle
    end
    destroy $run
    let j = j + 1
  end
  let result = (low + high) / 2
  if pass = 0
    let nominal = result
  end
  if pass > 0
    if pass < passes - 1
      let offset[pass - 1] = result
    end
  end
  if pass = passes - 1
    let again = result
  end
  remcirc
  let pass = pass + 1
end

* statistics, in mV
let sigma_mv = 1e3 * stddev(offset)
let mean_mv = 1e3 * mean(offset)
let low_mv = 1e3 * vecmin(offset)
let high_mv = 1e3 * vecmax(offset)
let nominal_mv = 1e3 * nominal
let repeat_mv = 1e3 * (again - offset[0])
let edge_mv = 1e3 * (span - 4 * span / 2^steps)
let avt_p_mv = 1e3 * avt_p_kit
let avt_n_mv = 1e3 * avt_n_kit
let sigma_of_sigma = 1 / sqrt(2 * (samples - 1))
let keep_n = keep_nmos
let keep_p = keep_pmos

print offset
echo
echo "offset_mc seed $seed samples $&samples keep_nmos $&keep_n keep_pmos $&keep_p"
echo "offset_mc sigma_mv $&sigma_mv"
echo "offset_mc mean_mv $&mean_mv"
echo "offset_mc range_mv $&low_mv $&high_mv"
echo "offset_mc edge_mv $&edge_mv"
echo "offset_mc nominal_mv $&nominal_mv"
echo "offset_mc repeat_mv $&repeat_mv"
echo "offset_mc avt_mv_um $&avt_p_mv $&avt_n_mv"
echo "offset_mc sigma_of_sigma $&sigma_of_sigma"
.endc

.end

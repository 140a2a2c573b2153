offset DAC step errors over mismatch samples, OFS_HALF low, IF pins held at 0.75 V
.param vif = 0.75

vsup vdd 0 {vdd}
* the block's 20 uA reference, sunk into one IBIAS unit of four 5 um by 1 um fingers
iref vdd ibias 20u
xref ibias ibias 0 0 sg13_lv_nmos w=20u l=1u ng=4
vifp ifp 0 {vif}
vifn ifn 0 {vif}
vofs0 ofs0 0 0
vofs1 ofs1 0 0
vofs2 ofs2 0 0
vofs3 ofs3 0 0
vofs4 ofs4 0 0
vhalf ofs_half 0 0
xdut ifp ifn ofs0 ofs1 ofs2 ofs3 ofs4 ofs_half ibias vdd 0 offset_dac

.option reltol=1e-7 abstol=1e-15 vntol=1e-9

.control
set num_threads=1
set numdgt=10
set seed = 20270
let samples = 200
setplot new
set table = $curplot

op
set run = $curplot
setplot $table
let high = {$run}.vdd
destroy $run

let worst = vector(samples)
let carry = vector(samples)
let difference = vector(32)
let step = vector(31)
setseed $seed
let sample = 0
dowhile sample < samples
  mc_source
  let code = 0
  dowhile code < 32
    let d0 = code - 2 * floor(code / 2)
    let d1 = floor(code / 2) - 2 * floor(code / 4)
    let d2 = floor(code / 4) - 2 * floor(code / 8)
    let d3 = floor(code / 8) - 2 * floor(code / 16)
    let d4 = floor(code / 16)
    let drive = d0 * high
    alter vofs0 dc = $&drive
    let drive = d1 * high
    alter vofs1 dc = $&drive
    let drive = d2 * high
    alter vofs2 dc = $&drive
    let drive = d3 * high
    alter vofs3 dc = $&drive
    let drive = d4 * high
    alter vofs4 dc = $&drive
    op
    set run = $curplot
    setplot $table
    let difference[code] = {$run}.vifp#branch - {$run}.vifn#branch
    destroy $run
    let code = code + 1
  end
  let lsb = (difference[31] - difference[0]) / 31
  let code = 0
  dowhile code < 31
    let step[code] = (difference[code + 1] - difference[code]) / lsb - 1
    let code = code + 1
  end
  let size = abs(step)
  let largest = maximum(size)
  let major = step[15]
  let worst[sample] = largest
  let carry[sample] = major
  echo "offset_dac_mc $&sample lsb $&lsb worst $&largest carry $&major"
  remcirc
  let sample = sample + 1
end

let worst_mean = mean(worst)
let worst_max = maximum(worst)
let carry_sigma = stddev(carry)
let carry_mean = mean(carry)
echo "mc_samples = $&samples"
echo "mc_worst_step_mean_lsb = $&worst_mean"
echo "mc_worst_step_max_lsb = $&worst_max"
echo "mc_carry_sigma_lsb = $&carry_sigma"
echo "mc_carry_mean_lsb = $&carry_mean"
.endc

.end

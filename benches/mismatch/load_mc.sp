load resistor pair mismatch monte carlo, tt
.lib cornerRES.lib res_typ_mismatch
.include ../../load_res.spice
.temp 27

xdut ifp 0 ifn 0 load_res
vp ifp 0 1
vn ifn 0 1

.control
set num_threads=1
set seed = 20252
set samples = 200

setplot new
set table = $curplot
let samples = $samples
let r1 = vector(samples)
let r2 = vector(samples)

setseed $seed
let k = 0
dowhile k < samples
  mc_source
  op
  set run = $curplot
  setplot $table
  let r1[k] = -1 / {$run}.vp#branch
  let r2[k] = -1 / {$run}.vn#branch
  destroy $run
  remcirc
  let k = k + 1
end

let split = (r1 - r2) / ((r1 + r2) / 2)
let sigma_split = 100 * stddev(split)
let sigma_side = 100 * stddev(r1) / mean(r1)
let mean_side = mean(r1)
echo load_mc samples $&samples mean_side_ohm $&mean_side sigma_side_pct $&sigma_side sigma_split_pct $&sigma_split
.endc
.end

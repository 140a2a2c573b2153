long-channel sg13_lv_nmos squaring pair against the square law, tt
.lib cornerMOSlv.lib mos_tt

.param flo = 1.225e9
.param cbypass = 100p

vsupply hold 0 0.8
vx hold x 0
xm1 x g1 s 0 sg13_lv_nmos w=5u l=2u ng=1
xm2 x g2 s 0 sg13_lv_nmos w=5u l=2u ng=1
itail s 0 100u
cs s 0 {cbypass}

* the LO starts at 45 degrees, where the square-law sum of the two drain currents equals its mean over a
* period, so S starts at its periodic level and the bypass needs no long settling
vg1 g1 0 dc 0.9 sin(0.9 0.05 {flo} 0 0 135)
vg2 g2 0 dc 0.9 sin(0.9 0.05 {flo} 0 0 315)

* 40 LO periods to settle and 20 recorded, 128 steps to a period
.tran {1/(128*flo)} {60/flo} {40/flo} {1/(128*flo)}

.control
set num_threads=1
set numdgt=15
set wr_singlescale
set wr_vecnames

* operating point without LO
op
let gm = @n.xm1.nsg13_lv_nmos[gm]
let ids = @n.xm1.nsg13_lv_nmos[ids]
let vgt = @n.xm1.nsg13_lv_nmos[vgt]
let vds = @n.xm1.nsg13_lv_nmos[vds]
let vdss = @n.xm1.nsg13_lv_nmos[vdss]
let vsb = @n.xm1.nsg13_lv_nmos[vsb]
let itail = @itail[dc]
echo "squarelaw_op gm $&gm"
echo "squarelaw_op ids $&ids"
echo "squarelaw_op vgt $&vgt"
echo "squarelaw_op vds $&vds"
echo "squarelaw_op vdss $&vdss"
echo "squarelaw_op vsb $&vsb"
echo "squarelaw_op itail $&itail"

* at the LO frequency
run
linearize
let id = i(vx)
let vs_mean = mean(v(s))
let flo_run = @vg1[sin][2]
let ahalf = @vg1[sin][1]
let phase = @vg1[sin][5]
echo "squarelaw_tran flo $&flo_run"
echo "squarelaw_tran ahalf $&ahalf"
echo "squarelaw_tran phase $&phase"
echo "squarelaw_tran vs_mean $&vs_mean"
wrdata record.txt id

* quasi-static, with the bypass scaled with the period so that S stays at AC ground
alterparam flo = 1.225e6
alterparam cbypass = 100n
reset
run
linearize
let id = i(vx)
let vs_mean = mean(v(s))
let flo_run = @vg1[sin][2]
echo "squarelaw_static flo $&flo_run"
echo "squarelaw_static vs_mean $&vs_mean"
wrdata record_static.txt id
.endc

.end

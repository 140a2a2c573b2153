tail comparator amplifier at one corner: gain, time constant, supply current and headroom, STROBE low
.include corner.inc
.include cmp_tail.spice

vsup vdd 0 {vdd}
vstrobe strobe 0 0
vp inp 0 dc 0.15 ac 0.5
vn inn 0 dc 0.15 ac -0.5
xdut inp inn strobe cmp vdd 0 cmp_tail

.control
set num_threads=1
let modes = vector(2)
let modes[0] = 0.15
let modes[1] = 0.35
let i = 0
dowhile i < 2
  let cm = modes[i]
  alter vp dc = $&cm
  alter vn dc = $&cm
  op
  * headroom: the input pair's source-drain voltage less its saturation voltage, both as the model gives them
  let supply_ua = -i(vsup) * 1e6
  let headroom = @n.xdut.xm1.nsg13_lv_pmos[vds] - @n.xdut.xm1.nsg13_lv_pmos[vdss]
  let headroom_mv = headroom * 1e3
  * kept as variables, since the plot goes with the next analysis
  set supply = $&supply_ua
  set headroom = $&headroom_mv
  destroy
  ac dec 20 1k 10g
  let gain = mag(v(xdut.ampp) - v(xdut.ampn))
  let low = gain[0]
  let corner = low / sqrt(2)
  meas ac bandwidth when gain=$&corner fall=1
  let tau_ns = 1e9 / (2 * pi * bandwidth)
  echo "amplifier $&cm $&low $&tau_ns $supply $headroom"
  destroy
  let i = i + 1
end
.endc

.end

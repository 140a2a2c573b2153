offset DAC levels at one corner, both IF pins held by 0 V sources at the IF level
.param vif = 0.75

vsup vdd 0 {vdd}
* the block's 20 uA reference, sunk into one IBIAS unit of four 5 um by 1 um fingers, from a supply of its own
* so that vsup carries the cell's current alone
vref supply_ref 0 {vdd}
iref supply_ref ibias 20u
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

* nA-scale differences of uA currents
.option reltol=1e-7 abstol=1e-15 vntol=1e-9

.control
set num_threads=1
set numdgt=10
setplot new
set table = $curplot

* VDD of the corner's header, read from the supply node
op
set run = $curplot
setplot $table
let high = {$run}.vdd
destroy $run

* every code with OFS_HALF low, then high; the sink currents into the DAC from each IF pin
let half = 0
dowhile half < 2
  let drive = half * high
  alter vhalf dc = $&drive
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
    let sink_p = -{$run}.vifp#branch
    let sink_n = -{$run}.vifn#branch
    let supply = -{$run}.vsup#branch
    echo "offset_dac_level $&code $&half $&sink_p $&sink_n $&supply"
    destroy $run
    let code = code + 1
  end
  let half = half + 1
end

* the two end codes with OFS_HALF low and both IF pins at either end of their range
alter vhalf dc = 0
foreach level 0.7 1.05
  alter vifp dc = $level
  alter vifn dc = $level
  foreach code 0 31
    let bits = $code
    let d0 = bits - 2 * floor(bits / 2)
    let d1 = floor(bits / 2) - 2 * floor(bits / 4)
    let d2 = floor(bits / 4) - 2 * floor(bits / 8)
    let d3 = floor(bits / 8) - 2 * floor(bits / 16)
    let d4 = floor(bits / 16)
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
    let sink_p = -{$run}.vifp#branch
    let sink_n = -{$run}.vifn#branch
    echo "offset_dac_compliance $level $code $&sink_p $&sink_n"
    destroy $run
  end
end
.endc

.end

offset DAC sink unit at code 0, schematic, one corner
.param vif = 0.75

vsup vdd 0 {vdd}
* the block's 20 uA reference, sunk into one IBIAS unit of four 5 um by 1 um fingers
iref vdd ibias 20u
xref ibias ibias 0 0 sg13_lv_nmos w=20u l=1u ng=4
vifp ifp 0 {vif}
vifn ifn 0 {vif}
xdut ifp ifn 0 0 0 0 0 0 ibias vdd 0 offset_dac

.option reltol=1e-7 abstol=1e-15 vntol=1e-9

.control
set num_threads=1
set numdgt=10
op
show n.xdut.xsinks_mb0.nsg13_lv_nmos : ids vgs vds vth vdss gm
let unit = @n.xdut.xsinks_mb0.nsg13_lv_nmos[ids]
echo "offset_dac_unit $&unit"
echo "unit_ids = $&unit"
.endc

.end

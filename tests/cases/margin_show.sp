* margin_show: the two-device deck whose 'show' output is tests/cases/margin_show.log
* (ngspice -b margin_show.sp > margin_show.log, with the kit's .spiceinit in the folder)
.lib cornerMOSlv.lib mos_tt
.subckt inner A B VSS
Xm1 D1 G1 VSS VSS sg13_lv_nmos w=4u l=1u ng=2
Xm2 D2 G2 S2 S2 sg13_lv_pmos w=4u l=1u ng=2
vd1 D1 VSS 0.5
vg1 G1 VSS 0.6
vs2 S2 VSS 1.2
vd2 D2 VSS 1.0
vg2 G2 VSS 0.6
.ends inner
xa A B 0 inner
.control
op
show n.xa.xm1.nsg13_lv_nmos : ids vgs vds vdss gm
show n.xa.xm2.nsg13_lv_pmos : ids vgs vds vdss gm
.endc
.end

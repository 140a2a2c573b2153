* reducer cases, one group of instance names for each
.subckt groups A B G G2 S VSS VDD
* identical: one instance with m=2
Xsame1 A G S VSS sg13_lv_nmos ad=0.76p pd=4.38u as=0.76p ps=4.38u w=4u l=0.13u pre_layout=0
Xsame2 A G S VSS sg13_lv_nmos ad=0.76p pd=4.38u as=0.76p ps=4.38u w=4u l=0.13u pre_layout=0
* drain and source exchanged with equal areas: merged
Xswap1 B G S VSS sg13_lv_nmos ad=0.76p pd=4.38u as=0.76p ps=4.38u w=2u l=0.13u pre_layout=0
Xswap2 S G B VSS sg13_lv_nmos ad=0.76p pd=4.38u as=0.76p ps=4.38u w=2u l=0.13u pre_layout=0
* drain and source exchanged, the areas not: apart
Xuneven1 B G S VSS sg13_lv_nmos ad=0.19p pd=1.38u as=0.34p ps=2.68u w=1u l=0.13u pre_layout=0
Xuneven2 S G B VSS sg13_lv_nmos ad=0.19p pd=1.38u as=0.34p ps=2.68u w=1u l=0.13u pre_layout=0
* drain and source exchanged with their areas: merged
Xcarried1 B G S VSS sg13_lv_nmos ad=0.19p pd=1.38u as=0.34p ps=2.68u w=1.5u l=0.13u pre_layout=0
Xcarried2 S G B VSS sg13_lv_nmos ad=0.34p pd=2.68u as=0.19p ps=1.38u w=1.5u l=0.13u pre_layout=0
* differing only in as: apart
Xarea1 A G B VSS sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=3u l=0.13u pre_layout=0
Xarea2 A G B VSS sg13_lv_nmos ad=0.38p pd=2.38u as=0.68p ps=2.38u w=3u l=0.13u pre_layout=0
* differing only in w: apart
Xwidth1 A G B VSS sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=5u l=0.13u pre_layout=0
Xwidth2 A G B VSS sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=5.005u l=0.13u pre_layout=0
* differing only in the gate net: apart
Xgate1 A G S VSS sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=6u l=0.13u pre_layout=0
Xgate2 A G2 S VSS sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=6u l=0.13u pre_layout=0
* differing only in the bulk net: apart
Xbulk1 A G S VDD sg13_lv_pmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=7u l=0.13u pre_layout=0
Xbulk2 A G S A sg13_lv_pmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=7u l=0.13u pre_layout=0
* a dummy on one net is dropped, one with its bulk elsewhere stays
Xdummy VSS VSS VSS VSS sg13_lv_nmos ad=0.95p pd=5.38u as=0.89306n ps=7.6638m w=5u l=1u pre_layout=0
Xtied VDD VDD VDD VSS sg13_lv_nmos ad=0.95p pd=5.38u as=0.95p ps=5.38u w=5u l=1u pre_layout=0
* written over two lines, merged with its twin on one
Xsplit1 A G S VSS sg13_hv_nmos ad=0.76p pd=4.38u
+ as=0.76p ps=4.38u w=4u l=0.45u pre_layout=0
Xsplit2 A G S VSS sg13_hv_nmos ad=0.76p pd=4.38u as=0.76p ps=4.38u w=4u l=0.45u pre_layout=0
* other devices pass as they are
X23 G LOP cap_cmim l=25.77u w=25.77u
X7 net_470_27_6_75 VSS VSS rppd l=5.08u w=1u b=0
C0 A VSS 1.25f
Rfloat19 net_72_16_2_19 0 1e15
* the same instance text in another subcircuit is another device
.ends groups
.subckt other A G S VSS
Xsame3 A G S VSS sg13_lv_nmos ad=0.76p pd=4.38u as=0.76p ps=4.38u w=4u l=0.13u pre_layout=0
.ends other

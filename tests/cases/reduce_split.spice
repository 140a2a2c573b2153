* two devices of eight fingers as Magic writes them, half of each turned, a lone device and a dummy
.subckt pair D1 D2 G1 G2 G3 S VSS
X1 D1 G1 S VSS sg13_lv_nmos ad=0.76p pd=4.38u as=0.68p ps=4.68u w=4u l=0.13u pre_layout=0
X2 S G1 D1 VSS sg13_lv_nmos ad=0.68p pd=4.68u as=0.76p ps=4.38u w=4u l=0.13u pre_layout=0
X3 D1 G1 S VSS sg13_lv_nmos ad=0.76p pd=4.38u as=0.68p ps=4.68u w=4u l=0.13u pre_layout=0
X4 S G1 D1 VSS sg13_lv_nmos ad=0.68p pd=4.68u as=0.76p ps=4.38u w=4u l=0.13u pre_layout=0
X5 D1 G1 S VSS sg13_lv_nmos ad=0.76p pd=4.38u as=0.68p ps=4.68u w=4u l=0.13u pre_layout=0
X6 S G1 D1 VSS sg13_lv_nmos ad=0.68p pd=4.68u as=0.76p ps=4.38u w=4u l=0.13u pre_layout=0
X7 D1 G1 S VSS sg13_lv_nmos ad=0.76p pd=4.38u as=0.68p ps=4.68u w=4u l=0.13u pre_layout=0
X8 S G1 D1 VSS sg13_lv_nmos ad=0.68p pd=4.68u as=0.76p ps=4.38u
+ w=4u l=0.13u pre_layout=0
X9 D2 G2 S VSS sg13_lv_nmos ad=0.76p pd=4.38u as=0.76p ps=4.38u w=4u l=0.13u pre_layout=0
X10 S G2 D2 VSS sg13_lv_nmos ad=0.76p pd=4.38u as=0.76p ps=4.38u w=4u l=0.13u pre_layout=0
X11 D2 G2 S VSS sg13_lv_nmos ad=0.76p pd=4.38u as=0.76p ps=4.38u w=4u l=0.13u pre_layout=0
X12 S G2 D2 VSS sg13_lv_nmos ad=0.76p pd=4.38u as=0.76p ps=4.38u w=4u l=0.13u pre_layout=0
X13 D2 G2 S VSS sg13_lv_nmos ad=0.76p pd=4.38u as=0.76p ps=4.38u w=4u l=0.13u pre_layout=0
X14 S G2 D2 VSS sg13_lv_nmos ad=0.76p pd=4.38u as=0.76p ps=4.38u w=4u l=0.13u pre_layout=0
X15 D2 G2 S VSS sg13_lv_nmos ad=0.76p pd=4.38u as=0.76p ps=4.38u w=4u l=0.13u pre_layout=0
X16 S G2 D2 VSS sg13_lv_nmos ad=0.76p pd=4.38u as=0.76p ps=4.38u w=4u l=0.13u pre_layout=0
X17 D1 G3 S VSS sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.13u pre_layout=0
X18 VSS VSS VSS VSS sg13_lv_nmos ad=0.76p pd=4.38u as=0.76p ps=4.38u w=4u l=0.13u pre_layout=0
C1 D1 VSS 2.5f
C2 G1 D1 0.8f
C3 D2 VSS 2.4f
C4 G2 D2 0.7f
C5 S VSS 3.1f
.ends pair

* four fingers of one device as Magic writes them, two of them turned, and a dummy
.subckt fingers D G S VSS
X1 D G S VSS sg13_lv_nmos ad=0.76p pd=4.38u as=0.68p ps=4.68u w=4u l=0.13u pre_layout=0
X2 S G D VSS sg13_lv_nmos ad=0.68p pd=4.68u as=0.76p ps=4.38u w=4u l=0.13u pre_layout=0
X3 D G S VSS sg13_lv_nmos ad=0.76p pd=4.38u as=0.68p ps=4.68u w=4u l=0.13u pre_layout=0
X4 S G D VSS sg13_lv_nmos ad=0.68p pd=4.68u as=0.76p ps=4.38u w=4u l=0.13u pre_layout=0
X5 VSS VSS VSS VSS sg13_lv_nmos ad=0.76p pd=4.38u as=0.76p ps=4.38u w=4u l=0.13u pre_layout=0
C1 D VSS 2.5f
C2 G D 0.8f
C3 S VSS 3.1f
.ends fingers

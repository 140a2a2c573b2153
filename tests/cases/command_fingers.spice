.subckt divider top mid VSS
R1 top mid 1k
R2 mid VSS 3k
.ends divider
* four fingers on G, never instantiated, for the reduction's options
.subckt fingers D G S VSS
X1 D G S VSS sg13_lv_nmos ad=0.76p pd=4.38u as=0.76p ps=4.38u w=4u l=0.13u pre_layout=0
X2 S G D VSS sg13_lv_nmos ad=0.76p pd=4.38u as=0.76p ps=4.38u w=4u l=0.13u pre_layout=0
X3 D G S VSS sg13_lv_nmos ad=0.76p pd=4.38u as=0.76p ps=4.38u w=4u l=0.13u pre_layout=0
X4 S G D VSS sg13_lv_nmos ad=0.76p pd=4.38u as=0.76p ps=4.38u w=4u l=0.13u pre_layout=0
.ends fingers

.subckt three A G S
X1 A G S sg13_lv_nmos w=4u l=0.13u
.ends three

.subckt unclosed A G S VSS
X1 A G S VSS sg13_lv_nmos w=4u l=0.13u

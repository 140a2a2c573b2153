+ w=4u l=0.13u
.subckt orphan A G S VSS
.ends orphan

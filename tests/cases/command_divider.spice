.subckt divider top mid VSS
R1 top mid 1k
R2 mid VSS 3k
.ends divider

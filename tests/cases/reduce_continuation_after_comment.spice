.subckt commented A G S VSS
X1 A G S VSS sg13_lv_nmos w=4u
* a comment between a card and its continuation
+ l=0.13u
.ends commented

[lo_pair]
device = "sg13_lv_nmos"
w = "4u
fingers = 20

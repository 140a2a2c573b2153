[lo_pair]
device = "sg13_lv_nmos"
w = "4u"
l = "0.13u"
style = "common_centroid"
join = "drains_sources"

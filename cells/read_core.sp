.subckt read_core a0 a0b a1 a1b a2 a2b a3 a3b ph pre_n en clamp wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15 wbl0 wbl1 wbl2 wbl3 wbl4 wbl5 wbl6 wbl7 wbl8 wbl9 wbl10 wbl11 wbl12 wbl13 wbl14 wbl15 wblb0 wblb1 wblb2 wblb3 wblb4 wblb5 wblb6 wblb7 wblb8 wblb9 wblb10 wblb11 wblb12 wblb13 wblb14 wblb15 rbl0 rbl1 rbl2 rbl3 rbl4 rbl5 rbl6 rbl7 rbl8 rbl9 rbl10 rbl11 rbl12 rbl13 rbl14 rbl15 rbl_replica vddp vddao vss

* READ DECODER AND ARRAY
* The decoder's wordlines meet the array's read wordlines at the abutting edge.
xdecoder a0 a0b a1 a1b a2 a2b a3 a3b ph pre_n en clamp rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15 vddp vss rdecoder
xarray wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15 rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15 wbl0 wbl1 wbl2 wbl3 wbl4 wbl5 wbl6 wbl7 wbl8 wbl9 wbl10 wbl11 wbl12 wbl13 wbl14 wbl15 wblb0 wblb1 wblb2 wblb3 wblb4 wblb5 wblb6 wblb7 wblb8 wblb9 wblb10 wblb11 wblb12 wblb13 wblb14 wblb15 rbl0 rbl1 rbl2 rbl3 rbl4 rbl5 rbl6 rbl7 rbl8 rbl9 rbl10 rbl11 rbl12 rbl13 rbl14 rbl15 rbl_replica vddao vss array
.ends read_core

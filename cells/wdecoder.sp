.subckt wdecoder a0 a0b a1 a1b a2 a2b a3 a3b ph pre_n en clamp wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 vddp vss

* PREDECODE GROUPS AND ROW ENABLE
* One replica line serves both groups, as in the read decoder.
xgroup_a a0 a0b a1 a1b ph pre_n pa0 pa1 pa2 pa3 vddp vss write_predecoder
xgroup_b a2 a2b a3 a3b ph pre_n pb0 pb1 pb2 pb3 vddp vss write_predecoder
xenable ph pre_n en wlen vddp vss write_row_enable

* ROWS
xrow0 pa0 pb0 wlen wl0 vddp vss write_row_driver
xrow1 pa1 pb0 wlen wl1 vddp vss write_row_driver
xrow2 pa2 pb0 wlen wl2 vddp vss write_row_driver
xrow3 pa3 pb0 wlen wl3 vddp vss write_row_driver
xrow4 pa0 pb1 wlen wl4 vddp vss write_row_driver
xrow5 pa1 pb1 wlen wl5 vddp vss write_row_driver
xrow6 pa2 pb1 wlen wl6 vddp vss write_row_driver
xrow7 pa3 pb1 wlen wl7 vddp vss write_row_driver
xrow8 pa0 pb2 wlen wl8 vddp vss write_row_driver
xrow9 pa1 pb2 wlen wl9 vddp vss write_row_driver
xrow10 pa2 pb2 wlen wl10 vddp vss write_row_driver
xrow11 pa3 pb2 wlen wl11 vddp vss write_row_driver
xrow12 pa0 pb3 wlen wl12 vddp vss write_row_driver
xrow13 pa1 pb3 wlen wl13 vddp vss write_row_driver
xrow14 pa2 pb3 wlen wl14 vddp vss write_row_driver
xrow15 pa3 pb3 wlen wl15 vddp vss write_row_driver

* CLAMPS
xc0 wl0 clamp vss wl_clamp
xc1 wl1 clamp vss wl_clamp
xc2 wl2 clamp vss wl_clamp
xc3 wl3 clamp vss wl_clamp
xc4 wl4 clamp vss wl_clamp
xc5 wl5 clamp vss wl_clamp
xc6 wl6 clamp vss wl_clamp
xc7 wl7 clamp vss wl_clamp
xc8 wl8 clamp vss wl_clamp
xc9 wl9 clamp vss wl_clamp
xc10 wl10 clamp vss wl_clamp
xc11 wl11 clamp vss wl_clamp
xc12 wl12 clamp vss wl_clamp
xc13 wl13 clamp vss wl_clamp
xc14 wl14 clamp vss wl_clamp
xc15 wl15 clamp vss wl_clamp

* WIRE
cw_pa0 pa0 vss 6f $ predecode line along 16 rows
cw_pa1 pa1 vss 6f $ predecode line along 16 rows
cw_pa2 pa2 vss 6f $ predecode line along 16 rows
cw_pa3 pa3 vss 6f $ predecode line along 16 rows
cw_pb0 pb0 vss 6f $ predecode line along 16 rows
cw_pb1 pb1 vss 6f $ predecode line along 16 rows
cw_pb2 pb2 vss 6f $ predecode line along 16 rows
cw_pb3 pb3 vss 6f $ predecode line along 16 rows
cw_wlen wlen vss 6f $ along 16 rows, like a predecode line
.ends wdecoder

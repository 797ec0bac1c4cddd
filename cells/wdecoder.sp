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
* Taken from the read decoder's extraction, whose floor plan this decoder shares, with its
* strips stacked beside the rows. Its predecode lines came out at 16 to 19 fF, WLEN at 33 fF,
* its row enable input at 8 fF, the address literals at 7 to 9 fF and each wordline's stub
* at 2 fF, every coupling counted to ground, and its ph and pre_n lines, which reach every
* foot and precharge device, at 20 and 26 fF. The first 6 fF estimates were a third of that.
cw_pa0 pa0 vss 18f $ predecode line along 16 rows
cw_pa1 pa1 vss 18f $ predecode line along 16 rows
cw_pa2 pa2 vss 18f $ predecode line along 16 rows
cw_pa3 pa3 vss 18f $ predecode line along 16 rows
cw_pb0 pb0 vss 18f $ predecode line along 16 rows
cw_pb1 pb1 vss 18f $ predecode line along 16 rows
cw_pb2 pb2 vss 18f $ predecode line along 16 rows
cw_pb3 pb3 vss 18f $ predecode line along 16 rows
cw_wlen wlen vss 34f $ along 16 rows and across to the row gates
cw_ph ph vss 21f $ to nine feet, as the read decoder's
cw_pre_n pre_n vss 27f $ to nine precharge devices, as the read decoder's
cw_en en vss 9f $ to the row enable only
cw_a0 a0 vss 9f $ group A literal
cw_a0b a0b vss 9f $ group A literal
cw_a1 a1 vss 9f $ group A literal
cw_a1b a1b vss 9f $ group A literal
cw_a2 a2 vss 9f $ group B literal
cw_a2b a2b vss 9f $ group B literal
cw_a3 a3 vss 9f $ group B literal
cw_a3b a3b vss 9f $ group B literal
cw_wl0 wl0 vss 2f $ stub to the array edge
cw_wl1 wl1 vss 2f $ stub to the array edge
cw_wl2 wl2 vss 2f $ stub to the array edge
cw_wl3 wl3 vss 2f $ stub to the array edge
cw_wl4 wl4 vss 2f $ stub to the array edge
cw_wl5 wl5 vss 2f $ stub to the array edge
cw_wl6 wl6 vss 2f $ stub to the array edge
cw_wl7 wl7 vss 2f $ stub to the array edge
cw_wl8 wl8 vss 2f $ stub to the array edge
cw_wl9 wl9 vss 2f $ stub to the array edge
cw_wl10 wl10 vss 2f $ stub to the array edge
cw_wl11 wl11 vss 2f $ stub to the array edge
cw_wl12 wl12 vss 2f $ stub to the array edge
cw_wl13 wl13 vss 2f $ stub to the array edge
cw_wl14 wl14 vss 2f $ stub to the array edge
cw_wl15 wl15 vss 2f $ stub to the array edge
.ends wdecoder

.include common.sp
* the gearbox's read path alone, as in logic/gearbox.sv
.subckt gearbox_read word_clk rst_n rx_byte0 rx_byte1 rx_byte2 rx_byte3 rx_byte4 rx_byte5 rx_byte6 rx_byte7 rx_word0 rx_word1 rx_word2 rx_word3 rx_word4 rx_word5 rx_word6 rx_word7 rx_word8 rx_word9 rx_word10 rx_word11 rx_word12 rx_word13 rx_word14 rx_word15 vdd vss
ain [word_clk rst_n rx_byte0 rx_byte1 rx_byte2 rx_byte3 rx_byte4 rx_byte5 rx_byte6 rx_byte7] [wck rst r0 r1 r2 r3 r4 r5 r6 r7] bhv_adc
awckb wck wckb bhv_inv

* read path
arx0 [rst r0] g0 bhv_and
afirst0 g0 wckb NULL NULL f0 NULL bhv_dff
arxl0 f0 wck NULL NULL x0 NULL bhv_dff
arxh0 g0 wck NULL NULL x8 NULL bhv_dff
arx1 [rst r1] g1 bhv_and
afirst1 g1 wckb NULL NULL f1 NULL bhv_dff
arxl1 f1 wck NULL NULL x1 NULL bhv_dff
arxh1 g1 wck NULL NULL x9 NULL bhv_dff
arx2 [rst r2] g2 bhv_and
afirst2 g2 wckb NULL NULL f2 NULL bhv_dff
arxl2 f2 wck NULL NULL x2 NULL bhv_dff
arxh2 g2 wck NULL NULL x10 NULL bhv_dff
arx3 [rst r3] g3 bhv_and
afirst3 g3 wckb NULL NULL f3 NULL bhv_dff
arxl3 f3 wck NULL NULL x3 NULL bhv_dff
arxh3 g3 wck NULL NULL x11 NULL bhv_dff
arx4 [rst r4] g4 bhv_and
afirst4 g4 wckb NULL NULL f4 NULL bhv_dff
arxl4 f4 wck NULL NULL x4 NULL bhv_dff
arxh4 g4 wck NULL NULL x12 NULL bhv_dff
arx5 [rst r5] g5 bhv_and
afirst5 g5 wckb NULL NULL f5 NULL bhv_dff
arxl5 f5 wck NULL NULL x5 NULL bhv_dff
arxh5 g5 wck NULL NULL x13 NULL bhv_dff
arx6 [rst r6] g6 bhv_and
afirst6 g6 wckb NULL NULL f6 NULL bhv_dff
arxl6 f6 wck NULL NULL x6 NULL bhv_dff
arxh6 g6 wck NULL NULL x14 NULL bhv_dff
arx7 [rst r7] g7 bhv_and
afirst7 g7 wckb NULL NULL f7 NULL bhv_dff
arxl7 f7 wck NULL NULL x7 NULL bhv_dff
arxh7 g7 wck NULL NULL x15 NULL bhv_dff

aout [x0 x1 x2 x3 x4 x5 x6 x7 x8 x9 x10 x11 x12 x13 x14 x15] [rx_word0 rx_word1 rx_word2 rx_word3 rx_word4 rx_word5 rx_word6 rx_word7 rx_word8 rx_word9 rx_word10 rx_word11 rx_word12 rx_word13 rx_word14 rx_word15] bhv_dac
.ends gearbox_read

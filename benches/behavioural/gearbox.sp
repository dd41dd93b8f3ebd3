.include common.sp
.subckt gearbox ser_clk word_clk rst_n dqs_en tx_word0 tx_word1 tx_word2 tx_word3 tx_word4 tx_word5 tx_word6 tx_word7 tx_word8 tx_word9 tx_word10 tx_word11 tx_word12 tx_word13 tx_word14 tx_word15 rx_byte0 rx_byte1 rx_byte2 rx_byte3 rx_byte4 rx_byte5 rx_byte6 rx_byte7 tx_byte0 tx_byte1 tx_byte2 tx_byte3 tx_byte4 tx_byte5 tx_byte6 tx_byte7 dqs_byte0 dqs_byte1 dqs_byte2 dqs_byte3 dqs_byte4 dqs_byte5 dqs_byte6 dqs_byte7 rx_word0 rx_word1 rx_word2 rx_word3 rx_word4 rx_word5 rx_word6 rx_word7 rx_word8 rx_word9 rx_word10 rx_word11 rx_word12 rx_word13 rx_word14 rx_word15 vdd vss
ain [word_clk dqs_en tx_word0 tx_word1 tx_word2 tx_word3 tx_word4 tx_word5 tx_word6 tx_word7 tx_word8 tx_word9 tx_word10 tx_word11 tx_word12 tx_word13 tx_word14 tx_word15 rx_byte0 rx_byte1 rx_byte2 rx_byte3 rx_byte4 rx_byte5 rx_byte6 rx_byte7] [wck den t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 r0 r1 r2 r3 r4 r5 r6 r7] bhv_adc
awckb wck wckb bhv_inv
aen den wck NULL NULL en NULL bhv_dff
aw0 t0 wck NULL NULL w0 NULL bhv_dff
aw1 t1 wck NULL NULL w1 NULL bhv_dff
aw2 t2 wck NULL NULL w2 NULL bhv_dff
aw3 t3 wck NULL NULL w3 NULL bhv_dff
aw4 t4 wck NULL NULL w4 NULL bhv_dff
aw5 t5 wck NULL NULL w5 NULL bhv_dff
aw6 t6 wck NULL NULL w6 NULL bhv_dff
aw7 t7 wck NULL NULL w7 NULL bhv_dff
aw8 t8 wck NULL NULL w8 NULL bhv_dff
aw9 t9 wck NULL NULL w9 NULL bhv_dff
aw10 t10 wck NULL NULL w10 NULL bhv_dff
aw11 t11 wck NULL NULL w11 NULL bhv_dff
aw12 t12 wck NULL NULL w12 NULL bhv_dff
aw13 t13 wck NULL NULL w13 NULL bhv_dff
aw14 t14 wck NULL NULL w14 NULL bhv_dff
aw15 t15 wck NULL NULL w15 NULL bhv_dff
alo0 [wck w0] lo0 bhv_and
ahi0 [wckb w8] hi0 bhv_and
abyte0 [lo0 hi0] b0 bhv_or
alo1 [wck w1] lo1 bhv_and
ahi1 [wckb w9] hi1 bhv_and
abyte1 [lo1 hi1] b1 bhv_or
alo2 [wck w2] lo2 bhv_and
ahi2 [wckb w10] hi2 bhv_and
abyte2 [lo2 hi2] b2 bhv_or
alo3 [wck w3] lo3 bhv_and
ahi3 [wckb w11] hi3 bhv_and
abyte3 [lo3 hi3] b3 bhv_or
alo4 [wck w4] lo4 bhv_and
ahi4 [wckb w12] hi4 bhv_and
abyte4 [lo4 hi4] b4 bhv_or
alo5 [wck w5] lo5 bhv_and
ahi5 [wckb w13] hi5 bhv_and
abyte5 [lo5 hi5] b5 bhv_or
alo6 [wck w6] lo6 bhv_and
ahi6 [wckb w14] hi6 bhv_and
abyte6 [lo6 hi6] b6 bhv_or
alo7 [wck w7] lo7 bhv_and
ahi7 [wckb w15] hi7 bhv_and
abyte7 [lo7 hi7] b7 bhv_or
afirst0 r0 wckb NULL NULL f0 NULL bhv_dff
arxl0 f0 wck NULL NULL x0 NULL bhv_dff
arxh0 r0 wck NULL NULL x8 NULL bhv_dff
afirst1 r1 wckb NULL NULL f1 NULL bhv_dff
arxl1 f1 wck NULL NULL x1 NULL bhv_dff
arxh1 r1 wck NULL NULL x9 NULL bhv_dff
afirst2 r2 wckb NULL NULL f2 NULL bhv_dff
arxl2 f2 wck NULL NULL x2 NULL bhv_dff
arxh2 r2 wck NULL NULL x10 NULL bhv_dff
afirst3 r3 wckb NULL NULL f3 NULL bhv_dff
arxl3 f3 wck NULL NULL x3 NULL bhv_dff
arxh3 r3 wck NULL NULL x11 NULL bhv_dff
afirst4 r4 wckb NULL NULL f4 NULL bhv_dff
arxl4 f4 wck NULL NULL x4 NULL bhv_dff
arxh4 r4 wck NULL NULL x12 NULL bhv_dff
afirst5 r5 wckb NULL NULL f5 NULL bhv_dff
arxl5 f5 wck NULL NULL x5 NULL bhv_dff
arxh5 r5 wck NULL NULL x13 NULL bhv_dff
afirst6 r6 wckb NULL NULL f6 NULL bhv_dff
arxl6 f6 wck NULL NULL x6 NULL bhv_dff
arxh6 r6 wck NULL NULL x14 NULL bhv_dff
afirst7 r7 wckb NULL NULL f7 NULL bhv_dff
arxl7 f7 wck NULL NULL x7 NULL bhv_dff
arxh7 r7 wck NULL NULL x15 NULL bhv_dff
azero zero bhv_zero
aout [b0 b1 b2 b3 b4 b5 b6 b7 en zero en zero en zero en zero x0 x1 x2 x3 x4 x5 x6 x7 x8 x9 x10 x11 x12 x13 x14 x15] [tx_byte0 tx_byte1 tx_byte2 tx_byte3 tx_byte4 tx_byte5 tx_byte6 tx_byte7 dqs_byte0 dqs_byte1 dqs_byte2 dqs_byte3 dqs_byte4 dqs_byte5 dqs_byte6 dqs_byte7 rx_word0 rx_word1 rx_word2 rx_word3 rx_word4 rx_word5 rx_word6 rx_word7 rx_word8 rx_word9 rx_word10 rx_word11 rx_word12 rx_word13 rx_word14 rx_word15] bhv_dac
.ends gearbox

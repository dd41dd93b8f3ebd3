.include common.sp
* word_clk picks the byte with no register, as logic/gearbox.sv does
.subckt gearbox ser_clk word_clk rst_n dqs_en tx_word0 tx_word1 tx_word2 tx_word3 tx_word4 tx_word5 tx_word6 tx_word7 tx_word8 tx_word9 tx_word10 tx_word11 tx_word12 tx_word13 tx_word14 tx_word15 rx_byte0 rx_byte1 rx_byte2 rx_byte3 rx_byte4 rx_byte5 rx_byte6 rx_byte7 tx_byte0 tx_byte1 tx_byte2 tx_byte3 tx_byte4 tx_byte5 tx_byte6 tx_byte7 dqs_byte0 dqs_byte1 dqs_byte2 dqs_byte3 dqs_byte4 dqs_byte5 dqs_byte6 dqs_byte7 rx_word0 rx_word1 rx_word2 rx_word3 rx_word4 rx_word5 rx_word6 rx_word7 rx_word8 rx_word9 rx_word10 rx_word11 rx_word12 rx_word13 rx_word14 rx_word15 vdd vss
ain [word_clk rst_n dqs_en tx_word0 tx_word1 tx_word2 tx_word3 tx_word4 tx_word5 tx_word6 tx_word7 tx_word8 tx_word9 tx_word10 tx_word11 tx_word12 tx_word13 tx_word14 tx_word15 rx_byte0 rx_byte1 rx_byte2 rx_byte3 rx_byte4 rx_byte5 rx_byte6 rx_byte7] [wck rst den t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 r0 r1 r2 r3 r4 r5 r6 r7] bhv_adc
awckb wck wckb bhv_inv
aen [rst den] en bhv_and
alo0 [wck t0] lo0 bhv_and
ahi0 [wckb t8] hi0 bhv_and
ahalf0 [lo0 hi0] half0 bhv_or
abyte0 [rst half0] b0 bhv_and
arx0 [rst r0] g0 bhv_and
alo1 [wck t1] lo1 bhv_and
ahi1 [wckb t9] hi1 bhv_and
ahalf1 [lo1 hi1] half1 bhv_or
abyte1 [rst half1] b1 bhv_and
arx1 [rst r1] g1 bhv_and
alo2 [wck t2] lo2 bhv_and
ahi2 [wckb t10] hi2 bhv_and
ahalf2 [lo2 hi2] half2 bhv_or
abyte2 [rst half2] b2 bhv_and
arx2 [rst r2] g2 bhv_and
alo3 [wck t3] lo3 bhv_and
ahi3 [wckb t11] hi3 bhv_and
ahalf3 [lo3 hi3] half3 bhv_or
abyte3 [rst half3] b3 bhv_and
arx3 [rst r3] g3 bhv_and
alo4 [wck t4] lo4 bhv_and
ahi4 [wckb t12] hi4 bhv_and
ahalf4 [lo4 hi4] half4 bhv_or
abyte4 [rst half4] b4 bhv_and
arx4 [rst r4] g4 bhv_and
alo5 [wck t5] lo5 bhv_and
ahi5 [wckb t13] hi5 bhv_and
ahalf5 [lo5 hi5] half5 bhv_or
abyte5 [rst half5] b5 bhv_and
arx5 [rst r5] g5 bhv_and
alo6 [wck t6] lo6 bhv_and
ahi6 [wckb t14] hi6 bhv_and
ahalf6 [lo6 hi6] half6 bhv_or
abyte6 [rst half6] b6 bhv_and
arx6 [rst r6] g6 bhv_and
alo7 [wck t7] lo7 bhv_and
ahi7 [wckb t15] hi7 bhv_and
ahalf7 [lo7 hi7] half7 bhv_or
abyte7 [rst half7] b7 bhv_and
arx7 [rst r7] g7 bhv_and
afirst0 g0 wckb NULL NULL f0 NULL bhv_dff
arxl0 f0 wck NULL NULL x0 NULL bhv_dff
arxh0 g0 wck NULL NULL x8 NULL bhv_dff
afirst1 g1 wckb NULL NULL f1 NULL bhv_dff
arxl1 f1 wck NULL NULL x1 NULL bhv_dff
arxh1 g1 wck NULL NULL x9 NULL bhv_dff
afirst2 g2 wckb NULL NULL f2 NULL bhv_dff
arxl2 f2 wck NULL NULL x2 NULL bhv_dff
arxh2 g2 wck NULL NULL x10 NULL bhv_dff
afirst3 g3 wckb NULL NULL f3 NULL bhv_dff
arxl3 f3 wck NULL NULL x3 NULL bhv_dff
arxh3 g3 wck NULL NULL x11 NULL bhv_dff
afirst4 g4 wckb NULL NULL f4 NULL bhv_dff
arxl4 f4 wck NULL NULL x4 NULL bhv_dff
arxh4 g4 wck NULL NULL x12 NULL bhv_dff
afirst5 g5 wckb NULL NULL f5 NULL bhv_dff
arxl5 f5 wck NULL NULL x5 NULL bhv_dff
arxh5 g5 wck NULL NULL x13 NULL bhv_dff
afirst6 g6 wckb NULL NULL f6 NULL bhv_dff
arxl6 f6 wck NULL NULL x6 NULL bhv_dff
arxh6 g6 wck NULL NULL x14 NULL bhv_dff
afirst7 g7 wckb NULL NULL f7 NULL bhv_dff
arxl7 f7 wck NULL NULL x7 NULL bhv_dff
arxh7 g7 wck NULL NULL x15 NULL bhv_dff
azero zero bhv_zero
aout [b0 b1 b2 b3 b4 b5 b6 b7 en zero en zero en zero en zero x0 x1 x2 x3 x4 x5 x6 x7 x8 x9 x10 x11 x12 x13 x14 x15] [tx_byte0 tx_byte1 tx_byte2 tx_byte3 tx_byte4 tx_byte5 tx_byte6 tx_byte7 dqs_byte0 dqs_byte1 dqs_byte2 dqs_byte3 dqs_byte4 dqs_byte5 dqs_byte6 dqs_byte7 rx_word0 rx_word1 rx_word2 rx_word3 rx_word4 rx_word5 rx_word6 rx_word7 rx_word8 rx_word9 rx_word10 rx_word11 rx_word12 rx_word13 rx_word14 rx_word15] bhv_dac
.ends gearbox

.include common.sp
* bytes leave a register on the falling edge of ser_clk, as in logic/gearbox.sv
.subckt gearbox ser_clk word_clk rst_n dqs_en tx_word0 tx_word1 tx_word2 tx_word3 tx_word4 tx_word5 tx_word6 tx_word7 tx_word8 tx_word9 tx_word10 tx_word11 tx_word12 tx_word13 tx_word14 tx_word15 rx_byte0 rx_byte1 rx_byte2 rx_byte3 rx_byte4 rx_byte5 rx_byte6 rx_byte7 tx_byte0 tx_byte1 tx_byte2 tx_byte3 tx_byte4 tx_byte5 tx_byte6 tx_byte7 dqst_byte0 dqst_byte1 dqst_byte2 dqst_byte3 dqst_byte4 dqst_byte5 dqst_byte6 dqst_byte7 dqsc_byte0 dqsc_byte1 dqsc_byte2 dqsc_byte3 dqsc_byte4 dqsc_byte5 dqsc_byte6 dqsc_byte7 rx_word0 rx_word1 rx_word2 rx_word3 rx_word4 rx_word5 rx_word6 rx_word7 rx_word8 rx_word9 rx_word10 rx_word11 rx_word12 rx_word13 rx_word14 rx_word15 vdd vss
ain [ser_clk word_clk rst_n dqs_en tx_word0 tx_word1 tx_word2 tx_word3 tx_word4 tx_word5 tx_word6 tx_word7 tx_word8 tx_word9 tx_word10 tx_word11 tx_word12 tx_word13 tx_word14 tx_word15 rx_byte0 rx_byte1 rx_byte2 rx_byte3 rx_byte4 rx_byte5 rx_byte6 rx_byte7] [sck wck rst den t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 r0 r1 r2 r3 r4 r5 r6 r7] bhv_adc
asckb sck sckb bhv_inv
awckb wck wckb bhv_inv
azero zero bhv_zero
aone zero one bhv_inv

* word register
awden den wck NULL NULL ws NULL bhv_dff
aword0 t0 wck NULL NULL w0 NULL bhv_dff
aword1 t1 wck NULL NULL w1 NULL bhv_dff
aword2 t2 wck NULL NULL w2 NULL bhv_dff
aword3 t3 wck NULL NULL w3 NULL bhv_dff
aword4 t4 wck NULL NULL w4 NULL bhv_dff
aword5 t5 wck NULL NULL w5 NULL bhv_dff
aword6 t6 wck NULL NULL w6 NULL bhv_dff
aword7 t7 wck NULL NULL w7 NULL bhv_dff
aword8 t8 wck NULL NULL w8 NULL bhv_dff
aword9 t9 wck NULL NULL w9 NULL bhv_dff
aword10 t10 wck NULL NULL w10 NULL bhv_dff
aword11 t11 wck NULL NULL w11 NULL bhv_dff
aword12 t12 wck NULL NULL w12 NULL bhv_dff
aword13 t13 wck NULL NULL w13 NULL bhv_dff
aword14 t14 wck NULL NULL w14 NULL bhv_dff
aword15 t15 wck NULL NULL w15 NULL bhv_dff

* byte register
aseen wck sckb NULL NULL seen seenb bhv_dff
alow [rst seenb] takelo bhv_and
ahigh [rst seen] takehi bhv_and
astrobe [rst ws] s bhv_and
aen s sckb NULL NULL en enb bhv_dff
alo0 [takelo w0] lo0 bhv_and
ahi0 [takehi w8] hi0 bhv_and
amux0 [lo0 hi0] m0 bhv_or
abyte0 m0 sckb NULL NULL b0 NULL bhv_dff
alo1 [takelo w1] lo1 bhv_and
ahi1 [takehi w9] hi1 bhv_and
amux1 [lo1 hi1] m1 bhv_or
abyte1 m1 sckb NULL NULL b1 NULL bhv_dff
alo2 [takelo w2] lo2 bhv_and
ahi2 [takehi w10] hi2 bhv_and
amux2 [lo2 hi2] m2 bhv_or
abyte2 m2 sckb NULL NULL b2 NULL bhv_dff
alo3 [takelo w3] lo3 bhv_and
ahi3 [takehi w11] hi3 bhv_and
amux3 [lo3 hi3] m3 bhv_or
abyte3 m3 sckb NULL NULL b3 NULL bhv_dff
alo4 [takelo w4] lo4 bhv_and
ahi4 [takehi w12] hi4 bhv_and
amux4 [lo4 hi4] m4 bhv_or
abyte4 m4 sckb NULL NULL b4 NULL bhv_dff
alo5 [takelo w5] lo5 bhv_and
ahi5 [takehi w13] hi5 bhv_and
amux5 [lo5 hi5] m5 bhv_or
abyte5 m5 sckb NULL NULL b5 NULL bhv_dff
alo6 [takelo w6] lo6 bhv_and
ahi6 [takehi w14] hi6 bhv_and
amux6 [lo6 hi6] m6 bhv_or
abyte6 m6 sckb NULL NULL b6 NULL bhv_dff
alo7 [takelo w7] lo7 bhv_and
ahi7 [takehi w15] hi7 bhv_and
amux7 [lo7 hi7] m7 bhv_or
abyte7 m7 sckb NULL NULL b7 NULL bhv_dff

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

aout [b0 b1 b2 b3 b4 b5 b6 b7 en zero en zero en zero en zero enb one enb one enb one enb one x0 x1 x2 x3 x4 x5 x6 x7 x8 x9 x10 x11 x12 x13 x14 x15] [tx_byte0 tx_byte1 tx_byte2 tx_byte3 tx_byte4 tx_byte5 tx_byte6 tx_byte7 dqst_byte0 dqst_byte1 dqst_byte2 dqst_byte3 dqst_byte4 dqst_byte5 dqst_byte6 dqst_byte7 dqsc_byte0 dqsc_byte1 dqsc_byte2 dqsc_byte3 dqsc_byte4 dqsc_byte5 dqsc_byte6 dqsc_byte7 rx_word0 rx_word1 rx_word2 rx_word3 rx_word4 rx_word5 rx_word6 rx_word7 rx_word8 rx_word9 rx_word10 rx_word11 rx_word12 rx_word13 rx_word14 rx_word15] bhv_dac
.ends gearbox

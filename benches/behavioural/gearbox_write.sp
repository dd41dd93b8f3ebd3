.include common.sp
* the gearbox's write path alone, as in logic/gearbox.sv
.subckt gearbox_write ser_clk word_clk rst_n dqs_en tx_word0 tx_word1 tx_word2 tx_word3 tx_word4 tx_word5 tx_word6 tx_word7 tx_word8 tx_word9 tx_word10 tx_word11 tx_word12 tx_word13 tx_word14 tx_word15 tx_byte0 tx_byte1 tx_byte2 tx_byte3 tx_byte4 tx_byte5 tx_byte6 tx_byte7 dqst_byte0 dqst_byte1 dqst_byte2 dqst_byte3 dqst_byte4 dqst_byte5 dqst_byte6 dqst_byte7 dqsc_byte0 dqsc_byte1 dqsc_byte2 dqsc_byte3 dqsc_byte4 dqsc_byte5 dqsc_byte6 dqsc_byte7 vdd vss
ain [ser_clk word_clk rst_n dqs_en tx_word0 tx_word1 tx_word2 tx_word3 tx_word4 tx_word5 tx_word6 tx_word7 tx_word8 tx_word9 tx_word10 tx_word11 tx_word12 tx_word13 tx_word14 tx_word15] [sck wck rst den t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15] bhv_adc
asckb sck sckb bhv_inv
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

aout [b0 b1 b2 b3 b4 b5 b6 b7 en zero en zero en zero en zero enb one enb one enb one enb one] [tx_byte0 tx_byte1 tx_byte2 tx_byte3 tx_byte4 tx_byte5 tx_byte6 tx_byte7 dqst_byte0 dqst_byte1 dqst_byte2 dqst_byte3 dqst_byte4 dqst_byte5 dqst_byte6 dqst_byte7 dqsc_byte0 dqsc_byte1 dqsc_byte2 dqsc_byte3 dqsc_byte4 dqsc_byte5 dqsc_byte6 dqsc_byte7] bhv_dac
.ends gearbox_write

.include common.sp
.subckt dqs_receiver dqs_t dqs_c in_rx out vdd vss
rrx in_rx vss 10k
bcmp raw vss v=vdd*0.5*(1+tanh((v(dqs_t)-v(dqs_c))/0.01))
ain [raw] [draw] bhv_adc
await draw dwait bhv_wait
aout [dwait] [out] bhv_dac
.ends dqs_receiver

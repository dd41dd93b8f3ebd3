.include common.sp
.subckt dll_pd ck0 ck4 ck8 rst_n up dn late vdd vss
rup up vss 1k
rdn dn vss 1k
rlate late vss 1k
.ends dll_pd

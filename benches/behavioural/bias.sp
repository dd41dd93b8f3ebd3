.include common.sp
.subckt bias iref ip_cp in_cp in_rx in_dll vdd vss
riref iref vss 10k
iip ip_cp vss 2.5u
iin vdd in_cp 2.5u
irx vdd in_rx 20u
idll vdd in_dll 5u
.ends bias

.include common.sp
.subckt dll_cp up dn hold preset ip_cp in_cp vctrl vdd vss
cloop vctrl vss 2p
rhold vctrl vss 1meg
rcp ip_cp vdd 10k
rcn in_cp vss 10k
.ends dll_cp

.include common.sp
* open loop: eight ideal 125 ps stages, vctrl and band are ignored
.subckt dll_line ck_in vctrl band in_dll ck0 ck1 ck2 ck3 ck4 ck5 ck6 ck7 ck8 vdd vss
rdll in_dll vss 10k
acin [ck_in] [d0] bhv_adc
a1 d0 d1 bhv_stage
a2 d1 d2 bhv_stage
a3 d2 d3 bhv_stage
a4 d3 d4 bhv_stage
a5 d4 d5 bhv_stage
a6 d5 d6 bhv_stage
a7 d6 d7 bhv_stage
a8 d7 d8 bhv_stage
aout [d0 d1 d2 d3 d4 d5 d6 d7 d8] [ck0 ck1 ck2 ck3 ck4 ck5 ck6 ck7 ck8] bhv_dac
.ends dll_line

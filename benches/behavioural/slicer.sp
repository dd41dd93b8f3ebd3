.include common.sp
.subckt slicer clk inp inn outp outn vdd vss
bcmp raw vss v=vdd*0.5*(1+tanh((v(inp)-v(inn))/0.002))
ain [clk raw] [dclk draw] bhv_adc
aff draw dclk NULL NULL q qb bhv_dff
aout [q qb] [outp outn] bhv_dac
.ends slicer

slicer output hold on repeated decisions
.include ../../circuits/slicer.sp
.param vcm=0.52 vdiff=1m
.option method=gear

* supply and clock
vsupply vdd 0 {vdd}
vclock clksource 0 pulse(0 {vdd} 90p 20p 20p 105p 250p)
rclock clksource clk 100

* same sign every decision
vdata datasource 0 {vcm+vdiff/2}
rdata datasource inp 50
cdata inp 0 200f
vreference refsource 0 {vcm-vdiff/2}
rreference refsource inn 50
creference inn 0 200f

xslicer clk inp inn outp outn vdd 0 slicer

* capture flop inputs
xloadpp loadp outp vdd vdd pfet nfin=2
xloadpn loadp outp 0 0 nfet nfin=2
xloadnp loadn outn vdd vdd pfet nfin=2
xloadnn loadn outn 0 0 nfet nfin=2
cloadp outp 0 0.5f
cloadn outn 0 0.5f

.tran 0.5p 1350p 0 0.5p
.meas tran outp_min min v(outp) from=590p to=1350p
.meas tran outp_max max v(outp) from=590p to=1350p
.meas tran outn_min min v(outn) from=590p to=1350p
.meas tran outn_max max v(outn) from=590p to=1350p
.end

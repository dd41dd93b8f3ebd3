slicer resolution time, kickback and energy
.include ../../circuits/slicer.sp
.param vcm=0.52 vdiff=5m rreference=1k
.option method=gear
.save all

* supply and clock
vsupply vdd 0 {vdd}
vclock clksource 0 pulse(0 {vdd} 90p 20p 20p 105p 250p)
rclock clksource clk 100

* data alternates sign every decision, reference held on its ladder impedance
vdata datasource 0 pulse({vcm+vdiff} {vcm-vdiff} 280p 20p 20p 230p 500p)
rdata datasource inp 50
cdata inp 0 200f
vreference refsource 0 {vcm}
rreference refsource inn {rreference}
creference inn 0 200f

xslicer clk inp inn outp outn vdd 0 slicer

* capture flop inputs
xloadpp loadp outp vdd vdd pfet nfin=2
xloadpn loadp outp 0 0 nfet nfin=2
xloadnp loadn outn vdd vdd pfet nfin=2
xloadnn loadn outn 0 0 nfet nfin=2
cloadp outp 0 0.5f
cloadn outn 0 0.5f

.tran 0.5p 1600p 0 0.5p
.meas tran t_outp_rise trig v(clk) val={vdd/2} rise=1 td=1050p targ v(outp) val={vdd/2} rise=1 td=1050p
.meas tran t_outn_fall trig v(clk) val={vdd/2} rise=1 td=1050p targ v(outn) val={vdd/2} fall=1 td=1050p
.meas tran t_outp_fall trig v(clk) val={vdd/2} rise=1 td=1300p targ v(outp) val={vdd/2} fall=1 td=1300p
.meas tran t_outn_rise trig v(clk) val={vdd/2} rise=1 td=1300p targ v(outn) val={vdd/2} rise=1 td=1300p
.meas tran inn_max max v(inn) from=600p to=1600p
.meas tran inn_min min v(inn) from=600p to=1600p
.meas tran q_supply integ i(vsupply) from=600p to=1600p
.meas tran q_clock integ i(vclock) from=1050p to=1215p
.end

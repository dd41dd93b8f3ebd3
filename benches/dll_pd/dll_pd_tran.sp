dll_pd transient with clocks at a set line delay and a rst_n release
.include ../../circuits/dll_pd.sp

.param period=1n
.param delay=1n
.param ck4_phase={delay/2}
.param start=0.2n
.param rst_rise=2.35n
.param rst_fall=100n
.param stop=8n

* clocks, ck4 and ck8 already running at their phase
.param td0={start}
.param td4={start+ck4_phase-period*floor(ck4_phase/period)}
.param td8={start+delay-period*floor(delay/period)}
vck0 ck0_src 0 pulse(0 {vdd} {td0} 20p 20p {period/2-20p} {period})
vck4 ck4_src 0 pulse(0 {vdd} {td4} 20p 20p {period/2-20p} {period})
vck8 ck8_src 0 pulse(0 {vdd} {td8} 20p 20p {period/2-20p} {period})
rck0 ck0_src ck0 100
rck4 ck4_src ck4 100
rck8 ck8_src ck8 100
vrst rst_src 0 pwl(0 0 {rst_rise-10p} 0 {rst_rise+10p} {vdd} {rst_fall-10p} {vdd} {rst_fall+10p} 0)
rrst rst_src rst_n 100

* detector on its own supply
vpd vdd_pd 0 {vdd}
xpd ck0 ck4 ck8 rst_n up dn late vdd_pd 0 dll_pd

* pump switch inputs and logic load
vload vdd_load 0 {vdd}
xloadup upl up vdd_load vdd_load pfet nfin=2
xloadun upl up 0 0 nfet nfin=2
cloadu up 0 0.5f
xloaddp dnl dn vdd_load vdd_load pfet nfin=2
xloaddn dnl dn 0 0 nfet nfin=2
cloadd dn 0 0.5f
clate late 0 1f

.tran 1p {stop} 0 1p
.control
run
wrdata waves.txt v(ck0) v(ck4) v(ck8) v(rst_n) v(up) v(dn) v(late) v(xpd.armed1) v(xpd.armed) v(xpd.rst) i(vpd)
.endc
.end

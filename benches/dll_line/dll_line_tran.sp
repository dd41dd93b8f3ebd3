dll line delay and phase spacing at one vctrl
.include ../../circuits/dll_line.sp

.param vctrl_level=0.4 band_level=0 edge_count=2
.param period={1n*(1+band_level)}
.param level={vdd/2}

.subckt bench_load in vdd vss n=3
xp out in vdd vdd pfet nfin={n}
xn out in vss vss nfet nfin={n}
cout out vss 0.5f
.ends bench_load

* supplies
vline vdd_line 0 {vdd}
vloads vdd_load 0 {vdd}
vsource vdd_source 0 {vdd}

* stimulus
vclock clock_source 0 pulse(0 {vdd} 100p 20p 20p {period/2-20p} {period})
rclock clock_source ck_in 100
vcontrol vctrl 0 {vctrl_level}
vband band 0 {band_level*vdd}
ifloor vdd_source in_dll 5u

xline ck_in vctrl band in_dll ck0 ck1 ck2 ck3 ck4 ck5 ck6 ck7 ck8 vdd_line 0 dll_line

* three serializers on every phase, the clock select on ck0 and ck4, the phase detector on ck0, ck4 and ck8
xdq0 ck0 vdd_load 0 bench_load
xdqst0 ck0 vdd_load 0 bench_load
xdqsc0 ck0 vdd_load 0 bench_load
xmux0 ck0 vdd_load 0 bench_load n=2
xpd0 ck0 vdd_load 0 bench_load n=2
xdq1 ck1 vdd_load 0 bench_load
xdqst1 ck1 vdd_load 0 bench_load
xdqsc1 ck1 vdd_load 0 bench_load
xdq2 ck2 vdd_load 0 bench_load
xdqst2 ck2 vdd_load 0 bench_load
xdqsc2 ck2 vdd_load 0 bench_load
xdq3 ck3 vdd_load 0 bench_load
xdqst3 ck3 vdd_load 0 bench_load
xdqsc3 ck3 vdd_load 0 bench_load
xdq4 ck4 vdd_load 0 bench_load
xdqst4 ck4 vdd_load 0 bench_load
xdqsc4 ck4 vdd_load 0 bench_load
xmux4 ck4 vdd_load 0 bench_load n=2
xpd4 ck4 vdd_load 0 bench_load n=1
xdq5 ck5 vdd_load 0 bench_load
xdqst5 ck5 vdd_load 0 bench_load
xdqsc5 ck5 vdd_load 0 bench_load
xdq6 ck6 vdd_load 0 bench_load
xdqst6 ck6 vdd_load 0 bench_load
xdqsc6 ck6 vdd_load 0 bench_load
xdq7 ck7 vdd_load 0 bench_load
xdqst7 ck7 vdd_load 0 bench_load
xdqsc7 ck7 vdd_load 0 bench_load
xpd8 ck8 vdd_load 0 bench_load n=2

.tran 0.2p {3.3*period+200p} 0 1p

* delay and spacings
.meas tran delay trig v(ck0) val={level} rise={edge_count} targ v(ck8) val={level} rise={edge_count}
.meas tran space0 trig v(ck0) val={level} rise={edge_count} targ v(ck1) val={level} rise={edge_count}
.meas tran space1 trig v(ck1) val={level} rise={edge_count} targ v(ck2) val={level} rise={edge_count}
.meas tran space2 trig v(ck2) val={level} rise={edge_count} targ v(ck3) val={level} rise={edge_count}
.meas tran space3 trig v(ck3) val={level} rise={edge_count} targ v(ck4) val={level} rise={edge_count}
.meas tran space4 trig v(ck4) val={level} rise={edge_count} targ v(ck5) val={level} rise={edge_count}
.meas tran space5 trig v(ck5) val={level} rise={edge_count} targ v(ck6) val={level} rise={edge_count}
.meas tran space6 trig v(ck6) val={level} rise={edge_count} targ v(ck7) val={level} rise={edge_count}
.meas tran space7 trig v(ck7) val={level} rise={edge_count} targ v(ck8) val={level} rise={edge_count}

* edges and duty cycle
.meas tran rise0 trig v(ck0) val={0.2*vdd} rise={edge_count} targ v(ck0) val={0.8*vdd} rise={edge_count}
.meas tran fall0 trig v(ck0) val={0.8*vdd} fall={edge_count} targ v(ck0) val={0.2*vdd} fall={edge_count}
.meas tran rise1 trig v(ck1) val={0.2*vdd} rise={edge_count} targ v(ck1) val={0.8*vdd} rise={edge_count}
.meas tran fall1 trig v(ck1) val={0.8*vdd} fall={edge_count} targ v(ck1) val={0.2*vdd} fall={edge_count}
.meas tran high1 trig v(ck1) val={level} rise={edge_count} targ v(ck1) val={level} fall={edge_count}

* supply current over one period
.meas tran current avg i(vline) from={2*period} to={3*period}
.end

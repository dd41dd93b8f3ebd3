dqs receiver delay, duty-cycle distortion, current and kickback
.include ../../circuits/dqs_receiver.sp
.param ref_shift=0
.param vhigh={vdd} vlow={vdd/2} vmid={(vhigh+vlow)/2}
.param tedge=50p tpark=2n tstart=5n trelease=7.5n tstop=10n
.option method=gear
.save v(dqs) v(ref) v(out) i(vrx)

* supplies, the receiver on its own
vrx vdd_rx 0 {vdd}
vload vdd_load 0 {vdd}

* pad rests high, parks low, toggles 8 cycles at 4 GHz, parks low, is released high
vpad pad_source 0 pwl(0 {vhigh} {tpark} {vhigh} {tpark+tedge} {vlow}
+ {tstart+0p} {vlow} {tstart+0p+tedge} {vhigh}
+ {tstart+125p} {vhigh} {tstart+125p+tedge} {vlow}
+ {tstart+250p} {vlow} {tstart+250p+tedge} {vhigh}
+ {tstart+375p} {vhigh} {tstart+375p+tedge} {vlow}
+ {tstart+500p} {vlow} {tstart+500p+tedge} {vhigh}
+ {tstart+625p} {vhigh} {tstart+625p+tedge} {vlow}
+ {tstart+750p} {vlow} {tstart+750p+tedge} {vhigh}
+ {tstart+875p} {vhigh} {tstart+875p+tedge} {vlow}
+ {tstart+1000p} {vlow} {tstart+1000p+tedge} {vhigh}
+ {tstart+1125p} {vhigh} {tstart+1125p+tedge} {vlow}
+ {tstart+1250p} {vlow} {tstart+1250p+tedge} {vhigh}
+ {tstart+1375p} {vhigh} {tstart+1375p+tedge} {vlow}
+ {tstart+1500p} {vlow} {tstart+1500p+tedge} {vhigh}
+ {tstart+1625p} {vhigh} {tstart+1625p+tedge} {vlow}
+ {tstart+1750p} {vlow} {tstart+1750p+tedge} {vhigh}
+ {tstart+1875p} {vhigh} {tstart+1875p+tedge} {vlow}
+ {trelease} {vlow} {trelease+tedge} {vhigh} {tstop} {vhigh})
rpad pad_source dqs 48
cpad dqs 0 200f

* 75% tap on its ladder impedance and decoupling
vref ref_source 0 {0.75*vdd+ref_shift}
rref ref_source ref 2k
cref ref 0 300f

* bias current, kept off the receiver supply
irx 0 in_rx 20u
.nodeset v(in_rx)=0.4

xrx dqs ref in_rx out vdd_rx 0 dqs_receiver

* first delay line stage
xloadp load out vdd_load vdd_load pfet nfin=4
xloadn load out 0 0 nfet nfin=4
cload out 0 2f

.tran 0.5p {tstop} 0 0.5p

* delays from the strobe midpoint, rising edges 3 to 7 and falling edges 3 to 7 of the burst
.meas tran rise3 trig v(dqs) val={vmid} rise=3 td={tstart-10p} targ v(out) val={vdd/2} rise=3 td={tstart-10p}
.meas tran rise4 trig v(dqs) val={vmid} rise=4 td={tstart-10p} targ v(out) val={vdd/2} rise=4 td={tstart-10p}
.meas tran rise5 trig v(dqs) val={vmid} rise=5 td={tstart-10p} targ v(out) val={vdd/2} rise=5 td={tstart-10p}
.meas tran rise6 trig v(dqs) val={vmid} rise=6 td={tstart-10p} targ v(out) val={vdd/2} rise=6 td={tstart-10p}
.meas tran rise7 trig v(dqs) val={vmid} rise=7 td={tstart-10p} targ v(out) val={vdd/2} rise=7 td={tstart-10p}
.meas tran fall3 trig v(dqs) val={vmid} fall=3 td={tstart-10p} targ v(out) val={vdd/2} fall=3 td={tstart-10p}
.meas tran fall4 trig v(dqs) val={vmid} fall=4 td={tstart-10p} targ v(out) val={vdd/2} fall=4 td={tstart-10p}
.meas tran fall5 trig v(dqs) val={vmid} fall=5 td={tstart-10p} targ v(out) val={vdd/2} fall=5 td={tstart-10p}
.meas tran fall6 trig v(dqs) val={vmid} fall=6 td={tstart-10p} targ v(out) val={vdd/2} fall=6 td={tstart-10p}
.meas tran fall7 trig v(dqs) val={vmid} fall=7 td={tstart-10p} targ v(out) val={vdd/2} fall=7 td={tstart-10p}
.meas tran delay_rise param='(rise3+rise4+rise5+rise6+rise7)/5'
.meas tran delay_fall param='(fall3+fall4+fall5+fall6+fall7)/5'
.meas tran dcd param='delay_rise-delay_fall'
.meas tran delay_first trig v(dqs) val={vmid} rise=1 td={tstart-10p} targ v(out) val={vdd/2} rise=1 td={tstart-10p}
.meas tran pad_edge trig v(dqs) val={vmid-20m} rise=4 td={tstart-10p} targ v(dqs) val={vmid+20m} rise=4 td={tstart-10p}
.meas tran pad_slope param='40m/pad_edge'
.meas tran out_edge_rise trig v(out) val={0.2*vdd} rise=4 td={tstart-10p} targ v(out) val={0.8*vdd} rise=4 td={tstart-10p}
.meas tran out_edge_fall trig v(out) val={0.8*vdd} fall=4 td={tstart-10p} targ v(out) val={0.2*vdd} fall=4 td={tstart-10p}

* supply current while toggling and at rest
.meas tran current_toggle avg par('-i(vrx)') from={tstart+250p} to={tstart+1750p}
.meas tran current_high avg par('-i(vrx)') from=1n to={tpark}
.meas tran current_low avg par('-i(vrx)') from={tpark+1n} to={tstart}

* kickback onto ref while toggling
.meas tran ref_max max v(ref) from={tstart} to={trelease}
.meas tran ref_min min v(ref) from={tstart} to={trelease}
.meas tran ref_kick param='max(ref_max-(0.75*vdd+ref_shift),(0.75*vdd+ref_shift)-ref_min)'

* steady output at rest high, parked low, and after release
.meas tran rest_min min v(out) from=1n to={tpark}
.meas tran rest_max max v(out) from=1n to={tpark}
.meas tran park_min min v(out) from={tpark+1n} to={tstart}
.meas tran park_max max v(out) from={tpark+1n} to={tstart}
.meas tran release_min min v(out) from={trelease+1n} to={tstop}
.meas tran release_max max v(out) from={trelease+1n} to={tstop}
.end

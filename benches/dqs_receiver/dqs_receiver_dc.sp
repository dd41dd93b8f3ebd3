dqs receiver threshold across the input common mode
.include ../../circuits/dqs_receiver.sp
.param vcm=0.525

vrx vdd_rx 0 {vdd}
vload vdd_load 0 {vdd}
vdqs dqs 0 {vcm}
vref ref 0 {vcm}
irx 0 in_rx 20u
.nodeset v(in_rx)=0.4
xrx dqs ref in_rx out vdd_rx 0 dqs_receiver
xloadp load out vdd_load vdd_load pfet nfin=4
xloadn load out 0 0 nfet nfin=4

.dc vdqs {vcm-50m} {vcm+50m} 0.1m
.meas dc trip find v(dqs) when v(out)={vdd/2}
.meas dc low_edge find v(dqs) when v(out)={0.1*vdd}
.meas dc high_edge find v(dqs) when v(out)={0.9*vdd}
.meas dc span param='high_edge-low_edge'
.meas dc tail_volts find v(xrx.tail) when v(out)={vdd/2}
.meas dc in_rx_volts find v(in_rx) when v(out)={vdd/2}
.end

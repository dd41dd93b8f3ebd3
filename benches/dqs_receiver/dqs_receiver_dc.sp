dqs receiver threshold at a common mode, DQS_t swept about DQS_c
.include ../../circuits/dqs_receiver.sp
.param vcm=0.52 span=60m direction=1

vdd vdd 0 {vdd}
vc padc 0 {vcm}
vt padt 0 {vcm}
irx 0 in_rx 20u
xrx padt padc in_rx out vdd 0 dqs_receiver

* the delay line's first stage
xloadn load out 0 0 nfet nfin=4
xloadp load out vdd vdd pfet nfin=6

.dc vt {vcm-direction*span} {vcm+direction*span} {direction*0.1m}
.meas dc trip find v(padt) when v(out)={vdd/2}
.meas dc offset param='trip-vcm'
.meas dc tail_v find v(xrx.tail) when v(out)={vdd/2}
.meas dc in_rx_v find v(in_rx) when v(out)={vdd/2}
.end

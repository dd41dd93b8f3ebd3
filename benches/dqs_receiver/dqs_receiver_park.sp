dqs receiver output with the pair parked, DQS_c at vddq and DQS_t swept from the DRAM's low level up
.include ../../circuits/dqs_receiver.sp
.param margin=30m

vdd vdd 0 {vdd}
vc padc 0 {vdd}
vt padt 0 0.3
irx 0 in_rx 20u
xrx padt padc in_rx out vdd 0 dqs_receiver
xloadn load out 0 0 nfet nfin=4
xloadp load out vdd vdd pfet nfin=6

* the common mode runs from about 0.5 V to vddq less half the margin
.dc vt 0.3 {vdd-margin} 1m
.meas dc out_max max v(out)
.end

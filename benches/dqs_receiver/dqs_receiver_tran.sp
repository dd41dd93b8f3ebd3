dqs receiver with the strobe pair through the channel, from 0.70/0.70 V into the park, then toggling
.include ../../circuits/dqs_receiver.sp
.include ../../circuits/dqs_delay.sp
.include ../../circuits/slicer.sp
.include ../../circuits/driver.sp
.include ../../channel/channel.sp
.include ../../channel/dram.sp
.param pu_code=55 code=63 cycles=10
.param tedge=50p tpark=0.3n ttoggle={tpark+1n} tstop={ttoggle+cycles*250p+1.4n}
.option rshunt=1e8
.save v(datat) v(datac) v(padt) v(padc) v(out) v(even0) v(odd0) v(evenx) v(oddx) v(diff)

* supplies
vdd vdd 0 {vdd}
vddq vddq 0 {vdd}
vhigh high 0 {vdd}

* DRAM pins: off until tpark, parked for a byte, then toggling, then parked again
vdramdrv dramdrv 0 pwl(0 0 {tpark-10p} 0 {tpark+10p} {vdd})
vdramodt dramodt 0 0
vdramt datat 0 pulse(0 {vdd} {ttoggle-tedge/2} {tedge} {tedge} {125p-tedge} 250p {cycles})
vdramc datac 0 pulse({vdd} 0 {ttoggle-tedge/2} {tedge} {tedge} {125p-tedge} 250p {cycles})
xdramt fart dramodt dramdrv datat vddq 0 dram_pin
xdramc farc dramodt dramdrv datac vddq 0 dram_pin
xchannelt padt fart 0 channel_dqs
xchannelc padc farc 0 channel_dqs
cpadt padt 0 200f
cpadc padc 0 200f

* termination, the pull-up legs at pu_code in half steps
vpu0 pu0src 0 {vdd*(floor(pu_code/2)-2*floor(pu_code/4))}
vpu1 pu1src 0 {vdd*(floor(pu_code/4)-2*floor(pu_code/8))}
vpu2 pu2src 0 {vdd*(floor(pu_code/8)-2*floor(pu_code/16))}
vpu3 pu3src 0 {vdd*(floor(pu_code/16)-2*floor(pu_code/32))}
vpu4 pu4src 0 {vdd*(floor(pu_code/32)-2*floor(pu_code/64))}
vpu5 pu5src 0 {vdd*(floor(pu_code/64)-2*floor(pu_code/128))}
vpuh puhsrc 0 {vdd*(pu_code-2*floor(pu_code/2))}
rpu0 pu0src pu0 100
rpu1 pu1src pu1 100
rpu2 pu2src pu2 100
rpu3 pu3src pu3 100
rpu4 pu4src pu4 100
rpu5 pu5src pu5 100
rpuh puhsrc puh 100
rodt high odt 100
xtermt 0 0 odt pu0 pu1 pu2 pu3 pu4 pu5 puh 0 0 0 0 0 0 0 padt vddq vdd 0 driver
xtermc 0 0 odt pu0 pu1 pu2 pu3 pu4 pu5 puh 0 0 0 0 0 0 0 padc vddq vdd 0 driver

* receiver and delay line at code 0, loaded by the slicers and the capture rings
irx 0 in_rx 20u
xrx padt padc in_rx out vdd 0 dqs_receiver
xline out 0 0 0 0 0 0 even0 odd0 vdd 0 dqs_delay
xslicereven0 even0 slicep slicen se0p se0n vdd 0 slicer
xslicerodd0 odd0 slicep slicen so0p so0n vdd 0 slicer
xringeven0n re0 even0 0 0 nfet nfin=3
xringeven0p re0 even0 vdd vdd pfet nfin=3
xringodd0n ro0 odd0 0 0 nfet nfin=3
xringodd0p ro0 odd0 vdd vdd pfet nfin=3

* a second receiver and line at code, with the same loads
irxx 0 in_rxx 20u
xrxx padt padc in_rxx outx vdd 0 dqs_receiver
vcode0 code0src 0 {vdd*(floor(code/1)-2*floor(code/2))}
vcode1 code1src 0 {vdd*(floor(code/2)-2*floor(code/4))}
vcode2 code2src 0 {vdd*(floor(code/4)-2*floor(code/8))}
vcode3 code3src 0 {vdd*(floor(code/8)-2*floor(code/16))}
vcode4 code4src 0 {vdd*(floor(code/16)-2*floor(code/32))}
vcode5 code5src 0 {vdd*(floor(code/32)-2*floor(code/64))}
rcode0 code0src code0 100
rcode1 code1src code1 100
rcode2 code2src code2 100
rcode3 code3src code3 100
rcode4 code4src code4 100
rcode5 code5src code5 100
xlinex outx code0 code1 code2 code3 code4 code5 evenx oddx vdd 0 dqs_delay
xslicerevenx evenx slicep slicen sexp sexn vdd 0 slicer
xsliceroddx oddx slicep slicen soxp soxn vdd 0 slicer
xringevenxn rex evenx 0 0 nfet nfin=3
xringevenxp rex evenx vdd vdd pfet nfin=3
xringoddxn rox oddx 0 0 nfet nfin=3
xringoddxp rox oddx vdd vdd pfet nfin=3

* slicer data, fixed, since the slicers only load the clocks here
vslicep slicep 0 0.52
vslicen slicen 0 0.50

.tran 1p {tstop} 0 5p

* receiver delays at the last rising and falling crossings, for a quick look
bdiff diff 0 v=v(padt)-v(padc)
.meas tran receiver_rise trig v(diff) val=0 rise={cycles} td={ttoggle} targ v(out) val={vdd/2} rise={cycles} td={ttoggle}
.meas tran receiver_fall trig v(diff) val=0 fall={cycles} td={ttoggle} targ v(out) val={vdd/2} fall={cycles} td={ttoggle}
.meas tran receiver_dcd param='receiver_rise-receiver_fall'

.control
run
set wr_singlescale
set wr_vecnames
option numdgt=10
wrdata tran.txt v(datat) v(datac) v(padt) v(padc) v(out) v(even0) v(odd0) v(evenx) v(oddx)
.endc
.end

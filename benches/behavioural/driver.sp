.include common.sp
* switched 50 ohm legs; the codes are ignored
.subckt driver din oe odt pu0 pu1 pu2 pu3 pu4 pu5 puh pd0 pd1 pd2 pd3 pd4 pd5 pdh pad vddq vdd vss
.param tedge=10p
bin slow vss v=vdd*0.5*(1+tanh((v(din)-vdd/2)/0.02))
rin slow soft 1k
cin soft vss {tedge/1k}
bpu vddq pad i=(v(vddq)-v(pad))/50*(0.5*(1+tanh((v(oe)-vdd/2)/0.02))*v(soft)/vdd + (1-0.5*(1+tanh((v(oe)-vdd/2)/0.02)))*0.5*(1+tanh((v(odt)-vdd/2)/0.02)))
bpd pad vss i=v(pad)/50*0.5*(1+tanh((v(oe)-vdd/2)/0.02))*(1-v(soft)/vdd)
.ends driver

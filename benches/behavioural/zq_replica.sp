.include common.sp
* linear replicas of 240 ohm at the driver's 50 ohm code, ideal mux
.subckt zq_replica pu0 pu1 pu2 pu3 pu4 pu5 puh pd0 pd1 pd2 pd3 pd4 pd5 pdh en step swap vhalf zq mid inp inn vddq vdd vss
.param unit={3200*24/5}
bon on vss v=0.5*(1+tanh((v(en)-vdd/2)/0.02))
bpucode pucode vss v=(v(puh)/2+v(pu0)+2*v(pu1)+4*v(pu2)+8*v(pu3)+16*v(pu4)+32*v(pu5))/vdd
bpdcode pdcode vss v=(v(pdh)/2+v(pd0)+2*v(pd1)+4*v(pd2)+8*v(pd3)+16*v(pd4)+32*v(pd5))/vdd
bzq vddq zq i=v(on)*(38+v(pucode))/unit*v(vddq,zq)
bpairpu vddq mid i=v(on)*(38+v(pucode))/unit*v(vddq,mid)
bpairpd mid vss i=v(on)*(35+v(pdcode))/unit*v(mid,vss)
bnode node vss v=v(zq)+(v(mid)-v(zq))*0.5*(1+tanh((v(step)-vdd/2)/0.02))
bsel sel vss v=0.5*(1+tanh((v(swap)-vdd/2)/0.02))
bp inp vss v=v(node)+(v(vhalf)-v(node))*v(sel)
bn inn vss v=v(vhalf)+(v(node)-v(vhalf))*v(sel)
.ends zq_replica

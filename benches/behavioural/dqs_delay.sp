.include common.sp
* six slew-limited ramps in a row, each 5 ps plus 0.7 ps a code to its midpoint
.subckt dqs_delay in c0 c1 c2 c3 c4 c5 out outb vdd vss
bcode code vss v=(v(c0)+2*v(c1)+4*v(c2)+8*v(c3)+16*v(c4)+32*v(c5))/vdd
bs0 s0 vss v=vdd*0.5*(1+tanh((v(in)-vdd/2)/0.01))
br1 vss r1 i=vdd*10e-15/(2*(5e-12+0.7e-12*v(code)))*tanh((v(s0)-v(r1))/0.005)
cr1 r1 vss 10f
bs1 s1 vss v=vdd*0.5*(1+tanh((v(r1)-vdd/2)/0.01))
br2 vss r2 i=vdd*10e-15/(2*(5e-12+0.7e-12*v(code)))*tanh((v(s1)-v(r2))/0.005)
cr2 r2 vss 10f
bs2 s2 vss v=vdd*0.5*(1+tanh((v(r2)-vdd/2)/0.01))
br3 vss r3 i=vdd*10e-15/(2*(5e-12+0.7e-12*v(code)))*tanh((v(s2)-v(r3))/0.005)
cr3 r3 vss 10f
bs3 s3 vss v=vdd*0.5*(1+tanh((v(r3)-vdd/2)/0.01))
br4 vss r4 i=vdd*10e-15/(2*(5e-12+0.7e-12*v(code)))*tanh((v(s3)-v(r4))/0.005)
cr4 r4 vss 10f
bs4 s4 vss v=vdd*0.5*(1+tanh((v(r4)-vdd/2)/0.01))
br5 vss r5 i=vdd*10e-15/(2*(5e-12+0.7e-12*v(code)))*tanh((v(s4)-v(r5))/0.005)
cr5 r5 vss 10f
bs5 s5 vss v=vdd*0.5*(1+tanh((v(r5)-vdd/2)/0.01))
br6 vss r6 i=vdd*10e-15/(2*(5e-12+0.7e-12*v(code)))*tanh((v(s5)-v(r6))/0.005)
cr6 r6 vss 10f
bs6 s6 vss v=vdd*0.5*(1+tanh((v(r6)-vdd/2)/0.01))
ain [s6] [dout] bhv_adc
ainv dout doutb bhv_inv
aout [dout doutb] [out outb] bhv_dac
.ends dqs_delay

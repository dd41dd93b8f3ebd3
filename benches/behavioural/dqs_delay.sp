.include common.sp
* twelve slew-limited ramps in a row, each 21 ps plus 0.24 ps a code to its midpoint, near the
* transistor line at tt (250 ps plus 2.9 ps a code); every ramp settles within 125 ps at code 63
.subckt dqs_delay in c0 c1 c2 c3 c4 c5 out outb vdd vss
bcode code vss v=(v(c0)+2*v(c1)+4*v(c2)+8*v(c3)+16*v(c4)+32*v(c5))/vdd
bs0 s0 vss v=vdd*0.5*(1+tanh((v(in)-vdd/2)/0.01))
br1 vss r1 i=vdd*10e-15/(2*(21e-12+0.24e-12*v(code)))*tanh((v(s0)-v(r1))/0.005)
cr1 r1 vss 10f
bs1 s1 vss v=vdd*0.5*(1+tanh((v(r1)-vdd/2)/0.01))
br2 vss r2 i=vdd*10e-15/(2*(21e-12+0.24e-12*v(code)))*tanh((v(s1)-v(r2))/0.005)
cr2 r2 vss 10f
bs2 s2 vss v=vdd*0.5*(1+tanh((v(r2)-vdd/2)/0.01))
br3 vss r3 i=vdd*10e-15/(2*(21e-12+0.24e-12*v(code)))*tanh((v(s2)-v(r3))/0.005)
cr3 r3 vss 10f
bs3 s3 vss v=vdd*0.5*(1+tanh((v(r3)-vdd/2)/0.01))
br4 vss r4 i=vdd*10e-15/(2*(21e-12+0.24e-12*v(code)))*tanh((v(s3)-v(r4))/0.005)
cr4 r4 vss 10f
bs4 s4 vss v=vdd*0.5*(1+tanh((v(r4)-vdd/2)/0.01))
br5 vss r5 i=vdd*10e-15/(2*(21e-12+0.24e-12*v(code)))*tanh((v(s4)-v(r5))/0.005)
cr5 r5 vss 10f
bs5 s5 vss v=vdd*0.5*(1+tanh((v(r5)-vdd/2)/0.01))
br6 vss r6 i=vdd*10e-15/(2*(21e-12+0.24e-12*v(code)))*tanh((v(s5)-v(r6))/0.005)
cr6 r6 vss 10f
bs6 s6 vss v=vdd*0.5*(1+tanh((v(r6)-vdd/2)/0.01))
br7 vss r7 i=vdd*10e-15/(2*(21e-12+0.24e-12*v(code)))*tanh((v(s6)-v(r7))/0.005)
cr7 r7 vss 10f
bs7 s7 vss v=vdd*0.5*(1+tanh((v(r7)-vdd/2)/0.01))
br8 vss r8 i=vdd*10e-15/(2*(21e-12+0.24e-12*v(code)))*tanh((v(s7)-v(r8))/0.005)
cr8 r8 vss 10f
bs8 s8 vss v=vdd*0.5*(1+tanh((v(r8)-vdd/2)/0.01))
br9 vss r9 i=vdd*10e-15/(2*(21e-12+0.24e-12*v(code)))*tanh((v(s8)-v(r9))/0.005)
cr9 r9 vss 10f
bs9 s9 vss v=vdd*0.5*(1+tanh((v(r9)-vdd/2)/0.01))
br10 vss r10 i=vdd*10e-15/(2*(21e-12+0.24e-12*v(code)))*tanh((v(s9)-v(r10))/0.005)
cr10 r10 vss 10f
bs10 s10 vss v=vdd*0.5*(1+tanh((v(r10)-vdd/2)/0.01))
br11 vss r11 i=vdd*10e-15/(2*(21e-12+0.24e-12*v(code)))*tanh((v(s10)-v(r11))/0.005)
cr11 r11 vss 10f
bs11 s11 vss v=vdd*0.5*(1+tanh((v(r11)-vdd/2)/0.01))
br12 vss r12 i=vdd*10e-15/(2*(21e-12+0.24e-12*v(code)))*tanh((v(s11)-v(r12))/0.005)
cr12 r12 vss 10f
bs12 s12 vss v=vdd*0.5*(1+tanh((v(r12)-vdd/2)/0.01))
ain [s12] [dout] bhv_adc
ainv dout doutb bhv_inv
aout [dout doutb] [out outb] bhv_dac
.ends dqs_delay

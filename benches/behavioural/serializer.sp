.include common.sp
.subckt serializer d0 d1 d2 d3 d4 d5 d6 d7 ck0 ck1 ck2 ck3 ck4 ck5 ck6 ck7 dout vdd vss
ain [d0 d1 d2 d3 d4 d5 d6 d7 ck0 ck1 ck2 ck3 ck4 ck5 ck6 ck7] [x0 x1 x2 x3 x4 x5 x6 x7 c0 c1 c2 c3 c4 c5 c6 c7] bhv_adc
ar0 x0 c6 NULL NULL r0 NULL bhv_dff
ar1 x1 c6 NULL NULL r1 NULL bhv_dff
ar2 x2 c6 NULL NULL r2 NULL bhv_dff
ar3 x3 c6 NULL NULL r3 NULL bhv_dff
ar4 x4 c6 NULL NULL r4 NULL bhv_dff
ar5 x5 c6 NULL NULL r5 NULL bhv_dff
ar6 x6 c6 NULL NULL r6 NULL bhv_dff
ar7 x7 c6 NULL NULL r7 NULL bhv_dff
au4 r4 c2 NULL NULL u4 NULL bhv_dff
au5 r5 c2 NULL NULL u5 NULL bhv_dff
au6 r6 c2 NULL NULL u6 NULL bhv_dff
au7 r7 c2 NULL NULL u7 NULL bhv_dff
ab0 c0 cb0 bhv_inv
ab1 c1 cb1 bhv_inv
ab2 c2 cb2 bhv_inv
ab3 c3 cb3 bhv_inv
ab4 c4 cb4 bhv_inv
ab5 c5 cb5 bhv_inv
ab6 c6 cb6 bhv_inv
ab7 c7 cb7 bhv_inv
al0 [r1 cb2] la0 bhv_and
ao0 [cb1 la0] lo0 bhv_or
aq0 [r0 c0 lo0] q0 bhv_and
al1 [r2 cb3] la1 bhv_and
ao1 [cb2 la1] lo1 bhv_or
aq1 [r1 c1 lo1] q1 bhv_and
al2 [r3 cb4] la2 bhv_and
ao2 [cb3 la2] lo2 bhv_or
aq2 [r2 c2 lo2] q2 bhv_and
al3 [u4 cb5] la3 bhv_and
ao3 [cb4 la3] lo3 bhv_or
aq3 [r3 c3 lo3] q3 bhv_and
al4 [u5 cb6] la4 bhv_and
ao4 [cb5 la4] lo4 bhv_or
aq4 [u4 c4 lo4] q4 bhv_and
al5 [u6 cb7] la5 bhv_and
ao5 [cb6 la5] lo5 bhv_or
aq5 [u5 c5 lo5] q5 bhv_and
al6 [u7 cb0] la6 bhv_and
ao6 [cb7 la6] lo6 bhv_or
aq6 [u6 c6 lo6] q6 bhv_and
al7 [r0 cb1] la7 bhv_and
ao7 [cb0 la7] lo7 bhv_or
aq7 [u7 c7 lo7] q7 bhv_and
aor [q0 q1 q2 q3 q4 q5 q6 q7] s bhv_or
aout [s] [dout] bhv_dac
.ends serializer

channel crosstalk onto dq, one aggressor at a time
.include ../../channel/channel.sp
.param step=1

* a1 driven, 35 ps edge
v1 s1 0 pwl(0 0 100p 0 135p {step})
r1 s1 near_a1_1 50
x1 near_a1_1 near_dq_1 near_a2_1 far_a1_1 far_dq_1 far_a2_1 0 channel_dq
r1ndq near_dq_1 0 50
r1na2 near_a2_1 0 50
r1fa1 far_a1_1 0 50
r1fdq far_dq_1 0 50
r1fa2 far_a2_1 0 50

* a2 driven, 35 ps edge
v2 s2 0 pwl(0 0 100p 0 135p {step})
r2 s2 near_a2_2 50
x2 near_a1_2 near_dq_2 near_a2_2 far_a1_2 far_dq_2 far_a2_2 0 channel_dq
r2na1 near_a1_2 0 50
r2ndq near_dq_2 0 50
r2fa1 far_a1_2 0 50
r2fdq far_dq_2 0 50
r2fa2 far_a2_2 0 50

.tran 1p 3n 0 1p

* swing is the step launched into a matched line, half the source step
.meas tran fext_a1_low min v(far_dq_1)
.meas tran fext_a1_high max v(far_dq_1)
.meas tran fext_a2_low min v(far_dq_2)
.meas tran fext_a2_high max v(far_dq_2)
.meas tran next_a1_low min v(near_dq_1)
.meas tran next_a1_high max v(near_dq_1)
.meas tran next_a2_low min v(near_dq_2)
.meas tran next_a2_high max v(near_dq_2)
.meas tran fext_a1 param='max(abs(fext_a1_low), abs(fext_a1_high)) / (step / 2)'
.meas tran fext_a2 param='max(abs(fext_a2_low), abs(fext_a2_high)) / (step / 2)'
.meas tran next_a1 param='max(abs(next_a1_low), abs(next_a1_high)) / (step / 2)'
.meas tran next_a2 param='max(abs(next_a2_low), abs(next_a2_high)) / (step / 2)'
.end

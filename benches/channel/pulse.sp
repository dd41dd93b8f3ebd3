channel pulse response, dq and dqs
.include ../../channel/channel.sp

* 125 ps pulse at half height, the same as in channel_bench.py
vdq sdq 0 pulse(0 1 100p 20p 20p 105p 20n)
rdq sdq near_dq 50
xdq near_a1 near_dq near_a2 far_a1 far_dq far_a2 0 channel_dq
rna1 near_a1 0 50
rna2 near_a2 0 50
rfa1 far_a1 0 50
rfa2 far_a2 0 50
rfdq far_dq 0 50

vdqs sdqs 0 pulse(0 1 100p 20p 20p 105p 20n)
rdqs sdqs near_dqs 50
xdqs near_dqs far_dqs 0 channel_dqs
rfdqs far_dqs 0 50

.tran 1p 3n 0 1p
.meas tran peak_dq max v(far_dq)
.meas tran peak_dqs max v(far_dqs)
.control
run
wrdata pulse.txt v(far_dq) v(far_dqs)
quit
.endc
.end

dll_cp vctrl droop in hold
.include ../../circuits/dll_cp.sp

vsupply vdd 0 {vdd}
vhold hold 0 {vdd}

.subckt heldcase vctrl hold vdd
iupref ipcp 0 2.5u
idnref vdd incp 2.5u
xpump 0 0 hold 0 ipcp incp vctrl vdd 0 dll_cp
.ends heldcase

xheldlow heldlow hold vdd heldcase
xheldhigh heldhigh hold vdd heldcase
.ic v(heldlow)=0.3 v(heldhigh)=0.5
.option reltol=1e-5

.tran 1p 40n 0 1p

* change over the last 30 ns
.meas tran low_start find v(heldlow) at=10n
.meas tran low_end find v(heldlow) at=40n
.meas tran high_start find v(heldhigh) at=10n
.meas tran high_end find v(heldhigh) at=40n
.meas tran droop_low_mv_us param='(low_end-low_start)/30n*1e-3'
.meas tran droop_high_mv_us param='(high_end-high_start)/30n*1e-3'
.end

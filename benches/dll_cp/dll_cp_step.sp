dll_cp vctrl step per pulse
.include ../../circuits/dll_cp.sp

* run_dll_cp.py rewrites the width line for each run, because a --param of run_deck.py cannot override a .param set in the deck
.param width=50p edge=15p
.param vlow=0.25 vmid=0.4 vhigh=0.6

vsupply vdd 0 {vdd}

* phase detector pulses, ten at 1 GHz, width at half swing
vpulse pulse 0 pulse(0 {vdd} 1n {edge} {edge} {width-edge} 1n 10)

.subckt cpcase up dn vctrl vdd
rup up upin 100
rdn dn dnin 100
iupref ipcp 0 2.5u
idnref vdd incp 2.5u
xpump upin dnin 0 0 ipcp incp vctrl vdd 0 dll_cp
.ends cpcase

* up alone, down alone, both together
xuplow pulse 0 uplow vdd cpcase
xupmid pulse 0 upmid vdd cpcase
xuphigh pulse 0 uphigh vdd cpcase
xdnlow 0 pulse dnlow vdd cpcase
xdnmid 0 pulse dnmid vdd cpcase
xdnhigh 0 pulse dnhigh vdd cpcase
xbothlow pulse pulse bothlow vdd cpcase
xbothmid pulse pulse bothmid vdd cpcase
xbothhigh pulse pulse bothhigh vdd cpcase

.ic v(uplow)={vlow} v(dnlow)={vlow} v(bothlow)={vlow}
.ic v(upmid)={vmid} v(dnmid)={vmid} v(bothmid)={vmid}
.ic v(uphigh)={vhigh} v(dnhigh)={vhigh} v(bothhigh)={vhigh}

.tran 1p 11n 0 1p

* vctrl before the first pulse and after the last
.meas tran up_low_start find v(uplow) at=0.5n
.meas tran up_low_end find v(uplow) at=10.5n
.meas tran up_mid_start find v(upmid) at=0.5n
.meas tran up_mid_end find v(upmid) at=10.5n
.meas tran up_high_start find v(uphigh) at=0.5n
.meas tran up_high_end find v(uphigh) at=10.5n
.meas tran dn_low_start find v(dnlow) at=0.5n
.meas tran dn_low_end find v(dnlow) at=10.5n
.meas tran dn_mid_start find v(dnmid) at=0.5n
.meas tran dn_mid_end find v(dnmid) at=10.5n
.meas tran dn_high_start find v(dnhigh) at=0.5n
.meas tran dn_high_end find v(dnhigh) at=10.5n
.meas tran both_low_start find v(bothlow) at=0.5n
.meas tran both_low_end find v(bothlow) at=10.5n
.meas tran both_mid_start find v(bothmid) at=0.5n
.meas tran both_mid_end find v(bothmid) at=10.5n
.meas tran both_high_start find v(bothhigh) at=0.5n
.meas tran both_high_end find v(bothhigh) at=10.5n
.end

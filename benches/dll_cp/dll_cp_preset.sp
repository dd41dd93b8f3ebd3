dll_cp preset from the bottom of the range
.include ../../circuits/dll_cp.sp

vsupply vdd 0 {vdd}
vpreset presetin 0 pulse(0 {vdd} 1n 20p 20p 10n 20n)
rpreset presetin preset 100
iupref ip_cp 0 2.5u
idnref vdd in_cp 2.5u
xpump 0 0 0 preset ip_cp in_cp vctrl vdd 0 dll_cp
.ic v(vctrl)=0.2

.tran 1p 10n 0 1p

* time from preset to within 90% and 98% of vdd
.meas tran preset_90 trig v(preset) val={vdd/2} rise=1 targ v(vctrl) val={0.9*vdd} rise=1
.meas tran preset_98 trig v(preset) val={vdd/2} rise=1 targ v(vctrl) val={0.98*vdd} rise=1
.end

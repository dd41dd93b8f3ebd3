dll_cp pump currents against vctrl
.include ../../circuits/dll_cp.sp

vsupply vdd 0 {vdd}
vsweep sweep 0 0.4

* up pump on
iupref1 ip1 0 2.5u
idnref1 vdd in1 2.5u
vup1 up1 0 {vdd}
vsense1 sweep ctrl1 0
xpumpup up1 0 0 0 ip1 in1 ctrl1 vdd 0 dll_cp

* down pump on
iupref2 ip2 0 2.5u
idnref2 vdd in2 2.5u
vdn2 dn2 0 {vdd}
vsense2 ctrl2 sweep 0
xpumpdn 0 dn2 0 0 ip2 in2 ctrl2 vdd 0 dll_cp

.control
dc vsweep 0.2 0.7 0.05
let iup = -i(vsense1)
let idn = -i(vsense2)
let mismatch = 2*(iup-idn)/(iup+idn)
set width=200
print iup idn mismatch
.endc
.end

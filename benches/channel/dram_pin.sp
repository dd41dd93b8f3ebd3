dram pin model, resistance and capacitance at the pin
.include ../../channel/dram.sp

vq vddq 0 {vdd}
von on 0 0.7
vhalf half 0 0.35
voff off 0 0
vlow low 0 0
vhigh high 0 {vdd}

* termination on, pin held at mid level
vp1 p1 0 0.35
x1 p1 on off low vddq 0 dram_pin

* all off, ac drive for the pin capacitance
vp2 p2 0 0.35 ac 1
x2 p2 off off low vddq 0 dram_pin

* driver on towards 0 and towards vddq
vp3 p3 0 0.35
x3 p3 off on low vddq 0 dram_pin
vp4 p4 0 0.35
x4 p4 off on high vddq 0 dram_pin

* termination at half control level
vp5 p5 0 0.35
x5 p5 half off low vddq 0 dram_pin

.control
op
let r_odt = (v(vddq) - 0.35) / i(vp1)
let i_off = i(vp2)
let r_drive_low = -0.35 / i(vp3)
let r_drive_high = (v(vddq) - 0.35) / i(vp4)
let r_odt_half = (v(vddq) - 0.35) / i(vp5)
print r_odt i_off r_drive_low r_drive_high r_odt_half
ac lin 1 1g 1g
let c_pin = -imag(i(vp2)) / (2 * pi * 1e9)
print c_pin
quit
.endc
.end

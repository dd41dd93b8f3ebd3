driver pad admittance with termination on
.include ../../circuits/driver.sp

.param code_pu=56 code_pd=56

vvdd vdd 0 {vdd}
vvddq vddq 0 {vdd}
von on 0 {vdd}
voff off 0 0

* codes in half steps, the half-step leg on the lowest bit
vpuh puh 0 {vdd*(floor(code_pu/1)-2*floor(code_pu/2))}
vpu0 pu0 0 {vdd*(floor(code_pu/2)-2*floor(code_pu/4))}
vpu1 pu1 0 {vdd*(floor(code_pu/4)-2*floor(code_pu/8))}
vpu2 pu2 0 {vdd*(floor(code_pu/8)-2*floor(code_pu/16))}
vpu3 pu3 0 {vdd*(floor(code_pu/16)-2*floor(code_pu/32))}
vpu4 pu4 0 {vdd*(floor(code_pu/32)-2*floor(code_pu/64))}
vpu5 pu5 0 {vdd*(floor(code_pu/64)-2*floor(code_pu/128))}
vpdh pdh 0 {vdd*(floor(code_pd/1)-2*floor(code_pd/2))}
vpd0 pd0 0 {vdd*(floor(code_pd/2)-2*floor(code_pd/4))}
vpd1 pd1 0 {vdd*(floor(code_pd/4)-2*floor(code_pd/8))}
vpd2 pd2 0 {vdd*(floor(code_pd/8)-2*floor(code_pd/16))}
vpd3 pd3 0 {vdd*(floor(code_pd/16)-2*floor(code_pd/32))}
vpd4 pd4 0 {vdd*(floor(code_pd/32)-2*floor(code_pd/64))}
vpd5 pd5 0 {vdd*(floor(code_pd/64)-2*floor(code_pd/128))}

* termination mode, pad held at vddq/2
xdrv off off on pu0 pu1 pu2 pu3 pu4 pu5 puh pd0 pd1 pd2 pd3 pd4 pd5 pdh pad vddq vdd 0 driver
vpad pad 0 dc {vdd/2} ac 1

* off, with every leg enabled by its code
xoff off off off on on on on on on on on on on on on on on padoff vddq vdd 0 driver
vpadoff padoff 0 dc {vdd/2} ac 1

* din load, driving low
xload dinload on off pu0 pu1 pu2 pu3 pu4 pu5 puh pd0 pd1 pd2 pd3 pd4 pd5 pdh padload vddq vdd 0 driver
vdinload dinload 0 dc 0 ac 1
vpadload padload 0 {vdd/2}

.control
op
let z_term = 0.5*v(vddq)/i(vpad)
let leak_off_na = 1e9*abs(i(vpadoff))
print z_term leak_off_na

ac lin 40 0.1g 4g
let w = 2*pi*frequency
let yip = -i(vpad)/v(pad)
let ytotal = yip + j(w*200f)
let gamma = (1 - 50*ytotal)/(1 + 50*ytotal)
let loss = -db(gamma)

let last = length(frequency) - 1
let r_term = 1/real(yip[0])
let c_ip_ff = real(1e15*imag(yip[last])/w[last])
let return_loss_db = vecmin(loss)
let c_off_ff = real(-1e15*imag(i(vpadoff)[last])/w[last])
let c_din_ff = real(-1e15*imag(i(vdinload)[last])/w[last])
print r_term c_ip_ff c_off_ff c_din_ff return_loss_db
.endc
.end

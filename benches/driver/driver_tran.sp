driver into the channel at 8 Gb/s
.include ../../circuits/driver.sp

.param code_pu=56 code_pd=56

vvdd vdd 0 {vdd}
vvddq vddq 0 {vdd}
vbench vbench 0 {vdd}
vterm vterm 0 {vdd}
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

* data, bit i from 100 ps + i ui
* bits 0-11 1111 10101010, 12-24 111111 0 111111, 25-37 000000 1 000000,
* 38-100 prbs6 from all ones, 101-103 its first three bits again
vsrc src 0 pwl(0 {vdd} 717.5p {vdd} 732.5p 0 842.5p 0 857.5p {vdd} 967.5p {vdd} 982.5p 0 1092.5p 0
+ 1107.5p {vdd} 1217.5p {vdd} 1232.5p 0 1342.5p 0 1357.5p {vdd} 1467.5p {vdd} 1482.5p 0 1592.5p 0
+ 1607.5p {vdd} 2342.5p {vdd} 2357.5p 0 2467.5p 0 2482.5p {vdd} 3217.5p {vdd} 3232.5p 0 3967.5p 0
+ 3982.5p {vdd} 4092.5p {vdd} 4107.5p 0 4842.5p 0 4857.5p {vdd} 5592.5p {vdd} 5607.5p 0 6217.5p 0
+ 6232.5p {vdd} 6342.5p {vdd} 6357.5p 0 6842.5p 0 6857.5p {vdd} 7092.5p {vdd} 7107.5p 0 7467.5p 0
+ 7482.5p {vdd} 7592.5p {vdd} 7607.5p 0 7717.5p 0 7732.5p {vdd} 7842.5p {vdd} 7857.5p 0 8092.5p 0
+ 8107.5p {vdd} 8592.5p {vdd} 8607.5p 0 8717.5p 0 8732.5p {vdd} 8842.5p {vdd} 8857.5p 0 9217.5p 0
+ 9232.5p {vdd} 9592.5p {vdd} 9607.5p 0 9842.5p 0 9857.5p {vdd} 9967.5p {vdd} 9982.5p 0 10217.5p 0
+ 10232.5p {vdd} 10342.5p {vdd} 10357.5p 0 10467.5p 0 10482.5p {vdd} 10717.5p {vdd} 10732.5p 0
+ 10842.5p 0 10857.5p {vdd} 11217.5p {vdd} 11232.5p 0 11342.5p 0 11357.5p {vdd} 11592.5p {vdd}
+ 11607.5p 0 11842.5p 0 11857.5p {vdd} 12092.5p {vdd} 12107.5p 0 12217.5p 0 12232.5p {vdd}
+ 12342.5p {vdd} 12357.5p 0 12467.5p 0 12482.5p {vdd} 12592.5p {vdd} 12607.5p 0 12717.5p 0
+ 12732.5p {vdd})

* serializer output stage stand-in, 4+4 fins last
xsrc1n mid src 0 0 nfet nfin=2
xsrc1p mid src vbench vbench pfet nfin=2
xsrc2n din mid 0 0 nfet nfin=4
xsrc2p din mid vbench vbench pfet nfin=4

xdrv din on off pu0 pu1 pu2 pu3 pu4 pu5 puh pd0 pd1 pd2 pd3 pd4 pd5 pdh pad vddq vdd 0 driver

* pad, line and dram termination
cesd pad 0 200f
tline pad 0 far 0 z0=50 td=300p rel=10
rfar far vterm 48
cfar far 0 250f

.option method=gear

.control
* The stop time is kept off the 1 ps grid so that the last step is cut to land on it. On the
* grid the summed time ends a few ulps short, and the sliver of a step left does not converge.
tran 1p 13.2004n 0 1p

* levels before the first edge and inside the run of six zeros, clear of line echoes
meas tran vhigh avg v(pad) from=300p to=600p
meas tran vlow avg v(pad) from=3450p to=3750p
let vmid = 0.5*(vhigh + vlow)
let v20 = vlow + 0.2*(vhigh - vlow)
let v80 = vlow + 0.8*(vhigh - vlow)
let dmid = 0.5*v(vdd)[0]

* edges after runs of six, the isolated 0 (bit 18) and the isolated 1 (bit 31)
meas tran fall_start when v(pad)=$&v80 fall=1 td=2300p
meas tran fall_end when v(pad)=$&v20 fall=1 td=2300p
meas tran rise_start when v(pad)=$&v20 rise=1 td=3900p
meas tran rise_end when v(pad)=$&v80 rise=1 td=3900p
let fall_ps = 1e12*(fall_end - fall_start)
let rise_ps = 1e12*(rise_end - rise_start)

* widths at the pad and at din
meas tran pad0_start when v(pad)=$&vmid fall=1 td=2300p
meas tran pad0_end when v(pad)=$&vmid rise=1 td=2300p
meas tran pad1_start when v(pad)=$&vmid rise=1 td=3900p
meas tran pad1_end when v(pad)=$&vmid fall=1 td=3900p
meas tran din0_start when v(din)=$&dmid fall=1 td=2300p
meas tran din0_end when v(din)=$&dmid rise=1 td=2300p
meas tran din1_start when v(din)=$&dmid rise=1 td=3900p
meas tran din1_end when v(din)=$&dmid fall=1 td=3900p
let width0_pad_ps = 1e12*(pad0_end - pad0_start)
let width1_pad_ps = 1e12*(pad1_end - pad1_start)
let width0_din_ps = 1e12*(din0_end - din0_start)
let width1_din_ps = 1e12*(din1_end - din1_start)
let delay_fall_ps = 1e12*(pad0_start - din0_start)
let delay_rise_ps = 1e12*(pad1_start - din1_start)

* base segment gates, turn-on and turn-off from din
meas tran gon when v(xdrv.gpdb)=$&dmid rise=1 td=2300p
meas tran goff when v(xdrv.gpdb)=$&dmid fall=1 td=2300p
let pd_on_ps = 1e12*(gon - din0_start)
let pd_off_ps = 1e12*(goff - din0_end)
meas tran uoff when v(xdrv.gpub)=$&dmid rise=1 td=2300p
meas tran uon when v(xdrv.gpub)=$&dmid fall=1 td=2300p
let pu_off_ps = 1e12*(uoff - din0_start)
let pu_on_ps = 1e12*(uon - din0_end)

* energy over one prbs period, bits 38.5 to 101.5
meas tran qvdd integ i(vvdd) from=4912.5p to=12787.5p
meas tran qvddq integ i(vvddq) from=4912.5p to=12787.5p
let pre_fj = -1e15*qvdd*v(vdd)[0]/63
let leg_fj = -1e15*qvddq*v(vddq)[0]/63
let driver_fj = pre_fj + leg_fj

print vhigh vlow
print rise_ps fall_ps
print width0_pad_ps width1_pad_ps width0_din_ps width1_din_ps delay_fall_ps delay_rise_ps
print pd_on_ps pd_off_ps pu_off_ps pu_on_ps
print pre_fj leg_fj driver_fj
wrdata driver_tran_wave.txt v(pad) v(din) v(far) v(xdrv.gpdb) v(xdrv.gpub)
.endc
.end

* bench model of the DRAM pin, outside the IP, so res_factor and cap_factor do not apply
.subckt dram_pin pin odt drv data vddq vss

* pad and esd
cpin pin vss 250f

* controls switch smoothly around mid level, 0 and 0.7 V
* 48 ohm termination to vddq
bodt pin vddq i=0.5*(1+tanh((v(odt,vss)-0.35)/0.035))*v(pin,vddq)/48

* 48 ohm driver towards the level on data
bdrv pin data i=0.5*(1+tanh((v(drv,vss)-0.35)/0.035))*v(pin,data)/48

.ends dram_pin

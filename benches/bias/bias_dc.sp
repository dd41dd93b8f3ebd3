bias output currents on user loads and over the output ranges
.include ../../circuits/bias.sp

* a millivolt on a weak-inversion gate moves its current by about 3%, so the default tolerances are too loose
.option reltol=1e-6 abstol=1e-14 vntol=1e-9

.param ip_low=0.38 ip_high=0.55
.param cp_low=0.22 cp_high=0.34
.param rx_low=0.30 rx_high=0.40
.param dll_low=0.18 dll_high=0.30

* copy on user loads
vsupply vdd 0 {vdd}
vloads vdd_load 0 {vdd}
vreference vdd_reference 0 {vdd}
iref vdd_reference iref 20u
xbias iref ip_cp in_cp in_rx in_dll vdd 0 bias

* charge pump up reference
vsenseip ip_load ip_cp 0
xipenable ip_a 0 vdd_load vdd_load pfet nfin=8
xipcascode ip_b ip_load ip_a vdd_load pfet nfin=8
xipdiode ip_load ip_load ip_b vdd_load pfet nfin=8

* charge pump down reference
vsensecp in_cp cp_load 0
xcpenable cp_a vdd_load 0 0 nfet nfin=4
xcpcascode cp_b cp_load cp_a 0 nfet nfin=4
xcpdiode cp_load cp_load cp_b 0 nfet nfin=4

* receiver and delay line diodes
vsenserx in_rx rx_load 0
xrxdiode rx_load rx_load 0 0 nfet nfin=2
vsensedll in_dll dll_load 0
xdlldiode dll_load dll_load 0 0 nfet nfin=8

* copy on swept sources
vsweep fraction 0 0
vsupplyswept vdd_swept 0 {vdd}
ireferenceswept vdd_reference iref_swept 20u
xbiasswept iref_swept ip_swept cp_swept rx_swept dll_swept vdd_swept 0 bias
eip ip_swept 0 vol='ip_low+(ip_high-ip_low)*v(fraction)'
ecp cp_swept 0 vol='cp_low+(cp_high-cp_low)*v(fraction)'
erx rx_swept 0 vol='rx_low+(rx_high-rx_low)*v(fraction)'
edll dll_swept 0 vol='dll_low+(dll_high-dll_low)*v(fraction)'

.dc vsweep 0 1 0.05

* on user loads
.meas dc ip_user find i(vsenseip) at=0
.meas dc cp_user find i(vsensecp) at=0
.meas dc rx_user find i(vsenserx) at=0
.meas dc dll_user find i(vsensedll) at=0
.meas dc ip_volts find v(ip_cp) at=0
.meas dc cp_volts find v(in_cp) at=0
.meas dc rx_volts find v(in_rx) at=0
.meas dc dll_volts find v(in_dll) at=0
.meas dc iref_volts find v(iref) at=0

* supply, with and without the ip_cp current that the pump draws
.meas dc supply_vdd find par('-i(vsupply)') at=0
.meas dc supply_all param='supply_vdd+ip_user'

* over the ranges
.meas dc ip_min min par('-i(eip)')
.meas dc ip_max max par('-i(eip)')
.meas dc cp_min min i(ecp)
.meas dc cp_max max i(ecp)
.meas dc rx_min min i(erx)
.meas dc rx_max max i(erx)
.meas dc dll_min min i(edll)
.meas dc dll_max max i(edll)

* worst error of each output, in percent
.meas dc ip_error param='100*max(abs(ip_user/2.5u-1),max(abs(ip_min/2.5u-1),abs(ip_max/2.5u-1)))'
.meas dc cp_error param='100*max(abs(cp_user/2.5u-1),max(abs(cp_min/2.5u-1),abs(cp_max/2.5u-1)))'
.meas dc rx_error param='100*max(abs(rx_user/20u-1),max(abs(rx_min/20u-1),abs(rx_max/20u-1)))'
.meas dc dll_error param='100*max(abs(dll_user/5u-1),max(abs(dll_min/5u-1),abs(dll_max/5u-1)))'
.end

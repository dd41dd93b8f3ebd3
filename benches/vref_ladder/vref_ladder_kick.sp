vref ladder kickback from the read slicers and the zq comparator
.include ../../circuits/vref_ladder.sp
.include ../../circuits/slicer.sp
.param code=35 tstop=5n
.option method=gear
.save v(vref) v(vhalf) v(clkeven) v(clkodd)

* supplies, the ladder on its own vddq
vsupply vdd 0 {vdd}
vsupplyq vddq 0 {vdd}

* code from the training flops
vc0 codesource0 0 {vdd*(floor(code/1)-2*floor(code/2))}
vc1 codesource1 0 {vdd*(floor(code/2)-2*floor(code/4))}
vc2 codesource2 0 {vdd*(floor(code/4)-2*floor(code/8))}
vc3 codesource3 0 {vdd*(floor(code/8)-2*floor(code/16))}
vc4 codesource4 0 {vdd*(floor(code/16)-2*floor(code/32))}
vc5 codesource5 0 {vdd*(floor(code/32)-2*floor(code/64))}
rc0 codesource0 c0 1k
rc1 codesource1 c1 1k
rc2 codesource2 c2 1k
rc3 codesource3 c3 1k
rc4 codesource4 c4 1k
rc5 codesource5 c5 1k

xladder c0 c1 c2 c3 c4 c5 vref vhalf vddq 0 vref_ladder

* even and odd slicers on opposite phases of 4 GHz, starting from dqs parked low
vclkeven clkevensource 0 pulse(0 {vdd} 90p 20p 20p 105p 250p)
vclkodd clkoddsource 0 pulse({vdd} 0 90p 20p 20p 105p 250p)
rclkeven clkevensource clkeven 100
rclkodd clkoddsource clkodd 100
vpad padsource 0 0.52
rpad padsource pad 50
cpad pad 0 200f
xeven clkeven pad vref evenp evenn vdd 0 slicer
xodd clkodd pad vref oddp oddn vdd 0 slicer

* capture flop inputs
xevenpp evenloadp evenp vdd vdd pfet nfin=2
xevenpn evenloadp evenp 0 0 nfet nfin=2
xevennp evenloadn evenn vdd vdd pfet nfin=2
xevennn evenloadn evenn 0 0 nfet nfin=2
xoddpp oddloadp oddp vdd vdd pfet nfin=2
xoddpn oddloadp oddp 0 0 nfet nfin=2
xoddnp oddloadn oddn vdd vdd pfet nfin=2
xoddnn oddloadn oddn 0 0 nfet nfin=2

* zq comparator on vhalf, one decision a word clock
vclkzq clkzqsource 0 pulse(0 {vdd} 90p 20p 20p 980p 2n)
rclkzq clkzqsource clkzq 100
vzq zqsource 0 {vdd/2}
rzq zqsource zq 240
czq zq 0 200f
xzq clkzq zq vhalf zqp zqn vdd 0 slicer

.tran 0.5p {tstop} 0 0.5p
.meas tran ref_dc find v(vref) at=0
.meas tran ref_max max v(vref) from=50p to={tstop}
.meas tran ref_min min v(vref) from=50p to={tstop}
.meas tran ref_end_max max v(vref) from={tstop-1n} to={tstop}
.meas tran ref_end_min min v(vref) from={tstop-1n} to={tstop}
.meas tran half_dc find v(vhalf) at=0
.meas tran half_max max v(vhalf) from=50p to={tstop}
.meas tran half_min min v(vhalf) from=50p to={tstop}
.end

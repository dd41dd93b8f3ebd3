vref ladder settling after code steps
.include ../../circuits/vref_ladder.sp
.include ../../circuits/slicer.sp
.param window=20n tedge=50p
.param tmid=1n tup={tmid+window} tfull={tmid+2*window} tstop={tmid+3*window}
.option method=gear
.save v(vref) v(c0) v(c5)

* supplies, the ladder on its own vddq
vsupply vdd 0 {vdd}
vsupplyq vddq 0 {vdd}

* code 31, then 32 at tmid, 63 at tup and 0 at tfull
vc0 codesource0 0 pwl(0 {vdd} {tmid} {vdd} {tmid+tedge} 0 {tup} 0 {tup+tedge} {vdd} {tfull} {vdd} {tfull+tedge} 0)
vc1 codesource1 0 pwl(0 {vdd} {tmid} {vdd} {tmid+tedge} 0 {tup} 0 {tup+tedge} {vdd} {tfull} {vdd} {tfull+tedge} 0)
vc2 codesource2 0 pwl(0 {vdd} {tmid} {vdd} {tmid+tedge} 0 {tup} 0 {tup+tedge} {vdd} {tfull} {vdd} {tfull+tedge} 0)
vc3 codesource3 0 pwl(0 {vdd} {tmid} {vdd} {tmid+tedge} 0 {tup} 0 {tup+tedge} {vdd} {tfull} {vdd} {tfull+tedge} 0)
vc4 codesource4 0 pwl(0 {vdd} {tmid} {vdd} {tmid+tedge} 0 {tup} 0 {tup+tedge} {vdd} {tfull} {vdd} {tfull+tedge} 0)
vc5 codesource5 0 pwl(0 0 {tmid} 0 {tmid+tedge} {vdd} {tfull} {vdd} {tfull+tedge} 0)
rc0 codesource0 c0 1k
rc1 codesource1 c1 1k
rc2 codesource2 c2 1k
rc3 codesource3 c3 1k
rc4 codesource4 c4 1k
rc5 codesource5 c5 1k

xladder c0 c1 c2 c3 c4 c5 vref vhalf vddq 0 vref_ladder

* slicers parked as while dqs is held low, so the even clock is low and the odd one high
vclkeven clkevensource 0 0
vclkodd clkoddsource 0 {vdd}
rclkeven clkevensource clkeven 100
rclkodd clkoddsource clkodd 100
vpad padsource 0 0.52
rpad padsource pad 50
cpad pad 0 200f
xeven clkeven pad vref evenp evenn vdd 0 slicer
xodd clkodd pad vref oddp oddn vdd 0 slicer
xevenpp evenloadp evenp vdd vdd pfet nfin=2
xevenpn evenloadp evenp 0 0 nfet nfin=2
xevennp evenloadn evenn vdd vdd pfet nfin=2
xevennn evenloadn evenn 0 0 nfet nfin=2
xoddpp oddloadp oddp vdd vdd pfet nfin=2
xoddpn oddloadp oddp 0 0 nfet nfin=2
xoddnp oddloadn oddn vdd vdd pfet nfin=2
xoddnn oddloadn oddn 0 0 nfet nfin=2

* zq comparator at rest
vclkzq clkzqsource 0 0
rclkzq clkzqsource clkzq 100
vzq zqsource 0 {vdd/2}
rzq zqsource zq 240
czq zq 0 200f
xzq clkzq zq vhalf zqp zqn vdd 0 slicer

.tran 1p {tstop} 0 1p

* the band is 1% of each step about the value at the end of its window
.control
run
meas tran start_mid find v(vref) at=0
meas tran time_mid when v(c5)=0.3 rise=1
meas tran time_up when v(c0)=0.3 rise=1
meas tran time_full when v(c5)=0.3 fall=1
let length_window = time_up - time_mid
let end_mid = time_up - 10p
let end_up = time_full - 10p
let end_full = time_full + length_window - 100p
meas tran final_mid find v(vref) at=$&end_mid
meas tran final_up find v(vref) at=$&end_up
meas tran final_full find v(vref) at=$&end_full

let band_mid = 0.01*abs(final_mid - start_mid)
let band_up = 0.01*abs(final_up - final_mid)
let band_full = 0.01*abs(final_full - final_up)
let error_mid = abs(v(vref) - final_mid)
let error_up = abs(v(vref) - final_up)
let error_full = abs(v(vref) - final_full)
meas tran last_mid when error_mid=$&band_mid cross=last from=$&time_mid to=$&end_mid
meas tran last_up when error_up=$&band_up cross=last from=$&time_up to=$&end_up
meas tran last_full when error_full=$&band_full cross=last from=$&time_full to=$&end_full
meas tran high_mid max v(vref) from=$&time_mid to=$&end_mid
meas tran low_mid min v(vref) from=$&time_mid to=$&end_mid

let settle_mid = last_mid - time_mid
let settle_up = last_up - time_up
let settle_full = last_full - time_full
let overshoot_mid = high_mid - final_mid
let undershoot_mid = start_mid - low_mid
print settle_mid settle_up settle_full overshoot_mid undershoot_mid
.endc
.end

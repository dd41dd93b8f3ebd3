* read strobe receiver, differential
.include devices.sp

.subckt dqs_receiver dqs_t dqs_c in_rx out vdd vss

* tail mirror
xbias in_rx in_rx vss vss nfet nfin=2 $ takes the 20 uA from the bias block
xtail tail in_rx vss vss nfet nfin=6 $ 60 uA tail, 3x the reference

* input pair into diode loads
xint loadt dqs_t tail vss nfet nfin=64 $ pair sigma 1.8 mV, under 1 ps of duty error at the pad's 6 mV/ps
xinc loadc dqs_c tail vss nfet nfin=64 $ matches xint
xloadt loadt loadt vdd vdd pfet nfin=16 $ wide for a low gate drop: at ss the threshold moves 5 mV at 0.6 V common mode, 28 mV with 8 fins
xloadc loadc loadc vdd vdd pfet nfin=16 $ matches xloadt

* turnarounds
xturnt turnt loadt vdd vdd pfet nfin=16 $ 1:1 copy of the t side
xturnc turnc loadc vdd vdd pfet nfin=16 $ 1:1 copy of the c side
xdiodet turnt turnt vss vss nfet nfin=4 $ 7.5 uA a fin, fewer fins keep the turnaround pole fast
xdiodec turnc turnc vss vss nfet nfin=4 $ matches xdiodet

* two output nodes, mirror images of each other
* Each node is pulled up through one mirror and down through two, so each has a fast and a slow
* edge. ampt rises fast when dqs_t rises and ampc rises fast when dqs_t falls.
xupt ampt loadt vdd vdd pfet nfin=16 $ 1:1 copy of the t side pulls ampt up
xdownt ampt turnc vss vss nfet nfin=4 $ 1:1 with xdiodec pulls ampt down
xupc ampc loadc vdd vdd pfet nfin=16 $ mirror image of xupt
xdownc ampc turnt vss vss nfet nfin=4 $ mirror image of xdownt

* cmos levels
* xt is driven from ampt directly and from ampc through yc, so each of its edges blends the fast
* edge of one node with the slow edge of the other. A cross-coupled pair in place of the blend
* gave the same duty error with 12 mV of hysteresis.
xdirectp xt ampt vdd vdd pfet nfin=4 $ twice xblendp, because ampt's edge is slower than yc's
xdirectn xt ampt vss vss nfet nfin=4 $ with xdirectp
xinvertp yc ampc vdd vdd pfet nfin=2 $ equal fins with xinvertn, the trip sits near mid-rail
xinvertn yc ampc vss vss nfet nfin=2 $ with xinvertp
xblendp xt yc vdd vdd pfet nfin=2 $ half the weight of xdirectp on xt
xblendn xt yc vss vss nfet nfin=2 $ with xblendp
xoutp out xt vdd vdd pfet nfin=5 $ drives the delay line's first stage, 4+6 fins
xoutn out xt vss vss nfet nfin=5 $ with xoutp

* wire loads
cwtail tail vss 0.15f
cwloadt loadt vss 0.15f
cwloadc loadc vss 0.15f
cwturnt turnt vss 0.15f
cwturnc turnc vss 0.15f
cwampt ampt vss 0.15f
cwampc ampc vss 0.15f
cwxt xt vss 0.15f
cwyc yc vss 0.15f
cwout out vss 0.15f
.ends dqs_receiver

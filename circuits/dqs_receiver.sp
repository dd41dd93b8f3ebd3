* read strobe receiver
.include devices.sp

.subckt dqs_receiver dqs ref in_rx out vdd vss

* tail mirror
xbias in_rx in_rx vss vss nfet nfin=2 $ takes the 20 uA from the bias block
xtail tail in_rx vss vss nfet nfin=6 $ 60 uA tail, 3x the reference

* input pair into diode loads
* the loads are mirrored out, so the pair drains move little and the output level does not
* follow the input common mode; a mirror-load pair gave 20 mV of systematic offset at 0.55 V
xindqs loaddqs dqs tail vss nfet nfin=8 $ about 4 uA a fin, tail keeps 0.14 V at 0.45 V common mode at ss
xinref loadref ref tail vss nfet nfin=8 $ matches xindqs, its drain swings little, so kickback on ref stays small
xdiodedqs loaddqs loaddqs vdd vdd pfet nfin=8 $ wide for a low gate drop, which leaves the pair headroom at high common mode
xdioderef loadref loadref vdd vdd pfet nfin=8 $ matches xdiodedqs

* mirrored to a rail-to-rail output
xsource amp loaddqs vdd vdd pfet nfin=8 $ 1:1 copy of the dqs side pulls amp up
xturn turn loadref vdd vdd pfet nfin=8 $ 1:1 copy of the ref side
xdiodeturn turn turn vss vss nfet nfin=4 $ 7.5 uA a fin, fewer fins keep the turn pole fast
xsink amp turn vss vss nfet nfin=4 $ 1:1 with xdiodeturn, pulls amp down

* cmos levels
xinv1p stage1 amp vdd vdd pfet nfin=2 $ equal fins put the trip where the duty error is under 1 ps
xinv1n stage1 amp vss vss nfet nfin=2 $ with xinv1p
xinv2p out stage1 vdd vdd pfet nfin=5 $ drives the delay line input, 4+4 fins and 2 fF, in about 10 ps
xinv2n out stage1 vss vss nfet nfin=5 $ with xinv2p

* wire loads
cwtail tail vss 0.15f
cwloaddqs loaddqs vss 0.15f
cwloadref loadref vss 0.15f
cwturn turn vss 0.15f
cwamp amp vss 0.15f
cwstage1 stage1 vss 0.15f
cwout out vss 0.15f
.ends dqs_receiver

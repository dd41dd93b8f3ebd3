* slice current references
.include devices.sp

.subckt bias iref ip_cp in_cp in_rx in_dll vdd vss

* nfet reference
* the resistor drop puts the mirror drains near 0.1 V and the cascode gates above them, so no
* separate cascode bias branch is needed. every device is two high against the lvt drain pull
rnshift iref ngate {5k*res_factor}
xnrefmirror0 nrefmirrormid ngate vss vss nfet nfin=8 $ 2.5 uA a fin, as every nfet here
xnrefmirror1 nrefmid ngate nrefmirrormid vss nfet nfin=8 $ diode through the cascode
xnrefcascode0 nrefcascodemid iref nrefmid vss nfet nfin=8 $ sets the mirror drain for all nfet outputs
xnrefcascode1 ngate iref nrefcascodemid vss nfet nfin=8 $ as xnrefcascode0
cngate ngate vss {100f*cap_factor}
cncascode iref vss {100f*cap_factor}

* ip_cp sink
xipmirror0 ipmirrormid ngate vss vss nfet nfin=1 $ 2.5 uA, an eighth of the reference
xipmirror1 ipmid ngate ipmirrormid vss nfet nfin=1 $ as xipmirror0
xipcascode0 ipcascodemid iref ipmid vss nfet nfin=1 $ as xipmirror0
xipcascode1 ip_cp iref ipcascodemid vss nfet nfin=1 $ as xipmirror0

* turnaround
xturnmirror0 turnmirrormid ngate vss vss nfet nfin=2 $ 5 uA keeps the supply current low
xturnmirror1 turnmid ngate turnmirrormid vss nfet nfin=2 $ as xturnmirror0
xturncascode0 turncascodemid iref turnmid vss nfet nfin=2 $ as xturnmirror0
xturncascode1 pcascode iref turncascodemid vss nfet nfin=2 $ as xturnmirror0

* pfet reference
* the resistor plays the same part as on the nfet side. at 0.625 uA a fin the gate drop is small,
* which keeps pcascode high enough for the turnaround cascode at ss
rpshift pgate pcascode {20k*res_factor}
xprefmirror0 prefmirrormid pgate vdd vdd pfet nfin=8 $ 5 uA from the turnaround
xprefmirror1 prefmid pgate prefmirrormid vdd pfet nfin=8 $ diode through the cascode
xprefcascode0 prefcascodemid pcascode prefmid vdd pfet nfin=8 $ sets the mirror drain for all pfet outputs
xprefcascode1 pgate pcascode prefcascodemid vdd pfet nfin=8 $ as xprefcascode0
cpgate pgate vdd {100f*cap_factor}
cpcascode pcascode vdd {100f*cap_factor}

* in_cp source
xcpmirror0 cpmirrormid pgate vdd vdd pfet nfin=4 $ 2.5 uA, half the reference
xcpmirror1 cpmid pgate cpmirrormid vdd pfet nfin=4 $ as xcpmirror0
xcpcascode0 cpcascodemid pcascode cpmid vdd pfet nfin=4 $ as xcpmirror0
xcpcascode1 in_cp pcascode cpcascodemid vdd pfet nfin=4 $ as xcpmirror0

* in_rx source
xrxmirror0 rxmirrormid pgate vdd vdd pfet nfin=32 $ 20 uA, four times the reference
xrxmirror1 rxmid pgate rxmirrormid vdd pfet nfin=32 $ as xrxmirror0
xrxcascode0 rxcascodemid pcascode rxmid vdd pfet nfin=32 $ as xrxmirror0
xrxcascode1 in_rx pcascode rxcascodemid vdd pfet nfin=32 $ as xrxmirror0

* in_dll source
xdllmirror0 dllmirrormid pgate vdd vdd pfet nfin=8 $ 5 uA, as the reference
xdllmirror1 dllmid pgate dllmirrormid vdd pfet nfin=8 $ as xdllmirror0
xdllcascode0 dllcascodemid pcascode dllmid vdd pfet nfin=8 $ as xdllmirror0
xdllcascode1 in_dll pcascode dllcascodemid vdd pfet nfin=8 $ as xdllmirror0

* wire loads
cwngate ngate vss 0.15f
cwnrefmirrormid nrefmirrormid vss 0.15f
cwnrefmid nrefmid vss 0.15f
cwnrefcascodemid nrefcascodemid vss 0.15f
cwipmirrormid ipmirrormid vss 0.15f
cwipmid ipmid vss 0.15f
cwipcascodemid ipcascodemid vss 0.15f
cwipcp ip_cp vss 0.15f
cwturnmirrormid turnmirrormid vss 0.15f
cwturnmid turnmid vss 0.15f
cwturncascodemid turncascodemid vss 0.15f
cwpcascode pcascode vss 0.15f
cwpgate pgate vss 0.15f
cwprefmirrormid prefmirrormid vss 0.15f
cwprefmid prefmid vss 0.15f
cwprefcascodemid prefcascodemid vss 0.15f
cwcpmirrormid cpmirrormid vss 0.15f
cwcpmid cpmid vss 0.15f
cwcpcascodemid cpcascodemid vss 0.15f
cwincp in_cp vss 0.15f
cwrxmirrormid rxmirrormid vss 0.15f
cwrxmid rxmid vss 0.15f
cwrxcascodemid rxcascodemid vss 0.15f
cwinrx in_rx vss 0.15f
cwdllmirrormid dllmirrormid vss 0.15f
cwdllmid dllmid vss 0.15f
cwdllcascodemid dllcascodemid vss 0.15f
cwindll in_dll vss 0.15f

.ends bias

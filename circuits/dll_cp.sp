* dll charge pump, gate-switched cascodes into the loop capacitor
.include devices.sp

.subckt dll_cp up dn hold preset ip_cp in_cp vctrl vdd vss

* pump current ratio
* each side pumps 10 uA x pump_fins / ref_fins (35 uA), and every pfet of the mirrors is pfet_scale times wider
* 35 uA puts the loop gain at 0.032 (ss) to 0.044 (ff) a cycle with the line's 1.8 to 2.5 ps/mV at lock
.param ref_fins=4 pump_fins=14
.param pfet_scale=2

* control gates
xholdp holdb hold vdd vdd pfet nfin=2 $ light load, four gate inputs
xholdn holdb hold vss vss nfet nfin=1 $ light load
xupnandp1 upoffn up vdd vdd pfet nfin=2 $ same nand and inverter on both sides
xupnandp2 upoffn holdb vdd vdd pfet nfin=2 $ hold keeps the pump off
xupnandn1 upoffn up upstack vss nfet nfin=2 $ two high
xupnandn2 upstack holdb vss vss nfet nfin=2 $ matches xupnandn1
xupinvp upon upoffn vdd vdd pfet nfin=2 $ drives two switch gates
xupinvn upon upoffn vss vss nfet nfin=2 $ fast fall, the up turn-off has one stage more than the down
xdnnandp1 dnoffn dn vdd vdd pfet nfin=2 $ matches xupnandp1
xdnnandp2 dnoffn holdb vdd vdd pfet nfin=2 $ matches xupnandp2
xdnnandn1 dnoffn dn dnstack vss nfet nfin=2 $ matches xupnandn1
xdnnandn2 dnstack holdb vss vss nfet nfin=2 $ matches xupnandn2
xdninvp dnon dnoffn vdd vdd pfet nfin=2 $ matches xupinvp
xdninvn dnon dnoffn vss vss nfet nfin=1 $ drives the down pass nfet
xpresetp presetb preset vdd vdd pfet nfin=4 $ drives the preset stack gates
xpresetn presetb preset vss vss nfet nfin=4 $ drives the preset stack gates

* up reference, diode from vdd
xuprefen upref0 vss vdd vdd pfet nfin={pfet_scale*ref_fins} $ always on, copies the enable drop
xupref1 upref1 ip_cp upref0 vdd pfet nfin={pfet_scale*ref_fins} $ weak inversion, saturates within 0.15 V of vdd
xupref2 ip_cp ip_cp upref1 vdd pfet nfin={pfet_scale*ref_fins} $ diode, copies the cascode
cupbias ip_cp vdd {200f*cap_factor} $ takes the charge of each cascode gate swing

* up output
* the cascode is the switch, so its source stays near vdd between pulses and shares little charge with vctrl
xupen upsrc hold vdd vdd pfet nfin={pfet_scale*pump_fins} $ off in hold, as wide as the mirror to keep its drop small
xupout1 upmid ip_cp upsrc vdd pfet nfin={pfet_scale*pump_fins} $ pump current at the reference's density
xupout2 vctrl upgate upmid vdd pfet nfin={pfet_scale*pump_fins} $ cascode and switch
xuppassn upgate upon ip_cp vss nfet nfin=2 $ cascode gate to the bias while up
xuppassp upgate upoffn ip_cp vdd pfet nfin=2 $ cascode gate to the bias while up
xupoff upgate upon vdd vdd pfet nfin=3 $ sized so that up and down pulses carry equal charge
* in hold the cascode source is parked at vss, which reverse-biases the cascode. with its gate
* merely at vdd an lvt cascode leaks tens of nA at ff_hot, far above the 6 nA that the droop allows
xuppark upmid hold vss vss nfet nfin=1 $ only has to win against leakage

* down reference, diode to vss
xdnrefen dnref0 vdd vss vss nfet nfin={ref_fins} $ always on, copies the enable drop
xdnref1 dnref1 in_cp dnref0 vss nfet nfin={ref_fins} $ two high, flat within 4% over vctrl 0.25 to 0.6 V
xdnref2 in_cp in_cp dnref1 vss nfet nfin={ref_fins} $ diode, copies the cascode
cdnbias in_cp vss {200f*cap_factor} $ takes the charge of each cascode gate swing

* down output
xdnen dnsrc holdb vss vss nfet nfin={pump_fins} $ off in hold, as wide as the mirror to keep its drop small
xdnout1 dnmid in_cp dnsrc vss nfet nfin={pump_fins} $ pump current at the reference's density
xdnout2 vctrl dngate dnmid vss nfet nfin={pump_fins} $ cascode and switch
xdnpassn dngate dnon in_cp vss nfet nfin=2 $ cascode gate to the bias while down
xdnpassp dngate dnoffn in_cp vdd pfet nfin=2 $ cascode gate to the bias while down
xdnoff dngate dnoffn vss vss nfet nfin=2 $ cascode gate to vss otherwise
xdnpark dnmid holdb vdd vdd pfet nfin=1 $ parks the down cascode source at vdd in hold

* preset
* while preset is low the middle node is parked at vss, so the pfet on vctrl is reverse-biased and hardly leaks
xpreset1 presetmid presetb vdd vdd pfet nfin=48 $ 2 pF to 90% of vdd in 2.5 ns at ss
xpreset2 vctrl presetb presetmid vdd pfet nfin=48 $ matches xpreset1
xpresetpark presetmid presetb vss vss nfet nfin=1 $ parks the middle node

* loop capacitor
cloop vctrl vss {2p*cap_factor}

* wire loads
cwholdb holdb vss 0.15f
cwupoffn upoffn vss 0.15f
cwupstack upstack vss 0.15f
cwupon upon vss 0.15f
cwdnoffn dnoffn vss 0.15f
cwdnstack dnstack vss 0.15f
cwdnon dnon vss 0.15f
cwpresetb presetb vss 0.15f
cwupref0 upref0 vss 0.15f
cwupref1 upref1 vss 0.15f
cwipcp ip_cp vss 0.15f
cwupsrc upsrc vss 0.15f
cwupmid upmid vss 0.15f
cwupgate upgate vss 0.15f
cwdnref0 dnref0 vss 0.15f
cwdnref1 dnref1 vss 0.15f
cwincp in_cp vss 0.15f
cwdnsrc dnsrc vss 0.15f
cwdnmid dnmid vss 0.15f
cwdngate dngate vss 0.15f
cwpresetmid presetmid vss 0.15f
cwvctrl vctrl vss 0.15f

.ends dll_cp

* dll delay line, current-starved cross-coupled stages with buffered phases
.include devices.sp

.subckt dll_line_stage in_t in_c out_t out_c vbn vbp band band_n vdd vss

* starved pair
xsourcep rail_p vbp vdd vdd pfet nfin=2 $ mirrors the bias branch, sets the rise current
xsinkn rail_n vbn vss vss nfet nfin=2 $ mirrors the bias branch, sets the fall current
xtruep out_t in_t rail_p vdd pfet nfin=1 $ switch only, the starving device limits the current
xtruen out_t in_t rail_n vss nfet nfin=1 $ switch only
xcompp out_c in_c rail_p vdd pfet nfin=1 $ matches xtruep
xcompn out_c in_c rail_n vss nfet nfin=1 $ matches xtruen

* weak cross-coupled pair
* Half the starved pair's current, so the pair flips on every edge yet pulls the true and
* complement crossings together.
xweakp weak_p vbp vdd vdd pfet nfin=1 $ half of xsourcep
xweakn weak_n vbn vss vss nfet nfin=1 $ half of xsinkn
xholdtp out_t out_c weak_p vdd pfet nfin=1 $ switch only
xholdtn out_t out_c weak_n vss nfet nfin=1 $ switch only
xholdcp out_c out_t weak_p vdd pfet nfin=1 $ matches xholdtp
xholdcn out_c out_t weak_n vss nfet nfin=1 $ matches xholdtn

* band load
xgatetn out_t band load_t vss nfet nfin=1 $ transmission gate, fast against the stage edge
xgatetp out_t band_n load_t vdd pfet nfin=1 $ passes the upper half of the swing
xcleart load_t band_n vss vss nfet nfin=1 $ parks the load at vss in band 0
xcaptn vss load_t vss vss nfet nfin=4 $ gate capacitor, inverted above threshold
xcaptp vdd load_t vdd vdd pfet nfin=4 $ gate capacitor, inverted below vdd less threshold
xgatecn out_c band load_c vss nfet nfin=1 $ matches xgatetn
xgatecp out_c band_n load_c vdd pfet nfin=1 $ matches xgatetp
xclearc load_c band_n vss vss nfet nfin=1 $ matches xcleart
xcapcn vss load_c vss vss nfet nfin=4 $ matches xcaptn
xcapcp vdd load_c vdd vdd pfet nfin=4 $ matches xcaptp

* wires
cwoutt out_t vss {0.15f*wire_factor}
cwoutc out_c vss {0.15f*wire_factor}
cwrailp rail_p vss {0.15f*wire_factor}
cwrailn rail_n vss {0.15f*wire_factor}
cwweakp weak_p vss {0.15f*wire_factor}
cwweakn weak_n vss {0.15f*wire_factor}
cwloadt load_t vss {0.15f*wire_factor}
cwloadc load_c vss {0.15f*wire_factor}
.ends dll_line_stage

.subckt dll_line_buffer in out vdd vss
xfirstp mid in vdd vdd pfet nfin=1 $ light load on the stage node
xfirstn mid in vss vss nfet nfin=1 $ light load on the stage node
xlastp out mid vdd vdd pfet nfin=3 $ sets the output edge into four serializer inverters
xlastn out mid vss vss nfet nfin=3 $ sets the output edge
cwmid mid vss {0.15f*wire_factor}
cwout out vss {0.15f*wire_factor}
.ends dll_line_buffer

* a gate input of n + n fins, as a serializer's (3 + 3) or the phase detector's
.subckt dll_line_load in vdd vss n=3
xloadp out in vdd vdd pfet nfin={n} $ copy of the input it stands for
xloadn out in vss vss nfet nfin={n} $ copy of the input it stands for
cwout out vss {0.15f*wire_factor}
.ends dll_line_load

.subckt dll_line ck_in vctrl band in_dll ck0 ck1 ck2 ck3 ck4 ck5 ck6 ck7 ck8 vdd vss

* floor current and vctrl to stage bias
xfloordiode in_dll in_dll vss vss nfet nfin=8 $ 5 uA from the bias block
xfloor vbp in_dll vss vss nfet nfin=3 $ fixed part of the floor, bounds the longest delay at vctrl = 0
xcontrol control vctrl control_source vss nfet nfin=1 $ degenerated, sets the delay slope
rcontrol control_source vss {40k*res_factor}
xsupplyfloor control vdd supply_floor_source vss nfet nfin=1 $ floor part that grows with vdd and a fast process
rsupplyfloor supply_floor_source vss {1meg*res_factor}

* The control device works into a wide diode of its own, not into vbp, so that it stays in
* saturation up to vctrl = vdd: vbp sits a stage pfet's gate drop below vdd, and a control
* device draining into it went into triode near vdd and flattened the delay there.
xcontroldiode control control vdd vdd pfet nfin=16 $ low density, keeps the control drain high
xcontrolcopy control_n control vdd vdd pfet nfin=16 $ copies the control current 1:1
xcontroln control_n control_n vss vss nfet nfin=4 $ diode of the return mirror
xcontrolsink vbp control_n vss vss nfet nfin=4 $ sinks the control current from vbp

xbiasp vbp vbp vdd vdd pfet nfin=4 $ diode, stage pfets carry half of this per 2 fins
xmirrorp vbn vbp vdd vdd pfet nfin=4 $ copies the bias current to the nfet diode
xbiasn vbn vbn vss vss nfet nfin=4 $ diode, stage nfets carry half of this per 2 fins
cdecapp vbp vdd {50f*cap_factor}
cdecapn vbn vss {50f*cap_factor}

* band select
xbandp band_n band vdd vdd pfet nfin=1 $ drives only transmission gates and clears
xbandn band_n band vss vss nfet nfin=1 $ drives only transmission gates and clears

* splitter
xsplitp1 split_mid ck_in vdd vdd pfet nfin=2 $ sharp edges into the lead stage
xsplitn1 split_mid ck_in vss vss nfet nfin=2 $ sharp edges into the lead stage
xsplitp2 split_t split_mid vdd vdd pfet nfin=2 $ true path, second inversion
xsplitn2 split_t split_mid vss vss nfet nfin=2 $ true path, second inversion
xpassn ck_in vdd split_pass vss nfet nfin=2 $ always on, stands in for one inverter delay
xpassp ck_in vss split_pass vdd pfet nfin=2 $ always on
xsplitp3 split_c split_pass vdd vdd pfet nfin=2 $ complement path
xsplitn3 split_c split_pass vss vss nfet nfin=2 $ complement path

* lead stage shapes the edges seen by stage 0
xlead split_t split_c lead_t lead_c vbn vbp band band_n vdd vss dll_line_stage

* tapped stages, the true node is taken on even stages and the complement on odd ones
xstage0 lead_t lead_c true0 comp0 vbn vbp band band_n vdd vss dll_line_stage
xstage1 true0 comp0 true1 comp1 vbn vbp band band_n vdd vss dll_line_stage
xstage2 true1 comp1 true2 comp2 vbn vbp band band_n vdd vss dll_line_stage
xstage3 true2 comp2 true3 comp3 vbn vbp band band_n vdd vss dll_line_stage
xstage4 true3 comp3 true4 comp4 vbn vbp band band_n vdd vss dll_line_stage
xstage5 true4 comp4 true5 comp5 vbn vbp band band_n vdd vss dll_line_stage
xstage6 true5 comp5 true6 comp6 vbn vbp band band_n vdd vss dll_line_stage
xstage7 true6 comp6 true7 comp7 vbn vbp band band_n vdd vss dll_line_stage
xstage8 true7 comp7 true8 comp8 vbn vbp band band_n vdd vss dll_line_stage

* tail stage loads stage 8 like the others
xtail true8 comp8 tail_t tail_c vbn vbp band band_n vdd vss dll_line_stage
xtailtp tail_end_t tail_t vdd vdd pfet nfin=1 $ copy of a stage input
xtailtn tail_end_t tail_t vss vss nfet nfin=1 $ copy of a stage input
xtailcp tail_end_c tail_c vdd vdd pfet nfin=1 $ copy of a stage input
xtailcn tail_end_c tail_c vss vss nfet nfin=1 $ copy of a stage input

* phase buffers
xbuffer0 true0 ck0 vdd vss dll_line_buffer
xbuffer1 comp1 ck1 vdd vss dll_line_buffer
xbuffer2 true2 ck2 vdd vss dll_line_buffer
xbuffer3 comp3 ck3 vdd vss dll_line_buffer
xbuffer4 true4 ck4 vdd vss dll_line_buffer
xbuffer5 comp5 ck5 vdd vss dll_line_buffer
xbuffer6 true6 ck6 vdd vss dll_line_buffer
xbuffer7 comp7 ck7 vdd vss dll_line_buffer
xbuffer8 true8 ck8 vdd vss dll_line_buffer

* dummy buffers on every other stage node
xdummylt lead_t dummy_lead_t vdd vss dll_line_buffer
xdummylc lead_c dummy_lead_c vdd vss dll_line_buffer
xdummy0 comp0 dummy0 vdd vss dll_line_buffer
xdummy1 true1 dummy1 vdd vss dll_line_buffer
xdummy2 comp2 dummy2 vdd vss dll_line_buffer
xdummy3 true3 dummy3 vdd vss dll_line_buffer
xdummy4 comp4 dummy4 vdd vss dll_line_buffer
xdummy5 true5 dummy5 vdd vss dll_line_buffer
xdummy6 comp6 dummy6 vdd vss dll_line_buffer
xdummy7 true7 dummy7 vdd vss dll_line_buffer
xdummy8 comp8 dummy8 vdd vss dll_line_buffer
xdummytt tail_t dummy_tail_t vdd vss dll_line_buffer
xdummytc tail_c dummy_tail_c vdd vss dll_line_buffer

* output loads
* Every phase carries 26 fins of gate: outside the line, three serializer inputs (DQ, DQS_t and
* DQS_c, 3 + 3 each) on all eight, the deserializer's clock select (2 + 2) on ck0 and ck4, and the
* phase detector (2 + 2 on ck0 and ck8, 1 + 1 on ck4); inside, the loads below make up the rest.
* A ck8 lighter or heavier than ck0 skews the detector against the phases it locks.
xload1 ck1 vdd vss dll_line_load n=4
xload2 ck2 vdd vss dll_line_load n=4
xload3 ck3 vdd vss dll_line_load n=4
xload4 ck4 vdd vss dll_line_load n=1
xload5 ck5 vdd vss dll_line_load n=4
xload6 ck6 vdd vss dll_line_load n=4
xload7 ck7 vdd vss dll_line_load n=4
xload8a ck8 vdd vss dll_line_load n=4
xload8b ck8 vdd vss dll_line_load n=4
xload8c ck8 vdd vss dll_line_load n=3

* wires
cwvbp vbp vss {0.15f*wire_factor}
cwvbn vbn vss {0.15f*wire_factor}
cwsource control_source vss {0.15f*wire_factor}
cwcontrol control vss {0.15f*wire_factor}
cwcontroln control_n vss {0.15f*wire_factor}
cwsupplyfloor supply_floor_source vss {0.15f*wire_factor}
cwband band_n vss {0.15f*wire_factor}
cwsplitmid split_mid vss {0.15f*wire_factor}
cwsplitt split_t vss {0.15f*wire_factor}
cwsplitpass split_pass vss {0.15f*wire_factor}
cwsplitc split_c vss {0.15f*wire_factor}
cwtailt tail_end_t vss {0.15f*wire_factor}
cwtailc tail_end_c vss {0.15f*wire_factor}
.ends dll_line

* read reference ladder with a decoded two-level tap mux
.include devices.sp

.subckt vref_ladder_gate a out sel selb vddq vss nfin=8
xn a sel out vss nfet nfin={nfin} $ carries the low taps
xp a selb out vddq pfet nfin={nfin} $ carries the top taps, where the nfet has under 0.1 V of overdrive
.ends vref_ladder_gate

.subckt vref_ladder_decode a b c sel selb vddq vss
xpa selb a vddq vddq pfet nfin=1 $ the select lines only need to settle within a word clock
xpb selb b vddq vddq pfet nfin=1 $ with xpa
xpc selb c vddq vddq pfet nfin=1 $ with xpa
xna selb a stack1 vss nfet nfin=2 $ doubled for the stack of three
xnb stack1 b stack2 vss nfet nfin=2 $ with xna
xnc stack2 c vss vss nfet nfin=2 $ with xna
xinvp sel selb vddq vddq pfet nfin=2 $ up to 64 fins of switch gate on each line
xinvn sel selb vss vss nfet nfin=2 $ with xinvp
cwstack1 stack1 vss 0.15f
cwstack2 stack2 vss 0.15f
cwsel sel vss 0.15f
cwselb selb vss 0.15f
.ends vref_ladder_decode

.subckt vref_ladder c0 c1 c2 c3 c4 c5 vref vhalf vddq vss
.param unit={7k/180}

* ladder of 180 units, 100 uA at tt
* one unit is one code step (0.556% of vddq)
rtop vddq tap63 {18*unit*res_factor}
r63 tap63 tap62 {unit*res_factor}
r62 tap62 tap61 {unit*res_factor}
r61 tap61 tap60 {unit*res_factor}
r60 tap60 tap59 {unit*res_factor}
r59 tap59 tap58 {unit*res_factor}
r58 tap58 tap57 {unit*res_factor}
r57 tap57 tap56 {unit*res_factor}
r56 tap56 tap55 {unit*res_factor}
r55 tap55 tap54 {unit*res_factor}
r54 tap54 tap53 {unit*res_factor}
r53 tap53 tap52 {unit*res_factor}
r52 tap52 tap51 {unit*res_factor}
r51 tap51 tap50 {unit*res_factor}
r50 tap50 tap49 {unit*res_factor}
r49 tap49 tap48 {unit*res_factor}
r48 tap48 tap47 {unit*res_factor}
r47 tap47 tap46 {unit*res_factor}
r46 tap46 tap45 {unit*res_factor}
r45 tap45 tap44 {unit*res_factor}
r44 tap44 tap43 {unit*res_factor}
r43 tap43 tap42 {unit*res_factor}
r42 tap42 tap41 {unit*res_factor}
r41 tap41 tap40 {unit*res_factor}
r40 tap40 tap39 {unit*res_factor}
r39 tap39 tap38 {unit*res_factor}
r38 tap38 tap37 {unit*res_factor}
r37 tap37 tap36 {unit*res_factor}
r36 tap36 tap35 {unit*res_factor}
r35 tap35 tap34 {unit*res_factor}
r34 tap34 tap33 {unit*res_factor}
r33 tap33 tap32 {unit*res_factor}
r32 tap32 tap31 {unit*res_factor}
r31 tap31 tap30 {unit*res_factor}
r30 tap30 tap29 {unit*res_factor}
r29 tap29 tap28 {unit*res_factor}
r28 tap28 tap27 {unit*res_factor}
r27 tap27 tap26 {unit*res_factor}
r26 tap26 tap25 {unit*res_factor}
r25 tap25 tap24 {unit*res_factor}
r24 tap24 tap23 {unit*res_factor}
r23 tap23 tap22 {unit*res_factor}
r22 tap22 tap21 {unit*res_factor}
r21 tap21 tap20 {unit*res_factor}
r20 tap20 tap19 {unit*res_factor}
r19 tap19 tap18 {unit*res_factor}
r18 tap18 tap17 {unit*res_factor}
r17 tap17 tap16 {unit*res_factor}
r16 tap16 tap15 {unit*res_factor}
r15 tap15 tap14 {unit*res_factor}
r14 tap14 tap13 {unit*res_factor}
r13 tap13 tap12 {unit*res_factor}
r12 tap12 tap11 {unit*res_factor}
r11 tap11 tap10 {unit*res_factor}
r10 tap10 tap9 {unit*res_factor}
r9 tap9 tap8 {unit*res_factor}
r8 tap8 tap7 {unit*res_factor}
r7 tap7 tap6 {unit*res_factor}
r6 tap6 tap5 {unit*res_factor}
r5 tap5 tap4 {unit*res_factor}
r4 tap4 tap3 {unit*res_factor}
r3 tap3 tap2 {unit*res_factor}
r2 tap2 tap1 {unit*res_factor}
r1 tap1 tap0 {unit*res_factor}
rhalf tap0 vhalf {9*unit*res_factor}
rbottom vhalf vss {90*unit*res_factor}

* code complements
* the block has no vdd port, so the logic runs on vddq, which is vdd at every corner
* 2 fins drive the four decoder inputs on each line
xinv0p c0b c0 vddq vddq pfet nfin=2
xinv0n c0b c0 vss vss nfet nfin=2
xinv1p c1b c1 vddq vddq pfet nfin=2
xinv1n c1b c1 vss vss nfet nfin=2
xinv2p c2b c2 vddq vddq pfet nfin=2
xinv2n c2b c2 vss vss nfet nfin=2
xinv3p c3b c3 vddq vddq pfet nfin=2
xinv3n c3b c3 vss vss nfet nfin=2
xinv4p c4b c4 vddq vddq pfet nfin=2
xinv4n c4b c4 vss vss nfet nfin=2
xinv5p c5b c5 vddq vddq pfet nfin=2
xinv5n c5b c5 vss vss nfet nfin=2

* one-hot selects, c2 to c0 within a group and c5 to c3 for the group
xdecodelow0 c0b c1b c2b low0 low0b vddq vss vref_ladder_decode
xdecodelow1 c0 c1b c2b low1 low1b vddq vss vref_ladder_decode
xdecodelow2 c0b c1 c2b low2 low2b vddq vss vref_ladder_decode
xdecodelow3 c0 c1 c2b low3 low3b vddq vss vref_ladder_decode
xdecodelow4 c0b c1b c2 low4 low4b vddq vss vref_ladder_decode
xdecodelow5 c0 c1b c2 low5 low5b vddq vss vref_ladder_decode
xdecodelow6 c0b c1 c2 low6 low6b vddq vss vref_ladder_decode
xdecodelow7 c0 c1 c2 low7 low7b vddq vss vref_ladder_decode
xdecodehigh0 c3b c4b c5b high0 high0b vddq vss vref_ladder_decode
xdecodehigh1 c3 c4b c5b high1 high1b vddq vss vref_ladder_decode
xdecodehigh2 c3b c4 c5b high2 high2b vddq vss vref_ladder_decode
xdecodehigh3 c3 c4 c5b high3 high3b vddq vss vref_ladder_decode
xdecodehigh4 c3b c4b c5 high4 high4b vddq vss vref_ladder_decode
xdecodehigh5 c3 c4b c5 high5 high5b vddq vss vref_ladder_decode
xdecodehigh6 c3b c4 c5 high6 high6b vddq vss vref_ladder_decode
xdecodehigh7 c3 c4 c5 high7 high7b vddq vss vref_ladder_decode

* tap switches, eight taps to a group
* 8+8 fins keep each switch near 1.5 kohm at ss, which sets the settling time with the vref capacitor
xtap0 tap0 group0 low0 low0b vddq vss vref_ladder_gate nfin=8
xtap1 tap1 group0 low1 low1b vddq vss vref_ladder_gate nfin=8
xtap2 tap2 group0 low2 low2b vddq vss vref_ladder_gate nfin=8
xtap3 tap3 group0 low3 low3b vddq vss vref_ladder_gate nfin=8
xtap4 tap4 group0 low4 low4b vddq vss vref_ladder_gate nfin=8
xtap5 tap5 group0 low5 low5b vddq vss vref_ladder_gate nfin=8
xtap6 tap6 group0 low6 low6b vddq vss vref_ladder_gate nfin=8
xtap7 tap7 group0 low7 low7b vddq vss vref_ladder_gate nfin=8
xtap8 tap8 group1 low0 low0b vddq vss vref_ladder_gate nfin=8
xtap9 tap9 group1 low1 low1b vddq vss vref_ladder_gate nfin=8
xtap10 tap10 group1 low2 low2b vddq vss vref_ladder_gate nfin=8
xtap11 tap11 group1 low3 low3b vddq vss vref_ladder_gate nfin=8
xtap12 tap12 group1 low4 low4b vddq vss vref_ladder_gate nfin=8
xtap13 tap13 group1 low5 low5b vddq vss vref_ladder_gate nfin=8
xtap14 tap14 group1 low6 low6b vddq vss vref_ladder_gate nfin=8
xtap15 tap15 group1 low7 low7b vddq vss vref_ladder_gate nfin=8
xtap16 tap16 group2 low0 low0b vddq vss vref_ladder_gate nfin=8
xtap17 tap17 group2 low1 low1b vddq vss vref_ladder_gate nfin=8
xtap18 tap18 group2 low2 low2b vddq vss vref_ladder_gate nfin=8
xtap19 tap19 group2 low3 low3b vddq vss vref_ladder_gate nfin=8
xtap20 tap20 group2 low4 low4b vddq vss vref_ladder_gate nfin=8
xtap21 tap21 group2 low5 low5b vddq vss vref_ladder_gate nfin=8
xtap22 tap22 group2 low6 low6b vddq vss vref_ladder_gate nfin=8
xtap23 tap23 group2 low7 low7b vddq vss vref_ladder_gate nfin=8
xtap24 tap24 group3 low0 low0b vddq vss vref_ladder_gate nfin=8
xtap25 tap25 group3 low1 low1b vddq vss vref_ladder_gate nfin=8
xtap26 tap26 group3 low2 low2b vddq vss vref_ladder_gate nfin=8
xtap27 tap27 group3 low3 low3b vddq vss vref_ladder_gate nfin=8
xtap28 tap28 group3 low4 low4b vddq vss vref_ladder_gate nfin=8
xtap29 tap29 group3 low5 low5b vddq vss vref_ladder_gate nfin=8
xtap30 tap30 group3 low6 low6b vddq vss vref_ladder_gate nfin=8
xtap31 tap31 group3 low7 low7b vddq vss vref_ladder_gate nfin=8
xtap32 tap32 group4 low0 low0b vddq vss vref_ladder_gate nfin=8
xtap33 tap33 group4 low1 low1b vddq vss vref_ladder_gate nfin=8
xtap34 tap34 group4 low2 low2b vddq vss vref_ladder_gate nfin=8
xtap35 tap35 group4 low3 low3b vddq vss vref_ladder_gate nfin=8
xtap36 tap36 group4 low4 low4b vddq vss vref_ladder_gate nfin=8
xtap37 tap37 group4 low5 low5b vddq vss vref_ladder_gate nfin=8
xtap38 tap38 group4 low6 low6b vddq vss vref_ladder_gate nfin=8
xtap39 tap39 group4 low7 low7b vddq vss vref_ladder_gate nfin=8
xtap40 tap40 group5 low0 low0b vddq vss vref_ladder_gate nfin=8
xtap41 tap41 group5 low1 low1b vddq vss vref_ladder_gate nfin=8
xtap42 tap42 group5 low2 low2b vddq vss vref_ladder_gate nfin=8
xtap43 tap43 group5 low3 low3b vddq vss vref_ladder_gate nfin=8
xtap44 tap44 group5 low4 low4b vddq vss vref_ladder_gate nfin=8
xtap45 tap45 group5 low5 low5b vddq vss vref_ladder_gate nfin=8
xtap46 tap46 group5 low6 low6b vddq vss vref_ladder_gate nfin=8
xtap47 tap47 group5 low7 low7b vddq vss vref_ladder_gate nfin=8
xtap48 tap48 group6 low0 low0b vddq vss vref_ladder_gate nfin=8
xtap49 tap49 group6 low1 low1b vddq vss vref_ladder_gate nfin=8
xtap50 tap50 group6 low2 low2b vddq vss vref_ladder_gate nfin=8
xtap51 tap51 group6 low3 low3b vddq vss vref_ladder_gate nfin=8
xtap52 tap52 group6 low4 low4b vddq vss vref_ladder_gate nfin=8
xtap53 tap53 group6 low5 low5b vddq vss vref_ladder_gate nfin=8
xtap54 tap54 group6 low6 low6b vddq vss vref_ladder_gate nfin=8
xtap55 tap55 group6 low7 low7b vddq vss vref_ladder_gate nfin=8
xtap56 tap56 group7 low0 low0b vddq vss vref_ladder_gate nfin=8
xtap57 tap57 group7 low1 low1b vddq vss vref_ladder_gate nfin=8
xtap58 tap58 group7 low2 low2b vddq vss vref_ladder_gate nfin=8
xtap59 tap59 group7 low3 low3b vddq vss vref_ladder_gate nfin=8
xtap60 tap60 group7 low4 low4b vddq vss vref_ladder_gate nfin=8
xtap61 tap61 group7 low5 low5b vddq vss vref_ladder_gate nfin=8
xtap62 tap62 group7 low6 low6b vddq vss vref_ladder_gate nfin=8
xtap63 tap63 group7 low7 low7b vddq vss vref_ladder_gate nfin=8

* group switches
* 16+16 fins, half the tap switch resistance, and there are only eight
xgroup0 group0 vref high0 high0b vddq vss vref_ladder_gate nfin=16
xgroup1 group1 vref high1 high1b vddq vss vref_ladder_gate nfin=16
xgroup2 group2 vref high2 high2b vddq vss vref_ladder_gate nfin=16
xgroup3 group3 vref high3 high3b vddq vss vref_ladder_gate nfin=16
xgroup4 group4 vref high4 high4b vddq vss vref_ladder_gate nfin=16
xgroup5 group5 vref high5 high5b vddq vss vref_ladder_gate nfin=16
xgroup6 group6 vref high6 high6b vddq vss vref_ladder_gate nfin=16
xgroup7 group7 vref high7 high7b vddq vss vref_ladder_gate nfin=16

* decoupling
cvref vref vss {400f*cap_factor} $ two slicers, each kicks 1 to 2 mV into 200 fF
cvhalf vhalf vss {300f*cap_factor} $ zq comparator

* wire loads
cwtap0 tap0 vss 0.15f
cwtap1 tap1 vss 0.15f
cwtap2 tap2 vss 0.15f
cwtap3 tap3 vss 0.15f
cwtap4 tap4 vss 0.15f
cwtap5 tap5 vss 0.15f
cwtap6 tap6 vss 0.15f
cwtap7 tap7 vss 0.15f
cwtap8 tap8 vss 0.15f
cwtap9 tap9 vss 0.15f
cwtap10 tap10 vss 0.15f
cwtap11 tap11 vss 0.15f
cwtap12 tap12 vss 0.15f
cwtap13 tap13 vss 0.15f
cwtap14 tap14 vss 0.15f
cwtap15 tap15 vss 0.15f
cwtap16 tap16 vss 0.15f
cwtap17 tap17 vss 0.15f
cwtap18 tap18 vss 0.15f
cwtap19 tap19 vss 0.15f
cwtap20 tap20 vss 0.15f
cwtap21 tap21 vss 0.15f
cwtap22 tap22 vss 0.15f
cwtap23 tap23 vss 0.15f
cwtap24 tap24 vss 0.15f
cwtap25 tap25 vss 0.15f
cwtap26 tap26 vss 0.15f
cwtap27 tap27 vss 0.15f
cwtap28 tap28 vss 0.15f
cwtap29 tap29 vss 0.15f
cwtap30 tap30 vss 0.15f
cwtap31 tap31 vss 0.15f
cwtap32 tap32 vss 0.15f
cwtap33 tap33 vss 0.15f
cwtap34 tap34 vss 0.15f
cwtap35 tap35 vss 0.15f
cwtap36 tap36 vss 0.15f
cwtap37 tap37 vss 0.15f
cwtap38 tap38 vss 0.15f
cwtap39 tap39 vss 0.15f
cwtap40 tap40 vss 0.15f
cwtap41 tap41 vss 0.15f
cwtap42 tap42 vss 0.15f
cwtap43 tap43 vss 0.15f
cwtap44 tap44 vss 0.15f
cwtap45 tap45 vss 0.15f
cwtap46 tap46 vss 0.15f
cwtap47 tap47 vss 0.15f
cwtap48 tap48 vss 0.15f
cwtap49 tap49 vss 0.15f
cwtap50 tap50 vss 0.15f
cwtap51 tap51 vss 0.15f
cwtap52 tap52 vss 0.15f
cwtap53 tap53 vss 0.15f
cwtap54 tap54 vss 0.15f
cwtap55 tap55 vss 0.15f
cwtap56 tap56 vss 0.15f
cwtap57 tap57 vss 0.15f
cwtap58 tap58 vss 0.15f
cwtap59 tap59 vss 0.15f
cwtap60 tap60 vss 0.15f
cwtap61 tap61 vss 0.15f
cwtap62 tap62 vss 0.15f
cwtap63 tap63 vss 0.15f
cwvhalf vhalf vss 0.15f
cwgroup0 group0 vss 0.15f
cwgroup1 group1 vss 0.15f
cwgroup2 group2 vss 0.15f
cwgroup3 group3 vss 0.15f
cwgroup4 group4 vss 0.15f
cwgroup5 group5 vss 0.15f
cwgroup6 group6 vss 0.15f
cwgroup7 group7 vss 0.15f
cwvref vref vss 0.15f
cwc0b c0b vss 0.15f
cwc1b c1b vss 0.15f
cwc2b c2b vss 0.15f
cwc3b c3b vss 0.15f
cwc4b c4b vss 0.15f
cwc5b c5b vss 0.15f
.ends vref_ladder

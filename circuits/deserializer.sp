* read deserializer, two capture rings, holding register and byte register
.include devices.sp

.subckt deserializer_inv a y vdd vss nfin=1
xp y a vdd vdd pfet nfin={nfin}
xn y a vss vss nfet nfin={nfin}
cy y vss 0.15f
.ends deserializer_inv

* delay stage, two-high stacks of one fin for about 15 ps a stage without a capacitor
.subckt deserializer_slow a y vdd vss
xp1 y a upper vdd pfet nfin=1 $ minimum, delay comes from the stack
xp2 upper a vdd vdd pfet nfin=1
xn1 y a lower vss nfet nfin=1
xn2 lower a vss vss nfet nfin=1
cy y vss 0.15f
cupper upper vss 0.15f
clower lower vss 0.15f
.ends deserializer_slow

.subckt deserializer_nand a b y vdd vss nfin=1
xap y a vdd vdd pfet nfin={nfin}
xbp y b vdd vdd pfet nfin={nfin}
xan y a stack vss nfet nfin={nfin}
xbn stack b vss vss nfet nfin={nfin}
cy y vss 0.15f
cstack stack vss 0.15f
.ends deserializer_nand

* static master-slave flop on the rising edge of k, kb its complement
.subckt deserializer_flop d k kb q vdd vss drive=1
xmpassn d kb m vss nfet nfin=1 $ minimum throughout, the loads are single flops
xmpassp d k m vdd pfet nfin=1
xmp mb m vdd vdd pfet nfin=1
xmn mb m vss vss nfet nfin=1
xmholdp m kb mhp vdd pfet nfin=1
xmholdpp mhp mb vdd vdd pfet nfin=1
xmholdn m k mhn vss nfet nfin=1
xmholdnn mhn mb vss vss nfet nfin=1
xspassn mb k s vss nfet nfin=1
xspassp mb kb s vdd pfet nfin=1
xqp q s vdd vdd pfet nfin={drive}
xqn q s vss vss nfet nfin={drive}
xsholdp s k shp vdd pfet nfin=1
xsholdpp shp q vdd vdd pfet nfin=1
xsholdn s kb shn vss nfet nfin=1
xsholdnn shn q vss vss nfet nfin=1
cm m vss 0.15f
cmb mb vss 0.15f
cmhp mhp vss 0.15f
cmhn mhn vss 0.15f
cs s vss 0.15f
cq q vss 0.15f
cshp shp vss 0.15f
cshn shn vss 0.15f
.ends deserializer_flop

* ring flop cleared while clr is high (run is its complement)
* Both latches are forced, so the flop is clear whatever the clock is doing when rd_en falls or rises.
.subckt deserializer_flop_clear d k kb clr run q vdd vss
xmpassn d kb m vss nfet nfin=1 $ minimum throughout
xmpassp d k m vdd pfet nfin=1
xmp1 mb m vdd vdd pfet nfin=1 $ mb = nand(m, run)
xmp2 mb run vdd vdd pfet nfin=1
xmn1 mb m mn vss nfet nfin=1
xmn2 mn run vss vss nfet nfin=1
xmholdp m kb mhp vdd pfet nfin=1
xmholdpp mhp mb vdd vdd pfet nfin=1
xmholdn m k mhn vss nfet nfin=1
xmholdnn mhn mb vss vss nfet nfin=1
xspassn mb k s vss nfet nfin=1
xspassp mb kb s vdd pfet nfin=1
xqp1 qp s vdd vdd pfet nfin=1 $ q = nor(s, clr)
xqp2 q clr qp vdd pfet nfin=1
xqn1 q s vss vss nfet nfin=1
xqn2 q clr vss vss nfet nfin=1
xsholdp s k shp vdd pfet nfin=1
xsholdpp shp q vdd vdd pfet nfin=1
xsholdn s kb shn vss nfet nfin=1
xsholdnn shn q vss vss nfet nfin=1
cm m vss 0.15f
cmb mb vss 0.15f
cmn mn vss 0.15f
cmhp mhp vss 0.15f
cmhn mhn vss 0.15f
cs s vss 0.15f
cqp qp vss 0.15f
cq q vss 0.15f
cshp shp vss 0.15f
cshn shn vss 0.15f
.ends deserializer_flop_clear

* ring flop set while clr is high
.subckt deserializer_flop_set d k kb clr run q vdd vss
xmpassn d kb m vss nfet nfin=1 $ minimum throughout
xmpassp d k m vdd pfet nfin=1
xmp1 mp m vdd vdd pfet nfin=1 $ mb = nor(m, clr)
xmp2 mb clr mp vdd pfet nfin=1
xmn1 mb m vss vss nfet nfin=1
xmn2 mb clr vss vss nfet nfin=1
xmholdp m kb mhp vdd pfet nfin=1
xmholdpp mhp mb vdd vdd pfet nfin=1
xmholdn m k mhn vss nfet nfin=1
xmholdnn mhn mb vss vss nfet nfin=1
xspassn mb k s vss nfet nfin=1
xspassp mb kb s vdd pfet nfin=1
xqp1 q s vdd vdd pfet nfin=1 $ q = nand(s, run)
xqp2 q run vdd vdd pfet nfin=1
xqn1 q s qn vss nfet nfin=1
xqn2 qn run vss vss nfet nfin=1
xsholdp s k shp vdd pfet nfin=1
xsholdpp shp q vdd vdd pfet nfin=1
xsholdn s kb shn vss nfet nfin=1
xsholdnn shn q vss vss nfet nfin=1
cm m vss 0.15f
cmp mp vss 0.15f
cmb mb vss 0.15f
cmhp mhp vss 0.15f
cmhn mhn vss 0.15f
cs s vss 0.15f
cqn qn vss 0.15f
cq q vss 0.15f
cshp shp vss 0.15f
cshn shn vss 0.15f
.ends deserializer_flop_set

* one slicer's ring and capture flops
* The ring steps on the strobe edge itself and the delayed edge loads the flop that it then points
* at. Held at position 1 while clr is high, the ring makes the first edge load position 2.
.subckt deserializer_side strobe data clr run c0 c1 c2 c3 pick3 vdd vss

* strobe input
xin strobe strobeb vdd vss deserializer_inv nfin=3 $ input load, one 3+3 inverter
xringk strobeb ringk vdd vss deserializer_inv nfin=3 $ four ring flops and ringkb
xringkb ringk ringkb vdd vss deserializer_inv nfin=3 $ four ring flops

* load pulse, from the delayed rise to the further delayed fall
* A pulse rather than the delayed strobe keeps each load clear of the next ring step, whose margin
* would otherwise shrink with the 125 ps half period at ss.
xdelay1 strobeb delay1 vdd vss deserializer_slow
xdelay2 delay1 delay2 vdd vss deserializer_slow
xdelay3 delay2 delay3 vdd vss deserializer_slow
xdelay4 delay3 delay4 vdd vss deserializer_slow
xdelay5 delay4 delay5 vdd vss deserializer_slow
xwidth1 delay5 width1 vdd vss deserializer_slow
xwidth2 width1 width2 vdd vss deserializer_slow
xwidth3 width2 width3 vdd vss deserializer_slow
xpulse delay5 width3 pulseb vdd vss deserializer_nand $ minimum, drives one inverter
xlate pulseb late vdd vss deserializer_inv nfin=2 $ four nand inputs

* ring
xring0 ring3 ringk ringkb clr run ring0 vdd vss deserializer_flop_clear
xring1 ring0 ringk ringkb clr run ring1 vdd vss deserializer_flop_set
xring2 ring1 ringk ringkb clr run ring2 vdd vss deserializer_flop_clear
xring3 ring2 ringk ringkb clr run ring3 vdd vss deserializer_flop_clear

* load clocks, minimum size for one flop each
xpick0 late ring0 pick0 vdd vss deserializer_nand
xpick1 late ring1 pick1 vdd vss deserializer_nand
xpick2 late ring2 pick2 vdd vss deserializer_nand
xpick3 late ring3 pick3 vdd vss deserializer_nand
xload0 pick0 load0 vdd vss deserializer_inv
xload1 pick1 load1 vdd vss deserializer_inv
xload2 pick2 load2 vdd vss deserializer_inv
xload3 pick3 load3 vdd vss deserializer_inv

* capture flops, minimum, each drives one holding flop
xcapture0 data load0 pick0 c0 vdd vss deserializer_flop
xcapture1 data load1 pick1 c1 vdd vss deserializer_flop
xcapture2 data load2 pick2 c2 vdd vss deserializer_flop
xcapture3 data load3 pick3 c3 vdd vss deserializer_flop
.ends deserializer_side

.subckt deserializer se so dqs dqsb rd_en rd_phase ck0 ck4 q0 q1 q2 q3 q4 q5 q6 q7 vdd vss

* ring hold, minimum size
xclr rd_en clr vdd vss deserializer_inv
xrun clr run vdd vss deserializer_inv nfin=2 $ eight ring flops

* capture rings
xeven dqs se clr run e0 e1 e2 e3 even_pick3 vdd vss deserializer_side
xodd dqsb so clr run o0 o1 o2 o3 odd_pick3 vdd vss deserializer_side

* move clock, the odd position 3 load delayed past its clock-to-q
* Plain inverters here, because the stacked stages narrow a 45 ps pulse until it vanishes.
xmove1 odd_pick3 move1 vdd vss deserializer_inv
xmove2 move1 move2 vdd vss deserializer_inv
xmove3 move2 move3 vdd vss deserializer_inv
xmove4 move3 move4 vdd vss deserializer_inv
xmove5 move4 move5 vdd vss deserializer_inv
xmove6 move5 move6 vdd vss deserializer_inv
xmove7 move6 move7 vdd vss deserializer_inv
xmoveb move7 moveb vdd vss deserializer_inv nfin=3 $ eight flops
xmove moveb move vdd vss deserializer_inv nfin=3 $ eight flops

* holding register, minimum, each drives one byte flop
xhold0 e0 move moveb h0 vdd vss deserializer_flop
xhold1 o0 move moveb h1 vdd vss deserializer_flop
xhold2 e1 move moveb h2 vdd vss deserializer_flop
xhold3 o1 move moveb h3 vdd vss deserializer_flop
xhold4 e2 move moveb h4 vdd vss deserializer_flop
xhold5 o2 move moveb h5 vdd vss deserializer_flop
xhold6 e3 move moveb h6 vdd vss deserializer_flop
xhold7 o3 move moveb h7 vdd vss deserializer_flop

* byte clock select
xphaseb rd_phase phaseb vdd vss deserializer_inv $ static select
xselect0 ck0 phaseb select0 vdd vss deserializer_nand nfin=2 $ ck0 load, one 2+2 gate
xselect4 ck4 rd_phase select4 vdd vss deserializer_nand nfin=2 $ same load on ck4
xbyte select0 select4 byte vdd vss deserializer_nand nfin=2
xbytekb byte bytekb vdd vss deserializer_inv nfin=3 $ eight flops
xbytek bytekb bytek vdd vss deserializer_inv nfin=3 $ eight flops

* byte register
xbyte0 h0 bytek bytekb q0 vdd vss deserializer_flop drive=2 $ gearbox input and its wire
xbyte1 h1 bytek bytekb q1 vdd vss deserializer_flop drive=2
xbyte2 h2 bytek bytekb q2 vdd vss deserializer_flop drive=2
xbyte3 h3 bytek bytekb q3 vdd vss deserializer_flop drive=2
xbyte4 h4 bytek bytekb q4 vdd vss deserializer_flop drive=2
xbyte5 h5 bytek bytekb q5 vdd vss deserializer_flop drive=2
xbyte6 h6 bytek bytekb q6 vdd vss deserializer_flop drive=2
xbyte7 h7 bytek bytekb q7 vdd vss deserializer_flop drive=2
.ends deserializer

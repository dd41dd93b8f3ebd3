* dqs delay line, inverter chain with binary switched varactor loads
.include devices.sp

* One bit cell: two varactors on the line node whose sources and drains sit on the bit's code
* lines. With the bit set, the nfet's channel is tied to vss and the pfet's to vdd, so the upper
* and lower parts of the swing invert a channel. With the bit clear the channels are tied to the
* opposite rails and never form, which leaves the overlap capacitance. Only the inversion charge
* switches, and it shrinks at ss where the stages are slow, so the range spreads less over corners.
* Every code bit is built from whole cells (bit k has 2^k of them) to keep the steps monotonic.
.subckt dqs_delay_cell node on_p on_n vdd vss
xvarn on_n node on_n vss nfet nfin=19 $ with xvarp, about 3.4 ps a cell at ss and 2.8 ps at ff
xvarp on_p node on_p vdd pfet nfin=19 $ as wide as xvarn, so rise and fall see the same load
.ends dqs_delay_cell

.subckt dqs_delay_inverter in out vdd vss n=1 p=1
xn out in vss vss nfet nfin={n} $ size set per instance
xp out in vdd vdd pfet nfin={p} $ size set per instance
cwout out vss 0.15f
.ends dqs_delay_inverter

.subckt dqs_delay in c0 c1 c2 c3 c4 c5 out outb vdd vss

* code lines
* The varactors' channel charge flows in and out of these lines at every edge. Each line is decoupled
* for the cells that it carries on one node (two for bit 5, one for the others), because a line
* that bounces under one node's cells moves the charge of its cells on the next nodes. Decoupling
* in proportion to each bit's total left bit 0 with 4 fF and made the carry steps 5.7 ps at ss.
xinvert0 c0 cn0 vdd vss dqs_delay_inverter n=4 p=4
xinvert1 c1 cn1 vdd vss dqs_delay_inverter n=4 p=4
xinvert2 c2 cn2 vdd vss dqs_delay_inverter n=4 p=4
xinvert3 c3 cn3 vdd vss dqs_delay_inverter n=4 p=4
xinvert4 c4 cn4 vdd vss dqs_delay_inverter n=4 p=4
xinvert5 c5 cn5 vdd vss dqs_delay_inverter n=4 p=4
xbuffer0 cn0 cp0 vdd vss dqs_delay_inverter n=4 p=4
xbuffer1 cn1 cp1 vdd vss dqs_delay_inverter n=4 p=4
xbuffer2 cn2 cp2 vdd vss dqs_delay_inverter n=4 p=4
xbuffer3 cn3 cp3 vdd vss dqs_delay_inverter n=4 p=4
xbuffer4 cn4 cp4 vdd vss dqs_delay_inverter n=4 p=4
xbuffer5 cn5 cp5 vdd vss dqs_delay_inverter n=4 p=4
cdecapn0 cn0 vss {200f*cap_factor}
cdecapp0 cp0 vss {200f*cap_factor}
cdecapn1 cn1 vss {200f*cap_factor}
cdecapp1 cp1 vss {200f*cap_factor}
cdecapn2 cn2 vss {200f*cap_factor}
cdecapp2 cp2 vss {200f*cap_factor}
cdecapn3 cn3 vss {200f*cap_factor}
cdecapp3 cp3 vss {200f*cap_factor}
cdecapn4 cn4 vss {200f*cap_factor}
cdecapp4 cp4 vss {200f*cap_factor}
cdecapn5 cn5 vss {400f*cap_factor}
cdecapp5 cp5 vss {400f*cap_factor}

* sixteen loaded stages
* The pfet is wider than the nfet to balance the delay of the two edges through the varactors.
* Sixteen stages keep each node at four cells or fewer, so that a 110 ps pulse settles at every
* node and passes at code 63 at ss.
xstage1 in n1 vdd vss dqs_delay_inverter n=4 p=6
xstage2 n1 n2 vdd vss dqs_delay_inverter n=4 p=6
xstage3 n2 n3 vdd vss dqs_delay_inverter n=4 p=6
xstage4 n3 n4 vdd vss dqs_delay_inverter n=4 p=6
xstage5 n4 n5 vdd vss dqs_delay_inverter n=4 p=6
xstage6 n5 n6 vdd vss dqs_delay_inverter n=4 p=6
xstage7 n6 n7 vdd vss dqs_delay_inverter n=4 p=6
xstage8 n7 n8 vdd vss dqs_delay_inverter n=4 p=6
xstage9 n8 n9 vdd vss dqs_delay_inverter n=4 p=6
xstage10 n9 n10 vdd vss dqs_delay_inverter n=4 p=6
xstage11 n10 n11 vdd vss dqs_delay_inverter n=4 p=6
xstage12 n11 n12 vdd vss dqs_delay_inverter n=4 p=6
xstage13 n12 n13 vdd vss dqs_delay_inverter n=4 p=6
xstage14 n13 n14 vdd vss dqs_delay_inverter n=4 p=6
xstage15 n14 n15 vdd vss dqs_delay_inverter n=4 p=6
xstage16 n15 n16 vdd vss dqs_delay_inverter n=4 p=6

* bit cells
* Every node carries three or four cells at code 63, and each bit has as many cells on odd nodes
* as on even ones, so that rising and falling edges see the same load.
xcell1_3a n1 cp3 cn3 vdd vss dqs_delay_cell
xcell1_4a n1 cp4 cn4 vdd vss dqs_delay_cell
xcell1_5a n1 cp5 cn5 vdd vss dqs_delay_cell
xcell1_5b n1 cp5 cn5 vdd vss dqs_delay_cell
xcell2_2a n2 cp2 cn2 vdd vss dqs_delay_cell
xcell2_4a n2 cp4 cn4 vdd vss dqs_delay_cell
xcell2_5a n2 cp5 cn5 vdd vss dqs_delay_cell
xcell2_5b n2 cp5 cn5 vdd vss dqs_delay_cell
xcell3_1a n3 cp1 cn1 vdd vss dqs_delay_cell
xcell3_4a n3 cp4 cn4 vdd vss dqs_delay_cell
xcell3_5a n3 cp5 cn5 vdd vss dqs_delay_cell
xcell3_5b n3 cp5 cn5 vdd vss dqs_delay_cell
xcell4_3a n4 cp3 cn3 vdd vss dqs_delay_cell
xcell4_4a n4 cp4 cn4 vdd vss dqs_delay_cell
xcell4_5a n4 cp5 cn5 vdd vss dqs_delay_cell
xcell4_5b n4 cp5 cn5 vdd vss dqs_delay_cell
xcell5_3a n5 cp3 cn3 vdd vss dqs_delay_cell
xcell5_4a n5 cp4 cn4 vdd vss dqs_delay_cell
xcell5_5a n5 cp5 cn5 vdd vss dqs_delay_cell
xcell5_5b n5 cp5 cn5 vdd vss dqs_delay_cell
xcell6_0a n6 cp0 cn0 vdd vss dqs_delay_cell
xcell6_4a n6 cp4 cn4 vdd vss dqs_delay_cell
xcell6_5a n6 cp5 cn5 vdd vss dqs_delay_cell
xcell6_5b n6 cp5 cn5 vdd vss dqs_delay_cell
xcell7_2a n7 cp2 cn2 vdd vss dqs_delay_cell
xcell7_4a n7 cp4 cn4 vdd vss dqs_delay_cell
xcell7_5a n7 cp5 cn5 vdd vss dqs_delay_cell
xcell7_5b n7 cp5 cn5 vdd vss dqs_delay_cell
xcell8_3a n8 cp3 cn3 vdd vss dqs_delay_cell
xcell8_4a n8 cp4 cn4 vdd vss dqs_delay_cell
xcell8_5a n8 cp5 cn5 vdd vss dqs_delay_cell
xcell8_5b n8 cp5 cn5 vdd vss dqs_delay_cell
xcell9_3a n9 cp3 cn3 vdd vss dqs_delay_cell
xcell9_4a n9 cp4 cn4 vdd vss dqs_delay_cell
xcell9_5a n9 cp5 cn5 vdd vss dqs_delay_cell
xcell9_5b n9 cp5 cn5 vdd vss dqs_delay_cell
xcell10_2a n10 cp2 cn2 vdd vss dqs_delay_cell
xcell10_4a n10 cp4 cn4 vdd vss dqs_delay_cell
xcell10_5a n10 cp5 cn5 vdd vss dqs_delay_cell
xcell10_5b n10 cp5 cn5 vdd vss dqs_delay_cell
xcell11_4a n11 cp4 cn4 vdd vss dqs_delay_cell
xcell11_5a n11 cp5 cn5 vdd vss dqs_delay_cell
xcell11_5b n11 cp5 cn5 vdd vss dqs_delay_cell
xcell12_3a n12 cp3 cn3 vdd vss dqs_delay_cell
xcell12_4a n12 cp4 cn4 vdd vss dqs_delay_cell
xcell12_5a n12 cp5 cn5 vdd vss dqs_delay_cell
xcell12_5b n12 cp5 cn5 vdd vss dqs_delay_cell
xcell13_3a n13 cp3 cn3 vdd vss dqs_delay_cell
xcell13_4a n13 cp4 cn4 vdd vss dqs_delay_cell
xcell13_5a n13 cp5 cn5 vdd vss dqs_delay_cell
xcell13_5b n13 cp5 cn5 vdd vss dqs_delay_cell
xcell14_1a n14 cp1 cn1 vdd vss dqs_delay_cell
xcell14_4a n14 cp4 cn4 vdd vss dqs_delay_cell
xcell14_5a n14 cp5 cn5 vdd vss dqs_delay_cell
xcell14_5b n14 cp5 cn5 vdd vss dqs_delay_cell
xcell15_2a n15 cp2 cn2 vdd vss dqs_delay_cell
xcell15_4a n15 cp4 cn4 vdd vss dqs_delay_cell
xcell15_5a n15 cp5 cn5 vdd vss dqs_delay_cell
xcell15_5b n15 cp5 cn5 vdd vss dqs_delay_cell
xcell16_3a n16 cp3 cn3 vdd vss dqs_delay_cell
xcell16_4a n16 cp4 cn4 vdd vss dqs_delay_cell
xcell16_5a n16 cp5 cn5 vdd vss dqs_delay_cell
xcell16_5b n16 cp5 cn5 vdd vss dqs_delay_cell

* unloaded tail stage
* The last loaded node must drive a stage like the others to keep its cells' weight.
xtail n16 tail vdd vss dqs_delay_inverter n=4 p=6

* true and complement
xsplit tail inverted vdd vss dqs_delay_inverter n=4 p=4
xpassn tail vdd through vss nfet nfin=4 $ twice the pfet, trims the rise-fall difference with the xsplit delay
xpassp tail vss through vdd pfet nfin=2 $ passes the upper half of the swing
cwthrough through vss 0.15f
xholdthrough inverted through vdd vss dqs_delay_inverter n=1 p=1
xholdinverted through inverted vdd vss dqs_delay_inverter n=1 p=1
xout through out vdd vss dqs_delay_inverter n=6 p=6 $ a slicer clock (30 fins) and a capture ring input
xoutb inverted outb vdd vss dqs_delay_inverter n=6 p=6 $ matches xout

.ends dqs_delay

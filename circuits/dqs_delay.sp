* dqs delay line, resistor-loaded inverter chain with binary switched capacitor cells
.include devices.sp

* One bit cell. Every code bit is built from whole cells (bit k has 2^k of them), because a
* merged cell of k times the fins carries less than k times the per-device parasitics and the
* mid-code carry would then lose its monotonicity.
.subckt dqs_delay_cell node code code_n vdd vss
xpassn node code load vss nfet nfin=1 $ one fin, the off-state load of all 63 cells adds to the code-0 delay
xpassp node code_n load vdd pfet nfin=1 $ lets the load follow the full swing, so a long park leaves no charge behind
xcapp vdd load vdd vdd pfet nfin=9 $ gate capacitor, inverted over the lower part of the swing
xcapn vss load vss vss nfet nfin=8 $ gate capacitor, inverted over the upper part, evens rise and fall
xpark load code vdd vdd pfet nfin=1 $ holds the load at vdd while the cell is off
cwload load vss 0.15f
.ends dqs_delay_cell

* One stage. The series resistor sets most of the stage current, so that the delay follows
* R times the gate capacitance, which spreads less over corners than the inverter's own drive.
.subckt dqs_delay_stage in out vdd vss
xdrivep drive in vdd vdd pfet nfin=8 $ strong against the resistor
xdriven drive in vss vss nfet nfin=8 $ matches xdrivep
rseries drive out {2k*res_factor}
cwdrive drive vss 0.15f
cwout out vss 0.15f
.ends dqs_delay_stage

.subckt dqs_delay_inverter in out vdd vss nfin=1
xp out in vdd vdd pfet nfin={nfin} $ size set per instance
xn out in vss vss nfet nfin={nfin} $ size set per instance
cwout out vss 0.15f
.ends dqs_delay_inverter

.subckt dqs_delay in c0 c1 c2 c3 c4 c5 out outb vdd vss

* code complements
xinvert0 c0 cn0 vdd vss dqs_delay_inverter nfin=1
xinvert1 c1 cn1 vdd vss dqs_delay_inverter nfin=1
xinvert2 c2 cn2 vdd vss dqs_delay_inverter nfin=1
xinvert3 c3 cn3 vdd vss dqs_delay_inverter nfin=1
xinvert4 c4 cn4 vdd vss dqs_delay_inverter nfin=1
xinvert5 c5 cn5 vdd vss dqs_delay_inverter nfin=1

* twelve loaded stages
xstage1 in n1 vdd vss dqs_delay_stage
xstage2 n1 n2 vdd vss dqs_delay_stage
xstage3 n2 n3 vdd vss dqs_delay_stage
xstage4 n3 n4 vdd vss dqs_delay_stage
xstage5 n4 n5 vdd vss dqs_delay_stage
xstage6 n5 n6 vdd vss dqs_delay_stage
xstage7 n6 n7 vdd vss dqs_delay_stage
xstage8 n7 n8 vdd vss dqs_delay_stage
xstage9 n8 n9 vdd vss dqs_delay_stage
xstage10 n9 n10 vdd vss dqs_delay_stage
xstage11 n10 n11 vdd vss dqs_delay_stage
xstage12 n11 n12 vdd vss dqs_delay_stage

* bit cells
* Cells are spread so that every node carries a similar load at every code, and each bit
* has as many cells on odd nodes as on even ones, so that rise and fall see the same load.
xcell1_3a n1 c3 cn3 vdd vss dqs_delay_cell
xcell1_4a n1 c4 cn4 vdd vss dqs_delay_cell
xcell1_5a n1 c5 cn5 vdd vss dqs_delay_cell
xcell1_5b n1 c5 cn5 vdd vss dqs_delay_cell
xcell2_1a n2 c1 cn1 vdd vss dqs_delay_cell
xcell2_4a n2 c4 cn4 vdd vss dqs_delay_cell
xcell2_4b n2 c4 cn4 vdd vss dqs_delay_cell
xcell2_5a n2 c5 cn5 vdd vss dqs_delay_cell
xcell2_5b n2 c5 cn5 vdd vss dqs_delay_cell
xcell2_5c n2 c5 cn5 vdd vss dqs_delay_cell
xcell3_3a n3 c3 cn3 vdd vss dqs_delay_cell
xcell3_4a n3 c4 cn4 vdd vss dqs_delay_cell
xcell3_4b n3 c4 cn4 vdd vss dqs_delay_cell
xcell3_5a n3 c5 cn5 vdd vss dqs_delay_cell
xcell3_5b n3 c5 cn5 vdd vss dqs_delay_cell
xcell3_5c n3 c5 cn5 vdd vss dqs_delay_cell
xcell4_0a n4 c0 cn0 vdd vss dqs_delay_cell
xcell4_3a n4 c3 cn3 vdd vss dqs_delay_cell
xcell4_4a n4 c4 cn4 vdd vss dqs_delay_cell
xcell4_5a n4 c5 cn5 vdd vss dqs_delay_cell
xcell4_5b n4 c5 cn5 vdd vss dqs_delay_cell
xcell4_5c n4 c5 cn5 vdd vss dqs_delay_cell
xcell5_2a n5 c2 cn2 vdd vss dqs_delay_cell
xcell5_3a n5 c3 cn3 vdd vss dqs_delay_cell
xcell5_4a n5 c4 cn4 vdd vss dqs_delay_cell
xcell5_5a n5 c5 cn5 vdd vss dqs_delay_cell
xcell5_5b n5 c5 cn5 vdd vss dqs_delay_cell
xcell5_5c n5 c5 cn5 vdd vss dqs_delay_cell
xcell6_2a n6 c2 cn2 vdd vss dqs_delay_cell
xcell6_4a n6 c4 cn4 vdd vss dqs_delay_cell
xcell6_5a n6 c5 cn5 vdd vss dqs_delay_cell
xcell6_5b n6 c5 cn5 vdd vss dqs_delay_cell
xcell7_4a n7 c4 cn4 vdd vss dqs_delay_cell
xcell7_5a n7 c5 cn5 vdd vss dqs_delay_cell
xcell7_5b n7 c5 cn5 vdd vss dqs_delay_cell
xcell8_3a n8 c3 cn3 vdd vss dqs_delay_cell
xcell8_4a n8 c4 cn4 vdd vss dqs_delay_cell
xcell8_5a n8 c5 cn5 vdd vss dqs_delay_cell
xcell8_5b n8 c5 cn5 vdd vss dqs_delay_cell
xcell8_5c n8 c5 cn5 vdd vss dqs_delay_cell
xcell9_2a n9 c2 cn2 vdd vss dqs_delay_cell
xcell9_4a n9 c4 cn4 vdd vss dqs_delay_cell
xcell9_4b n9 c4 cn4 vdd vss dqs_delay_cell
xcell9_5a n9 c5 cn5 vdd vss dqs_delay_cell
xcell9_5b n9 c5 cn5 vdd vss dqs_delay_cell
xcell9_5c n9 c5 cn5 vdd vss dqs_delay_cell
xcell10_2a n10 c2 cn2 vdd vss dqs_delay_cell
xcell10_3a n10 c3 cn3 vdd vss dqs_delay_cell
xcell10_4a n10 c4 cn4 vdd vss dqs_delay_cell
xcell10_4b n10 c4 cn4 vdd vss dqs_delay_cell
xcell10_5a n10 c5 cn5 vdd vss dqs_delay_cell
xcell10_5b n10 c5 cn5 vdd vss dqs_delay_cell
xcell10_5c n10 c5 cn5 vdd vss dqs_delay_cell
xcell11_1a n11 c1 cn1 vdd vss dqs_delay_cell
xcell11_3a n11 c3 cn3 vdd vss dqs_delay_cell
xcell11_4a n11 c4 cn4 vdd vss dqs_delay_cell
xcell11_5a n11 c5 cn5 vdd vss dqs_delay_cell
xcell11_5b n11 c5 cn5 vdd vss dqs_delay_cell
xcell11_5c n11 c5 cn5 vdd vss dqs_delay_cell
xcell12_3a n12 c3 cn3 vdd vss dqs_delay_cell
xcell12_4a n12 c4 cn4 vdd vss dqs_delay_cell
xcell12_5a n12 c5 cn5 vdd vss dqs_delay_cell
xcell12_5b n12 c5 cn5 vdd vss dqs_delay_cell

* unloaded tail stage
* The last loaded node must drive a stage like the others to keep its cells' weight.
xtail n12 tail vdd vss dqs_delay_stage

* true and complement
xsplit tail inverted vdd vss dqs_delay_inverter nfin=2
xpassn tail vdd through vss nfet nfin=2 $ two fins against one of xpassp trims the duty-cycle offset to under 2 ps
xpassp tail vss through vdd pfet nfin=1 $ passes the upper half of the swing
cwthrough through vss 0.15f
xholdthrough inverted through vdd vss dqs_delay_inverter nfin=1
xholdinverted through inverted vdd vss dqs_delay_inverter nfin=1
xout through out vdd vss dqs_delay_inverter nfin=3
xoutb inverted outb vdd vss dqs_delay_inverter nfin=3

.ends dqs_delay

* zq replicas of the driver legs with the comparator input mux
.include devices.sp

* gates
.subckt zq_replica_inv a y vdd vss n=1 p=1
xn y a vss vss nfet nfin={n}
xp y a vdd vdd pfet nfin={p}
cy y vss 0.15f
.ends zq_replica_inv

.subckt zq_replica_nand2 a b y vdd vss
xna y a mid vss nfet nfin=1 $ static during a search, minimum size
xnb mid b vss vss nfet nfin=1 $ with xna
xpa y a vdd vdd pfet nfin=1 $ with xna
xpb y b vdd vdd pfet nfin=1 $ with xna
cy y vss 0.15f
cmid mid vss 0.15f
.ends zq_replica_nand2

.subckt zq_replica_tgate a b on onb vdd vss
xn a on b vss nfet nfin=2 $ a few kohm, the comparator input draws no dc current
xp a onb b vdd pfet nfin=2 $ with xn, conducts around vddq/2 from either side
.ends zq_replica_tgate

* legs
* Each leg is the driver's leg with 5/24 of its fins and 24/5 of its resistance. The scaled fin
* count, given beside each instance, is rounded to whole fins, and the resistor is then trimmed at
* tt so that the leg carries 5/24 of the driver leg's current with vddq/2 across it. Over the
* corners the rounding leaves under 0.1% on the replica's total at the balance code.
.subckt zq_replica_pu_leg g node vddq vss fins=1 r=7500
xp d g vddq vddq pfet nfin={fins} $ fins from the instance
rs d node {r*res_factor}
cd d vss 0.15f
.ends zq_replica_pu_leg

.subckt zq_replica_pd_leg g node vss fins=1 r=6000
xn d g vss vss nfet nfin={fins} $ fins from the instance
rs d node {r*res_factor}
cd d vss 0.15f
.ends zq_replica_pd_leg

* the driver's pull-up half leg is two unit devices in series, so this one is too
.subckt zq_replica_pu_half g node vddq vss
xpa s g vddq vddq pfet nfin=1 $ 25/24 fin scaled, stacked as in the driver
xpb d g s vddq pfet nfin=1 $ with xpa
rs d node {13560*res_factor} $ trimmed at tt
cs s vss 0.15f
cd d vss 0.15f
.ends zq_replica_pu_half

.subckt zq_replica_pd_half g node vss
xna s g vss vss nfet nfin=1 $ 0.42 fins scaled, two single fins in series act as about half a fin
xnb d g s vss nfet nfin=1 $ with xna
rs d node {18994*res_factor} $ trimmed at tt
cs s vss 0.15f
cd d vss 0.15f
.ends zq_replica_pd_half

.subckt zq_replica_pu g0 g1 g2 g3 g4 g5 gh gb node vddq vss
xlb gb node vddq vss zq_replica_pu_leg fins=40 r=192.9 $ 39.58 fins scaled
xl5 g5 node vddq vss zq_replica_pu_leg fins=33 r=221.1 $ 33.33 fins scaled
xl4 g4 node vddq vss zq_replica_pu_leg fins=17 r=465.0 $ 16.67 fins scaled
xl3 g3 node vddq vss zq_replica_pu_leg fins=8 r=834 $ 8.33 fins scaled
xl2 g2 node vddq vss zq_replica_pu_leg fins=4 r=1668 $ 4.17 fins scaled
xl1 g1 node vddq vss zq_replica_pu_leg fins=2 r=3336 $ 2.08 fins scaled
xl0 g0 node vddq vss zq_replica_pu_leg fins=1 r=6672 $ 1.04 fins scaled
xlh gh node vddq vss zq_replica_pu_half
.ends zq_replica_pu

.subckt zq_replica_pd g0 g1 g2 g3 g4 g5 gh gb node vss
xlb gb node vss zq_replica_pd_leg fins=29 r=203.7 $ 29.17 fins scaled
xl5 g5 node vss zq_replica_pd_leg fins=27 r=229.7 $ 26.67 fins scaled
xl4 g4 node vss zq_replica_pd_leg fins=13 r=429.8 $ 13.33 fins scaled
xl3 g3 node vss zq_replica_pd_leg fins=7 r=971.0 $ 6.67 fins scaled
xl2 g2 node vss zq_replica_pd_leg fins=3 r=1425 $ 3.33 fins scaled
xl1 g1 node vss zq_replica_pd_leg fins=2 r=4516 $ 1.67 fins scaled
xl0 g0 node vss zq_replica_pd_leg fins=1 r=9032 $ 0.83 fins scaled
xlh gh node vss zq_replica_pd_half
.ends zq_replica_pd

.subckt zq_replica pu0 pu1 pu2 pu3 pu4 pu5 puh pd0 pd1 pd2 pd3 pd4 pd5 pdh en step swap vhalf zq mid inp inn vddq vdd vss

* enables
xenb en enb vdd vss zq_replica_inv n=2 p=2 $ base pull-up gates, 80 fins
xenbuf enb enbuf vdd vss zq_replica_inv n=2 p=2 $ base pull-down gate, 29 fins

* pull-up gates, low to enable, shared by both pull-up replicas
* code gates are minimum size, because the codes hold still through each decision
xgpu0 pu0 en gpu0 vdd vss zq_replica_nand2
xgpu1 pu1 en gpu1 vdd vss zq_replica_nand2
xgpu2 pu2 en gpu2 vdd vss zq_replica_nand2
xgpu3 pu3 en gpu3 vdd vss zq_replica_nand2
xgpu4 pu4 en gpu4 vdd vss zq_replica_nand2
xgpu5 pu5 en gpu5 vdd vss zq_replica_nand2
xgpuh puh en gpuh vdd vss zq_replica_nand2

* pull-down gates, high to enable
xgpdb0 pd0 en gpdb0 vdd vss zq_replica_nand2
xgpdb1 pd1 en gpdb1 vdd vss zq_replica_nand2
xgpdb2 pd2 en gpdb2 vdd vss zq_replica_nand2
xgpdb3 pd3 en gpdb3 vdd vss zq_replica_nand2
xgpdb4 pd4 en gpdb4 vdd vss zq_replica_nand2
xgpdb5 pd5 en gpdb5 vdd vss zq_replica_nand2
xgpdbh pdh en gpdbh vdd vss zq_replica_nand2
xgpd0 gpdb0 gpd0 vdd vss zq_replica_inv
xgpd1 gpdb1 gpd1 vdd vss zq_replica_inv
xgpd2 gpdb2 gpd2 vdd vss zq_replica_inv
xgpd3 gpdb3 gpd3 vdd vss zq_replica_inv
xgpd4 gpdb4 gpd4 vdd vss zq_replica_inv
xgpd5 gpdb5 gpd5 vdd vss zq_replica_inv
xgpdh gpdbh gpdh vdd vss zq_replica_inv

* pull-up replica on the zq pin, against the 240 ohm resistor
xzqpu gpu0 gpu1 gpu2 gpu3 gpu4 gpu5 gpuh enb zq vddq vss zq_replica_pu

* pull-up and pull-down pair
* mid is a port only so that a bench can hold it, and the slice leaves it open
xpairpu gpu0 gpu1 gpu2 gpu3 gpu4 gpu5 gpuh enb mid vddq vss zq_replica_pu
xpairpd gpd0 gpd1 gpd2 gpd3 gpd4 gpd5 gpdh enbuf mid vss zq_replica_pd

* comparator input mux, zq pin or the pair's middle, then the swap
xstepb step stepb vdd vss zq_replica_inv
xswapb swap swapb vdd vss zq_replica_inv
xselzq zq node stepb step vdd vss zq_replica_tgate
xselmid mid node step stepb vdd vss zq_replica_tgate
xnodep node inp swapb swap vdd vss zq_replica_tgate
xhalfp vhalf inp swap swapb vdd vss zq_replica_tgate
xnoden node inn swap swapb vdd vss zq_replica_tgate
xhalfn vhalf inn swapb swap vdd vss zq_replica_tgate

cwzq zq vss 0.15f
cwmid mid vss 0.15f
cwnode node vss 0.15f
cwinp inp vss 0.15f
cwinn inn vss 0.15f
.ends zq_replica

.include devices.sp

* gates, sized by each instance
.subckt driver_inv a y vdd vss n=1 p=1
xn y a vss vss nfet nfin={n}
xp y a vdd vdd pfet nfin={p}
cy y vss 0.15f
.ends driver_inv

* d switches, s is static and sits at the rail end of the stack
.subckt driver_nand2 d s y vdd vss n=1 p=1
xnd y d mid vss nfet nfin={n}
xns mid s vss vss nfet nfin={n} $ as wide as xnd, in series with it
xpd y d vdd vdd pfet nfin={p}
xps y s vdd vdd pfet nfin=1 $ holds a disabled output, never switches with data
cy y vss 0.15f
cmid mid vss 0.15f
.ends driver_nand2

.subckt driver_nor2 d s y vdd vss n=1 p=2
xnd y d vss vss nfet nfin={n}
xns y s vss vss nfet nfin=1 $ holds a disabled output, never switches with data
xpd y d mid vdd pfet nfin={p}
xps mid s vdd vdd pfet nfin={p} $ as wide as xpd, in series with it
cy y vss 0.15f
cmid mid vss 0.15f
.ends driver_nor2

* leg units
* A leg of n units is one device of n times the fins behind 1/n of the resistor. Every unit then
* carries the same current, and the binary weights hold exactly.
.subckt driver_pd_leg g pad vss units=1
xn d g vss vss nfet nfin={4*units} $ about half of the unit's 3.2 kohm at tt
rs d pad {1500*res_factor/units}
cd d vss 0.15f
.ends driver_pd_leg

.subckt driver_pu_leg g pad vddq vss units=1
xp d g vddq vddq pfet nfin={5*units} $ one fin more than the nfet unit to match its 3.2 kohm
rs d pad {1500*res_factor/units}
cd d vss 0.15f
.ends driver_pu_leg

* half a pfet unit is 2.5 fins, so two unit devices in series stand in for it
.subckt driver_pu_half g pad vddq vss
xpa s g vddq vddq pfet nfin=5 $ unit device, two in series for half the unit
xpb d g s vddq pfet nfin=5 $ unit device
rs d pad {3000*res_factor}
cs s vss 0.15f
cd d vss 0.15f
.ends driver_pu_half

.subckt driver din oe odt pu0 pu1 pu2 pu3 pu4 pu5 puh pd0 pd1 pd2 pd3 pd4 pd5 pdh pad vddq vdd vss

* mode decode, static, minimum size
xoeb oe oeb vdd vss driver_inv n=1 p=1
xodtb odt odtb vdd vss driver_inv n=1 p=1
xpuen oeb odtb puen vdd vss driver_nand2 n=1 p=1 $ oe or odt
xpuenb puen puenb vdd vss driver_inv n=1 p=1
xforce oe odtb force vdd vss driver_nor2 n=1 p=1 $ termination holds the pull-up data high

* leg enables, pull-down high to enable, pull-up low to enable
xpdenb0 pd0 oe pdenb0 vdd vss driver_nand2 n=1 p=1
xpdenb1 pd1 oe pdenb1 vdd vss driver_nand2 n=1 p=1
xpdenb2 pd2 oe pdenb2 vdd vss driver_nand2 n=1 p=1
xpdenb3 pd3 oe pdenb3 vdd vss driver_nand2 n=1 p=1
xpdenb4 pd4 oe pdenb4 vdd vss driver_nand2 n=1 p=1
xpdenb5 pd5 oe pdenb5 vdd vss driver_nand2 n=1 p=1
xpdenbh pdh oe pdenbh vdd vss driver_nand2 n=1 p=1
xpden0 pdenb0 pden0 vdd vss driver_inv n=1 p=1
xpden1 pdenb1 pden1 vdd vss driver_inv n=1 p=1
xpden2 pdenb2 pden2 vdd vss driver_inv n=1 p=1
xpden3 pdenb3 pden3 vdd vss driver_inv n=1 p=1
xpden4 pdenb4 pden4 vdd vss driver_inv n=1 p=1
xpden5 pdenb5 pden5 vdd vss driver_inv n=1 p=1
xpdenh pdenbh pdenh vdd vss driver_inv n=1 p=1
xpuenb0 pu0 puen puenb0 vdd vss driver_nand2 n=1 p=1
xpuenb1 pu1 puen puenb1 vdd vss driver_nand2 n=1 p=1
xpuenb2 pu2 puen puenb2 vdd vss driver_nand2 n=1 p=1
xpuenb3 pu3 puen puenb3 vdd vss driver_nand2 n=1 p=1
xpuenb4 pu4 puen puenb4 vdd vss driver_nand2 n=1 p=1
xpuenb5 pu5 puen puenb5 vdd vss driver_nand2 n=1 p=1
xpuenbh puh puen puenbh vdd vss driver_nand2 n=1 p=1

* data inputs
xpdin din dinb vdd vss driver_inv n=4 p=4 $ din carries about 1.3 fF in all
xpuin din force pua vdd vss driver_nor2 n=4 p=12 $ strong rise, it turns the pull-up off

* predriver timing
* The pull-down gate crosses mid-rail about 2 ps sooner when it turns on than when it turns
* off. A leg reaches a third of its conductance, which takes the pad halfway, only above
* mid-rail, so this skew gives the pad's falling and rising edges the same delay from din.
* The pull-up turns off ahead of the pull-down turning on, and its slow nor rise delays its
* turn-on past the pull-down letting go. That late turn-on does not move the pad edge.

* pull-down predrivers, nand then inverter, sized with the leg
xpdxb dinb oe pdxb vdd vss driver_nand2 n=7 p=6
xpdx5 dinb pden5 pdx5 vdd vss driver_nand2 n=6 p=5
xpdx4 dinb pden4 pdx4 vdd vss driver_nand2 n=3 p=2
xpdx3 dinb pden3 pdx3 vdd vss driver_nand2 n=2 p=1
xpdx2 dinb pden2 pdx2 vdd vss driver_nand2 n=1 p=1
xpdx1 dinb pden1 pdx1 vdd vss driver_nand2 n=1 p=1
xpdx0 dinb pden0 pdx0 vdd vss driver_nand2 n=1 p=1
xpdxh dinb pdenh pdxh vdd vss driver_nand2 n=1 p=1
xgpdb pdxb gpdb vdd vss driver_inv n=20 p=34 $ fanout 4 into the leg gate
xgpd5 pdx5 gpd5 vdd vss driver_inv n=18 p=30
xgpd4 pdx4 gpd4 vdd vss driver_inv n=9 p=15
xgpd3 pdx3 gpd3 vdd vss driver_inv n=5 p=8
xgpd2 pdx2 gpd2 vdd vss driver_inv n=2 p=3
xgpd1 pdx1 gpd1 vdd vss driver_inv n=1 p=2
xgpd0 pdx0 gpd0 vdd vss driver_inv n=1 p=1
xgpdh pdxh gpdh vdd vss driver_inv n=1 p=1

* pull-up predrivers, nor then inverter, sized with the leg, gate low to turn on
xpuxb pua puenb puxb vdd vss driver_nor2 n=10 p=10
xpux5 pua puenb5 pux5 vdd vss driver_nor2 n=9 p=8
xpux4 pua puenb4 pux4 vdd vss driver_nor2 n=5 p=4
xpux3 pua puenb3 pux3 vdd vss driver_nor2 n=2 p=2
xpux2 pua puenb2 pux2 vdd vss driver_nor2 n=1 p=1
xpux1 pua puenb1 pux1 vdd vss driver_nor2 n=1 p=1
xpux0 pua puenb0 pux0 vdd vss driver_nor2 n=1 p=1
xpuxh pua puenbh puxh vdd vss driver_nor2 n=1 p=1
xgpub puxb gpub vdd vss driver_inv n=23 p=38 $ fanout 4, pfet wide for a fast turn-off
xgpu5 pux5 gpu5 vdd vss driver_inv n=19 p=32
xgpu4 pux4 gpu4 vdd vss driver_inv n=10 p=16
xgpu3 pux3 gpu3 vdd vss driver_inv n=5 p=8
xgpu2 pux2 gpu2 vdd vss driver_inv n=2 p=4
xgpu1 pux1 gpu1 vdd vss driver_inv n=1 p=2
xgpu0 pux0 gpu0 vdd vss driver_inv n=1 p=1
xgpuh puxh gpuh vdd vss driver_inv n=1 p=1

* legs
* The base segment is on whenever its side is enabled. It lifts the bottom of the range, so a code
* step stays near 2% of 50 ohm at ff while code 63 still reaches 45 ohm at ss.
xpdlb gpdb pad vss driver_pd_leg units=35
xpdl5 gpd5 pad vss driver_pd_leg units=32
xpdl4 gpd4 pad vss driver_pd_leg units=16
xpdl3 gpd3 pad vss driver_pd_leg units=8
xpdl2 gpd2 pad vss driver_pd_leg units=4
xpdl1 gpd1 pad vss driver_pd_leg units=2
xpdl0 gpd0 pad vss driver_pd_leg units=1
xpdlh gpdh pad vss driver_pd_leg units=0.5

xpulb gpub pad vddq vss driver_pu_leg units=38
xpul5 gpu5 pad vddq vss driver_pu_leg units=32
xpul4 gpu4 pad vddq vss driver_pu_leg units=16
xpul3 gpu3 pad vddq vss driver_pu_leg units=8
xpul2 gpu2 pad vddq vss driver_pu_leg units=4
xpul1 gpu1 pad vddq vss driver_pu_leg units=2
xpul0 gpu0 pad vddq vss driver_pu_leg units=1
xpulh gpuh pad vddq vss driver_pu_half

cpad pad vss 0.15f
.ends driver

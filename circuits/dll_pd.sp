* dll phase detector, arm flops and lock flop
.include devices.sp

* gates, each with the wire load of its own output

.subckt pd_inv a y vdd vss n=1 p=1
xp y a vdd vdd pfet nfin={p}
xn y a vss vss nfet nfin={n}
cw y vss 0.15f
.ends pd_inv

.subckt pd_nand2 a b y vdd vss
xpa y a vdd vdd pfet nfin=2 $ drives the reset line of four nor inputs
xpb y b vdd vdd pfet nfin=2 $ same as xpa
xna y a mid vss nfet nfin=3 $ two-high stack kept as fast as xpa alone
xnb mid b vss vss nfet nfin=3 $ same as xna
cw y vss 0.15f
cm mid vss 0.15f
.ends pd_nand2

.subckt pd_nor2 a b y vdd vss
xpa mid a vdd vdd pfet nfin=2 $ two-high stack, rises about as fast as one 1-fin nfet falls
xpb y b mid vdd pfet nfin=2 $ same as xpa
xna y a vss vss nfet nfin=1 $ minimum
xnb y b vss vss nfet nfin=1 $ minimum
cw y vss 0.15f
cm mid vss 0.15f
.ends pd_nor2

* y = not(a.b + c)
.subckt pd_aoi21 a b c y vdd vss
xpa mid a vdd vdd pfet nfin=2 $ parallel pair over xpc
xpb mid b vdd vdd pfet nfin=2 $ same as xpa
xpc y c mid vdd pfet nfin=2 $ holds y high when the flop is clear
xna y a stack vss nfet nfin=2 $ clock edge path, two-high stack
xnb stack b vss vss nfet nfin=2 $ same as xna
xnc y c vss vss nfet nfin=1 $ hold path only
cw y vss 0.15f
cm mid vss 0.15f
cs stack vss 0.15f
.ends pd_aoi21

* rising edge of clk sets q, rst clears it
* The master holds the 1 only after clk has been low with rst released, so a
* flop cleared while clk is high waits for the next rising edge.
.subckt pd_flop clk clkb rst q vdd vss
xmaster rst mb m vdd vss pd_nor2
xmasterb clkb m mb vdd vss pd_nor2
xset clk m q qb vdd vss pd_aoi21
xslave rst qb q vdd vss pd_nor2
.ends pd_flop

* static transmission-gate flop on the rising edge of clk
.subckt pd_dff d clk q vdd vss
xclkb clk clkb vdd vss pd_inv n=1 p=1 $ the clock input is one small inverter, as on the ck8 side
xclki clkb clki vdd vss pd_inv n=1 p=1 $ minimum

* master, open while clk is low
xtgmn d clkb n1 vss nfet nfin=1 $ minimum
xtgmp d clki n1 vdd pfet nfin=1 $ minimum
xmaster n1 n2 vdd vss pd_inv n=1 p=1 $ minimum
xfbmp1 fbm1 n2 vdd vdd pfet nfin=1 $ keeper
xfbmp2 n1 clkb fbm1 vdd pfet nfin=1 $ keeper, off while the master is open
xfbmn2 n1 clki fbm2 vss nfet nfin=1 $ keeper, off while the master is open
xfbmn1 fbm2 n2 vss vss nfet nfin=1 $ keeper
cn1 n1 vss 0.15f
cfbm1 fbm1 vss 0.15f
cfbm2 fbm2 vss 0.15f

* slave, open while clk is high
xtgsn n2 clki n3 vss nfet nfin=1 $ minimum
xtgsp n2 clkb n3 vdd pfet nfin=1 $ minimum
xslave n3 q vdd vss pd_inv n=2 p=2 $ drives about 1 fF of logic input
xfbsp1 fbs1 q vdd vdd pfet nfin=1 $ keeper
xfbsp2 n3 clki fbs1 vdd pfet nfin=1 $ keeper, off while the slave is open
xfbsn2 n3 clkb fbs2 vss nfet nfin=1 $ keeper, off while the slave is open
xfbsn1 fbs2 q vss vss nfet nfin=1 $ keeper
cn3 n3 vss 0.15f
cfbs1 fbs1 vss 0.15f
cfbs2 fbs2 vss 0.15f
.ends pd_dff

.subckt dll_pd ck0 ck4 ck8 rst_n up dn late vdd vss

* clock buffers, ck0 and ck8 loaded alike
xck0b ck0 ck0b vdd vss pd_inv n=2 p=2 $ input load well under one 4+4 inverter
xck0t ck0b ck0t vdd vss pd_inv n=2 p=2 $ drives the up flop and the lock flop
xck8b ck8 ck8b vdd vss pd_inv n=2 p=2 $ same as xck0b
xck8t ck8b ck8t vdd vss pd_inv n=2 p=2 $ drives the dn flop
xck4b ck4 ck4b vdd vss pd_inv n=1 p=1 $ arm path, timing not critical
xck4t ck4b ck4t vdd vss pd_inv n=1 p=1 $ arm path, timing not critical

* arming
* The first flop takes rst_n on a falling edge of ck4 and the second passes it on
* the next rising edge, so a release that lands on an edge has half a period to
* settle and armed never shows a runt.
xrstn rst_n rst_arm vdd vss pd_inv n=1 p=1 $ minimum
xarm1 ck4b ck4t rst_arm armed1 vdd vss pd_flop
xarm1b armed1 rst_sync vdd vss pd_inv n=1 p=1 $ minimum
xarm2 ck4t ck4b rst_sync armed vdd vss pd_flop

* phase-frequency detector
xup ck0t ck0b rst qup vdd vss pd_flop
xdn ck8t ck8b rst qdn vdd vss pd_flop
xupb qup upb vdd vss pd_inv n=2 p=2 $ fanout of two into xupo
xupo upb up vdd vss pd_inv n=3 p=3 $ pump switch inverter and 0.5 fF
xdnb qdn dnb vdd vss pd_inv n=2 p=2 $ same as xupb
xdno dnb dn vdd vss pd_inv n=3 p=3 $ same as xupo

* reset, from the outputs so that both pulses reach full swing
xboth up dn both_n vdd vss pd_nand2
xrst both_n armed rst vdd vss pd_nand2

* lock flop
* In the loop, with the line's own edges on ck0 and ck8, one inverter after ck8b left late
* changing within 1 ps of lock, so a loop that settled a picosecond early never cleared it. Two
* more inverters put the change about 10 ps before lock.
xlated ck8b late_a vdd vss pd_inv n=1 p=1 $ its load on ck8b balances the lock flop clock on ck0t
xlatedb late_a late_b vdd vss pd_inv n=1 p=1 $ sample delay
xlatedc late_b late_d vdd vss pd_inv n=1 p=1 $ sample delay
xlate late_d ck0t late vdd vss pd_dff
.ends dll_pd

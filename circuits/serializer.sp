.include devices.sp

* phase splitter
* The complement goes through a transmission gate where the true side goes through an inverter,
* and a weak cross-coupled pair pins the two crossings together, so t and c leave with matched delay.
.subckt serializer_phase ck t c early tap vdd vss
xinp early ck vdd vdd pfet nfin=3 $ input load 3+3 fins on every phase
xinn early ck vss vss nfet nfin=3
* inverter and pass gate of equal fins
xtruep y early vdd vdd pfet nfin=2
xtruen y early vss vss nfet nfin=2
xpassn early vdd z vss nfet nfin=2
xpassp early vss z vdd pfet nfin=2
* weak, only aligns y and z
xholdyp z y vdd vdd pfet nfin=1
xholdyn z y vss vss nfet nfin=1
xholdzp y z vdd vdd pfet nfin=1
xholdzn y z vss vss nfet nfin=1
* t and c alike, each into one term input
xoutp t z vdd vdd pfet nfin=3
xoutn t z vss vss nfet nfin=3
xoutbp c y vdd vdd pfet nfin=3
xoutbn c y vss vss nfet nfin=3
xdummyp vdd t vdd vdd pfet nfin=4 $ stands for the c1 pfet that c drives
* register clock tap, on every phase to keep the loads on early equal
xtapp tap early vdd vdd pfet nfin=1
xtapn tap early vss vss nfet nfin=1

cearly early vss {0.15f*wire_factor}
cy y vss {0.15f*wire_factor}
cz z vss {0.15f*wire_factor}
ct t vss {0.15f*wire_factor}
cc c vss {0.15f*wire_factor}
ctap tap vss {0.15f*wire_factor}
.ends serializer_phase

* bit term, qb = not(d0 t (c1 + d1 c2))
* c2 is the early complement, one inverter from the phase input, so the look-ahead branch lets go
* well before the next term ends. Every falling edge of dout is then timed by c1 alone, and two
* terms never release the or tree at the same instant.
.subckt serializer_term d0 t c1 c2 d1 qb vdd vss
* three in series, d0 under t so that an idle term shares one node only with qb when t rises
xtn qb t upper vss nfet nfin=3
xd0n upper d0 lower vss nfet nfin=3
xc1n lower c1 vss vss nfet nfin=3
xc2n lower c2 ahead vss nfet nfin=3
xd1n ahead d1 vss vss nfet nfin=3
* two in series, sized against the three nfets for equal edges
xc1p qb c1 middle vdd pfet nfin=5
xd1p middle d1 vdd vdd pfet nfin=5
xc2p middle c2 vdd vdd pfet nfin=5
* off-window pull-ups
xtp qb t vdd vdd pfet nfin=1
xd0p qb d0 vdd vdd pfet nfin=1

cqb qb vss {0.15f*wire_factor}
cupper upper vss {0.15f*wire_factor}
clower lower vss {0.15f*wire_factor}
cahead ahead vss {0.15f*wire_factor}
cmiddle middle vss {0.15f*wire_factor}
.ends serializer_term

* nand2 with split stacks, so both inputs sit at the same stack position
.subckt serializer_nand a b y vdd vss nfin=2 pfin=2
* fins set per instance for equal rise and fall
xap y a vdd vdd pfet nfin={pfin}
xbp y b vdd vdd pfet nfin={pfin}
xan1 y a one vss nfet nfin={nfin}
xbn1 one b vss vss nfet nfin={nfin}
xbn2 y b two vss nfet nfin={nfin}
xan2 two a vss vss nfet nfin={nfin}

cy y vss {0.15f*wire_factor}
cone one vss {0.15f*wire_factor}
ctwo two vss {0.15f*wire_factor}
.ends serializer_nand

* nor2 with split stacks
.subckt serializer_nor a b y vdd vss nfin=2 pfin=2
* fins set per instance for equal rise and fall
xan y a vss vss nfet nfin={nfin}
xbn y b vss vss nfet nfin={nfin}
xap1 y a one vdd pfet nfin={pfin}
xbp1 one b vdd vdd pfet nfin={pfin}
xbp2 y b two vdd pfet nfin={pfin}
xap2 two a vdd vdd pfet nfin={pfin}

cy y vss {0.15f*wire_factor}
cone one vss {0.15f*wire_factor}
ctwo two vss {0.15f*wire_factor}
.ends serializer_nor

* static master-slave flop on the rising edge of k
.subckt serializer_flop d k kb q vdd vss
* minimum, off the bit path
xmpassn d kb m vss nfet nfin=1
xmpassp d k m vdd pfet nfin=1
xmp mb m vdd vdd pfet nfin=1
xmn mb m vss vss nfet nfin=1
xmholdp m kb mhp vdd pfet nfin=1
xmholdpp mhp mb vdd vdd pfet nfin=1
xmholdn m k mhn vss nfet nfin=1
xmholdnn mhn mb vss vss nfet nfin=1
xspassn mb k s vss nfet nfin=1
xspassp mb kb s vdd pfet nfin=1
xsholdp s k shp vdd pfet nfin=1
xsholdpp shp q vdd vdd pfet nfin=1
xsholdn s kb shn vss nfet nfin=1
xsholdnn shn q vss vss nfet nfin=1
* drives two term inputs
xqp q s vdd vdd pfet nfin=2
xqn q s vss vss nfet nfin=2

cm m vss {0.15f*wire_factor}
cmb mb vss {0.15f*wire_factor}
cmhp mhp vss {0.15f*wire_factor}
cmhn mhn vss {0.15f*wire_factor}
cs s vss {0.15f*wire_factor}
cshp shp vss {0.15f*wire_factor}
cshn shn vss {0.15f*wire_factor}
cq q vss {0.15f*wire_factor}
.ends serializer_flop

* register clock buffer
.subckt serializer_clock tap k kb vdd vss
* eight flops, about 2 fF a line
xbp kb tap vdd vdd pfet nfin=4
xbn kb tap vss vss nfet nfin=4
xtp k kb vdd vdd pfet nfin=4
xtn k kb vss vss nfet nfin=4

ck k vss {0.15f*wire_factor}
ckb kb vss {0.15f*wire_factor}
.ends serializer_clock

.subckt serializer d0 d1 d2 d3 d4 d5 d6 d7 ck0 ck1 ck2 ck3 ck4 ck5 ck6 ck7 dout vdd vss

* phases
xphase0 ck0 t0 c0 e0 tap0 vdd vss serializer_phase
xphase1 ck1 t1 c1 e1 tap1 vdd vss serializer_phase
xphase2 ck2 t2 c2 e2 tap2 vdd vss serializer_phase
xphase3 ck3 t3 c3 e3 tap3 vdd vss serializer_phase
xphase4 ck4 t4 c4 e4 tap4 vdd vss serializer_phase
xphase5 ck5 t5 c5 e5 tap5 vdd vss serializer_phase
xphase6 ck6 t6 c6 e6 tap6 vdd vss serializer_phase
xphase7 ck7 t7 c7 e7 tap7 vdd vss serializer_phase

* byte register on ck6
xclock6 tap6 k6 kb6 vdd vss serializer_clock
xbyte0 d0 k6 kb6 b0 vdd vss serializer_flop
xbyte1 d1 k6 kb6 b1 vdd vss serializer_flop
xbyte2 d2 k6 kb6 b2 vdd vss serializer_flop
xbyte3 d3 k6 kb6 b3 vdd vss serializer_flop
xbyte4 d4 k6 kb6 b4 vdd vss serializer_flop
xbyte5 d5 k6 kb6 b5 vdd vss serializer_flop
xbyte6 d6 k6 kb6 b6 vdd vss serializer_flop
xbyte7 d7 k6 kb6 b7 vdd vss serializer_flop

* upper nibble on ck2
* Bit 4 is used until 750 ps, the instant ck6 reloads the byte register, so the upper nibble is
* held in a second register loaded half a period earlier.
xclock2 tap2 k2 kb2 vdd vss serializer_clock
xnibble4 b4 k2 kb2 n4 vdd vss serializer_flop
xnibble5 b5 k2 kb2 n5 vdd vss serializer_flop
xnibble6 b6 k2 kb2 n6 vdd vss serializer_flop
xnibble7 b7 k2 kb2 n7 vdd vss serializer_flop

* bit terms
* Term 7 looks ahead to b0, which already holds bit 0 of the next byte.
xterm0 b0 t0 c1 e2 b1 qb0 vdd vss serializer_term
xterm1 b1 t1 c2 e3 b2 qb1 vdd vss serializer_term
xterm2 b2 t2 c3 e4 b3 qb2 vdd vss serializer_term
xterm3 b3 t3 c4 e5 n4 qb3 vdd vss serializer_term
xterm4 n4 t4 c5 e6 n5 qb4 vdd vss serializer_term
xterm5 n5 t5 c6 e7 n6 qb5 vdd vss serializer_term
xterm6 n6 t6 c7 e0 n7 qb6 vdd vss serializer_term
xterm7 n7 t7 c0 e1 b0 qb7 vdd vss serializer_term

* or tree
xpair0 qb0 qb1 p0 vdd vss serializer_nand nfin=2 pfin=4
xpair1 qb2 qb3 p1 vdd vss serializer_nand nfin=2 pfin=4
xpair2 qb4 qb5 p2 vdd vss serializer_nand nfin=2 pfin=4
xpair3 qb6 qb7 p3 vdd vss serializer_nand nfin=2 pfin=4
xquad0 p0 p1 r0 vdd vss serializer_nor nfin=3 pfin=4
xquad1 p2 p3 r1 vdd vss serializer_nor nfin=3 pfin=4
xbyte r0 r1 dout vdd vss serializer_nand nfin=4 pfin=6 $ into a 6+6 fin predriver
.ends serializer

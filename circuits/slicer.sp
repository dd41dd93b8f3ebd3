* read slicer, strongarm latch with nor sr latch
.include devices.sp

.subckt slicer clk inp inn outp outn vdd vss

* strongarm core
xtail tail clk vss vss nfet nfin=16 $ sets the integration current, sized for 5 mV in 100 ps at ss
xinp dp inp tail vss nfet nfin=20 $ pair sigma 3.2 mV at 10 mV/sqrt(nfin)
xinn dn inn tail vss nfet nfin=20 $ matches xinp
xlatchnp setn resetn dp vss nfet nfin=8 $ regeneration, adds about 2 mV sigma behind the pair
xlatchnn resetn setn dn vss nfet nfin=8 $ matches xlatchnp
xlatchpp setn resetn vdd vdd pfet nfin=6 $ pulls the high side back to vdd, little offset weight
xlatchpn resetn setn vdd vdd pfet nfin=6 $ matches xlatchpp

* precharge while clk is low
xpreop setn clk vdd vdd pfet nfin=4 $ resets the output nodes within the low phase
xpreon resetn clk vdd vdd pfet nfin=4 $ matches xpreop
xpredp dp clk vdd vdd pfet nfin=3 $ clears the pair drains so no decision is remembered
xpredn dn clk vdd vdd pfet nfin=3 $ matches xpredp

* buffers keep the latch load independent of the sr state
xbufsetp set setn vdd vdd pfet nfin=3 $ a nand latch on setn directly gave over 5 mV of state-dependent offset
xbufsetn set setn vss vss nfet nfin=2 $ drives one nor input
xbufresetp reset resetn vdd vdd pfet nfin=3 $ matches xbufsetp
xbufresetn reset resetn vss vss nfet nfin=2 $ matches xbufsetn

* nor sr latch
xnorpp1 stackp reset vdd vdd pfet nfin=4 $ set and reset stay low between decisions, so the stack node is already high
xnorpp2 outp outn stackp vdd pfet nfin=4 $ two-high stack for the capture flop inverter
xnorpn1 outp reset vss vss nfet nfin=2 $ clears outp on a reset
xnorpn2 outp outn vss vss nfet nfin=2 $ feedback
xnornp1 stackn set vdd vdd pfet nfin=4 $ mirror of the outp gate
xnornp2 outn outp stackn vdd pfet nfin=4 $ mirror of the outp gate
xnornn1 outn set vss vss nfet nfin=2 $ mirror of the outp gate
xnornn2 outn outp vss vss nfet nfin=2 $ mirror of the outp gate

* wire loads
cwtail tail vss 0.15f
cwdp dp vss 0.15f
cwdn dn vss 0.15f
cwsetn setn vss 0.15f
cwresetn resetn vss 0.15f
cwset set vss 0.15f
cwreset reset vss 0.15f
cwstackp stackp vss 0.15f
cwstackn stackn vss 0.15f
cwoutp outp vss 0.15f
cwoutn outn vss 0.15f
.ends slicer

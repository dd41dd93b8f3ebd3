* glitch-free gate for ser_clk, latch open while clk is low, then and
.include devices.sp

.subckt clock_gate clk en gclk vdd vss

* latch clock
xclkbp clkb clk vdd vdd pfet nfin=1 $ drives two latch gates only
xclkbn clkb clk vss vss nfet nfin=1 $ drives two latch gates only

* latch, open while clk is low
xpassn en clkb stored vss nfet nfin=1 $ the enable changes once a word clock, speed is not needed
xpassp en clk stored vdd pfet nfin=1 $ passes the upper half of the swing
xstoredp storedb stored vdd vdd pfet nfin=1 $ minimum, drives one keeper and one inverter
xstoredn storedb stored vss vss nfet nfin=1 $ minimum
xkeepp1 keepp storedb vdd vdd pfet nfin=1 $ keeper, only has to win against leakage
xkeepp2 stored clkb keepp vdd pfet nfin=1 $ keeper on while clk is high
xkeepn2 stored clk keepn vss nfet nfin=1 $ keeper on while clk is high
xkeepn1 keepn storedb vss vss nfet nfin=1 $ keeper, only has to win against leakage
xenablep enable storedb vdd vdd pfet nfin=2 $ drives one nand input
xenablen enable storedb vss vss nfet nfin=2 $ drives one nand input

* and
* The enable is already settled when clk rises, so clk alone times both edges of gclk.
xnandpc gclkb clk vdd vdd pfet nfin=4 $ raises gclkb into the 8-fin output stage within one edge
xnandpe gclkb enable vdd vdd pfet nfin=2 $ holds gclkb high while gated, never on an edge
xnandnc gclkb clk stack vss nfet nfin=6 $ two-high stack, falls as fast as xnandpc rises
xnandne stack enable vss vss nfet nfin=6 $ matches xnandnc
xoutp gclk gclkb vdd vdd pfet nfin=8 $ drives the line's splitter and ten gearbox flop clocks, about 24 fins
xoutn gclk gclkb vss vss nfet nfin=8 $ matches xoutp

* wire loads
cwclkb clkb vss 0.15f
cwstored stored vss 0.15f
cwstoredb storedb vss 0.15f
cwkeepp keepp vss 0.15f
cwkeepn keepn vss 0.15f
cwenable enable vss 0.15f
cwgclkb gclkb vss 0.15f
cwstack stack vss 0.15f
cwgclk gclk vss 0.15f

.ends clock_gate

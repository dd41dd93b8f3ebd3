* lvt finfets with junction areas and perimeters from the fin count
.subckt nfet d g s b nfin=1 dvt=0
N1 d g s b nmos_lvt l=20n nfin={nfin} adej={nfin*729e-18} asej={nfin*729e-18} pdej={2*(nfin*27e-9+27e-9)} psej={2*(nfin*27e-9+27e-9)} delvtrand={dvt}
.ends nfet

.subckt pfet d g s b nfin=1 dvt=0
N1 d g s b pmos_lvt l=20n nfin={nfin} adej={nfin*729e-18} asej={nfin*729e-18} pdej={2*(nfin*27e-9+27e-9)} psej={2*(nfin*27e-9+27e-9)} delvtrand={dvt}
.ends pfet

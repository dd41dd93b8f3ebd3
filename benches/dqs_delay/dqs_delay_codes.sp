dqs delay line, delay and energy against code, sixteen codes a run
.include ../../circuits/dqs_delay.sp

.param first=0 skew=0 edge=3
.param level={vdd/2}

.subckt bench_inverter in out vdd vss
xp out in vdd vdd pfet nfin=4
xn out in vss vss nfet nfin=4
cw out vss 0.15f
.ends bench_inverter

* one line with its own code, receiver stand-in and loads
.subckt bench_copy clock in out outb supply vdd vss code=0
xreceiver clock mid vdd vss bench_inverter
xdriver mid in vdd vss bench_inverter
vc0 c0 vss {vdd*(floor(code)-2*floor(code/2))}
vc1 c1 vss {vdd*(floor(code/2)-2*floor(code/4))}
vc2 c2 vss {vdd*(floor(code/4)-2*floor(code/8))}
vc3 c3 vss {vdd*(floor(code/8)-2*floor(code/16))}
vc4 c4 vss {vdd*(floor(code/16)-2*floor(code/32))}
vc5 c5 vss {vdd*(floor(code/32)-2*floor(code/64))}
xline in c0 c1 c2 c3 c4 c5 out outb supply vss dqs_delay
* even and odd slicer clocks and the capture-ring clocks
cslicer out vss 2f
cslicerb outb vss 2f
xring out ring vdd vss bench_inverter
xringb outb ringb vdd vss bench_inverter
.ends bench_copy

* supplies and strobe
vbench vdd 0 {vdd}
vclock clock 0 pulse(0 {vdd} 100p 20p 20p {105p+skew} 250p)
vline0 supply0 0 {vdd}
vline1 supply1 0 {vdd}
vline2 supply2 0 {vdd}
vline3 supply3 0 {vdd}
vline4 supply4 0 {vdd}
vline5 supply5 0 {vdd}
vline6 supply6 0 {vdd}
vline7 supply7 0 {vdd}
vline8 supply8 0 {vdd}
vline9 supply9 0 {vdd}
vline10 supply10 0 {vdd}
vline11 supply11 0 {vdd}
vline12 supply12 0 {vdd}
vline13 supply13 0 {vdd}
vline14 supply14 0 {vdd}
vline15 supply15 0 {vdd}

xcopy0 clock in0 out0 outb0 supply0 vdd 0 bench_copy code={first+0}
xcopy1 clock in1 out1 outb1 supply1 vdd 0 bench_copy code={first+1}
xcopy2 clock in2 out2 outb2 supply2 vdd 0 bench_copy code={first+2}
xcopy3 clock in3 out3 outb3 supply3 vdd 0 bench_copy code={first+3}
xcopy4 clock in4 out4 outb4 supply4 vdd 0 bench_copy code={first+4}
xcopy5 clock in5 out5 outb5 supply5 vdd 0 bench_copy code={first+5}
xcopy6 clock in6 out6 outb6 supply6 vdd 0 bench_copy code={first+6}
xcopy7 clock in7 out7 outb7 supply7 vdd 0 bench_copy code={first+7}
xcopy8 clock in8 out8 outb8 supply8 vdd 0 bench_copy code={first+8}
xcopy9 clock in9 out9 outb9 supply9 vdd 0 bench_copy code={first+9}
xcopy10 clock in10 out10 outb10 supply10 vdd 0 bench_copy code={first+10}
xcopy11 clock in11 out11 outb11 supply11 vdd 0 bench_copy code={first+11}
xcopy12 clock in12 out12 outb12 supply12 vdd 0 bench_copy code={first+12}
xcopy13 clock in13 out13 outb13 supply13 vdd 0 bench_copy code={first+13}
xcopy14 clock in14 out14 outb14 supply14 vdd 0 bench_copy code={first+14}
xcopy15 clock in15 out15 outb15 supply15 vdd 0 bench_copy code={first+15}

* The operating point of sixteen lines needs the looser current tolerance.
.option abstol=1e-10
.tran 0.5p 1.2n 0 1p

* rising edges of out and outb, first edge after the park, energy over two periods
.meas tran rise0 trig v(in0) val={level} rise={edge} targ v(out0) val={level} rise={edge}
.meas tran fall0 trig v(in0) val={level} fall={edge} targ v(outb0) val={level} rise={edge}
.meas tran first0 trig v(in0) val={level} rise=1 targ v(out0) val={level} rise=1
.meas tran charge0 integ i(vline0) from=700p to=1200p
.meas tran rise1 trig v(in1) val={level} rise={edge} targ v(out1) val={level} rise={edge}
.meas tran fall1 trig v(in1) val={level} fall={edge} targ v(outb1) val={level} rise={edge}
.meas tran first1 trig v(in1) val={level} rise=1 targ v(out1) val={level} rise=1
.meas tran charge1 integ i(vline1) from=700p to=1200p
.meas tran rise2 trig v(in2) val={level} rise={edge} targ v(out2) val={level} rise={edge}
.meas tran fall2 trig v(in2) val={level} fall={edge} targ v(outb2) val={level} rise={edge}
.meas tran first2 trig v(in2) val={level} rise=1 targ v(out2) val={level} rise=1
.meas tran charge2 integ i(vline2) from=700p to=1200p
.meas tran rise3 trig v(in3) val={level} rise={edge} targ v(out3) val={level} rise={edge}
.meas tran fall3 trig v(in3) val={level} fall={edge} targ v(outb3) val={level} rise={edge}
.meas tran first3 trig v(in3) val={level} rise=1 targ v(out3) val={level} rise=1
.meas tran charge3 integ i(vline3) from=700p to=1200p
.meas tran rise4 trig v(in4) val={level} rise={edge} targ v(out4) val={level} rise={edge}
.meas tran fall4 trig v(in4) val={level} fall={edge} targ v(outb4) val={level} rise={edge}
.meas tran first4 trig v(in4) val={level} rise=1 targ v(out4) val={level} rise=1
.meas tran charge4 integ i(vline4) from=700p to=1200p
.meas tran rise5 trig v(in5) val={level} rise={edge} targ v(out5) val={level} rise={edge}
.meas tran fall5 trig v(in5) val={level} fall={edge} targ v(outb5) val={level} rise={edge}
.meas tran first5 trig v(in5) val={level} rise=1 targ v(out5) val={level} rise=1
.meas tran charge5 integ i(vline5) from=700p to=1200p
.meas tran rise6 trig v(in6) val={level} rise={edge} targ v(out6) val={level} rise={edge}
.meas tran fall6 trig v(in6) val={level} fall={edge} targ v(outb6) val={level} rise={edge}
.meas tran first6 trig v(in6) val={level} rise=1 targ v(out6) val={level} rise=1
.meas tran charge6 integ i(vline6) from=700p to=1200p
.meas tran rise7 trig v(in7) val={level} rise={edge} targ v(out7) val={level} rise={edge}
.meas tran fall7 trig v(in7) val={level} fall={edge} targ v(outb7) val={level} rise={edge}
.meas tran first7 trig v(in7) val={level} rise=1 targ v(out7) val={level} rise=1
.meas tran charge7 integ i(vline7) from=700p to=1200p
.meas tran rise8 trig v(in8) val={level} rise={edge} targ v(out8) val={level} rise={edge}
.meas tran fall8 trig v(in8) val={level} fall={edge} targ v(outb8) val={level} rise={edge}
.meas tran first8 trig v(in8) val={level} rise=1 targ v(out8) val={level} rise=1
.meas tran charge8 integ i(vline8) from=700p to=1200p
.meas tran rise9 trig v(in9) val={level} rise={edge} targ v(out9) val={level} rise={edge}
.meas tran fall9 trig v(in9) val={level} fall={edge} targ v(outb9) val={level} rise={edge}
.meas tran first9 trig v(in9) val={level} rise=1 targ v(out9) val={level} rise=1
.meas tran charge9 integ i(vline9) from=700p to=1200p
.meas tran rise10 trig v(in10) val={level} rise={edge} targ v(out10) val={level} rise={edge}
.meas tran fall10 trig v(in10) val={level} fall={edge} targ v(outb10) val={level} rise={edge}
.meas tran first10 trig v(in10) val={level} rise=1 targ v(out10) val={level} rise=1
.meas tran charge10 integ i(vline10) from=700p to=1200p
.meas tran rise11 trig v(in11) val={level} rise={edge} targ v(out11) val={level} rise={edge}
.meas tran fall11 trig v(in11) val={level} fall={edge} targ v(outb11) val={level} rise={edge}
.meas tran first11 trig v(in11) val={level} rise=1 targ v(out11) val={level} rise=1
.meas tran charge11 integ i(vline11) from=700p to=1200p
.meas tran rise12 trig v(in12) val={level} rise={edge} targ v(out12) val={level} rise={edge}
.meas tran fall12 trig v(in12) val={level} fall={edge} targ v(outb12) val={level} rise={edge}
.meas tran first12 trig v(in12) val={level} rise=1 targ v(out12) val={level} rise=1
.meas tran charge12 integ i(vline12) from=700p to=1200p
.meas tran rise13 trig v(in13) val={level} rise={edge} targ v(out13) val={level} rise={edge}
.meas tran fall13 trig v(in13) val={level} fall={edge} targ v(outb13) val={level} rise={edge}
.meas tran first13 trig v(in13) val={level} rise=1 targ v(out13) val={level} rise=1
.meas tran charge13 integ i(vline13) from=700p to=1200p
.meas tran rise14 trig v(in14) val={level} rise={edge} targ v(out14) val={level} rise={edge}
.meas tran fall14 trig v(in14) val={level} fall={edge} targ v(outb14) val={level} rise={edge}
.meas tran first14 trig v(in14) val={level} rise=1 targ v(out14) val={level} rise=1
.meas tran charge14 integ i(vline14) from=700p to=1200p
.meas tran rise15 trig v(in15) val={level} rise={edge} targ v(out15) val={level} rise={edge}
.meas tran fall15 trig v(in15) val={level} fall={edge} targ v(outb15) val={level} rise={edge}
.meas tran first15 trig v(in15) val={level} rise=1 targ v(out15) val={level} rise=1
.meas tran charge15 integ i(vline15) from=700p to=1200p

.end

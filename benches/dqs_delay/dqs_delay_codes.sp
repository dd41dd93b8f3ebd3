dqs delay line at sixteen codes a run: steady delays and a 110 ps pulse of each sense
.include ../../circuits/dqs_delay.sp
.include ../../circuits/slicer.sp
.options klu
.option rshunt=1e8
.param first=0 width=110p tedge=20p
.param ttoggle=100p thigh=850p tlong=1.3n tlow=1.7n tstop=2.45n

* receiver stand-in, its output inverter driven from the bench
.subckt bench_copy clock in out outb vdd vss code=0
xfirstn mid clock vss vss nfet nfin=4
xfirstp mid clock vdd vdd pfet nfin=4
xoutn in mid vss vss nfet nfin=5
xoutp in mid vdd vdd pfet nfin=5
vc0 c0 vss {vdd*(floor(code)-2*floor(code/2))}
vc1 c1 vss {vdd*(floor(code/2)-2*floor(code/4))}
vc2 c2 vss {vdd*(floor(code/4)-2*floor(code/8))}
vc3 c3 vss {vdd*(floor(code/8)-2*floor(code/16))}
vc4 c4 vss {vdd*(floor(code/16)-2*floor(code/32))}
vc5 c5 vss {vdd*(floor(code/32)-2*floor(code/64))}
xline in c0 c1 c2 c3 c4 c5 out outb vdd vss dqs_delay
* even and odd slicer clocks and the capture rings' inputs
xslicereven out slicep slicen sep sen vdd vss slicer
xslicerodd outb slicep slicen sop son vdd vss slicer
xringeven re out vss vss nfet nfin=3
xringevenp re out vdd vdd pfet nfin=3
xringodd ro outb vss vss nfet nfin=3
xringoddp ro outb vdd vdd pfet nfin=3
vslicep slicep vss 0.52
vslicen slicen vss 0.50
.ends bench_copy

* supply and the strobe: four toggles at 4 GHz, a high pulse of width, a long high, a low pulse
* of width
vdd vdd 0 {vdd}
vclock clocksrc 0 pwl(0 0
+ {ttoggle} 0 {ttoggle+tedge} {vdd} {ttoggle+125p} {vdd} {ttoggle+125p+tedge} 0
+ {ttoggle+250p} 0 {ttoggle+250p+tedge} {vdd} {ttoggle+375p} {vdd} {ttoggle+375p+tedge} 0
+ {thigh} 0 {thigh+tedge} {vdd} {thigh+width} {vdd} {thigh+width+tedge} 0
+ {tlong} 0 {tlong+tedge} {vdd} {tlow} {vdd} {tlow+tedge} 0 {tlow+width} 0 {tlow+width+tedge} {vdd})
rclock clocksrc clock 100
cclock clock 0 2f

xcopy0 clock in0 out0 outb0 vdd 0 bench_copy code={first+0}
xcopy1 clock in1 out1 outb1 vdd 0 bench_copy code={first+1}
xcopy2 clock in2 out2 outb2 vdd 0 bench_copy code={first+2}
xcopy3 clock in3 out3 outb3 vdd 0 bench_copy code={first+3}
xcopy4 clock in4 out4 outb4 vdd 0 bench_copy code={first+4}
xcopy5 clock in5 out5 outb5 vdd 0 bench_copy code={first+5}
xcopy6 clock in6 out6 outb6 vdd 0 bench_copy code={first+6}
xcopy7 clock in7 out7 outb7 vdd 0 bench_copy code={first+7}
xcopy8 clock in8 out8 outb8 vdd 0 bench_copy code={first+8}
xcopy9 clock in9 out9 outb9 vdd 0 bench_copy code={first+9}
xcopy10 clock in10 out10 outb10 vdd 0 bench_copy code={first+10}
xcopy11 clock in11 out11 outb11 vdd 0 bench_copy code={first+11}
xcopy12 clock in12 out12 outb12 vdd 0 bench_copy code={first+12}
xcopy13 clock in13 out13 outb13 vdd 0 bench_copy code={first+13}
xcopy14 clock in14 out14 outb14 vdd 0 bench_copy code={first+14}
xcopy15 clock in15 out15 outb15 vdd 0 bench_copy code={first+15}

.tran 1p {tstop} 0 5p
.control
run
set wr_singlescale
set wr_vecnames
option numdgt=10
wrdata codes.txt v(in0) v(out0) v(outb0) v(in1) v(out1) v(outb1) v(in2) v(out2) v(outb2) v(in3) v(out3) v(outb3) v(in4) v(out4) v(outb4) v(in5) v(out5) v(outb5) v(in6) v(out6) v(outb6) v(in7) v(out7) v(outb7) v(in8) v(out8) v(outb8) v(in9) v(out9) v(outb9) v(in10) v(out10) v(outb10) v(in11) v(out11) v(outb11) v(in12) v(out12) v(outb12) v(in13) v(out13) v(outb13) v(in14) v(out14) v(outb14) v(in15) v(out15) v(outb15)
.endc
.end

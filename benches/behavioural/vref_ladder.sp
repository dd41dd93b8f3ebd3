.include common.sp
.subckt vref_ladder c0 c1 c2 c3 c4 c5 vref vhalf vddq vss
bcode code vss v=(v(c0)+2*v(c1)+4*v(c2)+8*v(c3)+16*v(c4)+32*v(c5))/vdd
bref rawref vss v=v(vddq)*(0.55+0.35*v(code)/63)
rref rawref vref 500
cref vref vss 500f
bhalf rawhalf vss v=0.5*v(vddq)
rhalf rawhalf vhalf 500
chalf vhalf vss 500f
.ends vref_ladder

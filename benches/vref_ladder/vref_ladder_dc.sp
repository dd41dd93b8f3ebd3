vref ladder operating point at every code
.include ../../circuits/vref_ladder.sp
.param code=0

vsupply vddq 0 {vdd}
vc0 c0 0 {vdd*(floor(code/1)-2*floor(code/2))}
vc1 c1 0 {vdd*(floor(code/2)-2*floor(code/4))}
vc2 c2 0 {vdd*(floor(code/4)-2*floor(code/8))}
vc3 c3 0 {vdd*(floor(code/8)-2*floor(code/16))}
vc4 c4 0 {vdd*(floor(code/16)-2*floor(code/32))}
vc5 c5 0 {vdd*(floor(code/32)-2*floor(code/64))}
xladder c0 c1 c2 c3 c4 c5 vref vhalf vddq 0 vref_ladder

* one op a code, because a dc sweep of the code bits can land on a wrong state
.control
set width=200
let step = 0
while step < 64
  alterparam code=$&step
  reset
  op
  let supply = v(vddq)
  let current = -i(vsupply)
  let ref = v(vref)
  let half = v(vhalf)
  echo "code $&step"
  print supply ref half current
  let step = step + 1
end
.endc
.end

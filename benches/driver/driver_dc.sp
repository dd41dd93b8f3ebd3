driver impedance against code
.include ../../circuits/driver.sp

vvdd vdd 0 {vdd}
vvddq vddq 0 {vdd}
von on 0 {vdd}
voff off 0 0

* code steps every 200 ps, each held 100 ps before its sample
* A stepped transient replaces a dc sweep because the code logic flipping between dc points
* defeats Newton and falls back on gmin stepping at nearly every code.
.param tcode=200p
vc0 c0 0 pulse(0 {vdd} {0.5*tcode} 20p 20p {1*tcode-20p} {2*tcode})
vc1 c1 0 pulse(0 {vdd} {1.5*tcode} 20p 20p {2*tcode-20p} {4*tcode})
vc2 c2 0 pulse(0 {vdd} {3.5*tcode} 20p 20p {4*tcode-20p} {8*tcode})
vc3 c3 0 pulse(0 {vdd} {7.5*tcode} 20p 20p {8*tcode-20p} {16*tcode})
vc4 c4 0 pulse(0 {vdd} {15.5*tcode} 20p 20p {16*tcode-20p} {32*tcode})
vc5 c5 0 pulse(0 {vdd} {31.5*tcode} 20p 20p {32*tcode-20p} {64*tcode})

* pull-down on, pad held at vddq/2
xdown off on off off off off off off off c0 c1 c2 c3 c4 c5 paddown vddq vdd 0 driver
vdown paddown 0 {vdd/2}

* pull-up on, the same in termination
xup on on off c0 c1 c2 c3 c4 c5 off off off off off off padup vddq vdd 0 driver
vup padup 0 {vdd/2}

.control
* stop time off the 1 ps grid, see the transient deck
tran 200p 12.6004n 0 1p
linearize
let zdown = 0.5*v(vddq)/(-i(vdown))
let zup = 0.5*v(vddq)/i(vup)

* nearest code to 50 ohm and the larger of its two steps
let code_pd = 0
let code_pu = 0
let k = 0
while k < 64
  if abs(zdown[k] - 50) < abs(zdown[code_pd] - 50)
    let code_pd = k
  end
  if abs(zup[k] - 50) < abs(zup[code_pu] - 50)
    let code_pu = k
  end
  let k = k + 1
end
let below = code_pd - 1
let above = code_pd + 1
if below < 0
  let below = 0
end
if above > 63
  let above = 63
end
let step_pd_pct = 2*abs(zdown[below] - zdown[code_pd])
if 2*abs(zdown[above] - zdown[code_pd]) > step_pd_pct
  let step_pd_pct = 2*abs(zdown[above] - zdown[code_pd])
end
let below = code_pu - 1
let above = code_pu + 1
if below < 0
  let below = 0
end
if above > 63
  let above = 63
end
let step_pu_pct = 2*abs(zup[below] - zup[code_pu])
if 2*abs(zup[above] - zup[code_pu]) > step_pu_pct
  let step_pu_pct = 2*abs(zup[above] - zup[code_pu])
end

let z_pd = zdown[code_pd]
let z_pu = zup[code_pu]
let z_pd_code0 = zdown[0]
let z_pd_code63 = zdown[63]
let z_pu_code0 = zup[0]
let z_pu_code63 = zup[63]
print code_pd z_pd step_pd_pct z_pd_code0 z_pd_code63
print code_pu z_pu step_pu_pct z_pu_code0 z_pu_code63
wrdata driver_dc_table.txt zdown zup
.endc
.end

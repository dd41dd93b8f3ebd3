dll_cp leakage into vctrl in hold
.include ../../circuits/dll_cp.sp

vsupply vdd 0 {vdd}
vhold hold 0 {vdd}
iupref ip_cp 0 2.5u
idnref vdd in_cp 2.5u

* vctrl held by a source, leakage read at each operating point
vforce force 0 0.3
vsense force vctrl 0
xpump 0 0 hold 0 ip_cp in_cp vctrl vdd 0 dll_cp

* a dc sweep converges to wrong states of the floating stack nodes, so each point is its own op
.control
set width=200
foreach level 0.25 0.3 0.4 0.5 0.6
  alter vforce dc=$level
  op
  let leak_na = i(vsense)*1e9
  echo "vctrl $level"
  print leak_na
end
.endc
.end

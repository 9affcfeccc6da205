biascap_group, capacitance seen from the top plate

.option gmin=1e-15 abstol=1e-15 chgtol=1e-17

* plates as in the group
Vtop top 0 dc 0 ac 1
Xdut top 0 biascap_group

.control
ac lin 1 1meg 1meg

let capacitance_pf = 0
let capacitance_pf = 1e12 * imag(-i(vtop)) / (2 * pi * 1e6)

if capacitance_pf gt 0
  echo "capacitance_pf = $&capacitance_pf"
else
  echo "biascap check failed: $&capacitance_pf pF"
end
.endc

.end

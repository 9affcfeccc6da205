photoreceptor group, supply current

.option gmin=1e-15 abstol=1e-15 chgtol=1e-17

* defaults for hand runs
.param vdd=3.3 iph=1n cpd=1e-13

Vsupply vdd 0 {vdd}
* group with every select off
Xdut pd0 pd1 pd2 pd3 pd4 pd5 pd6 pd7 vo0 vo1 vo2 vo3 vo4 vo5 vo6 vo7 vb 0 vdd vdd vdd vdd vdd vdd vdd vdd vdd 0 photoreceptor_group

* photodiode sources
Iph0 pd0 0 {iph}
Iph1 pd1 0 {iph}
Iph2 pd2 0 {iph}
Iph3 pd3 0 {iph}
Iph4 pd4 0 {iph}
Iph5 pd5 0 {iph}
Iph6 pd6 0 {iph}
Iph7 pd7 0 {iph}
Cpd0 pd0 0 {cpd}
Cpd1 pd1 0 {cpd}
Cpd2 pd2 0 {cpd}
Cpd3 pd3 0 {cpd}
Cpd4 pd4 0 {cpd}
Cpd5 pd5 0 {cpd}
Cpd6 pd6 0 {cpd}
Cpd7 pd7 0 {cpd}

.include dc_path.spice
.include well_diodes.spice
.include op_check.spice

.control
if op_passed
  let current_na = -1e9 * i(vsupply) / 8
  echo "current_na = $&current_na"
end
.endc

.end

photoreceptor group at rest, drift of every output over 100 tau_p without a step

.option gmin=1e-15 abstol=1e-15 chgtol=1e-17

* defaults for hand runs
.param vdd=3.3 iph=10p cpd=1e-13 step_division=4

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

* circuit temperature for UT
Btemperature temperature 0 V=temper
Rtemperature temperature 0 1g
.csparam cpd_value={cpd}
.csparam largest_step_division={step_division}

.include op_check.spice

.control
* the dc paths open 1 ns into the run, so a wrong operating point drifts from there
if op_passed
  let thermal_voltage = 1.380649e-23 * (v(temperature) + 273.15) / 1.602176634e-19
  let tau = cpd_value * thermal_voltage / check_iph
  let stop = 100 * tau
  let largest_step = tau / largest_step_division
  set stop = $&stop
  set largest_step = $&largest_step
  tran $largest_step $stop 0 $largest_step

  let drift = -1
  foreach pixel 0 1 2 3 4 5 6 7
    let start = v(vo$pixel)[0]
    let deviation = vecmax(abs(v(vo$pixel) - start))
    if deviation gt drift
      let drift = deviation
    end
  end
  if drift ge 0
    let drift_mv = 1000 * drift
    echo "drift_mv = $&drift_mv"
  end
end
.endc

.end

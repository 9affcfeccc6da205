photoreceptor group, step response of pixel 0 stepped alone by the factor contrast under a steady surround

.option gmin=1e-15 abstol=1e-15 chgtol=1e-17

* defaults for hand runs
.param vdd=3.3 iph=1n cpd=1e-13 contrast=1.5 others=5 step_division=4

Vsupply vdd 0 {vdd}
* group with every select off
Xdut pd0 pd1 pd2 pd3 pd4 pd5 pd6 pd7 vo0 vo1 vo2 vo3 vo4 vo5 vo6 vo7 vb 0 vdd vdd vdd vdd vdd vdd vdd vdd vdd 0 photoreceptor_group

* pixel 0 stepped, surround steady
Iph0 pd0 0 pwl(0 {iph} 1 {iph})
Iph1 pd1 0 {others * iph}
Iph2 pd2 0 {others * iph}
Iph3 pd3 0 {others * iph}
Iph4 pd4 0 {others * iph}
Iph5 pd5 0 {others * iph}
Iph6 pd6 0 {others * iph}
Iph7 pd7 0 {others * iph}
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
.csparam step_contrast={contrast}

.include op_check.spice
.param group_iph={iph * (1 + 7 * others)}

.control
* waveforms for python3 -m measure.step_figures
if op_passed
  let thermal_voltage = 1.380649e-23 * (v(temperature) + 273.15) / 1.602176634e-19
  let tau = cpd_value * thermal_voltage / check_iph
  let step_time = 10 * tau
  let step_end = step_time + 1e-3 * tau
  let stepped = step_contrast * check_iph
  let stop = 112 * tau
  let largest_step = tau / largest_step_division
  set tau = $&tau
  set step_time = $&step_time
  set step_end = $&step_end
  set iph = $&check_iph
  set stepped = $&stepped
  set contrast = $&step_contrast
  set stop = $&stop
  set largest_step = $&largest_step

  alter @iph0[pwl] = [ 0 $iph $step_time $iph $step_end $stepped ]
  tran $largest_step $stop 0 $largest_step

  set wr_singlescale
  set wr_vecnames
  wrdata step_vo0.txt v(vo0)
  echo "name waveform iph tau_p step_time contrast" > steps.txt
  echo "step step_vo0.txt $iph $tau $step_time $contrast" >> steps.txt

  let minimum_output = vecmin(v(vo0))
  echo "minimum_output = $&minimum_output"
end
.endc

.end

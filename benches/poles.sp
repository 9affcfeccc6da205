photoreceptor group, response to all eight photocurrents modulated together, for the fit of its poles, and a small step from the same light

.option gmin=1e-15 abstol=1e-15 chgtol=1e-17

* defaults for hand runs
.param vdd=3.3 iph=1n cpd=1e-13 step_division=4 small_contrast=1.05

Vsupply vdd 0 {vdd}
* group with every select off
Xdut pd0 pd1 pd2 pd3 pd4 pd5 pd6 pd7 vo0 vo1 vo2 vo3 vo4 vo5 vo6 vo7 vb 0 vdd vdd vdd vdd vdd vdd vdd vdd vdd 0 photoreceptor_group

* photodiodes, modulated by one e-fold at AC and with placeholder steps
Iph0 pd0 0 DC {iph} AC {iph} pwl(0 {iph} 1 {iph})
Iph1 pd1 0 DC {iph} AC {iph} pwl(0 {iph} 1 {iph})
Iph2 pd2 0 DC {iph} AC {iph} pwl(0 {iph} 1 {iph})
Iph3 pd3 0 DC {iph} AC {iph} pwl(0 {iph} 1 {iph})
Iph4 pd4 0 DC {iph} AC {iph} pwl(0 {iph} 1 {iph})
Iph5 pd5 0 DC {iph} AC {iph} pwl(0 {iph} 1 {iph})
Iph6 pd6 0 DC {iph} AC {iph} pwl(0 {iph} 1 {iph})
Iph7 pd7 0 DC {iph} AC {iph} pwl(0 {iph} 1 {iph})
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
.csparam step_contrast={small_contrast}

.include op_check.spice

.control
* waveforms and sweep for python3 -m measure.poles
if op_passed
  let thermal_voltage = 1.380649e-23 * (v(temperature) + 273.15) / 1.602176634e-19
  let rate = check_iph / (cpd_value * thermal_voltage)
  let frequency = 0.01 * rate / (2 * pi)
  let sweep_start = 1e-3 * rate / (2 * pi)
  let sweep_stop = 10 * rate / (2 * pi)
  set frequency = $&frequency
  set sweep_start = $&sweep_start
  set sweep_stop = $&sweep_stop

  * step by small_contrast, set before the ac plots replace the op's vectors
  let tau = 1 / rate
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

  * four decades with the plateau two above the start
  ac dec 40 $sweep_start $sweep_stop
  set wr_singlescale
  set wr_vecnames
  wrdata poles_vo0.txt v(vo0)

  ac lin 1 $frequency $frequency
  let plateau = mag(v(vo0))
  echo "plateau_gain = $&plateau"
  echo "frequency plateau_gain" > plateau.txt
  echo "$frequency $&plateau" >> plateau.txt

  * step from the same light
  foreach pixel 0 1 2 3 4 5 6 7
    alter @iph{$pixel}[pwl] = [ 0 $iph $step_time $iph $step_end $stepped ]
  end
  tran $largest_step $stop 0 $largest_step
  wrdata small_step_vo0.txt v(vo0)
  echo "name waveform iph tau_p step_time contrast" > steps.txt
  echo "small_step small_step_vo0.txt $iph $tau $step_time $contrast" >> steps.txt
end
.endc

.end

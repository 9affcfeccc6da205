photoreceptor group, step response at 10 pA, 100 pA, 1 nA and 10 nA, all eight photocurrents stepped together by the factor contrast

.option gmin=1e-15 abstol=1e-15 chgtol=1e-17

* defaults for hand runs
.param vdd=3.3 iph=10p cpd=1e-13 contrast=1.5

Vsupply vdd 0 {vdd}
* group with every select off
Xdut pd0 pd1 pd2 pd3 pd4 pd5 pd6 pd7 vo0 vo1 vo2 vo3 vo4 vo5 vo6 vo7 vb 0 vdd vdd vdd vdd vdd vdd vdd vdd vdd 0 photoreceptor_group

* photodiodes with placeholder steps
Iph0 pd0 0 pwl(0 {iph} 1 {iph})
Iph1 pd1 0 pwl(0 {iph} 1 {iph})
Iph2 pd2 0 pwl(0 {iph} 1 {iph})
Iph3 pd3 0 pwl(0 {iph} 1 {iph})
Iph4 pd4 0 pwl(0 {iph} 1 {iph})
Iph5 pd5 0 pwl(0 {iph} 1 {iph})
Iph6 pd6 0 pwl(0 {iph} 1 {iph})
Iph7 pd7 0 pwl(0 {iph} 1 {iph})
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
.csparam step_contrast={contrast}

* the operating-point check runs once for each photocurrent, after a reset that reloads the
* circuit with it, so no value that the sign-off sets for iph can stand in for one of the four
.control
alterparam iph = 10p
reset
.endc
.include op_check.spice
.control
set passed_10p = $&op_passed
alterparam iph = 100p
reset
.endc
.include op_check.spice
.control
set passed_100p = $&op_passed
alterparam iph = 1n
reset
.endc
.include op_check.spice
.control
set passed_1n = $&op_passed
alterparam iph = 10n
reset
.endc
.include op_check.spice

.control
* waveforms for python3 -m measure.step_figures
set passed_10n = $&op_passed
if $passed_10p and $passed_100p and $passed_1n and $passed_10n
  let thermal_voltage = 1.380649e-23 * (v(temperature) + 273.15) / 1.602176634e-19
  set thermal_voltage = $&thermal_voltage
  set contrast = $&step_contrast
  echo "name waveform iph tau_p step_time contrast" > steps.txt

  foreach current 10p 100p 1n 10n
    alterparam iph = $current
    reset
    let tau = cpd_value * $thermal_voltage / check_iph
    let step_time = 10 * tau
    let step_end = step_time + 1e-3 * tau
    let stepped = step_contrast * check_iph
    let stop = 112 * tau
    let largest_step = tau / 4
    set tau = $&tau
    set step_time = $&step_time
    set step_end = $&step_end
    set iph = $&check_iph
    set stepped = $&stepped
    set stop = $&stop
    set largest_step = $&largest_step

    foreach pixel 0 1 2 3 4 5 6 7
      alter @iph{$pixel}[pwl] = [ 0 $iph $step_time $iph $step_end $stepped ]
    end
    tran $largest_step $stop 0 $largest_step

    set wr_singlescale
    set wr_vecnames
    wrdata similarity_{$current}.txt v(vo0)
    echo "$current similarity_{$current}.txt $iph $tau $step_time $contrast" >> steps.txt
  end
end
.endc

.end

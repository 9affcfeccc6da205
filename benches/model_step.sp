photoreceptor group and the behavioural pixel model side by side, steps by 1.5 and 1/1.5 at 10 pA, 1 nA and 10 nA

.option gmin=1e-15 abstol=1e-15 chgtol=1e-17

* defaults for hand runs
.param vdd=3.3 iph=1n cpd=1e-13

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

* behavioural model, on its own supply so that the group's supply check does not see it
Vmodel_supply model_vdd 0 {vdd}
Nmodel model_pd model_vo model_vb 0 model_vdd model_vdd 0 meepa_pixel
.model meepa_pixel photoreceptor_pixel
Imodel model_pd 0 pwl(0 {iph} 1 {iph})
Cmodel model_pd 0 {cpd}

.include dc_path.spice
.include well_diodes.spice

* circuit temperature for UT
Btemperature temperature 0 V=temper
Rtemperature temperature 0 1g
.csparam cpd_value={cpd}

* one check per photocurrent
.control
alterparam iph = 10p
reset
.endc
.include op_check.spice
.control
set passed_10p = $&op_passed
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
* waveforms for python3 -m measure.model_comparison
set passed_10n = $&op_passed
if $passed_10p and $passed_1n and $passed_10n
  let thermal_voltage = 1.380649e-23 * (v(temperature) + 273.15) / 1.602176634e-19
  set thermal_voltage = $&thermal_voltage
  echo "name waveform iph tau_p step_time contrast" > steps.txt

  foreach current 10p 1n 10n
    alterparam iph = $current
    reset
    op
    let output = v(vo0)
    let model_output = v(model_vo)
    echo "output_$current = $&output"
    echo "model_output_$current = $&model_output"

    foreach contrast 1.5 0.6667
      let tau = cpd_value * $thermal_voltage / check_iph
      let step_time = 10 * tau
      let step_end = step_time + 1e-3 * tau
      let stepped = $contrast * check_iph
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
      alter @imodel[pwl] = [ 0 $iph $step_time $iph $step_end $stepped ]
      tran $largest_step $stop 0 $largest_step

      if $contrast gt 1
        set direction = up
      else
        set direction = down
      end
      set wr_singlescale
      set wr_vecnames
      wrdata model_step_{$current}_{$direction}.txt v(vo0) v(model_vo)
      echo "{$current}_$direction model_step_{$current}_{$direction}.txt $iph $tau $step_time $contrast" >> steps.txt
    end
  end
end
.endc

.end

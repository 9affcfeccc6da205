photoreceptor group, return of the output after a step, over many adaptation time constants

.option gmin=1e-15 abstol=1e-15 chgtol=1e-17

* defaults for hand runs
.param vdd=3.3 iph=10p cpd=1e-13 contrast=1.5

* each run is ten settling times long and ten times longer than the one before, up to the first
* of at least last_length seconds. A run that looks for the settled output has its largest step at
* a coarse_points-th of its length, and the run that gives the figure at a thousandth.
.param last_length=1000 coarse_points=20

* the step comes 10 tau_p in, with tau_p taken at 27 C
.param step_time={10 * cpd * 0.025865 / iph}

Vsupply vdd 0 {vdd}
* group with every select off
Xdut pd0 pd1 pd2 pd3 pd4 pd5 pd6 pd7 vo0 vo1 vo2 vo3 vo4 vo5 vo6 vo7 vb 0 vdd vdd vdd vdd vdd vdd vdd vdd vdd 0 photoreceptor_group

* photodiodes stepped together
Iph0 pd0 0 pwl(0 {iph} {step_time} {iph} {step_time * 1.0001} {contrast * iph})
Iph1 pd1 0 pwl(0 {iph} {step_time} {iph} {step_time * 1.0001} {contrast * iph})
Iph2 pd2 0 pwl(0 {iph} {step_time} {iph} {step_time * 1.0001} {contrast * iph})
Iph3 pd3 0 pwl(0 {iph} {step_time} {iph} {step_time * 1.0001} {contrast * iph})
Iph4 pd4 0 pwl(0 {iph} {step_time} {iph} {step_time * 1.0001} {contrast * iph})
Iph5 pd5 0 pwl(0 {iph} {step_time} {iph} {step_time * 1.0001} {contrast * iph})
Iph6 pd6 0 pwl(0 {iph} {step_time} {iph} {step_time * 1.0001} {contrast * iph})
Iph7 pd7 0 pwl(0 {iph} {step_time} {iph} {step_time * 1.0001} {contrast * iph})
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
.csparam step_value={step_time}
.csparam last_length_s={last_length}
.csparam coarse_points={coarse_points}

.include op_check.spice

.control
* the element's time constant on the conditioned copy ranges from about 0.2 s at ff_hot to
* 200 s at ss_cold, so the runs grow until the output has settled. The first settled coarse
* length is run again with the fine step, which gives the figure once it has settled too.
if op_passed
  let thermal_voltage = 1.380649e-23 * (v(temperature) + 273.15) / 1.602176634e-19
  let tau = cpd_value * thermal_voltage / check_iph
  let settle_at = step_value + 100 * tau
  set settle_at = $&settle_at
  let run_length = settle_at * 10
  set run_length = $&run_length
  let last_length = last_length_s
  set last_length = $&last_length
  let points = coarse_points
  set points = $&points
  * loop state in shell variables, since each transient makes a new plot
  set done = 0
  set fine = 0
  repeat 30
    if $done eq 0
      let stop = $settle_at + $run_length
      let largest_step = stop / $points
      let half_at = $settle_at + $run_length / 2
      set stop = $&stop
      set largest_step = $&largest_step
      set half_at = $&half_at
      tran $largest_step $stop 0 $largest_step
      meas tran settled find v(vo0) at=$settle_at
      meas tran halfway find v(vo0) at=$half_at
      let final = v(vo0)[length(v(vo0)) - 1]
      let excursion = settled - final
      let moved = abs(halfway - final)
      let moved_mv = moved * 1e3
      let return_mv = abs(excursion) * 1e3
      if moved lt 0.05 * abs(excursion) and abs(excursion) gt 1e-4
        if $fine eq 1
          let level = final + excursion / 2.718281828
          set level = $&level
          meas tran returned when v(vo0)=$level cross=1 from=$settle_at
          let time_constant_s = returned - $settle_at
          echo "time_constant_s = $&time_constant_s"
          echo "settled_run_s = $run_length"
          set done = 1
        else
          echo "adaptation: the coarse run of $run_length s after settling has settled, moving $&moved_mv mV over its second half against a return of $&return_mv mV; the fine run follows"
          set fine = 1
          set points = 1000
        end
      else
        echo "adaptation: the run of $run_length s after settling, with its largest step at its length over $points, has not settled: over its second half vo0 moved $&moved_mv mV against a return of $&return_mv mV, and a settled run moves less than 5 % of a return of more than 0.1 mV"
        set fine = 0
        let points = coarse_points
        set points = $&points
        let longer = $run_length * 10
        let past = $run_length ge $last_length
        if past
          echo "adaptation: no figure: the output has not settled within $run_length s, the longest run, so its time constant is longer than about a sixth of that or its return is below 0.1 mV"
          echo "unsettled_run_s = $run_length"
          set done = 1
        else
          set run_length = $&longer
        end
      end
    end
  end
end
.endc

.end

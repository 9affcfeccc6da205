photoreceptor group, return of the output after a step, over many adaptation time constants

.option gmin=1e-15 abstol=1e-15 chgtol=1e-17

* defaults for a run by hand; the corner's and the row's values come after them
.param vdd=3.3 iph=10p cpd=1e-13 contrast=1.5

* the step comes 10 tau_p in, with tau_p taken at 27 C
.param step_time={10 * cpd * 0.025865 / iph}

Vsupply vdd 0 {vdd}
* every select is off with its sel_n on vdd, and col is tied to ground, which loads no pixel
Xdut pd0 pd1 pd2 pd3 pd4 pd5 pd6 pd7 vo0 vo1 vo2 vo3 vo4 vo5 vo6 vo7 vb 0 vdd vdd vdd vdd vdd vdd vdd vdd vdd 0 photoreceptor_group

* photodiodes, stepped together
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

* circuit temperature, for UT
Btemperature temperature 0 V=temper
Rtemperature temperature 0 1g
.csparam cpd_value={cpd}
.csparam step_value={step_time}

.include op_check.spice

.control
* The run is repeated, each time ten times longer, until the output has settled, because the
* element's conductance spans six decades over the corners and does not follow the light.
* A run that has not settled by the last length prints no figure. Loop state is kept in
* shell variables, since each transient makes a new plot.
if op_passed
  let thermal_voltage = 1.380649e-23 * (v(temperature) + 273.15) / 1.602176634e-19
  let tau = cpd_value * thermal_voltage / check_iph
  let settle_at = step_value + 100 * tau
  set settle_at = $&settle_at
  let run_length = settle_at
  set run_length = $&run_length
  set found = 0
  repeat 5
    if $found eq 0
      let run_length = $run_length * 10
      set run_length = $&run_length
      let stop = $settle_at + $run_length
      let largest_step = stop / 1000
      let half_at = $settle_at + $run_length / 2
      set stop = $&stop
      set largest_step = $&largest_step
      set half_at = $&half_at
      tran $largest_step $stop 0 $largest_step
      meas tran settled find v(vo0) at=$settle_at
      meas tran halfway find v(vo0) at=$half_at
      let final = v(vo0)[length(v(vo0)) - 1]
      let excursion = settled - final
      if abs(halfway - final) lt 0.05 * abs(excursion) and abs(excursion) gt 1e-4
        let level = final + excursion / 2.718281828
        set level = $&level
        meas tran returned when v(vo0)=$level cross=1 from=$settle_at
        let time_constant_s = returned - $settle_at
        echo "time_constant_s = $&time_constant_s"
        echo "settled_run_s = $run_length"
        set found = 1
      end
    end
  end
  if $found eq 0
    echo "adaptation: no settled output within the longest run"
  end
end
.endc

.end

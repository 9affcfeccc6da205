photoreceptor group, response to a photocurrent modulated by one e-fold

.option gmin=1e-15 abstol=1e-15 chgtol=1e-17

* noopiter goes straight to gmin stepping at each of the four operating points, because plain
* Newton iteration fails here after about a hundred steps. The figures stay within 0.04 %
* (Testbenches, section Budget).
.option noopiter

* defaults for hand runs
.param vdd=3.3 iph=1n cpd=1e-13

Vsupply vdd 0 {vdd}
* group with every select off
Xdut pd0 pd1 pd2 pd3 pd4 pd5 pd6 pd7 vo0 vo1 vo2 vo3 vo4 vo5 vo6 vo7 vb 0 vdd vdd vdd vdd vdd vdd vdd vdd vdd 0 photoreceptor_group

* photodiode sources
Iph0 pd0 0 DC {iph} AC {iph}
Iph1 pd1 0 DC {iph} AC {iph}
Iph2 pd2 0 DC {iph} AC {iph}
Iph3 pd3 0 DC {iph} AC {iph}
Iph4 pd4 0 DC {iph} AC {iph}
Iph5 pd5 0 DC {iph} AC {iph}
Iph6 pd6 0 DC {iph} AC {iph}
Iph7 pd7 0 DC {iph} AC {iph}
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

.include op_check.spice

.control
* plateau at 0.01 Iph / (Cpd UT) and peak from four decades below to one above. An AC
* magnitude of Iph is one e-fold, so vo0 reads in V per e-fold.
if op_passed
  let thermal_voltage = 1.380649e-23 * (v(temperature) + 273.15) / 1.602176634e-19
  let rate = check_iph / (cpd_value * thermal_voltage)
  let frequency = 0.01 * rate / (2 * pi)
  let sweep_start = 1e-4 * rate / (2 * pi)
  let sweep_stop = 10 * rate / (2 * pi)
  set frequency = $&frequency
  set sweep_start = $&sweep_start
  set sweep_stop = $&sweep_stop

  ac dec 40 $sweep_start $sweep_stop
  let sweep_peak = vecmax(mag(v(vo0)))
  set sweep_peak = $&sweep_peak

  ac lin 1 $frequency $frequency
  let plateau = mag(v(vo0))
  set plateau = $&plateau

  * pixel 0 modulated alone
  alter @iph1[acmag] = 0
  alter @iph2[acmag] = 0
  alter @iph3[acmag] = 0
  alter @iph4[acmag] = 0
  alter @iph5[acmag] = 0
  alter @iph6[acmag] = 0
  alter @iph7[acmag] = 0
  ac lin 1 $frequency $frequency
  let local = mag(v(vo0))
  let gain = $plateau
  let peak_gain = $sweep_peak
  if gain gt peak_gain
    let peak_gain = gain
  end

  echo "gain = $&gain"
  echo "peak_gain = $&peak_gain"
  echo "local_gain = $&local"
end
.endc

.end

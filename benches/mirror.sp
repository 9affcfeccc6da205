mirror_pixel, output over input current at equal drain voltages

.option gmin=1e-15 abstol=1e-15 chgtol=1e-17

* defaults for hand runs
.param vdd=3.3 iin=1n

.include ../build/benches/sizes.spice
.csparam input_current={iin}
.csparam drawn_ratio={mirror_ratio}

Vsupply vdd 0 {vdd}
Xdut in out vdd mirror_pixel
Iin in 0 {iin}

* output held at input level
Eout held 0 in 0 1
Vout out held 0

.control
* the transient fallback of the operating point is off, since the state it ends in need not be one
optran 1 1 1 0 1u 0
op

* each check starts failed, because a let that cannot be evaluated leaves the vector as it was
let found = 0
let found = length(i(vout)) eq 1 and length(v(in)) eq 1
let drawn = 0
let drawn = drawn_ratio ge 1 and drawn_ratio le 256 and input_current gt 0
let biased = 0
let biased = v(in) gt 0 and v(in) lt v(vdd)

if found and drawn and biased
  let ratio = i(vout) / input_current / drawn_ratio
  let ratio_error = abs(ratio - 1)
  echo "ratio = $&ratio"
  echo "ratio_error = $&ratio_error"
else
  echo "mirror check failed: operating point $&found, drawn ratio $&drawn, input level $&biased"
end
.endc

.end

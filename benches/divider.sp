divider_pixel, division ratio of the extracted capacitors

.option gmin=1e-15 abstol=1e-15 chgtol=1e-17

.include ../build/benches/sizes.spice
.csparam drawn_small={divider_small}
.csparam drawn_large={divider_large}

* plates as in the pixel
Vsmall small 0 dc 0 ac 1
Xdut common small 0 divider_pixel

* the top plates have no DC path of their own, and this one is open in the AC analysis
Rcommon common 0 1g ac=1e30

.control
ac lin 1 1meg 1meg

* each check starts failed, because a let that cannot be evaluated leaves the vector as it was
let divided = 0
let divided = real(v(common)) gt 0 and real(v(common)) lt 1
let drawn = 0
let drawn = drawn_small ge 1 and drawn_large ge 1 and drawn_small + drawn_large le 256

if divided and drawn
  let drawn_ratio = drawn_small / (drawn_small + drawn_large)
  let ratio = real(v(common))
  let ratio_error = abs(ratio / drawn_ratio - 1)
  echo "ratio = $&ratio"
  echo "ratio_error = $&ratio_error"
else
  echo "divider check failed: division between 0 and 1 $&divided, drawn counts $&drawn"
end
.endc

.end

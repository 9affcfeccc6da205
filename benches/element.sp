element_pixel, incremental conductance at 0.4 V over that at 0 V, in both directions

.option gmin=1e-15 abstol=1e-15 chgtol=1e-17

* no well diode here, because with it the conductance near 0 V would follow the common level
* of a and b, which the row leaves open
Va a 0 dc 0 ac 1
Vb b 0 dc 0 ac 0
Xdut a b element_pixel

.control
* the reference is moved until the middle node sits at 0 V, and the AC drive is split so that
* the middle node stands still, because the solver resolves the femtoampere currents of the
* extracted wiring only relative to the levels around them. Even so, the wiring at a and b
* reads the expansion at 0 C up to 6 % high.
set passed = 0

* the transient fallback of the operating point is off, since the state it ends in need not be one
optran 1 1 1 0 1u 0

foreach across 0 0.4 -0.4
  set shift = 0
  repeat 3
    let level_a = $across - ($shift)
    let level_b = -1 * ($shift)
    alter va dc = level_a
    alter vb dc = level_b
    op
    let moved = 0
    let moved = $shift + v(xdut.middle)
    set shift = "$&moved"
  end
  let settled = 0
  let settled = abs(v(xdut.middle)) lt 1e-3
  set middle_settled = "$&settled"

  * middle share, then split drive
  alter va acmag = 1
  alter vb acmag = 0
  alter vb acphase = 0
  ac lin 1 1e-6 1e-6
  let share = 0
  let share = real(v(xdut.middle))
  set middle_share = "$&share"
  let drive_a = 1 - share
  alter va acmag = drive_a
  alter vb acmag = share
  alter vb acphase = 180
  ac lin 1 1e-6 1e-6

  let conductance = 0
  let conductance = real(-i(va))
  let point_passed = 0
  let point_passed = $middle_settled and $middle_share gt 0 and $middle_share lt 1 and conductance gt 0
  if point_passed
    let count = $passed + 1
    set passed = "$&count"
  else
    echo "element check failed at $across V: middle settled $middle_settled, share $middle_share, conductance $&conductance S"
  end
  if $across eq 0
    set zero = "$&conductance"
  end
  if $across gt 0
    set forward = "$&conductance"
  end
  if $across lt 0
    set reverse = "$&conductance"
  end
end

* forward then reverse
if $passed eq 3
  let expansion = $forward / $zero
  echo "expansion = $&expansion"
  let expansion = $reverse / $zero
  echo "expansion = $&expansion"
else
  echo "element check failed: $passed of 3 points passed"
end
.endc

.end

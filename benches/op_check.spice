* operating-point check of the photoreceptor testbenches
* a deck prints its figures only when op_passed is 1
.include ../build/benches/sizes.spice
.csparam check_iph={iph}
.csparam check_ratio={mirror_ratio}

.control
op
let op_passed = 0
let op_failures = 0

* a failed op leaves no vectors, and an empty vector passes every comparison
if length(v(vdd)) ne 1
  echo "op_check failed: no operating point"
  let op_failures = 1
end

if op_failures eq 0
  foreach pixel 0 1 2 3 4 5 6 7
    let level = v(vo$pixel)
    if level lt 0.2 or level gt 3.1
      echo "op_check failed: vo$pixel at $&level V, outside 0.2 to 3.1 V"
      let op_failures = op_failures + 1
    end
    let level = v(pd$pixel)
    if level lt 0.05 or level gt 1.5
      echo "op_check failed: pd$pixel at $&level V, outside 0.05 to 1.5 V"
      let op_failures = op_failures + 1
    end
  end

  let level = v(vb)
  let supply = v(vdd)
  if level ge supply
    echo "op_check failed: vb at $&level V, not below vdd"
    let op_failures = op_failures + 1
  end

  let current = -i(vsupply)
  let current_limit = 2 * (1 + check_ratio) * 8 * check_iph
  if current le 0
    echo "op_check failed: supply current $&current A, not drawn from vdd"
    let op_failures = op_failures + 1
  end
  if current ge current_limit
    echo "op_check failed: supply current $&current A, limit $&current_limit A"
    let op_failures = op_failures + 1
  end
end

if op_failures eq 0
  let op_passed = 1
  echo "op_check passed"
end
.endc

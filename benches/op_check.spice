* operating-point check of the photoreceptor testbenches
* a deck prints its figures only when op_passed is 1
.include ../build/benches/sizes.spice
.csparam check_iph={iph}
.csparam check_ratio={mirror_ratio}

* bounds of every pixel's vo, which the read-out's staircase spans as well
.param vo_lowest=0.2 vo_highest=3.1
.csparam check_vo_lowest={vo_lowest} check_vo_highest={vo_highest}

* photocurrent of the whole group, which a deck that lights its pixels unequally sets again
* after this file
.param group_iph={8 * iph}
.csparam check_group_iph={group_iph}

* current of a column load that a read-out deck biases at the operating point, set again by
* that deck
.param readout_current=0
.csparam check_readout_current={readout_current}

.control
op
let op_passed = 0
let op_count = 0
let op_bounds = 21

* ngspice leaves a vector unchanged when its let cannot be evaluated, and takes the else
* branch of an if that cannot be evaluated. Every bound therefore starts failed and adds
* to op_count only once its comparison has been evaluated, so a missing vector fails.
let op_found = 0
let op_found = length(v(vdd)) eq 1
if op_found eq 0
  echo "op_check failed: no operating point"
end

* pixel levels
foreach pixel 0 1 2 3 4 5 6 7
  let op_bound = 0
  let op_bound = v(vo$pixel) ge check_vo_lowest and v(vo$pixel) le check_vo_highest
  let op_count = op_count + op_bound
  let op_known = 0
  let op_known = length(v(vo$pixel)) eq 1
  if op_found and op_known eq 0
    echo "op_check failed: no vo$pixel in the operating point"
  end
  if op_known and op_bound eq 0
    let op_level = v(vo$pixel)
    echo "op_check failed: vo$pixel at $&op_level V, outside $&check_vo_lowest to $&check_vo_highest V"
  end

  let op_bound = 0
  let op_bound = v(pd$pixel) ge 0.05 and v(pd$pixel) le 1.5
  let op_count = op_count + op_bound
  let op_known = 0
  let op_known = length(v(pd$pixel)) eq 1
  if op_found and op_known eq 0
    echo "op_check failed: no pd$pixel in the operating point"
  end
  if op_known and op_bound eq 0
    let op_level = v(pd$pixel)
    echo "op_check failed: pd$pixel at $&op_level V, outside 0.05 to 1.5 V"
  end
end

* bias
let op_bound = 0
let op_bound = v(vb) lt v(vdd)
let op_count = op_count + op_bound
let op_known = 0
let op_known = length(v(vb)) eq 1
if op_found and op_known eq 0
  echo "op_check failed: no vb in the operating point"
end
if op_found and op_known and op_bound eq 0
  let op_level = v(vb)
  echo "op_check failed: vb at $&op_level V, not below vdd"
end

* supply current
let op_current_limit = 2 * (1 + check_ratio) * check_group_iph + check_readout_current
let op_known = 0
let op_known = length(i(vsupply)) eq 1
if op_found and op_known eq 0
  echo "op_check failed: no supply current in the operating point"
end
unlet op_current
let op_current = -i(vsupply)

let op_bound = 0
let op_bound = op_current gt 0
let op_count = op_count + op_bound
if op_known and op_bound eq 0
  echo "op_check failed: supply current $&op_current A, not drawn from vdd"
end

let op_bound = 0
let op_bound = op_current lt op_current_limit
let op_count = op_count + op_bound
if op_known and op_bound eq 0
  echo "op_check failed: supply current $&op_current A, limit $&op_current_limit A"
end

* element well, whose diode is missing when a side is zero
* ngspice reads a garbled size such as 24.1q as 24.1 m, hence the bound of 1 mm
let op_bound = 0
let op_bound = check_well_w gt 0 and check_well_w lt 1e-3
let op_count = op_count + op_bound
if op_bound eq 0
  echo "op_check failed: element well width $&check_well_w m, outside 0 to 1 mm"
end

let op_bound = 0
let op_bound = check_well_l gt 0 and check_well_l lt 1e-3
let op_count = op_count + op_bound
if op_bound eq 0
  echo "op_check failed: element well length $&check_well_l m, outside 0 to 1 mm"
end

if op_count eq op_bounds
  let op_passed = 1
  echo "op_check passed"
else
  echo "op_check failed: $&op_count of $&op_bounds bounds passed"
end
.endc

scanner cosimulation, one scan of the eight select lines and the park line

.include scanner.spice

.option gmin=1e-15 abstol=1e-15 chgtol=1e-17

.param vdd=3.3 load=50f

Vscanner scan_vdd 0 {vdd}
Xscanner clock reset start sel_n0 sel_n1 sel_n2 sel_n3 sel_n4 sel_n5 sel_n6 sel_n7 park_n scan_vdd scanner

* clock, reset and start
Vclock clock 0 pulse(0 {vdd} 50n 1n 1n 49n 100n)
Vreset reset 0 pwl(0 {vdd} 150n {vdd} 151n 0)
Vstart start 0 pwl(0 0 200n 0 201n {vdd} 300n {vdd} 301n 0)

* stand-in output loads
Cload0 sel_n0 0 {load}
Cload1 sel_n1 0 {load}
Cload2 sel_n2 0 {load}
Cload3 sel_n3 0 {load}
Cload4 sel_n4 0 {load}
Cload5 sel_n5 0 {load}
Cload6 sel_n6 0 {load}
Cload7 sel_n7 0 {load}
Cload_park park_n 0 {load}

.control
tran 0.1n 1400n

* falling edges of the selects
let stage = 0
while stage < 8
  meas tran fall find time when v(sel_n$&stage)=1.65 fall=1
  let fall_ns = fall * 1e9
  echo "fall_ns_$&stage = $&fall_ns"
  let stage = stage + 1
end

* edges of the park line
meas tran park_rise find time when v(park_n)=1.65 rise=1
meas tran park_fall find time when v(park_n)=1.65 fall=1
let park_rise_ns = park_rise * 1e9
let park_fall_ns = park_fall * 1e9
echo "park_rise_ns = $&park_rise_ns"
echo "park_fall_ns = $&park_fall_ns"

* supply over nine edges
meas tran charge integ i(vscanner) from=245n to=1145n
let power_uw = -charge * mean(v(scan_vdd)) / 900n * 1e6
echo "power_uw = $&power_uw"

* the same from the charge of every rising line within 25 ns of each edge, as benches/scan.sp
* measures its power
let drawn = 0
let edge = 0
while edge < 9
  let from = 225n + edge * 100n
  let until = 275n + edge * 100n
  foreach line 0 1 2 3 4 5 6 7 _park _clock
    meas tran line_charge integ i(v.xscanner.vload$line) from=$&from to=$&until
    if line_charge > 0
      let drawn = drawn + line_charge
    end
  end
  let edge = edge + 1
end
let line_power_uw = drawn * mean(v(scan_vdd)) / 900n * 1e6
echo "line_power_uw = $&line_power_uw"

set wr_singlescale
set wr_vecnames
wrdata scanner_cosim.txt v(clock) v(reset) v(start) v(sel_n0) v(sel_n1) v(sel_n2) v(sel_n3) v(sel_n4) v(sel_n5) v(sel_n6) v(sel_n7)
+ v(park_n)

* the stage whose select is low in the middle of each cycle, -1 for none and 8 for more than one,
* and whether the park line is low there
linearize v(sel_n0) v(sel_n1) v(sel_n2) v(sel_n3) v(sel_n4) v(sel_n5) v(sel_n6) v(sel_n7) v(park_n)
let slot = 0
while slot < 12
  let index = 1000 * slot + 1000
  let selected = -1
  let stage = 0
  while stage < 8
    let level = v(sel_n$&stage)[$&index]
    if level < 1.65
      if selected = -1
        let selected = stage
      else
        let selected = 8
      end
    end
    let stage = stage + 1
  end
  echo "selected_$&slot = $&selected"
  let parked = 0
  let level = v(park_n)[$&index]
  if level < 1.65
    let parked = 1
  end
  echo "parked_$&slot = $&parked"
  let slot = slot + 1
end
.endc

.end

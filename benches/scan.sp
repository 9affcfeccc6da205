photoreceptor column, eight pixels under unequal light scanned onto the column, then the pattern reversed and scanned again

.option gmin=1e-15 abstol=1e-15 chgtol=1e-17

* defaults for a run by hand; the corner's values come after them
.param vdd=3.3 cpd=1e-13 csample=100f col_bias=2.4 col_park=1 dwell=1u wait=1u

* the largest time step is the dwell over step_division
.param step_division=50

* eight photocurrents from 10 pA to 10 nA, 1000^(1/7) apart
.param level0=10p level1=26.83p level2=71.97p level3=193.1p
.param level4=517.9p level5=1.3895n level6=3.728n level7=10n

* op_check reads iph, and the group's current is the sum of the eight
.param iph=1n

Vsupply vdd 0 {vdd}
Vcol_bias col_bias 0 {col_bias}
Vcol_park col_park 0 {col_park}
Xdut pd0 pd1 pd2 pd3 pd4 pd5 pd6 pd7 vo0 vo1 vo2 vo3 vo4 vo5 vo6 vo7 vb col col_bias col_park
+ gate0 gate1 gate2 gate3 gate4 gate5 gate6 gate7 park_gate vdd 0 photoreceptor_column
Csample col 0 {csample}

* photodiodes in a scrambled order, which the control block reverses for the second scan
Iph0 pd0 0 {level3}
Iph1 pd1 0 {level6}
Iph2 pd2 0 {level0}
Iph3 pd3 0 {level5}
Iph4 pd4 0 {level1}
Iph5 pd5 0 {level7}
Iph6 pd6 0 {level2}
Iph7 pd7 0 {level4}
Cpd0 pd0 0 {cpd}
Cpd1 pd1 0 {cpd}
Cpd2 pd2 0 {cpd}
Cpd3 pd3 0 {cpd}
Cpd4 pd4 0 {cpd}
Cpd5 pd5 0 {cpd}
Cpd6 pd6 0 {cpd}
Cpd7 pd7 0 {cpd}

.include column_paths.spice

* scanner on its own supply, so that its power is read alone
.include scanner.spice
Vscanner scanner_vdd 0 {vdd}
Xscanner clock reset start sel_n0 sel_n1 sel_n2 sel_n3 sel_n4 sel_n5 sel_n6 sel_n7 park_n scanner_vdd
+ scanner

* clock edges at every whole dwell, reset over the first half dwell, and the selects held
* off until half a dwell after the first edge
.param flush_end={1.5 * dwell}
.param begin={ceil((flush_end + wait) / dwell) * dwell}
.param end={begin + 9 * dwell}
Vclock clock 0 pulse(0 {vdd} {dwell} 1n 1n {dwell / 2 - 1n} {dwell})
Vreset reset 0 pwl(0 {vdd} {dwell / 2} {vdd} {dwell / 2 + 1n} 0)

* start over the edge at begin is the scan
Vstart start 0 pwl(0 0 {begin - dwell / 2} 0 {begin - dwell / 2 + 1n} {vdd} {begin + dwell / 2} {vdd}
+ {begin + dwell / 2 + 1n} 0)

* The selects are held off from vdd, and the park select on, until the reset has cleared
* the register, so that neither operating point depends on the state in which the scanner's
* model starts. Through the scan the hold switches are open and the pass switches closed,
* and the scanner carries the select load itself.
.model scan_switch sw vt=0.5 vh=0.1 ron=1 roff=1e21
Vhold hold 0 pwl(0 1 {flush_end} 1 {flush_end + 1n} 0)
Vpass pass 0 pwl(0 0 {flush_end} 0 {flush_end + 1n} 1)
Shold0 vdd gate0 hold 0 scan_switch
Shold1 vdd gate1 hold 0 scan_switch
Shold2 vdd gate2 hold 0 scan_switch
Shold3 vdd gate3 hold 0 scan_switch
Shold4 vdd gate4 hold 0 scan_switch
Shold5 vdd gate5 hold 0 scan_switch
Shold6 vdd gate6 hold 0 scan_switch
Shold7 vdd gate7 hold 0 scan_switch
Shold_park park_gate 0 hold 0 scan_switch
Spass0 sel_n0 gate0 pass 0 scan_switch
Spass1 sel_n1 gate1 pass 0 scan_switch
Spass2 sel_n2 gate2 pass 0 scan_switch
Spass3 sel_n3 gate3 pass 0 scan_switch
Spass4 sel_n4 gate4 pass 0 scan_switch
Spass5 sel_n5 gate5 pass 0 scan_switch
Spass6 sel_n6 gate6 pass 0 scan_switch
Spass7 sel_n7 gate7 pass 0 scan_switch
Spass_park park_n park_gate pass 0 scan_switch

* spare follower, select and load of the column's sizes on a supply of their own, the
* follower's gate stepped over the bounds of vo
.subckt column_spare vo col col_bias vdd vss
Xfollower vss vo source vdd sg13_hv_pmos w={follower_w * 1u} l={follower_l * 1u} ng=1
Xselect source vss col vdd sg13_hv_pmos w={select_w * 1u} l={select_l * 1u} ng=1
Xload col col_bias vdd vdd sg13_hv_pmos w={column_load_w * 1u} l={column_load_l * 1u} ng=1
.ends column_spare
Vspare_supply spare_vdd 0 {vdd}
Xspare spare_vo spare_col col_bias spare_vdd 0 column_spare
Cspare spare_col 0 {csample}
* the staircase spans the bounds of vo in op_check.spice
.param stair_start={vo_lowest} stair_step=0.1 stair_time={dwell / 3}
.param stairs={floor((vo_highest - vo_lowest) / stair_step + 0.5) + 1}
Vspare spare_vo 0 pwl(0 {stair_start} 1 {stair_start})

.csparam scan_dwell={dwell}
.csparam largest_step_division={step_division}
.csparam sample_margin=0.01
.csparam scan_begin={begin}
.csparam scan_end={end}
.csparam scan_vdd={vdd}
.csparam stair_start={stair_start}
.csparam stair_step={stair_step}
.csparam stair_count={stairs}
.csparam stair_time={stair_time}
.csparam scan_level0={level0} scan_level1={level1} scan_level2={level2} scan_level3={level3}
.csparam scan_level4={level4} scan_level5={level5} scan_level6={level6} scan_level7={level7}

.include op_check.spice
.param group_iph={level0 + level1 + level2 + level3 + level4 + level5 + level6 + level7}

* the parked column draws the load current, under 1 uA at col_bias = 2.4 V at every corner
.param readout_current=1u

.control
* benches/scan_figures.py reads the files that this block writes
if op_passed
  set wr_singlescale
  set wr_vecnames

  * the park level is the mean of the eight outputs, so that col idles near the levels it reads
  let park_level = (v(vo0) + v(vo1) + v(vo2) + v(vo3) + v(vo4) + v(vo5) + v(vo6) + v(vo7)) / 8
  alter vcol_park dc = $&park_level
  echo "scan: col_park at $&park_level V"
  let half = scan_vdd / 2
  let largest_step = scan_dwell / largest_step_division
  set largest_step = $&largest_step
  set stop = $&scan_end
  set half = $&half
  set begin = $&scan_begin
  set end = $&scan_end

  * the staircase on the spare's gate, one level every stair_time from the start
  let stair = 0
  set stairs = ( )
  while stair lt stair_count
    let level = stair_start + stair * stair_step
    let from = stair * stair_time + 2n
    let until = (stair + 1) * stair_time
    set stairs = ( $stairs $&from $&level $&until $&level )
    let stair = stair + 1
  end
  alter @vspare[pwl] = [ 0 $&stair_start $stairs ]

  echo "pattern waveform begin end vdd" > scans.txt
  echo "pattern pixel iph vo select_time sample_time sample" > samples.txt
  echo "vo col" > transfer.txt
  echo "pattern edge line charge" > charges.txt

  * pixel k lights with order[k], and with order[7 - k] in the reversed scan
  foreach pattern forward reversed
    strcmp forward $pattern forward
    compose order values 3 6 0 5 1 7 2 4
    let pixel = 0
    while pixel lt 8
      if $forward eq 0
        let position = order[pixel]
      else
        let position = order[7 - pixel]
      end
      set position = $&position
      set pixel = $&pixel
      let current = scan_level$position
      set current = $&current
      alter @iph{$pixel}[dc] = $current
      let pixel = pixel + 1
    end
    tran $largest_step $stop 0 $largest_step

    * each pixel's own vo as the scan begins, its select edge and its sample one margin
    * before the next clock edge
    foreach pixel 0 1 2 3 4 5 6 7
      meas tran vo_before find v(vo$pixel) at=$begin
      meas tran selected when v(sel_n$pixel)=$half fall=1 from=$begin
      let sample_time = scan_begin + ($pixel + 1.0 - sample_margin) * scan_dwell
      set sample_time = $&sample_time
      meas tran sample find v(col) at=$sample_time
      let current = @iph{$pixel}[dc]
      if vo_before ge check_vo_lowest and vo_before le check_vo_highest
        echo "$pattern $pixel $&current $&vo_before $&selected $sample_time $&sample" >> samples.txt
      else
        echo "scan: vo$pixel at $&vo_before V before the $pattern scan, outside $&check_vo_lowest to $&check_vo_highest V"
      end
    end

    * scanner supply, from the charge of each output line and the register load over each clock
    * edge, a quarter dwell either side. The supply source's own current keeps the positive half
    * of the lines' numerical ringing and so depends on the time step.
    let edge = 0
    while edge lt 9
      let from = scan_begin + (edge - 0.25) * scan_dwell
      let until = scan_begin + (edge + 0.25) * scan_dwell
      set from = $&from
      set until = $&until
      set edge = $&edge
      foreach line 0 1 2 3 4 5 6 7 _park _clock
        meas tran line_charge integ i(v.xscanner.vload$line) from=$from to=$until
        echo "$pattern $edge vload$line $&line_charge" >> charges.txt
      end
      let edge = edge + 1
    end
    echo "$pattern scan_{$pattern}.txt $begin $end $&scan_vdd" >> scans.txt
    wrdata scan_{$pattern}.txt v(col) v(vo0) v(vo1) v(vo2) v(vo3) v(vo4) v(vo5) v(vo6) v(vo7)

    if $forward eq 0
      let stair = 0
      while stair lt stair_count
        let level = stair_start + stair * stair_step
        let read_time = (stair + 1.0 - sample_margin) * stair_time
        set read_time = $&read_time
        meas tran spare find v(spare_col) at=$read_time
        echo "$&level $&spare" >> transfer.txt
        let stair = stair + 1
      end
    end
  end
end
.endc

.end

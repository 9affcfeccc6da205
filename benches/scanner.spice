* signoff puts the project's root in place of $ROOT, and a run by hand needs the same edit

.model scanner_logic d_cosim simulation="$ROOT/build/scanner/scanner.so" delay=1n
.model scanner_input adc_bridge in_low=1.65 in_high=1.65 rise_delay=1n fall_delay=1n
.model scanner_select dac_bridge out_low=3.3 out_high=0 t_rise=0.5n t_fall=0.5n
.model scanner_output dac_bridge out_low=0 out_high=3.3 t_rise=0.5n t_fall=0.5n

.subckt scanner clock reset start sel_n0 sel_n1 sel_n2 sel_n3 sel_n4 sel_n5 sel_n6 sel_n7 park_n vdd
+ params: clock_cap=100f

Ainput [clock reset start] [clock_logic reset_logic start_logic] scanner_input

* the library reports the selects active high and park_n as it is, and the shim reports a vector
* most significant bit first
Alogic [clock_logic reset_logic start_logic]
+ [select7 select6 select5 select4 select3 select2 select1 select0 park_logic] scanner_logic

Aselect [select0 select1 select2 select3 select4 select5 select6 select7]
+ [level0 level1 level2 level3 level4 level5 level6 level7] scanner_select
Apark [park_logic] [level_park] scanner_output
Aclock [clock_logic] [clock_level] scanner_output

* each ramp is smoothed by an RC of 0.5 ns before its buffer, because an ideal ramp into a
* capacitor leaves its current ringing about zero under trapezoidal integration, and the supply
* would count that ringing as charge
Rsmooth0 level0 smooth0 1k
Csmooth0 smooth0 0 0.5p
Ebuffer0 drive0 0 smooth0 0 1
Vload0 drive0 sel_n0 0

Rsmooth1 level1 smooth1 1k
Csmooth1 smooth1 0 0.5p
Ebuffer1 drive1 0 smooth1 0 1
Vload1 drive1 sel_n1 0

Rsmooth2 level2 smooth2 1k
Csmooth2 smooth2 0 0.5p
Ebuffer2 drive2 0 smooth2 0 1
Vload2 drive2 sel_n2 0

Rsmooth3 level3 smooth3 1k
Csmooth3 smooth3 0 0.5p
Ebuffer3 drive3 0 smooth3 0 1
Vload3 drive3 sel_n3 0

Rsmooth4 level4 smooth4 1k
Csmooth4 smooth4 0 0.5p
Ebuffer4 drive4 0 smooth4 0 1
Vload4 drive4 sel_n4 0

Rsmooth5 level5 smooth5 1k
Csmooth5 smooth5 0 0.5p
Ebuffer5 drive5 0 smooth5 0 1
Vload5 drive5 sel_n5 0

Rsmooth6 level6 smooth6 1k
Csmooth6 smooth6 0 0.5p
Ebuffer6 drive6 0 smooth6 0 1
Vload6 drive6 sel_n6 0

Rsmooth7 level7 smooth7 1k
Csmooth7 smooth7 0 0.5p
Ebuffer7 drive7 0 smooth7 0 1
Vload7 drive7 sel_n7 0

Rsmooth_park level_park smooth_park 1k
Csmooth_park smooth_park 0 0.5p
Ebuffer_park drive_park 0 smooth_park 0 1
Vload_park drive_park park_n 0

* register clock load
Rsmooth_clock clock_level smooth_clock 1k
Csmooth_clock smooth_clock 0 0.5p
Ebuffer_clock drive_clock 0 smooth_clock 0 1
Vload_clock drive_clock clock_internal 0
Cclock clock_internal 0 {clock_cap}

* supply of rising lines
Bsupply vdd 0 i = max(i(Vload0), 0) + max(i(Vload1), 0) + max(i(Vload2), 0) + max(i(Vload3), 0)
+ + max(i(Vload4), 0) + max(i(Vload5), 0) + max(i(Vload6), 0) + max(i(Vload7), 0)
+ + max(i(Vload_park), 0) + max(i(Vload_clock), 0)

.ends scanner

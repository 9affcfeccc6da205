probe of one pixel stepped under a steady surround, on the schematic at tt and 27 C

* run outside signoff, so the kit's .spiceinit must be in this folder and PDK=ihp-sg13g2 set

.lib cornerMOShv.lib mos_tt
.lib cornerCAP.lib cap_typ
.lib cornerDIO.lib dio_tt
.include ../../build/netlist/photoreceptor_group.spice
.option gmin=1e-15 abstol=1e-15 chgtol=1e-17
.temp 27

.param vdd=3.3 cpd=1e-13 iph=100p others=5 contrast=1.5
.param tau={cpd * 0.025852 / iph}

Vsupply vdd 0 {vdd}
* group with every select off
Xdut pd0 pd1 pd2 pd3 pd4 pd5 pd6 pd7 vo0 vo1 vo2 vo3 vo4 vo5 vo6 vo7 vb 0 vdd vdd vdd vdd vdd vdd vdd vdd vdd 0 photoreceptor_group

* pixel 0 steps, surround steady
Iph0 pd0 0 pwl(0 {iph} {10 * tau} {iph} {10 * tau + 1e-3 * tau} {contrast * iph})
Iph1 pd1 0 {others * iph}
Iph2 pd2 0 {others * iph}
Iph3 pd3 0 {others * iph}
Iph4 pd4 0 {others * iph}
Iph5 pd5 0 {others * iph}
Iph6 pd6 0 {others * iph}
Iph7 pd7 0 {others * iph}
Cpd0 pd0 0 {cpd}
Cpd1 pd1 0 {cpd}
Cpd2 pd2 0 {cpd}
Cpd3 pd3 0 {cpd}
Cpd4 pd4 0 {cpd}
Cpd5 pd5 0 {cpd}
Cpd6 pd6 0 {cpd}
Cpd7 pd7 0 {cpd}

* dc paths and well diodes
.include ../dc_path.spice
.include ../well_diodes.spice

.control
foreach surround 1 5 10
  alterparam others = $surround
  reset
  tran 2.6e-8 2.86e-3
  * vsettle at 100 tau_p after the step, tau_p = 25.85 us at 100 pA
  meas tran before find v(vo0) at=2.5e-4
  meas tran vsettle find v(vo0) at=2.8435e-3
  meas tran peak max v(vo0) from=2.585e-4 to=2.86e-3
  let overshoot = (peak - vsettle) / (vsettle - before)
  echo "probe others = $surround: before $&before V, vsettle $&vsettle V, peak $&peak V, overshoot $&overshoot"
end
.endc

.end

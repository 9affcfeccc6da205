v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {photodiodes, one current source and 100 fF on each pd input} -1100 -520 0 0 0.3 0.3 {}
T {pixel 0 is stepped up by 1.5 at 100 us} -1100 -490 0 0 0.25 0.25 {}
T {vb is the group's shared bias node, brought out for probing only} -460 30 0 0 0.25 0.25 {}
T {every sel_n is on vdd, so no pixel is selected, and col is tied to vss} 180 30 0 0 0.25 0.25 {}
T {views must be on XSCHEM_USER_LIBRARY_PATH, and make netlists must have run} -1100 140 0 0 0.25 0.25 {}
T {the benches' dc paths let ngspice find the operating point, and open 1 ns into the transient} -1100 170 0 0 0.25 0.25 {}
N -1100 -430 -1040 -430 {
lab=pd0}
N -960 -430 -900 -430 {
lab=pd1}
N -820 -430 -760 -430 {
lab=pd2}
N -680 -430 -620 -430 {
lab=pd3}
N -540 -430 -480 -430 {
lab=pd4}
N -400 -430 -340 -430 {
lab=pd5}
N -260 -430 -200 -430 {
lab=pd6}
N -120 -430 -60 -430 {
lab=pd7}
C {photoreceptor_group.sym} 0 0 0 0 {name=xdut}
C {devices/lab_pin.sym} -140 -160 0 0 {name=l_pd0 lab=pd0}
C {devices/lab_pin.sym} -140 -140 0 0 {name=l_pd1 lab=pd1}
C {devices/lab_pin.sym} -140 -120 0 0 {name=l_pd2 lab=pd2}
C {devices/lab_pin.sym} -140 -100 0 0 {name=l_pd3 lab=pd3}
C {devices/lab_pin.sym} -140 -80 0 0 {name=l_pd4 lab=pd4}
C {devices/lab_pin.sym} -140 -60 0 0 {name=l_pd5 lab=pd5}
C {devices/lab_pin.sym} -140 -40 0 0 {name=l_pd6 lab=pd6}
C {devices/lab_pin.sym} -140 -20 0 0 {name=l_pd7 lab=pd7}
C {devices/lab_pin.sym} 140 -160 0 1 {name=l_vo0 lab=vo0}
C {devices/lab_pin.sym} 140 -140 0 1 {name=l_vo1 lab=vo1}
C {devices/lab_pin.sym} 140 -120 0 1 {name=l_vo2 lab=vo2}
C {devices/lab_pin.sym} 140 -100 0 1 {name=l_vo3 lab=vo3}
C {devices/lab_pin.sym} 140 -80 0 1 {name=l_vo4 lab=vo4}
C {devices/lab_pin.sym} 140 -60 0 1 {name=l_vo5 lab=vo5}
C {devices/lab_pin.sym} 140 -40 0 1 {name=l_vo6 lab=vo6}
C {devices/lab_pin.sym} 140 -20 0 1 {name=l_vo7 lab=vo7}
C {devices/lab_pin.sym} -140 40 0 0 {name=l_vb lab=vb}
C {devices/lab_pin.sym} 140 40 0 1 {name=l_col lab=vss}
C {devices/lab_pin.sym} -140 80 0 0 {name=l_sel0 lab=vdd}
C {devices/lab_pin.sym} -140 100 0 0 {name=l_sel1 lab=vdd}
C {devices/lab_pin.sym} -140 120 0 0 {name=l_sel2 lab=vdd}
C {devices/lab_pin.sym} -140 140 0 0 {name=l_sel3 lab=vdd}
C {devices/lab_pin.sym} -140 160 0 0 {name=l_sel4 lab=vdd}
C {devices/lab_pin.sym} -140 180 0 0 {name=l_sel5 lab=vdd}
C {devices/lab_pin.sym} -140 200 0 0 {name=l_sel6 lab=vdd}
C {devices/lab_pin.sym} -140 220 0 0 {name=l_sel7 lab=vdd}
C {devices/lab_pin.sym} 0 -220 0 0 {name=l_vdd lab=vdd}
C {devices/lab_pin.sym} 0 280 0 0 {name=l_vss lab=vss}
C {devices/isource.sym} -1100 -400 0 0 {name=Iph0 value="dc \{iph\} pulse(\{iph\} \{1.5 * iph\} 100u 1u 1u 1 2)"}
C {devices/capa.sym} -1040 -400 0 0 {name=Cpd0 m=1 value=100f}
C {devices/lab_pin.sym} -1100 -430 0 0 {name=l_d0 lab=pd0}
C {devices/gnd.sym} -1100 -370 0 0 {name=l_i0 lab=GND}
C {devices/gnd.sym} -1040 -370 0 0 {name=l_c0 lab=GND}
C {devices/isource.sym} -960 -400 0 0 {name=Iph1 value="dc \{iph\}"}
C {devices/capa.sym} -900 -400 0 0 {name=Cpd1 m=1 value=100f}
C {devices/lab_pin.sym} -960 -430 0 0 {name=l_d1 lab=pd1}
C {devices/gnd.sym} -960 -370 0 0 {name=l_i1 lab=GND}
C {devices/gnd.sym} -900 -370 0 0 {name=l_c1 lab=GND}
C {devices/isource.sym} -820 -400 0 0 {name=Iph2 value="dc \{iph\}"}
C {devices/capa.sym} -760 -400 0 0 {name=Cpd2 m=1 value=100f}
C {devices/lab_pin.sym} -820 -430 0 0 {name=l_d2 lab=pd2}
C {devices/gnd.sym} -820 -370 0 0 {name=l_i2 lab=GND}
C {devices/gnd.sym} -760 -370 0 0 {name=l_c2 lab=GND}
C {devices/isource.sym} -680 -400 0 0 {name=Iph3 value="dc \{iph\}"}
C {devices/capa.sym} -620 -400 0 0 {name=Cpd3 m=1 value=100f}
C {devices/lab_pin.sym} -680 -430 0 0 {name=l_d3 lab=pd3}
C {devices/gnd.sym} -680 -370 0 0 {name=l_i3 lab=GND}
C {devices/gnd.sym} -620 -370 0 0 {name=l_c3 lab=GND}
C {devices/isource.sym} -540 -400 0 0 {name=Iph4 value="dc \{iph\}"}
C {devices/capa.sym} -480 -400 0 0 {name=Cpd4 m=1 value=100f}
C {devices/lab_pin.sym} -540 -430 0 0 {name=l_d4 lab=pd4}
C {devices/gnd.sym} -540 -370 0 0 {name=l_i4 lab=GND}
C {devices/gnd.sym} -480 -370 0 0 {name=l_c4 lab=GND}
C {devices/isource.sym} -400 -400 0 0 {name=Iph5 value="dc \{iph\}"}
C {devices/capa.sym} -340 -400 0 0 {name=Cpd5 m=1 value=100f}
C {devices/lab_pin.sym} -400 -430 0 0 {name=l_d5 lab=pd5}
C {devices/gnd.sym} -400 -370 0 0 {name=l_i5 lab=GND}
C {devices/gnd.sym} -340 -370 0 0 {name=l_c5 lab=GND}
C {devices/isource.sym} -260 -400 0 0 {name=Iph6 value="dc \{iph\}"}
C {devices/capa.sym} -200 -400 0 0 {name=Cpd6 m=1 value=100f}
C {devices/lab_pin.sym} -260 -430 0 0 {name=l_d6 lab=pd6}
C {devices/gnd.sym} -260 -370 0 0 {name=l_i6 lab=GND}
C {devices/gnd.sym} -200 -370 0 0 {name=l_c6 lab=GND}
C {devices/isource.sym} -120 -400 0 0 {name=Iph7 value="dc \{iph\}"}
C {devices/capa.sym} -60 -400 0 0 {name=Cpd7 m=1 value=100f}
C {devices/lab_pin.sym} -120 -430 0 0 {name=l_d7 lab=pd7}
C {devices/gnd.sym} -120 -370 0 0 {name=l_i7 lab=GND}
C {devices/gnd.sym} -60 -370 0 0 {name=l_c7 lab=GND}
C {devices/vsource.sym} 400 -400 0 0 {name=Vdd value=3.3 savecurrent=false}
C {devices/lab_pin.sym} 400 -430 0 0 {name=l_supply lab=vdd}
C {devices/gnd.sym} 400 -370 0 0 {name=l_g1 lab=GND}
C {devices/vsource.sym} 520 -400 0 0 {name=Vss value=0 savecurrent=false}
C {devices/lab_pin.sym} 520 -430 0 0 {name=l_ground lab=vss}
C {devices/gnd.sym} 520 -370 0 0 {name=l_g2 lab=GND}
C {devices/code_shown.sym} -1100 200 0 0 {name=MODELS only_toplevel=true
format="tcleval( @value )"
value="
.lib $::MODELS_NGSPICE/cornerMOShv.lib mos_tt
.lib $::MODELS_NGSPICE/cornerCAP.lib cap_typ
"}
C {devices/code_shown.sym} -600 200 0 0 {name=NGSPICE only_toplevel=true
format="tcleval( @value )"
value="
.include [file normalize [xschem get current_dirname]/../benches/dc_path.spice]
.param iph=1n
.option gmin=1e-15 abstol=1e-15 chgtol=1e-17
.control
save all
op
print v(vb) v(pd0) v(vo0) i(vdd)
tran 0.2u 300u
write photoreceptor_group_tb.raw
.endc
"}

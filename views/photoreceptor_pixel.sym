v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @@pd @@vo @@vb @@col @@sel_n @@vdd @@vss @symname"
template="name=x1"
spice_sym_def="tcleval(.include [file normalize [file dirname [abs_sym_path photoreceptor_pixel.sym]]/../build/netlist/photoreceptor_pixel.spice])"
}
V {}
S {}
E {}
L 4 -60 -60 60 -60 {}
L 4 60 -60 60 60 {}
L 4 60 60 -60 60 {}
L 4 -60 60 -60 -60 {}
L 4 -80 -20 -60 -20 {}
L 4 60 0 80 0 {}
L 4 -80 20 -60 20 {}
L 4 60 20 80 20 {}
L 4 -80 40 -60 40 {}
L 4 0 -80 0 -60 {}
L 4 0 60 0 80 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=pd dir=inout}
B 5 77.5 -2.5 82.5 2.5 {name=vo dir=out}
B 5 -82.5 17.5 -77.5 22.5 {name=vb dir=inout}
B 5 77.5 17.5 82.5 22.5 {name=col dir=inout}
B 5 -82.5 37.5 -77.5 42.5 {name=sel_n dir=inout}
B 5 -2.5 -82.5 2.5 -77.5 {name=vdd dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=vss dir=inout}
T {pd} -55 -26 0 0 0.2 0.2 {}
T {vo} 55 -6 0 1 0.2 0.2 {}
T {vb} -55 14 0 0 0.2 0.2 {}
T {col} 55 14 0 1 0.2 0.2 {}
T {sel_n} -55 34 0 0 0.2 0.2 {}
T {vdd} -9 -56 0 0 0.2 0.2 {}
T {vss} -9 44 0 0 0.2 0.2 {}
T {@name} -60 -78 0 0 0.2 0.2 {}
T {@symname} -60 64 0 0 0.2 0.2 {}

v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @@pd0 @@pd1 @@pd2 @@pd3 @@pd4 @@pd5 @@pd6 @@pd7 @@vo0 @@vo1 @@vo2 @@vo3 @@vo4 @@vo5 @@vo6 @@vo7 @@vb @@col @@sel_n0 @@sel_n1 @@sel_n2 @@sel_n3 @@sel_n4 @@sel_n5 @@sel_n6 @@sel_n7 @@vdd @@vss @symname"
template="name=x1"
spice_sym_def="tcleval(.include [file normalize [file dirname [abs_sym_path photoreceptor_group.sym]]/../build/netlist/photoreceptor_group.spice])"
}
V {}
S {}
E {}
L 4 -120 -200 120 -200 {}
L 4 120 -200 120 260 {}
L 4 120 260 -120 260 {}
L 4 -120 260 -120 -200 {}
L 4 -140 -160 -120 -160 {}
L 4 -140 -140 -120 -140 {}
L 4 -140 -120 -120 -120 {}
L 4 -140 -100 -120 -100 {}
L 4 -140 -80 -120 -80 {}
L 4 -140 -60 -120 -60 {}
L 4 -140 -40 -120 -40 {}
L 4 -140 -20 -120 -20 {}
L 4 120 -160 140 -160 {}
L 4 120 -140 140 -140 {}
L 4 120 -120 140 -120 {}
L 4 120 -100 140 -100 {}
L 4 120 -80 140 -80 {}
L 4 120 -60 140 -60 {}
L 4 120 -40 140 -40 {}
L 4 120 -20 140 -20 {}
L 4 -140 40 -120 40 {}
L 4 120 40 140 40 {}
L 4 -140 80 -120 80 {}
L 4 -140 100 -120 100 {}
L 4 -140 120 -120 120 {}
L 4 -140 140 -120 140 {}
L 4 -140 160 -120 160 {}
L 4 -140 180 -120 180 {}
L 4 -140 200 -120 200 {}
L 4 -140 220 -120 220 {}
L 4 0 -220 0 -200 {}
L 4 0 260 0 280 {}
B 5 -142.5 -162.5 -137.5 -157.5 {name=pd0 dir=inout}
B 5 -142.5 -142.5 -137.5 -137.5 {name=pd1 dir=inout}
B 5 -142.5 -122.5 -137.5 -117.5 {name=pd2 dir=inout}
B 5 -142.5 -102.5 -137.5 -97.5 {name=pd3 dir=inout}
B 5 -142.5 -82.5 -137.5 -77.5 {name=pd4 dir=inout}
B 5 -142.5 -62.5 -137.5 -57.5 {name=pd5 dir=inout}
B 5 -142.5 -42.5 -137.5 -37.5 {name=pd6 dir=inout}
B 5 -142.5 -22.5 -137.5 -17.5 {name=pd7 dir=inout}
B 5 137.5 -162.5 142.5 -157.5 {name=vo0 dir=out}
B 5 137.5 -142.5 142.5 -137.5 {name=vo1 dir=out}
B 5 137.5 -122.5 142.5 -117.5 {name=vo2 dir=out}
B 5 137.5 -102.5 142.5 -97.5 {name=vo3 dir=out}
B 5 137.5 -82.5 142.5 -77.5 {name=vo4 dir=out}
B 5 137.5 -62.5 142.5 -57.5 {name=vo5 dir=out}
B 5 137.5 -42.5 142.5 -37.5 {name=vo6 dir=out}
B 5 137.5 -22.5 142.5 -17.5 {name=vo7 dir=out}
B 5 -142.5 37.5 -137.5 42.5 {name=vb dir=inout}
B 5 137.5 37.5 142.5 42.5 {name=col dir=inout}
B 5 -142.5 77.5 -137.5 82.5 {name=sel_n0 dir=inout}
B 5 -142.5 97.5 -137.5 102.5 {name=sel_n1 dir=inout}
B 5 -142.5 117.5 -137.5 122.5 {name=sel_n2 dir=inout}
B 5 -142.5 137.5 -137.5 142.5 {name=sel_n3 dir=inout}
B 5 -142.5 157.5 -137.5 162.5 {name=sel_n4 dir=inout}
B 5 -142.5 177.5 -137.5 182.5 {name=sel_n5 dir=inout}
B 5 -142.5 197.5 -137.5 202.5 {name=sel_n6 dir=inout}
B 5 -142.5 217.5 -137.5 222.5 {name=sel_n7 dir=inout}
B 5 -2.5 -222.5 2.5 -217.5 {name=vdd dir=inout}
B 5 -2.5 277.5 2.5 282.5 {name=vss dir=inout}
T {pd0} -115 -166 0 0 0.2 0.2 {}
T {pd1} -115 -146 0 0 0.2 0.2 {}
T {pd2} -115 -126 0 0 0.2 0.2 {}
T {pd3} -115 -106 0 0 0.2 0.2 {}
T {pd4} -115 -86 0 0 0.2 0.2 {}
T {pd5} -115 -66 0 0 0.2 0.2 {}
T {pd6} -115 -46 0 0 0.2 0.2 {}
T {pd7} -115 -26 0 0 0.2 0.2 {}
T {vo0} 115 -166 0 1 0.2 0.2 {}
T {vo1} 115 -146 0 1 0.2 0.2 {}
T {vo2} 115 -126 0 1 0.2 0.2 {}
T {vo3} 115 -106 0 1 0.2 0.2 {}
T {vo4} 115 -86 0 1 0.2 0.2 {}
T {vo5} 115 -66 0 1 0.2 0.2 {}
T {vo6} 115 -46 0 1 0.2 0.2 {}
T {vo7} 115 -26 0 1 0.2 0.2 {}
T {vb} -115 34 0 0 0.2 0.2 {}
T {col} 115 34 0 1 0.2 0.2 {}
T {sel_n0} -115 74 0 0 0.2 0.2 {}
T {sel_n1} -115 94 0 0 0.2 0.2 {}
T {sel_n2} -115 114 0 0 0.2 0.2 {}
T {sel_n3} -115 134 0 0 0.2 0.2 {}
T {sel_n4} -115 154 0 0 0.2 0.2 {}
T {sel_n5} -115 174 0 0 0.2 0.2 {}
T {sel_n6} -115 194 0 0 0.2 0.2 {}
T {sel_n7} -115 214 0 0 0.2 0.2 {}
T {vdd} -9 -196 0 0 0.2 0.2 {}
T {vss} -9 244 0 0 0.2 0.2 {}
T {@name} -120 -218 0 0 0.2 0.2 {}
T {@symname} -120 264 0 0 0.2 0.2 {}

v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -20 80 -20 {}
L 4 80 -20 80 200 {}
L 4 80 200 -80 200 {}
L 4 -80 200 -80 -20 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=inp dir=in}
L 7 -100 0 -80 0 {}
T {inp} -75 -6 0 0 0.2 0.2 {}
B 5 -102.5 17.5 -97.5 22.5 {name=inn dir=in}
L 7 -100 20 -80 20 {}
T {inn} -75 14 0 0 0.2 0.2 {}
B 5 -102.5 37.5 -97.5 42.5 {name=refp dir=in}
L 7 -100 40 -80 40 {}
T {refp} -75 34 0 0 0.2 0.2 {}
B 5 -102.5 57.5 -97.5 62.5 {name=refn dir=in}
L 7 -100 60 -80 60 {}
T {refn} -75 54 0 0 0.2 0.2 {}
B 5 97.5 -2.5 102.5 2.5 {name=topp dir=inout}
L 7 80 0 100 0 {}
T {topp} 75 -6 0 1 0.2 0.2 {}
B 5 97.5 17.5 102.5 22.5 {name=topn dir=inout}
L 7 80 20 100 20 {}
T {topn} 75 14 0 1 0.2 0.2 {}
B 5 -102.5 77.5 -97.5 82.5 {name=d dir=in}
L 7 -100 80 -80 80 {}
T {d} -75 74 0 0 0.2 0.2 {}
B 5 -102.5 97.5 -97.5 102.5 {name=db dir=in}
L 7 -100 100 -80 100 {}
T {db} -75 94 0 0 0.2 0.2 {}
B 5 -102.5 117.5 -97.5 122.5 {name=p1d dir=in}
L 7 -100 120 -80 120 {}
T {p1d} -75 114 0 0 0.2 0.2 {}
B 5 -102.5 137.5 -97.5 142.5 {name=p1db dir=in}
L 7 -100 140 -80 140 {}
T {p1db} -75 134 0 0 0.2 0.2 {}
B 5 -102.5 157.5 -97.5 162.5 {name=p2d dir=in}
L 7 -100 160 -80 160 {}
T {p2d} -75 154 0 0 0.2 0.2 {}
B 5 -102.5 177.5 -97.5 182.5 {name=p2db dir=in}
L 7 -100 180 -80 180 {}
T {p2db} -75 174 0 0 0.2 0.2 {}
B 5 97.5 37.5 102.5 42.5 {name=vdd dir=inout}
L 7 80 40 100 40 {}
T {vdd} 75 34 0 1 0.2 0.2 {}
B 5 97.5 57.5 102.5 62.5 {name=vss dir=inout}
L 7 80 60 100 60 {}
T {vss} 75 54 0 1 0.2 0.2 {}
T {@symname} -40 -40 0 0 0.25 0.25 {}
T {@name} -40 205 0 0 0.25 0.25 {}

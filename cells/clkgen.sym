v {xschem version=3.4.5 file_version=1.2}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
L 4 -80 -20 80 -20 {}
L 4 -80 300 80 300 {}
L 4 -80 -20 -80 300 {}
L 4 80 -20 80 300 {}
T {@symname} -40 -40 0 0 0.3 0.3 {}
T {@name} 85 -40 0 0 0.2 0.2 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=clk dir=in}
L 4 -100 0 -80 0 {}
T {clk} -75 -6 0 0 0.2 0.2 {}
B 5 -102.5 17.5 -97.5 22.5 {name=cal dir=in}
L 4 -100 20 -80 20 {}
T {cal} -75 14 0 0 0.2 0.2 {}
B 5 97.5 -2.5 102.5 2.5 {name=p1 dir=out}
L 4 100 0 80 0 {}
T {p1} 75 -6 0 1 0.2 0.2 {}
B 5 97.5 17.5 102.5 22.5 {name=p1b dir=out}
L 4 100 20 80 20 {}
T {p1b} 75 14 0 1 0.2 0.2 {}
B 5 97.5 37.5 102.5 42.5 {name=p1d dir=out}
L 4 100 40 80 40 {}
T {p1d} 75 34 0 1 0.2 0.2 {}
B 5 97.5 57.5 102.5 62.5 {name=p1db dir=out}
L 4 100 60 80 60 {}
T {p1db} 75 54 0 1 0.2 0.2 {}
B 5 97.5 77.5 102.5 82.5 {name=p2 dir=out}
L 4 100 80 80 80 {}
T {p2} 75 74 0 1 0.2 0.2 {}
B 5 97.5 97.5 102.5 102.5 {name=p2b dir=out}
L 4 100 100 80 100 {}
T {p2b} 75 94 0 1 0.2 0.2 {}
B 5 97.5 117.5 102.5 122.5 {name=p2d dir=out}
L 4 100 120 80 120 {}
T {p2d} 75 114 0 1 0.2 0.2 {}
B 5 97.5 137.5 102.5 142.5 {name=p2db dir=out}
L 4 100 140 80 140 {}
T {p2db} 75 134 0 1 0.2 0.2 {}
B 5 97.5 157.5 102.5 162.5 {name=pa dir=out}
L 4 100 160 80 160 {}
T {pa} 75 154 0 1 0.2 0.2 {}
B 5 97.5 177.5 102.5 182.5 {name=pab dir=out}
L 4 100 180 80 180 {}
T {pab} 75 174 0 1 0.2 0.2 {}
B 5 97.5 197.5 102.5 202.5 {name=lat dir=out}
L 4 100 200 80 200 {}
T {lat} 75 194 0 1 0.2 0.2 {}
B 5 97.5 217.5 102.5 222.5 {name=calo dir=out}
L 4 100 220 80 220 {}
T {calo} 75 214 0 1 0.2 0.2 {}
B 5 97.5 237.5 102.5 242.5 {name=calob dir=out}
L 4 100 240 80 240 {}
T {calob} 75 234 0 1 0.2 0.2 {}
B 5 97.5 257.5 102.5 262.5 {name=vdd dir=inout}
L 4 100 260 80 260 {}
T {vdd} 75 254 0 1 0.2 0.2 {}
B 5 97.5 277.5 102.5 282.5 {name=vss dir=inout}
L 4 100 280 80 280 {}
T {vss} 75 274 0 1 0.2 0.2 {}

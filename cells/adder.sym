v {xschem version=3.4.5 file_version=1.2}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -160 -20 160 -20 {}
L 4 -160 320 160 320 {}
L 4 -160 -20 -160 320 {}
L 4 160 -20 160 320 {}
T {@symname} -40 -45 0 0 0.3 0.3 {}
T {@name} 120 -45 0 0 0.2 0.2 {}
B 5 -182.5 -2.5 -177.5 2.5 {name=up dir=in}
L 4 -160 0 -180 0 {}
T {up} -155 -4 0 0 0.2 0.2 {}
B 5 -182.5 17.5 -177.5 22.5 {name=un dir=in}
L 4 -160 20 -180 20 {}
T {un} -155 16 0 0 0.2 0.2 {}
B 5 -182.5 37.5 -177.5 42.5 {name=x1p dir=in}
L 4 -160 40 -180 40 {}
T {x1p} -155 36 0 0 0.2 0.2 {}
B 5 -182.5 57.5 -177.5 62.5 {name=x1n dir=in}
L 4 -160 60 -180 60 {}
T {x1n} -155 56 0 0 0.2 0.2 {}
B 5 -182.5 77.5 -177.5 82.5 {name=x2p dir=in}
L 4 -160 80 -180 80 {}
T {x2p} -155 76 0 0 0.2 0.2 {}
B 5 -182.5 97.5 -177.5 102.5 {name=x2n dir=in}
L 4 -160 100 -180 100 {}
T {x2n} -155 96 0 0 0.2 0.2 {}
B 5 177.5 -2.5 182.5 2.5 {name=yp dir=out}
L 4 160 0 180 0 {}
T {yp} 155 -4 0 1 0.2 0.2 {}
B 5 177.5 17.5 182.5 22.5 {name=yn dir=out}
L 4 160 20 180 20 {}
T {yn} 155 16 0 1 0.2 0.2 {}
B 5 -182.5 117.5 -177.5 122.5 {name=vcm dir=in}
L 4 -160 120 -180 120 {}
T {vcm} -155 116 0 0 0.2 0.2 {}
B 5 -182.5 137.5 -177.5 142.5 {name=cal dir=in}
L 4 -160 140 -180 140 {}
T {cal} -155 136 0 0 0.2 0.2 {}
B 5 -182.5 177.5 -177.5 182.5 {name=pa dir=in}
L 4 -160 180 -180 180 {}
T {pa} -155 176 0 0 0.2 0.2 {}
B 5 -182.5 197.5 -177.5 202.5 {name=pab dir=in}
L 4 -160 200 -180 200 {}
T {pab} -155 196 0 0 0.2 0.2 {}
B 5 -182.5 217.5 -177.5 222.5 {name=p2 dir=in}
L 4 -160 220 -180 220 {}
T {p2} -155 216 0 0 0.2 0.2 {}
B 5 -182.5 237.5 -177.5 242.5 {name=p2b dir=in}
L 4 -160 240 -180 240 {}
T {p2b} -155 236 0 0 0.2 0.2 {}
B 5 -182.5 257.5 -177.5 262.5 {name=p2d dir=in}
L 4 -160 260 -180 260 {}
T {p2d} -155 256 0 0 0.2 0.2 {}
B 5 -182.5 277.5 -177.5 282.5 {name=p2db dir=in}
L 4 -160 280 -180 280 {}
T {p2db} -155 276 0 0 0.2 0.2 {}
B 5 177.5 37.5 182.5 42.5 {name=vdd dir=inout}
L 4 160 40 180 40 {}
T {vdd} 155 36 0 1 0.2 0.2 {}
B 5 177.5 57.5 182.5 62.5 {name=vss dir=inout}
L 4 160 60 180 60 {}
T {vss} 155 56 0 1 0.2 0.2 {}

v {xschem version=3.4.5 file_version=1.2}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -160 -20 160 -20 {}
L 4 -160 460 160 460 {}
L 4 -160 -20 -160 460 {}
L 4 160 -20 160 460 {}
T {@symname} -40 -45 0 0 0.3 0.3 {}
T {@name} 120 -45 0 0 0.2 0.2 {}
B 5 -182.5 -2.5 -177.5 2.5 {name=vdd dir=inout}
L 4 -160 0 -180 0 {}
T {vdd} -155 -4 0 0 0.2 0.2 {}
B 5 -182.5 17.5 -177.5 22.5 {name=vss dir=inout}
L 4 -160 20 -180 20 {}
T {vss} -155 16 0 0 0.2 0.2 {}
B 5 -182.5 37.5 -177.5 42.5 {name=vrefp dir=in}
L 4 -160 40 -180 40 {}
T {vrefp} -155 36 0 0 0.2 0.2 {}
B 5 -182.5 57.5 -177.5 62.5 {name=vrefn dir=in}
L 4 -160 60 -180 60 {}
T {vrefn} -155 56 0 0 0.2 0.2 {}
B 5 -182.5 77.5 -177.5 82.5 {name=vcm dir=in}
L 4 -160 80 -180 80 {}
T {vcm} -155 76 0 0 0.2 0.2 {}
B 5 -182.5 97.5 -177.5 102.5 {name=cal dir=in}
L 4 -160 100 -180 100 {}
T {cal} -155 96 0 0 0.2 0.2 {}
B 5 -182.5 117.5 -177.5 122.5 {name=calb dir=in}
L 4 -160 120 -180 120 {}
T {calb} -155 116 0 0 0.2 0.2 {}
B 5 -182.5 137.5 -177.5 142.5 {name=half dir=in}
L 4 -160 140 -180 140 {}
T {half} -155 136 0 0 0.2 0.2 {}
B 5 -182.5 157.5 -177.5 162.5 {name=halfb dir=in}
L 4 -160 160 -180 160 {}
T {halfb} -155 156 0 0 0.2 0.2 {}
B 5 -182.5 177.5 -177.5 182.5 {name=p1 dir=in}
L 4 -160 180 -180 180 {}
T {p1} -155 176 0 0 0.2 0.2 {}
B 5 -182.5 197.5 -177.5 202.5 {name=p2 dir=in}
L 4 -160 200 -180 200 {}
T {p2} -155 196 0 0 0.2 0.2 {}
B 5 -182.5 217.5 -177.5 222.5 {name=vbn dir=in}
L 4 -160 220 -180 220 {}
T {vbn} -155 216 0 0 0.2 0.2 {}
B 5 177.5 -2.5 182.5 2.5 {name=tap0 dir=out}
L 4 160 0 180 0 {}
T {tap0} 155 -4 0 1 0.2 0.2 {}
B 5 177.5 17.5 182.5 22.5 {name=tap1 dir=out}
L 4 160 20 180 20 {}
T {tap1} 155 16 0 1 0.2 0.2 {}
B 5 177.5 37.5 182.5 42.5 {name=tap2 dir=out}
L 4 160 40 180 40 {}
T {tap2} 155 36 0 1 0.2 0.2 {}
B 5 177.5 57.5 182.5 62.5 {name=tap3 dir=out}
L 4 160 60 180 60 {}
T {tap3} 155 56 0 1 0.2 0.2 {}
B 5 177.5 77.5 182.5 82.5 {name=tap4 dir=out}
L 4 160 80 180 80 {}
T {tap4} 155 76 0 1 0.2 0.2 {}
B 5 177.5 97.5 182.5 102.5 {name=tap5 dir=out}
L 4 160 100 180 100 {}
T {tap5} 155 96 0 1 0.2 0.2 {}
B 5 177.5 117.5 182.5 122.5 {name=tap6 dir=out}
L 4 160 120 180 120 {}
T {tap6} 155 116 0 1 0.2 0.2 {}
B 5 177.5 137.5 182.5 142.5 {name=tap7 dir=out}
L 4 160 140 180 140 {}
T {tap7} 155 136 0 1 0.2 0.2 {}
B 5 177.5 157.5 182.5 162.5 {name=tap8 dir=out}
L 4 160 160 180 160 {}
T {tap8} 155 156 0 1 0.2 0.2 {}
B 5 177.5 177.5 182.5 182.5 {name=tap9 dir=out}
L 4 160 180 180 180 {}
T {tap9} 155 176 0 1 0.2 0.2 {}
B 5 177.5 197.5 182.5 202.5 {name=tap10 dir=out}
L 4 160 200 180 200 {}
T {tap10} 155 196 0 1 0.2 0.2 {}
B 5 177.5 217.5 182.5 222.5 {name=tap11 dir=out}
L 4 160 220 180 220 {}
T {tap11} 155 216 0 1 0.2 0.2 {}
B 5 177.5 237.5 182.5 242.5 {name=tap12 dir=out}
L 4 160 240 180 240 {}
T {tap12} 155 236 0 1 0.2 0.2 {}
B 5 177.5 257.5 182.5 262.5 {name=tap13 dir=out}
L 4 160 260 180 260 {}
T {tap13} 155 256 0 1 0.2 0.2 {}
B 5 177.5 277.5 182.5 282.5 {name=tap14 dir=out}
L 4 160 280 180 280 {}
T {tap14} 155 276 0 1 0.2 0.2 {}
B 5 177.5 297.5 182.5 302.5 {name=trimup dir=out}
L 4 160 300 180 300 {}
T {trimup} 155 296 0 1 0.2 0.2 {}
B 5 177.5 317.5 182.5 322.5 {name=trimdown dir=out}
L 4 160 320 180 320 {}
T {trimdown} 155 316 0 1 0.2 0.2 {}
B 5 177.5 337.5 182.5 342.5 {name=halfup dir=out}
L 4 160 340 180 340 {}
T {halfup} 155 336 0 1 0.2 0.2 {}
B 5 177.5 357.5 182.5 362.5 {name=halfdown dir=out}
L 4 160 360 180 360 {}
T {halfdown} 155 356 0 1 0.2 0.2 {}
B 5 177.5 377.5 182.5 382.5 {name=vtail dir=out}
L 4 160 380 180 380 {}
T {vtail} 155 376 0 1 0.2 0.2 {}
B 5 177.5 397.5 182.5 402.5 {name=vload dir=out}
L 4 160 400 180 400 {}
T {vload} 155 396 0 1 0.2 0.2 {}
B 5 177.5 417.5 182.5 422.5 {name=vcasc dir=out}
L 4 160 420 180 420 {}
T {vcasc} 155 416 0 1 0.2 0.2 {}
B 5 177.5 437.5 182.5 442.5 {name=vcmo dir=out}
L 4 160 440 180 440 {}
T {vcmo} 155 436 0 1 0.2 0.2 {}

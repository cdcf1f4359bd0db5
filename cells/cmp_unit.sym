v {xschem version=3.4.5 file_version=1.2}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -160 -20 160 -20 {}
L 4 -160 420 160 420 {}
L 4 -160 -20 -160 420 {}
L 4 160 -20 160 420 {}
T {@symname} -40 -45 0 0 0.3 0.3 {}
T {@name} 120 -45 0 0 0.2 0.2 {}
B 5 -182.5 -2.5 -177.5 2.5 {name=vdd dir=inout}
L 4 -160 0 -180 0 {}
T {vdd} -155 -4 0 0 0.2 0.2 {}
B 5 -182.5 17.5 -177.5 22.5 {name=vss dir=inout}
L 4 -160 20 -180 20 {}
T {vss} -155 16 0 0 0.2 0.2 {}
B 5 -182.5 37.5 -177.5 42.5 {name=inp dir=in}
L 4 -160 40 -180 40 {}
T {inp} -155 36 0 0 0.2 0.2 {}
B 5 -182.5 57.5 -177.5 62.5 {name=inn dir=in}
L 4 -160 60 -180 60 {}
T {inn} -155 56 0 0 0.2 0.2 {}
B 5 -182.5 77.5 -177.5 82.5 {name=refp dir=in}
L 4 -160 80 -180 80 {}
T {refp} -155 76 0 0 0.2 0.2 {}
B 5 -182.5 97.5 -177.5 102.5 {name=refn dir=in}
L 4 -160 100 -180 100 {}
T {refn} -155 96 0 0 0.2 0.2 {}
B 5 -182.5 117.5 -177.5 122.5 {name=p2 dir=in}
L 4 -160 120 -180 120 {}
T {p2} -155 116 0 0 0.2 0.2 {}
B 5 -182.5 137.5 -177.5 142.5 {name=lat dir=in}
L 4 -160 140 -180 140 {}
T {lat} -155 136 0 0 0.2 0.2 {}
B 5 -182.5 157.5 -177.5 162.5 {name=t0 dir=in}
L 4 -160 160 -180 160 {}
T {t0} -155 156 0 0 0.2 0.2 {}
B 5 -182.5 177.5 -177.5 182.5 {name=t1 dir=in}
L 4 -160 180 -180 180 {}
T {t1} -155 176 0 0 0.2 0.2 {}
B 5 -182.5 197.5 -177.5 202.5 {name=t2 dir=in}
L 4 -160 200 -180 200 {}
T {t2} -155 196 0 0 0.2 0.2 {}
B 5 -182.5 217.5 -177.5 222.5 {name=t3 dir=in}
L 4 -160 220 -180 220 {}
T {t3} -155 216 0 0 0.2 0.2 {}
B 5 -182.5 237.5 -177.5 242.5 {name=t4 dir=in}
L 4 -160 240 -180 240 {}
T {t4} -155 236 0 0 0.2 0.2 {}
B 5 -182.5 257.5 -177.5 262.5 {name=trimup dir=in}
L 4 -160 260 -180 260 {}
T {trimup} -155 256 0 0 0.2 0.2 {}
B 5 -182.5 277.5 -177.5 282.5 {name=trimdown dir=in}
L 4 -160 280 -180 280 {}
T {trimdown} -155 276 0 0 0.2 0.2 {}
B 5 -182.5 297.5 -177.5 302.5 {name=halfup dir=in}
L 4 -160 300 -180 300 {}
T {halfup} -155 296 0 0 0.2 0.2 {}
B 5 -182.5 317.5 -177.5 322.5 {name=halfdown dir=in}
L 4 -160 320 -180 320 {}
T {halfdown} -155 316 0 0 0.2 0.2 {}
B 5 -182.5 337.5 -177.5 342.5 {name=vtail dir=in}
L 4 -160 340 -180 340 {}
T {vtail} -155 336 0 0 0.2 0.2 {}
B 5 -182.5 357.5 -177.5 362.5 {name=vload dir=in}
L 4 -160 360 -180 360 {}
T {vload} -155 356 0 0 0.2 0.2 {}
B 5 -182.5 377.5 -177.5 382.5 {name=vcasc dir=in}
L 4 -160 380 -180 380 {}
T {vcasc} -155 376 0 0 0.2 0.2 {}
B 5 -182.5 397.5 -177.5 402.5 {name=vcmo dir=in}
L 4 -160 400 -180 400 {}
T {vcmo} -155 396 0 0 0.2 0.2 {}
B 5 177.5 -2.5 182.5 2.5 {name=q dir=out}
L 4 160 0 180 0 {}
T {q} 155 -4 0 1 0.2 0.2 {}
B 5 177.5 17.5 182.5 22.5 {name=qb dir=out}
L 4 160 20 180 20 {}
T {qb} 155 16 0 1 0.2 0.2 {}

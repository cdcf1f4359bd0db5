v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}

C {devices/ipin.sym} -200 100 0 0 {name=p1 lab=ibias}
C {devices/opin.sym} -200 140 0 0 {name=p2 lab=vbn}
C {devices/opin.sym} -200 180 0 0 {name=p3 lab=vbp}
C {devices/opin.sym} -200 220 0 0 {name=p4 lab=vbnc}
C {devices/opin.sym} -200 260 0 0 {name=p5 lab=vbpc}
C {devices/iopin.sym} -200 300 0 0 {name=p6 lab=vdd}
C {devices/iopin.sym} -200 340 0 0 {name=p7 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 460 0 0 {name=M1 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 430 0 1 {name=l1 lab=ibias}
C {devices/lab_pin.sym} 180 460 0 0 {name=l2 lab=ibias}
C {devices/lab_pin.sym} 220 490 0 1 {name=l3 lab=vss}
C {devices/lab_pin.sym} 220 460 0 1 {name=l4 lab=vss}
T {10 uA diode, unit of the tails} 260 500 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 480 460 0 0 {name=M2 L=1 W=16 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 500 430 0 1 {name=l5 lab=vbp}
C {devices/lab_pin.sym} 460 460 0 0 {name=l6 lab=vbn}
C {devices/lab_pin.sym} 500 490 0 1 {name=l7 lab=vss}
C {devices/lab_pin.sym} 500 460 0 1 {name=l8 lab=vss}
T {40 uA, slews the source gates at start-up} 540 500 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 480 100 0 0 {name=M3 L=0.5 W=32 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 500 70 0 1 {name=l9 lab=vdd}
C {devices/lab_pin.sym} 460 100 0 0 {name=l10 lab=vbp}
C {devices/lab_pin.sym} 500 130 0 1 {name=l11 lab=vbp}
C {devices/lab_pin.sym} 500 100 0 1 {name=l12 lab=vdd}
T {density of the pmos sources} 540 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 760 460 0 0 {name=M4 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 780 430 0 1 {name=l13 lab=vbpc}
C {devices/lab_pin.sym} 740 460 0 0 {name=l14 lab=vbn}
C {devices/lab_pin.sym} 780 490 0 1 {name=l15 lab=vss}
C {devices/lab_pin.sym} 780 460 0 1 {name=l16 lab=vss}
T {10 uA to the cascode diode} 820 500 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 760 100 0 0 {name=M5 L=0.5 W=1.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 780 70 0 1 {name=l17 lab=vdd}
C {devices/lab_pin.sym} 740 100 0 0 {name=l18 lab=vbpc}
C {devices/lab_pin.sym} 780 130 0 1 {name=l19 lab=vbpc}
C {devices/lab_pin.sym} 780 100 0 1 {name=l20 lab=vdd}
T {narrow, sets vsd of the sources} 820 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 100 0 0 {name=M6 L=0.5 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 70 0 1 {name=l21 lab=vdd}
C {devices/lab_pin.sym} 1020 100 0 0 {name=l22 lab=vbp}
C {devices/lab_pin.sym} 1060 130 0 1 {name=l23 lab=vbnc}
C {devices/lab_pin.sym} 1060 100 0 1 {name=l24 lab=vdd}
T {10 uA to the cascode diode} 1100 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 460 0 0 {name=M7 L=1 W=0.7 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 430 0 1 {name=l25 lab=vbnc}
C {devices/lab_pin.sym} 1020 460 0 0 {name=l26 lab=vbnc}
C {devices/lab_pin.sym} 1060 490 0 1 {name=l27 lab=vss}
C {devices/lab_pin.sym} 1060 460 0 1 {name=l28 lab=vss}
T {narrow, sets vds of the sinks} 1100 500 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 200 280 0 0 {name=R1 W=0.35 L=20 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 200 250 0 1 {name=l29 lab=ibias}
C {devices/lab_pin.sym} 200 310 0 1 {name=l30 lab=vbn}
C {devices/lab_pin.sym} 180 280 0 0 {name=l31 lab=vss}
T {filters the bench source with C5} 240 320 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 100 0 0 {name=C5 model=cap_mim_m3_1 W=11 L=11 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 200 70 0 1 {name=l32 lab=vbn}
C {devices/lab_pin.sym} 200 130 0 1 {name=l33 lab=vss}
T {0.25 pF, short start-up} 240 140 0 0 0.2 0.2 {}
C {devices/capa.sym} 200 640 0 0 {name=C1 m=1 value=10f footprint=1206 device="wire load estimate"}
C {devices/lab_pin.sym} 200 610 0 1 {name=l34 lab=vbn}
C {devices/lab_pin.sym} 200 670 0 1 {name=l35 lab=vss}
T {wire load estimate} 220 680 0 0 0.2 0.2 {}
C {devices/capa.sym} 480 640 0 0 {name=C2 m=1 value=10f footprint=1206 device="wire load estimate"}
C {devices/lab_pin.sym} 480 610 0 1 {name=l36 lab=vbp}
C {devices/lab_pin.sym} 480 670 0 1 {name=l37 lab=vss}
T {wire load estimate} 500 680 0 0 0.2 0.2 {}
C {devices/capa.sym} 760 640 0 0 {name=C3 m=1 value=10f footprint=1206 device="wire load estimate"}
C {devices/lab_pin.sym} 760 610 0 1 {name=l38 lab=vbnc}
C {devices/lab_pin.sym} 760 670 0 1 {name=l39 lab=vss}
T {wire load estimate} 780 680 0 0 0.2 0.2 {}
C {devices/capa.sym} 1040 640 0 0 {name=C4 m=1 value=10f footprint=1206 device="wire load estimate"}
C {devices/lab_pin.sym} 1040 610 0 1 {name=l40 lab=vbpc}
C {devices/lab_pin.sym} 1040 670 0 1 {name=l41 lab=vss}
T {wire load estimate} 1060 680 0 0 0.2 0.2 {}

v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}

C {devices/ipin.sym} -200 100 0 0 {name=p1 lab=inp}
C {devices/ipin.sym} -200 140 0 0 {name=p2 lab=inn}
C {devices/opin.sym} -200 180 0 0 {name=p3 lab=outp}
C {devices/opin.sym} -200 220 0 0 {name=p4 lab=outn}
C {devices/ipin.sym} -200 260 0 0 {name=p5 lab=cmc}
C {devices/ipin.sym} -200 300 0 0 {name=p6 lab=vbn}
C {devices/ipin.sym} -200 340 0 0 {name=p7 lab=vbp}
C {devices/ipin.sym} -200 380 0 0 {name=p8 lab=vbnc}
C {devices/ipin.sym} -200 420 0 0 {name=p9 lab=vbpc}
C {devices/iopin.sym} -200 460 0 0 {name=p10 lab=vdd}
C {devices/iopin.sym} -200 500 0 0 {name=p11 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 200 100 0 0 {name=M3 L=0.5 W=40 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 70 0 1 {name=l1 lab=vdd}
C {devices/lab_pin.sym} 180 100 0 0 {name=l2 lab=vbp}
C {devices/lab_pin.sym} 220 130 0 1 {name=l3 lab=foldn}
C {devices/lab_pin.sym} 220 100 0 1 {name=l4 lab=vdd}
T {50 uA, low vsd for swing} 260 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 100 0 0 {name=M4 L=0.5 W=40 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 70 0 1 {name=l5 lab=vdd}
C {devices/lab_pin.sym} 1020 100 0 0 {name=l6 lab=vbp}
C {devices/lab_pin.sym} 1060 130 0 1 {name=l7 lab=foldp}
C {devices/lab_pin.sym} 1060 100 0 1 {name=l8 lab=vdd}
T {matches M3} 1100 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 280 0 0 {name=M5 L=0.3 W=20 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 250 0 1 {name=l9 lab=foldn}
C {devices/lab_pin.sym} 180 280 0 0 {name=l10 lab=vbpc}
C {devices/lab_pin.sym} 220 310 0 1 {name=l11 lab=outn}
C {devices/lab_pin.sym} 220 280 0 1 {name=l12 lab=vdd}
T {fold pole far above crossover} 260 320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 280 0 0 {name=M6 L=0.3 W=20 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 250 0 1 {name=l13 lab=foldp}
C {devices/lab_pin.sym} 1020 280 0 0 {name=l14 lab=vbpc}
C {devices/lab_pin.sym} 1060 310 0 1 {name=l15 lab=outp}
C {devices/lab_pin.sym} 1060 280 0 1 {name=l16 lab=vdd}
T {matches M5} 1100 320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 480 280 0 0 {name=M1 L=0.5 W=16 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 500 250 0 1 {name=l17 lab=foldn}
C {devices/lab_pin.sym} 460 280 0 0 {name=l18 lab=inp}
C {devices/lab_pin.sym} 500 310 0 1 {name=l19 lab=tail}
C {devices/lab_pin.sym} 500 280 0 1 {name=l20 lab=vss}
T {lvt keeps the tail in saturation at vcm} 540 320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 760 280 0 0 {name=M2 L=0.5 W=16 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 780 250 0 1 {name=l21 lab=foldp}
C {devices/lab_pin.sym} 740 280 0 0 {name=l22 lab=inn}
C {devices/lab_pin.sym} 780 310 0 1 {name=l23 lab=tail}
C {devices/lab_pin.sym} 780 280 0 1 {name=l24 lab=vss}
T {matches M1} 820 320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 480 460 0 0 {name=M0 L=1 W=20 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 500 430 0 1 {name=l25 lab=tail}
C {devices/lab_pin.sym} 460 460 0 0 {name=l26 lab=vbn}
C {devices/lab_pin.sym} 500 490 0 1 {name=l27 lab=vss}
C {devices/lab_pin.sym} 500 460 0 1 {name=l28 lab=vss}
T {tail 50 uA, 5x the bias diode} 540 500 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 460 0 0 {name=M7 L=0.3 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 430 0 1 {name=l29 lab=outn}
C {devices/lab_pin.sym} 180 460 0 0 {name=l30 lab=vbnc}
C {devices/lab_pin.sym} 220 490 0 1 {name=l31 lab=botn}
C {devices/lab_pin.sym} 220 460 0 1 {name=l32 lab=vss}
T {25 uA cascode} 260 500 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 460 0 0 {name=M8 L=0.3 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 430 0 1 {name=l33 lab=outp}
C {devices/lab_pin.sym} 1020 460 0 0 {name=l34 lab=vbnc}
C {devices/lab_pin.sym} 1060 490 0 1 {name=l35 lab=botp}
C {devices/lab_pin.sym} 1060 460 0 1 {name=l36 lab=vss}
T {matches M7} 1100 500 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 640 0 0 {name=M9 L=0.5 W=7 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 610 0 1 {name=l37 lab=botn}
C {devices/lab_pin.sym} 180 640 0 0 {name=l38 lab=cmc}
C {devices/lab_pin.sym} 220 670 0 1 {name=l39 lab=vss}
C {devices/lab_pin.sym} 220 640 0 1 {name=l40 lab=vss}
T {short, light load on the cmfb} 260 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 640 0 0 {name=M10 L=0.5 W=7 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 610 0 1 {name=l41 lab=botp}
C {devices/lab_pin.sym} 1020 640 0 0 {name=l42 lab=cmc}
C {devices/lab_pin.sym} 1060 670 0 1 {name=l43 lab=vss}
C {devices/lab_pin.sym} 1060 640 0 1 {name=l44 lab=vss}
T {matches M9} 1100 680 0 0 0.2 0.2 {}
C {devices/capa.sym} 480 640 0 0 {name=C1 m=1 value=3f footprint=1206 device="wire load estimate"}
C {devices/lab_pin.sym} 480 610 0 1 {name=l45 lab=foldn}
C {devices/lab_pin.sym} 480 670 0 1 {name=l46 lab=vss}
T {wire load estimate} 500 680 0 0 0.2 0.2 {}
C {devices/capa.sym} 760 640 0 0 {name=C2 m=1 value=3f footprint=1206 device="wire load estimate"}
C {devices/lab_pin.sym} 760 610 0 1 {name=l47 lab=foldp}
C {devices/lab_pin.sym} 760 670 0 1 {name=l48 lab=vss}
T {wire load estimate} 780 680 0 0 0.2 0.2 {}
C {devices/capa.sym} 480 820 0 0 {name=C3 m=1 value=5f footprint=1206 device="wire load estimate"}
C {devices/lab_pin.sym} 480 790 0 1 {name=l49 lab=outn}
C {devices/lab_pin.sym} 480 850 0 1 {name=l50 lab=vss}
T {wire load estimate} 500 860 0 0 0.2 0.2 {}
C {devices/capa.sym} 760 820 0 0 {name=C4 m=1 value=5f footprint=1206 device="wire load estimate"}
C {devices/lab_pin.sym} 760 790 0 1 {name=l51 lab=outp}
C {devices/lab_pin.sym} 760 850 0 1 {name=l52 lab=vss}
T {wire load estimate} 780 860 0 0 0.2 0.2 {}
C {devices/capa.sym} 200 820 0 0 {name=C5 m=1 value=2f footprint=1206 device="wire load estimate"}
C {devices/lab_pin.sym} 200 790 0 1 {name=l53 lab=tail}
C {devices/lab_pin.sym} 200 850 0 1 {name=l54 lab=vss}
T {wire load estimate} 220 860 0 0 0.2 0.2 {}
C {devices/capa.sym} 1040 820 0 0 {name=C6 m=1 value=2f footprint=1206 device="wire load estimate"}
C {devices/lab_pin.sym} 1040 790 0 1 {name=l55 lab=cmc}
C {devices/lab_pin.sym} 1040 850 0 1 {name=l56 lab=vss}
T {wire load estimate} 1060 860 0 0 0.2 0.2 {}

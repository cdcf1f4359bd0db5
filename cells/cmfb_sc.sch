v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}

C {devices/ipin.sym} -200 100 0 0 {name=p1 lab=outp}
C {devices/ipin.sym} -200 140 0 0 {name=p2 lab=outn}
C {devices/opin.sym} -200 180 0 0 {name=p3 lab=cmo}
C {devices/ipin.sym} -200 220 0 0 {name=p4 lab=vcm}
C {devices/ipin.sym} -200 260 0 0 {name=p5 lab=vbn}
C {devices/ipin.sym} -200 300 0 0 {name=p6 lab=p1}
C {devices/ipin.sym} -200 340 0 0 {name=p7 lab=p1b}
C {devices/ipin.sym} -200 380 0 0 {name=p8 lab=p2}
C {devices/ipin.sym} -200 420 0 0 {name=p9 lab=p2b}
C {devices/iopin.sym} -200 460 0 0 {name=p10 lab=vdd}
C {devices/iopin.sym} -200 500 0 0 {name=p11 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 100 0 0 {name=C1 model=cap_mim_m3_1 W=6.92 L=6.92 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 200 70 0 1 {name=l1 lab=outp}
C {devices/lab_pin.sym} 200 130 0 1 {name=l2 lab=cmo}
T {100 fF sense} 240 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 480 100 0 0 {name=C2 model=cap_mim_m3_1 W=6.92 L=6.92 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 480 70 0 1 {name=l3 lab=outn}
C {devices/lab_pin.sym} 480 130 0 1 {name=l4 lab=cmo}
T {100 fF sense} 520 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 760 100 0 0 {name=C3 model=cap_mim_m3_1 W=9.85 L=9.85 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 760 70 0 1 {name=l5 lab=tp}
C {devices/lab_pin.sym} 760 130 0 1 {name=l6 lab=bp}
T {200 fF, refreshed on p2} 800 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1040 100 0 0 {name=C4 model=cap_mim_m3_1 W=9.85 L=9.85 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1040 70 0 1 {name=l7 lab=tn}
C {devices/lab_pin.sym} 1040 130 0 1 {name=l8 lab=bn}
T {200 fF, refreshed on p2} 1080 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 280 0 0 {name=MN1 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 220 250 0 1 {name=l9 lab=vcm}
C {devices/lab_pin.sym} 180 280 0 0 {name=l10 lab=p2}
C {devices/lab_pin.sym} 220 310 0 1 {name=l11 lab=tp}
C {devices/lab_pin.sym} 220 280 0 1 {name=l12 lab=vss}
T {small, 200 fF load} 260 320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 480 280 0 0 {name=MP1 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 500 250 0 1 {name=l13 lab=tp}
C {devices/lab_pin.sym} 460 280 0 0 {name=l14 lab=p2b}
C {devices/lab_pin.sym} 500 310 0 1 {name=l15 lab=vcm}
C {devices/lab_pin.sym} 500 280 0 1 {name=l16 lab=vdd}
T {pairs with MN1} 540 320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 760 280 0 0 {name=MN2 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 780 250 0 1 {name=l17 lab=vbn}
C {devices/lab_pin.sym} 740 280 0 0 {name=l18 lab=p2}
C {devices/lab_pin.sym} 780 310 0 1 {name=l19 lab=bp}
C {devices/lab_pin.sym} 780 280 0 1 {name=l20 lab=vss}
T {small, 200 fF load} 820 320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 280 0 0 {name=MP2 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 250 0 1 {name=l21 lab=bp}
C {devices/lab_pin.sym} 1020 280 0 0 {name=l22 lab=p2b}
C {devices/lab_pin.sym} 1060 310 0 1 {name=l23 lab=vbn}
C {devices/lab_pin.sym} 1060 280 0 1 {name=l24 lab=vdd}
T {pairs with MN2} 1100 320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1320 280 0 0 {name=MN3 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1340 250 0 1 {name=l25 lab=outp}
C {devices/lab_pin.sym} 1300 280 0 0 {name=l26 lab=p1}
C {devices/lab_pin.sym} 1340 310 0 1 {name=l27 lab=tp}
C {devices/lab_pin.sym} 1340 280 0 1 {name=l28 lab=vss}
T {small, 200 fF load} 1380 320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 280 0 0 {name=MP3 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 250 0 1 {name=l29 lab=tp}
C {devices/lab_pin.sym} 1580 280 0 0 {name=l30 lab=p1b}
C {devices/lab_pin.sym} 1620 310 0 1 {name=l31 lab=outp}
C {devices/lab_pin.sym} 1620 280 0 1 {name=l32 lab=vdd}
T {pairs with MN3} 1660 320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 460 0 0 {name=MN4 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 220 430 0 1 {name=l33 lab=cmo}
C {devices/lab_pin.sym} 180 460 0 0 {name=l34 lab=p1}
C {devices/lab_pin.sym} 220 490 0 1 {name=l35 lab=bp}
C {devices/lab_pin.sym} 220 460 0 1 {name=l36 lab=vss}
T {small, 200 fF load} 260 500 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 480 460 0 0 {name=MP4 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 500 430 0 1 {name=l37 lab=bp}
C {devices/lab_pin.sym} 460 460 0 0 {name=l38 lab=p1b}
C {devices/lab_pin.sym} 500 490 0 1 {name=l39 lab=cmo}
C {devices/lab_pin.sym} 500 460 0 1 {name=l40 lab=vdd}
T {pairs with MN4} 540 500 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 760 460 0 0 {name=MN5 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 780 430 0 1 {name=l41 lab=vcm}
C {devices/lab_pin.sym} 740 460 0 0 {name=l42 lab=p2}
C {devices/lab_pin.sym} 780 490 0 1 {name=l43 lab=tn}
C {devices/lab_pin.sym} 780 460 0 1 {name=l44 lab=vss}
T {small, 200 fF load} 820 500 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 460 0 0 {name=MP5 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 430 0 1 {name=l45 lab=tn}
C {devices/lab_pin.sym} 1020 460 0 0 {name=l46 lab=p2b}
C {devices/lab_pin.sym} 1060 490 0 1 {name=l47 lab=vcm}
C {devices/lab_pin.sym} 1060 460 0 1 {name=l48 lab=vdd}
T {pairs with MN5} 1100 500 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1320 460 0 0 {name=MN6 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1340 430 0 1 {name=l49 lab=vbn}
C {devices/lab_pin.sym} 1300 460 0 0 {name=l50 lab=p2}
C {devices/lab_pin.sym} 1340 490 0 1 {name=l51 lab=bn}
C {devices/lab_pin.sym} 1340 460 0 1 {name=l52 lab=vss}
T {small, 200 fF load} 1380 500 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 460 0 0 {name=MP6 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 430 0 1 {name=l53 lab=bn}
C {devices/lab_pin.sym} 1580 460 0 0 {name=l54 lab=p2b}
C {devices/lab_pin.sym} 1620 490 0 1 {name=l55 lab=vbn}
C {devices/lab_pin.sym} 1620 460 0 1 {name=l56 lab=vdd}
T {pairs with MN6} 1660 500 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 640 0 0 {name=MN7 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 220 610 0 1 {name=l57 lab=outn}
C {devices/lab_pin.sym} 180 640 0 0 {name=l58 lab=p1}
C {devices/lab_pin.sym} 220 670 0 1 {name=l59 lab=tn}
C {devices/lab_pin.sym} 220 640 0 1 {name=l60 lab=vss}
T {small, 200 fF load} 260 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 480 640 0 0 {name=MP7 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 500 610 0 1 {name=l61 lab=tn}
C {devices/lab_pin.sym} 460 640 0 0 {name=l62 lab=p1b}
C {devices/lab_pin.sym} 500 670 0 1 {name=l63 lab=outn}
C {devices/lab_pin.sym} 500 640 0 1 {name=l64 lab=vdd}
T {pairs with MN7} 540 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 760 640 0 0 {name=MN8 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 780 610 0 1 {name=l65 lab=cmo}
C {devices/lab_pin.sym} 740 640 0 0 {name=l66 lab=p1}
C {devices/lab_pin.sym} 780 670 0 1 {name=l67 lab=bn}
C {devices/lab_pin.sym} 780 640 0 1 {name=l68 lab=vss}
T {small, 200 fF load} 820 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 640 0 0 {name=MP8 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 610 0 1 {name=l69 lab=bn}
C {devices/lab_pin.sym} 1020 640 0 0 {name=l70 lab=p1b}
C {devices/lab_pin.sym} 1060 670 0 1 {name=l71 lab=cmo}
C {devices/lab_pin.sym} 1060 640 0 1 {name=l72 lab=vdd}
T {pairs with MN8} 1100 680 0 0 0.2 0.2 {}
C {devices/capa.sym} 1320 100 0 0 {name=C5 m=1 value=3f footprint=1206 device="wire load estimate"}
C {devices/lab_pin.sym} 1320 70 0 1 {name=l73 lab=cmo}
C {devices/lab_pin.sym} 1320 130 0 1 {name=l74 lab=vss}
T {wire load estimate} 1340 140 0 0 0.2 0.2 {}
C {devices/capa.sym} 1600 100 0 0 {name=C6 m=1 value=1f footprint=1206 device="wire load estimate"}
C {devices/lab_pin.sym} 1600 70 0 1 {name=l75 lab=tp}
C {devices/lab_pin.sym} 1600 130 0 1 {name=l76 lab=vss}
T {wire load estimate} 1620 140 0 0 0.2 0.2 {}
C {devices/capa.sym} 1320 820 0 0 {name=C7 m=1 value=1f footprint=1206 device="wire load estimate"}
C {devices/lab_pin.sym} 1320 790 0 1 {name=l77 lab=tn}
C {devices/lab_pin.sym} 1320 850 0 1 {name=l78 lab=vss}
T {wire load estimate} 1340 860 0 0 0.2 0.2 {}
C {devices/capa.sym} 1600 820 0 0 {name=C8 m=1 value=1f footprint=1206 device="wire load estimate"}
C {devices/lab_pin.sym} 1600 790 0 1 {name=l79 lab=bp}
C {devices/lab_pin.sym} 1600 850 0 1 {name=l80 lab=vss}
T {wire load estimate} 1620 860 0 0 0.2 0.2 {}
C {devices/capa.sym} 1040 820 0 0 {name=C9 m=1 value=1f footprint=1206 device="wire load estimate"}
C {devices/lab_pin.sym} 1040 790 0 1 {name=l81 lab=bn}
C {devices/lab_pin.sym} 1040 850 0 1 {name=l82 lab=vss}
T {wire load estimate} 1060 860 0 0 0.2 0.2 {}

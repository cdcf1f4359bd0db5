v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -300 0 0 0 {name=p1 lab=inp}
C {devices/ipin.sym} -300 30 0 0 {name=p2 lab=inn}
C {devices/ipin.sym} -300 60 0 0 {name=p3 lab=refp}
C {devices/ipin.sym} -300 90 0 0 {name=p4 lab=refn}
C {devices/ipin.sym} -300 120 0 0 {name=p5 lab=vcm}
C {devices/ipin.sym} -300 150 0 0 {name=p6 lab=cal}
C {devices/ipin.sym} -300 180 0 0 {name=p7 lab=calb}
C {devices/ipin.sym} -300 210 0 0 {name=p8 lab=lat}
C {devices/ipin.sym} -300 240 0 0 {name=p9 lab=t0}
C {devices/ipin.sym} -300 270 0 0 {name=p10 lab=t1}
C {devices/ipin.sym} -300 300 0 0 {name=p11 lab=t2}
C {devices/ipin.sym} -300 330 0 0 {name=p12 lab=t3}
C {devices/ipin.sym} -300 360 0 0 {name=p13 lab=t4}
C {devices/opin.sym} -300 390 0 0 {name=p14 lab=q}
C {devices/opin.sym} -300 420 0 0 {name=p15 lab=qb}
C {devices/iopin.sym} -300 450 0 0 {name=p16 lab=vdd}
C {devices/iopin.sym} -300 480 0 0 {name=p17 lab=vss}
T {strongarm core} 0 -120 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=M1 L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 2 0 {name=l1 lab=intp}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=inp}
C {devices/lab_pin.sym} 20 30 2 0 {name=l3 lab=tail}
C {devices/lab_pin.sym} 20 0 2 0 {name=l4 lab=vss}
T {signal pair, WL 4 um2 for 2.7 mV sigma} 40 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 0 0 0 {name=M2 L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 220 -30 2 0 {name=l5 lab=intn}
C {devices/lab_pin.sym} 180 0 0 0 {name=l6 lab=inn}
C {devices/lab_pin.sym} 220 30 2 0 {name=l7 lab=tail}
C {devices/lab_pin.sym} 220 0 2 0 {name=l8 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 0 0 0 {name=M3 L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 -30 2 0 {name=l9 lab=intn}
C {devices/lab_pin.sym} 380 0 0 0 {name=l10 lab=gp}
C {devices/lab_pin.sym} 420 30 2 0 {name=l11 lab=tail}
C {devices/lab_pin.sym} 420 0 2 0 {name=l12 lab=vss}
T {threshold pair, L 2 keeps vov 0.35 V at ss -40} 440 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 0 0 0 {name=M4 L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 620 -30 2 0 {name=l13 lab=intp}
C {devices/lab_pin.sym} 580 0 0 0 {name=l14 lab=gn}
C {devices/lab_pin.sym} 620 30 2 0 {name=l15 lab=tail}
C {devices/lab_pin.sym} 620 0 2 0 {name=l16 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 300 200 0 0 {name=M5 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 170 2 0 {name=l17 lab=tail}
C {devices/lab_pin.sym} 280 200 0 0 {name=l18 lab=lat}
C {devices/lab_pin.sym} 320 230 2 0 {name=l19 lab=vss}
C {devices/lab_pin.sym} 320 200 2 0 {name=l20 lab=vss}
T {tail near 15 mV when firing} 340 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -300 0 0 {name=M6 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -330 2 0 {name=l21 lab=regp}
C {devices/lab_pin.sym} -20 -300 0 0 {name=l22 lab=regn}
C {devices/lab_pin.sym} 20 -270 2 0 {name=l23 lab=intp}
C {devices/lab_pin.sym} 20 -300 2 0 {name=l24 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 -300 0 0 {name=M7 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -330 2 0 {name=l25 lab=regn}
C {devices/lab_pin.sym} 180 -300 0 0 {name=l26 lab=regp}
C {devices/lab_pin.sym} 220 -270 2 0 {name=l27 lab=intn}
C {devices/lab_pin.sym} 220 -300 2 0 {name=l28 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 -480 0 0 {name=M8 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -450 2 0 {name=l29 lab=regp}
C {devices/lab_pin.sym} -20 -480 0 0 {name=l30 lab=regn}
C {devices/lab_pin.sym} 20 -510 2 0 {name=l31 lab=vdd}
C {devices/lab_pin.sym} 20 -480 2 0 {name=l32 lab=vdd}
T {latch resolves in 1.4 ns at ss -40} 40 -440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 -480 0 0 {name=M9 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -450 2 0 {name=l33 lab=regn}
C {devices/lab_pin.sym} 180 -480 0 0 {name=l34 lab=regp}
C {devices/lab_pin.sym} 220 -510 2 0 {name=l35 lab=vdd}
C {devices/lab_pin.sym} 220 -480 2 0 {name=l36 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 400 -480 0 0 {name=M10 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -450 2 0 {name=l37 lab=regp}
C {devices/lab_pin.sym} 380 -480 0 0 {name=l38 lab=lat}
C {devices/lab_pin.sym} 420 -510 2 0 {name=l39 lab=vdd}
C {devices/lab_pin.sym} 420 -480 2 0 {name=l40 lab=vdd}
T {reset well inside p1} 440 -440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -480 0 0 {name=M11 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -450 2 0 {name=l41 lab=regn}
C {devices/lab_pin.sym} 580 -480 0 0 {name=l42 lab=lat}
C {devices/lab_pin.sym} 620 -510 2 0 {name=l43 lab=vdd}
C {devices/lab_pin.sym} 620 -480 2 0 {name=l44 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 800 -480 0 0 {name=M12 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 -450 2 0 {name=l45 lab=intp}
C {devices/lab_pin.sym} 780 -480 0 0 {name=l46 lab=lat}
C {devices/lab_pin.sym} 820 -510 2 0 {name=l47 lab=vdd}
C {devices/lab_pin.sym} 820 -480 2 0 {name=l48 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -480 0 0 {name=M13 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 -450 2 0 {name=l49 lab=intn}
C {devices/lab_pin.sym} 980 -480 0 0 {name=l50 lab=lat}
C {devices/lab_pin.sym} 1020 -510 2 0 {name=l51 lab=vdd}
C {devices/lab_pin.sym} 1020 -480 2 0 {name=l52 lab=vdd}
T {trim bank} 1300 -620 0 0 0.4 0.4 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 -300 0 0 {name=C1 model=cap_mim_m3_1 W=5.24 L=5.24 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1300 -330 0 0 {name=l53 lab=intp}
C {devices/lab_pin.sym} 1300 -270 0 0 {name=l54 lab=bankp}
T {series cap scales the bank to 32 mV at ss -40} 1320 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 -300 0 0 {name=C2 model=cap_mim_m3_1 W=5.24 L=5.24 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1500 -330 0 0 {name=l55 lab=intn}
C {devices/lab_pin.sym} 1500 -270 0 0 {name=l56 lab=bankn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 -800 0 0 {name=C5 model=cap_mim_m3_1 W=4.32 L=4.32 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1300 -830 0 0 {name=l57 lab=intp}
C {devices/lab_pin.sym} 1300 -770 0 0 {name=l58 lab=vss}
T {40 fF slows integration to about 1 ns for preamp gain} 1320 -760 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 -800 0 0 {name=C6 model=cap_mim_m3_1 W=4.32 L=4.32 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1500 -830 0 0 {name=l59 lab=intn}
C {devices/lab_pin.sym} 1500 -770 0 0 {name=l60 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1700 -480 0 0 {name=M14 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1720 -450 2 0 {name=l61 lab=bankp}
C {devices/lab_pin.sym} 1680 -480 0 0 {name=l62 lab=lat}
C {devices/lab_pin.sym} 1720 -510 2 0 {name=l63 lab=vdd}
C {devices/lab_pin.sym} 1720 -480 2 0 {name=l64 lab=vdd}
T {bank nodes reset with intp, intn} 1740 -440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1900 -480 0 0 {name=M15 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1920 -450 2 0 {name=l65 lab=bankn}
C {devices/lab_pin.sym} 1880 -480 0 0 {name=l66 lab=lat}
C {devices/lab_pin.sym} 1920 -510 2 0 {name=l67 lab=vdd}
C {devices/lab_pin.sym} 1920 -480 2 0 {name=l68 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1300 -120 0 0 {name=MT0ap L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 -90 2 0 {name=l69 lab=t0b}
C {devices/lab_pin.sym} 1280 -120 0 0 {name=l70 lab=t0}
C {devices/lab_pin.sym} 1320 -150 2 0 {name=l71 lab=vdd}
C {devices/lab_pin.sym} 1320 -120 2 0 {name=l72 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1300 0 0 0 {name=MT0an L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 -30 2 0 {name=l73 lab=t0b}
C {devices/lab_pin.sym} 1280 0 0 0 {name=l74 lab=t0}
C {devices/lab_pin.sym} 1320 30 2 0 {name=l75 lab=vss}
C {devices/lab_pin.sym} 1320 0 2 0 {name=l76 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1500 -120 0 0 {name=MT0bp L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 -90 2 0 {name=l77 lab=t0bb}
C {devices/lab_pin.sym} 1480 -120 0 0 {name=l78 lab=t0b}
C {devices/lab_pin.sym} 1520 -150 2 0 {name=l79 lab=vdd}
C {devices/lab_pin.sym} 1520 -120 2 0 {name=l80 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1500 0 0 0 {name=MT0bn L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 -30 2 0 {name=l81 lab=t0bb}
C {devices/lab_pin.sym} 1480 0 0 0 {name=l82 lab=t0b}
C {devices/lab_pin.sym} 1520 30 2 0 {name=l83 lab=vss}
C {devices/lab_pin.sym} 1520 0 2 0 {name=l84 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1300 200 0 0 {name=M20 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 170 2 0 {name=l85 lab=t0b}
C {devices/lab_pin.sym} 1280 200 0 0 {name=l86 lab=bankp}
C {devices/lab_pin.sym} 1320 230 2 0 {name=l87 lab=t0b}
C {devices/lab_pin.sym} 1320 200 2 0 {name=l88 lab=vss}
T {1 units on bankp when t0 is high} 1340 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 200 0 0 {name=M21 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 170 2 0 {name=l89 lab=t0bb}
C {devices/lab_pin.sym} 1480 200 0 0 {name=l90 lab=bankn}
C {devices/lab_pin.sym} 1520 230 2 0 {name=l91 lab=t0bb}
C {devices/lab_pin.sym} 1520 200 2 0 {name=l92 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1700 -120 0 0 {name=MT1ap L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1720 -90 2 0 {name=l93 lab=t1b}
C {devices/lab_pin.sym} 1680 -120 0 0 {name=l94 lab=t1}
C {devices/lab_pin.sym} 1720 -150 2 0 {name=l95 lab=vdd}
C {devices/lab_pin.sym} 1720 -120 2 0 {name=l96 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1700 0 0 0 {name=MT1an L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1720 -30 2 0 {name=l97 lab=t1b}
C {devices/lab_pin.sym} 1680 0 0 0 {name=l98 lab=t1}
C {devices/lab_pin.sym} 1720 30 2 0 {name=l99 lab=vss}
C {devices/lab_pin.sym} 1720 0 2 0 {name=l100 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1900 -120 0 0 {name=MT1bp L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1920 -90 2 0 {name=l101 lab=t1bb}
C {devices/lab_pin.sym} 1880 -120 0 0 {name=l102 lab=t1b}
C {devices/lab_pin.sym} 1920 -150 2 0 {name=l103 lab=vdd}
C {devices/lab_pin.sym} 1920 -120 2 0 {name=l104 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1900 0 0 0 {name=MT1bn L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1920 -30 2 0 {name=l105 lab=t1bb}
C {devices/lab_pin.sym} 1880 0 0 0 {name=l106 lab=t1b}
C {devices/lab_pin.sym} 1920 30 2 0 {name=l107 lab=vss}
C {devices/lab_pin.sym} 1920 0 2 0 {name=l108 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1700 200 0 0 {name=M22 L=0.15 W=0.42 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1720 170 2 0 {name=l109 lab=t1b}
C {devices/lab_pin.sym} 1680 200 0 0 {name=l110 lab=bankp}
C {devices/lab_pin.sym} 1720 230 2 0 {name=l111 lab=t1b}
C {devices/lab_pin.sym} 1720 200 2 0 {name=l112 lab=vss}
T {2 units on bankp when t1 is high} 1740 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1900 200 0 0 {name=M23 L=0.15 W=0.42 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1920 170 2 0 {name=l113 lab=t1bb}
C {devices/lab_pin.sym} 1880 200 0 0 {name=l114 lab=bankn}
C {devices/lab_pin.sym} 1920 230 2 0 {name=l115 lab=t1bb}
C {devices/lab_pin.sym} 1920 200 2 0 {name=l116 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2100 -120 0 0 {name=MT2ap L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 -90 2 0 {name=l117 lab=t2b}
C {devices/lab_pin.sym} 2080 -120 0 0 {name=l118 lab=t2}
C {devices/lab_pin.sym} 2120 -150 2 0 {name=l119 lab=vdd}
C {devices/lab_pin.sym} 2120 -120 2 0 {name=l120 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2100 0 0 0 {name=MT2an L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 -30 2 0 {name=l121 lab=t2b}
C {devices/lab_pin.sym} 2080 0 0 0 {name=l122 lab=t2}
C {devices/lab_pin.sym} 2120 30 2 0 {name=l123 lab=vss}
C {devices/lab_pin.sym} 2120 0 2 0 {name=l124 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2300 -120 0 0 {name=MT2bp L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2320 -90 2 0 {name=l125 lab=t2bb}
C {devices/lab_pin.sym} 2280 -120 0 0 {name=l126 lab=t2b}
C {devices/lab_pin.sym} 2320 -150 2 0 {name=l127 lab=vdd}
C {devices/lab_pin.sym} 2320 -120 2 0 {name=l128 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2300 0 0 0 {name=MT2bn L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2320 -30 2 0 {name=l129 lab=t2bb}
C {devices/lab_pin.sym} 2280 0 0 0 {name=l130 lab=t2b}
C {devices/lab_pin.sym} 2320 30 2 0 {name=l131 lab=vss}
C {devices/lab_pin.sym} 2320 0 2 0 {name=l132 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2100 200 0 0 {name=M24 L=0.15 W=0.42 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 170 2 0 {name=l133 lab=t2b}
C {devices/lab_pin.sym} 2080 200 0 0 {name=l134 lab=bankp}
C {devices/lab_pin.sym} 2120 230 2 0 {name=l135 lab=t2b}
C {devices/lab_pin.sym} 2120 200 2 0 {name=l136 lab=vss}
T {4 units on bankp when t2 is high} 2140 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2300 200 0 0 {name=M25 L=0.15 W=0.42 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2320 170 2 0 {name=l137 lab=t2bb}
C {devices/lab_pin.sym} 2280 200 0 0 {name=l138 lab=bankn}
C {devices/lab_pin.sym} 2320 230 2 0 {name=l139 lab=t2bb}
C {devices/lab_pin.sym} 2320 200 2 0 {name=l140 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2500 -120 0 0 {name=MT3ap L=0.15 W=1.68 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2520 -90 2 0 {name=l141 lab=t3b}
C {devices/lab_pin.sym} 2480 -120 0 0 {name=l142 lab=t3}
C {devices/lab_pin.sym} 2520 -150 2 0 {name=l143 lab=vdd}
C {devices/lab_pin.sym} 2520 -120 2 0 {name=l144 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2500 0 0 0 {name=MT3an L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2520 -30 2 0 {name=l145 lab=t3b}
C {devices/lab_pin.sym} 2480 0 0 0 {name=l146 lab=t3}
C {devices/lab_pin.sym} 2520 30 2 0 {name=l147 lab=vss}
C {devices/lab_pin.sym} 2520 0 2 0 {name=l148 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2700 -120 0 0 {name=MT3bp L=0.15 W=1.68 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2720 -90 2 0 {name=l149 lab=t3bb}
C {devices/lab_pin.sym} 2680 -120 0 0 {name=l150 lab=t3b}
C {devices/lab_pin.sym} 2720 -150 2 0 {name=l151 lab=vdd}
C {devices/lab_pin.sym} 2720 -120 2 0 {name=l152 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2700 0 0 0 {name=MT3bn L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2720 -30 2 0 {name=l153 lab=t3bb}
C {devices/lab_pin.sym} 2680 0 0 0 {name=l154 lab=t3b}
C {devices/lab_pin.sym} 2720 30 2 0 {name=l155 lab=vss}
C {devices/lab_pin.sym} 2720 0 2 0 {name=l156 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2500 200 0 0 {name=M26 L=0.15 W=0.42 nf=1 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2520 170 2 0 {name=l157 lab=t3b}
C {devices/lab_pin.sym} 2480 200 0 0 {name=l158 lab=bankp}
C {devices/lab_pin.sym} 2520 230 2 0 {name=l159 lab=t3b}
C {devices/lab_pin.sym} 2520 200 2 0 {name=l160 lab=vss}
T {8 units on bankp when t3 is high} 2540 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2700 200 0 0 {name=M27 L=0.15 W=0.42 nf=1 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2720 170 2 0 {name=l161 lab=t3bb}
C {devices/lab_pin.sym} 2680 200 0 0 {name=l162 lab=bankn}
C {devices/lab_pin.sym} 2720 230 2 0 {name=l163 lab=t3bb}
C {devices/lab_pin.sym} 2720 200 2 0 {name=l164 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2900 -120 0 0 {name=MT4ap L=0.15 W=3.36 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2920 -90 2 0 {name=l165 lab=t4b}
C {devices/lab_pin.sym} 2880 -120 0 0 {name=l166 lab=t4}
C {devices/lab_pin.sym} 2920 -150 2 0 {name=l167 lab=vdd}
C {devices/lab_pin.sym} 2920 -120 2 0 {name=l168 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2900 0 0 0 {name=MT4an L=0.15 W=1.68 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2920 -30 2 0 {name=l169 lab=t4b}
C {devices/lab_pin.sym} 2880 0 0 0 {name=l170 lab=t4}
C {devices/lab_pin.sym} 2920 30 2 0 {name=l171 lab=vss}
C {devices/lab_pin.sym} 2920 0 2 0 {name=l172 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 3100 -120 0 0 {name=MT4bp L=0.15 W=3.36 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3120 -90 2 0 {name=l173 lab=t4bb}
C {devices/lab_pin.sym} 3080 -120 0 0 {name=l174 lab=t4b}
C {devices/lab_pin.sym} 3120 -150 2 0 {name=l175 lab=vdd}
C {devices/lab_pin.sym} 3120 -120 2 0 {name=l176 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 3100 0 0 0 {name=MT4bn L=0.15 W=1.68 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3120 -30 2 0 {name=l177 lab=t4bb}
C {devices/lab_pin.sym} 3080 0 0 0 {name=l178 lab=t4b}
C {devices/lab_pin.sym} 3120 30 2 0 {name=l179 lab=vss}
C {devices/lab_pin.sym} 3120 0 2 0 {name=l180 lab=vss}
T {drivers grow with the bit weight} 3140 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2900 200 0 0 {name=M28 L=0.15 W=0.42 nf=1 mult=16 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2920 170 2 0 {name=l181 lab=t4b}
C {devices/lab_pin.sym} 2880 200 0 0 {name=l182 lab=bankp}
C {devices/lab_pin.sym} 2920 230 2 0 {name=l183 lab=t4b}
C {devices/lab_pin.sym} 2920 200 2 0 {name=l184 lab=vss}
T {16 units on bankp when t4 is high} 2940 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3100 200 0 0 {name=M29 L=0.15 W=0.42 nf=1 mult=16 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3120 170 2 0 {name=l185 lab=t4bb}
C {devices/lab_pin.sym} 3080 200 0 0 {name=l186 lab=bankn}
C {devices/lab_pin.sym} 3120 230 2 0 {name=l187 lab=t4bb}
C {devices/lab_pin.sym} 3120 200 2 0 {name=l188 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3300 200 0 0 {name=M30 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3320 170 2 0 {name=l189 lab=calxb}
C {devices/lab_pin.sym} 3280 200 0 0 {name=l190 lab=bankn}
C {devices/lab_pin.sym} 3320 230 2 0 {name=l191 lab=calxb}
C {devices/lab_pin.sym} 3320 200 2 0 {name=l192 lab=vss}
T {half-step unit, on bankn during cal, moves the trip down half a step} 3340 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3500 200 0 0 {name=M31 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3520 170 2 0 {name=l193 lab=vdd}
C {devices/lab_pin.sym} 3480 200 0 0 {name=l194 lab=bankp}
C {devices/lab_pin.sym} 3520 230 2 0 {name=l195 lab=vdd}
C {devices/lab_pin.sym} 3520 200 2 0 {name=l196 lab=vss}
T {dummy, always off, balances M30} 3540 240 0 0 0.2 0.2 {}
T {threshold select} 0 420 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 500 0 0 {name=MC1p L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 530 2 0 {name=l197 lab=calxb}
C {devices/lab_pin.sym} -20 500 0 0 {name=l198 lab=cal}
C {devices/lab_pin.sym} 20 470 2 0 {name=l199 lab=vdd}
C {devices/lab_pin.sym} 20 500 2 0 {name=l200 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 620 0 0 {name=MC1n L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 590 2 0 {name=l201 lab=calxb}
C {devices/lab_pin.sym} -20 620 0 0 {name=l202 lab=cal}
C {devices/lab_pin.sym} 20 650 2 0 {name=l203 lab=vss}
C {devices/lab_pin.sym} 20 620 2 0 {name=l204 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 200 500 0 0 {name=MC2p L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 530 2 0 {name=l205 lab=calx}
C {devices/lab_pin.sym} 180 500 0 0 {name=l206 lab=calb}
C {devices/lab_pin.sym} 220 470 2 0 {name=l207 lab=vdd}
C {devices/lab_pin.sym} 220 500 2 0 {name=l208 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 200 620 0 0 {name=MC2n L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 590 2 0 {name=l209 lab=calx}
C {devices/lab_pin.sym} 180 620 0 0 {name=l210 lab=calb}
C {devices/lab_pin.sym} 220 650 2 0 {name=l211 lab=vss}
C {devices/lab_pin.sym} 220 620 2 0 {name=l212 lab=vss}
T {cal drives gates only} 240 660 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 500 0 0 {name=MS1n L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 520 470 2 0 {name=l213 lab=refp}
C {devices/lab_pin.sym} 480 500 0 0 {name=l214 lab=calxb}
C {devices/lab_pin.sym} 520 530 2 0 {name=l215 lab=gp}
C {devices/lab_pin.sym} 520 500 2 0 {name=l216 lab=vss}
T {small, the 150 fF gate cap holds the tap} 540 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 660 500 0 0 {name=MS1p L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 680 530 2 0 {name=l217 lab=refp}
C {devices/lab_pin.sym} 640 500 0 0 {name=l218 lab=calx}
C {devices/lab_pin.sym} 680 470 2 0 {name=l219 lab=gp}
C {devices/lab_pin.sym} 680 500 2 0 {name=l220 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 500 0 0 {name=MS2n L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 920 470 2 0 {name=l221 lab=vcm}
C {devices/lab_pin.sym} 880 500 0 0 {name=l222 lab=calx}
C {devices/lab_pin.sym} 920 530 2 0 {name=l223 lab=gp}
C {devices/lab_pin.sym} 920 500 2 0 {name=l224 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1060 500 0 0 {name=MS2p L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1080 530 2 0 {name=l225 lab=vcm}
C {devices/lab_pin.sym} 1040 500 0 0 {name=l226 lab=calxb}
C {devices/lab_pin.sym} 1080 470 2 0 {name=l227 lab=gp}
C {devices/lab_pin.sym} 1080 500 2 0 {name=l228 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 700 0 0 {name=MS3n L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 520 670 2 0 {name=l229 lab=refn}
C {devices/lab_pin.sym} 480 700 0 0 {name=l230 lab=calxb}
C {devices/lab_pin.sym} 520 730 2 0 {name=l231 lab=gn}
C {devices/lab_pin.sym} 520 700 2 0 {name=l232 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 660 700 0 0 {name=MS3p L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 680 730 2 0 {name=l233 lab=refn}
C {devices/lab_pin.sym} 640 700 0 0 {name=l234 lab=calx}
C {devices/lab_pin.sym} 680 670 2 0 {name=l235 lab=gn}
C {devices/lab_pin.sym} 680 700 2 0 {name=l236 lab=vdd}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 500 0 0 {name=C3 model=cap_mim_m3_1 W=8.51 L=8.51 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1300 470 0 0 {name=l237 lab=gp}
C {devices/lab_pin.sym} 1300 530 0 0 {name=l238 lab=vss}
T {150 fF, the threshold gates take the same kick as the signal gates} 1320 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 800 0 0 {name=C4 model=cap_mim_m3_1 W=8.51 L=8.51 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1300 770 0 0 {name=l239 lab=gn}
C {devices/lab_pin.sym} 1300 830 0 0 {name=l240 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 700 0 0 {name=MS4n L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 920 670 2 0 {name=l241 lab=vcm}
C {devices/lab_pin.sym} 880 700 0 0 {name=l242 lab=calx}
C {devices/lab_pin.sym} 920 730 2 0 {name=l243 lab=gn}
C {devices/lab_pin.sym} 920 700 2 0 {name=l244 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1060 700 0 0 {name=MS4p L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1080 730 2 0 {name=l245 lab=vcm}
C {devices/lab_pin.sym} 1040 700 0 0 {name=l246 lab=calxb}
C {devices/lab_pin.sym} 1080 670 2 0 {name=l247 lab=gn}
C {devices/lab_pin.sym} 1080 700 2 0 {name=l248 lab=vdd}
T {output latch} 1500 420 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 500 0 0 {name=MO1p L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 530 2 0 {name=l249 lab=xs}
C {devices/lab_pin.sym} 1480 500 0 0 {name=l250 lab=regp}
C {devices/lab_pin.sym} 1520 470 2 0 {name=l251 lab=vdd}
C {devices/lab_pin.sym} 1520 500 2 0 {name=l252 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1500 620 0 0 {name=MO1n L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 590 2 0 {name=l253 lab=xs}
C {devices/lab_pin.sym} 1480 620 0 0 {name=l254 lab=regp}
C {devices/lab_pin.sym} 1520 650 2 0 {name=l255 lab=vss}
C {devices/lab_pin.sym} 1520 620 2 0 {name=l256 lab=vss}
T {low trip point, ignores the common dip} 1540 660 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1700 500 0 0 {name=MO2p L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1720 530 2 0 {name=l257 lab=ys}
C {devices/lab_pin.sym} 1680 500 0 0 {name=l258 lab=regn}
C {devices/lab_pin.sym} 1720 470 2 0 {name=l259 lab=vdd}
C {devices/lab_pin.sym} 1720 500 2 0 {name=l260 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1700 620 0 0 {name=MO2n L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1720 590 2 0 {name=l261 lab=ys}
C {devices/lab_pin.sym} 1680 620 0 0 {name=l262 lab=regn}
C {devices/lab_pin.sym} 1720 650 2 0 {name=l263 lab=vss}
C {devices/lab_pin.sym} 1720 620 2 0 {name=l264 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2000 440 0 0 {name=MN1p L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 470 2 0 {name=l265 lab=nor0}
C {devices/lab_pin.sym} 1980 440 0 0 {name=l266 lab=ys}
C {devices/lab_pin.sym} 2020 410 2 0 {name=l267 lab=vdd}
C {devices/lab_pin.sym} 2020 440 2 0 {name=l268 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2000 560 0 0 {name=MN2p L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 590 2 0 {name=l269 lab=q}
C {devices/lab_pin.sym} 1980 560 0 0 {name=l270 lab=qb}
C {devices/lab_pin.sym} 2020 530 2 0 {name=l271 lab=nor0}
C {devices/lab_pin.sym} 2020 560 2 0 {name=l272 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2000 700 0 0 {name=MN1n L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 670 2 0 {name=l273 lab=q}
C {devices/lab_pin.sym} 1980 700 0 0 {name=l274 lab=ys}
C {devices/lab_pin.sym} 2020 730 2 0 {name=l275 lab=vss}
C {devices/lab_pin.sym} 2020 700 2 0 {name=l276 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2200 700 0 0 {name=MN2n L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2220 670 2 0 {name=l277 lab=q}
C {devices/lab_pin.sym} 2180 700 0 0 {name=l278 lab=qb}
C {devices/lab_pin.sym} 2220 730 2 0 {name=l279 lab=vss}
C {devices/lab_pin.sym} 2220 700 2 0 {name=l280 lab=vss}
T {nor latch holds q while lat is low} 2240 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 440 0 0 {name=MN3p L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 470 2 0 {name=l281 lab=nor1}
C {devices/lab_pin.sym} 2380 440 0 0 {name=l282 lab=xs}
C {devices/lab_pin.sym} 2420 410 2 0 {name=l283 lab=vdd}
C {devices/lab_pin.sym} 2420 440 2 0 {name=l284 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2400 560 0 0 {name=MN4p L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 590 2 0 {name=l285 lab=qb}
C {devices/lab_pin.sym} 2380 560 0 0 {name=l286 lab=q}
C {devices/lab_pin.sym} 2420 530 2 0 {name=l287 lab=nor1}
C {devices/lab_pin.sym} 2420 560 2 0 {name=l288 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2400 700 0 0 {name=MN3n L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 670 2 0 {name=l289 lab=qb}
C {devices/lab_pin.sym} 2380 700 0 0 {name=l290 lab=xs}
C {devices/lab_pin.sym} 2420 730 2 0 {name=l291 lab=vss}
C {devices/lab_pin.sym} 2420 700 2 0 {name=l292 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2600 700 0 0 {name=MN4n L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2620 670 2 0 {name=l293 lab=qb}
C {devices/lab_pin.sym} 2580 700 0 0 {name=l294 lab=q}
C {devices/lab_pin.sym} 2620 730 2 0 {name=l295 lab=vss}
C {devices/lab_pin.sym} 2620 700 2 0 {name=l296 lab=vss}
T {wire load estimate} 0 900 0 0 0.4 0.4 {}
C {devices/capa.sym} 0 1000 0 0 {name=C10 m=1 value=1f footprint=1206 device="wire load estimate"}
C {devices/lab_pin.sym} 0 970 0 0 {name=l297 lab=intp}
C {devices/lab_pin.sym} 0 1030 0 0 {name=l298 lab=vss}
T {wire load estimate} -20 1050 0 0 0.15 0.15 {}
C {devices/capa.sym} 100 1000 0 0 {name=C11 m=1 value=1f footprint=1206 device="wire load estimate"}
C {devices/lab_pin.sym} 100 970 0 0 {name=l299 lab=intn}
C {devices/lab_pin.sym} 100 1030 0 0 {name=l300 lab=vss}
T {wire load estimate} 80 1050 0 0 0.15 0.15 {}
C {devices/capa.sym} 200 1000 0 0 {name=C12 m=1 value=1.5f footprint=1206 device="wire load estimate"}
C {devices/lab_pin.sym} 200 970 0 0 {name=l301 lab=regp}
C {devices/lab_pin.sym} 200 1030 0 0 {name=l302 lab=vss}
T {wire load estimate} 180 1050 0 0 0.15 0.15 {}
C {devices/capa.sym} 300 1000 0 0 {name=C13 m=1 value=1.5f footprint=1206 device="wire load estimate"}
C {devices/lab_pin.sym} 300 970 0 0 {name=l303 lab=regn}
C {devices/lab_pin.sym} 300 1030 0 0 {name=l304 lab=vss}
T {wire load estimate} 280 1050 0 0 0.15 0.15 {}
C {devices/capa.sym} 400 1000 0 0 {name=C14 m=1 value=1f footprint=1206 device="wire load estimate"}
C {devices/lab_pin.sym} 400 970 0 0 {name=l305 lab=bankp}
C {devices/lab_pin.sym} 400 1030 0 0 {name=l306 lab=vss}
T {wire load estimate} 380 1050 0 0 0.15 0.15 {}
C {devices/capa.sym} 500 1000 0 0 {name=C15 m=1 value=1f footprint=1206 device="wire load estimate"}
C {devices/lab_pin.sym} 500 970 0 0 {name=l307 lab=bankn}
C {devices/lab_pin.sym} 500 1030 0 0 {name=l308 lab=vss}
T {wire load estimate} 480 1050 0 0 0.15 0.15 {}
C {devices/capa.sym} 600 1000 0 0 {name=C16 m=1 value=1f footprint=1206 device="wire load estimate"}
C {devices/lab_pin.sym} 600 970 0 0 {name=l309 lab=gp}
C {devices/lab_pin.sym} 600 1030 0 0 {name=l310 lab=vss}
T {wire load estimate} 580 1050 0 0 0.15 0.15 {}
C {devices/capa.sym} 700 1000 0 0 {name=C17 m=1 value=1f footprint=1206 device="wire load estimate"}
C {devices/lab_pin.sym} 700 970 0 0 {name=l311 lab=gn}
C {devices/lab_pin.sym} 700 1030 0 0 {name=l312 lab=vss}
T {wire load estimate} 680 1050 0 0 0.15 0.15 {}
C {devices/capa.sym} 800 1000 0 0 {name=C18 m=1 value=0.5f footprint=1206 device="wire load estimate"}
C {devices/lab_pin.sym} 800 970 0 0 {name=l313 lab=inp}
C {devices/lab_pin.sym} 800 1030 0 0 {name=l314 lab=vss}
T {wire load estimate} 780 1050 0 0 0.15 0.15 {}
C {devices/capa.sym} 900 1000 0 0 {name=C19 m=1 value=0.5f footprint=1206 device="wire load estimate"}
C {devices/lab_pin.sym} 900 970 0 0 {name=l315 lab=inn}
C {devices/lab_pin.sym} 900 1030 0 0 {name=l316 lab=vss}
T {wire load estimate} 880 1050 0 0 0.15 0.15 {}
C {devices/capa.sym} 1000 1000 0 0 {name=C20 m=1 value=1f footprint=1206 device="wire load estimate"}
C {devices/lab_pin.sym} 1000 970 0 0 {name=l317 lab=tail}
C {devices/lab_pin.sym} 1000 1030 0 0 {name=l318 lab=vss}
T {wire load estimate} 980 1050 0 0 0.15 0.15 {}
C {devices/capa.sym} 1100 1000 0 0 {name=C21 m=1 value=1f footprint=1206 device="wire load estimate"}
C {devices/lab_pin.sym} 1100 970 0 0 {name=l319 lab=q}
C {devices/lab_pin.sym} 1100 1030 0 0 {name=l320 lab=vss}
T {wire load estimate} 1080 1050 0 0 0.15 0.15 {}
C {devices/capa.sym} 1200 1000 0 0 {name=C22 m=1 value=1f footprint=1206 device="wire load estimate"}
C {devices/lab_pin.sym} 1200 970 0 0 {name=l321 lab=qb}
C {devices/lab_pin.sym} 1200 1030 0 0 {name=l322 lab=vss}
T {wire load estimate} 1180 1050 0 0 0.15 0.15 {}

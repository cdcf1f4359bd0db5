v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -300 0 0 0 {name=p1 lab=up}
C {devices/ipin.sym} -300 30 0 0 {name=p2 lab=un}
C {devices/ipin.sym} -300 60 0 0 {name=p3 lab=x1p}
C {devices/ipin.sym} -300 90 0 0 {name=p4 lab=x1n}
C {devices/ipin.sym} -300 120 0 0 {name=p5 lab=x2p}
C {devices/ipin.sym} -300 150 0 0 {name=p6 lab=x2n}
C {devices/opin.sym} -300 180 0 0 {name=p7 lab=yp}
C {devices/opin.sym} -300 210 0 0 {name=p8 lab=yn}
C {devices/ipin.sym} -300 240 0 0 {name=p9 lab=vcm}
C {devices/ipin.sym} -300 270 0 0 {name=p10 lab=cal}
C {devices/ipin.sym} -300 330 0 0 {name=p12 lab=pa}
C {devices/ipin.sym} -300 360 0 0 {name=p13 lab=pab}
C {devices/ipin.sym} -300 390 0 0 {name=p14 lab=p2}
C {devices/ipin.sym} -300 420 0 0 {name=p15 lab=p2b}
C {devices/ipin.sym} -300 450 0 0 {name=p16 lab=p2d}
C {devices/ipin.sym} -300 480 0 0 {name=p17 lab=p2db}
C {devices/iopin.sym} -300 510 0 0 {name=p18 lab=vdd}
C {devices/iopin.sym} -300 540 0 0 {name=p19 lab=vss}
T {p side} 0 -160 0 0 0.4 0.4 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=C1 model=cap_mim_m3_1 W=15.66 L=15.66 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 -30 0 0 {name=l1 lab=yp}
C {devices/lab_pin.sym} 0 30 0 0 {name=l2 lab=bup}
T {500 fF, cap_mim_m3_1 15.66 um square} 20 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 200 0 0 {name=M1 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 170 2 0 {name=l3 lab=bup}
C {devices/lab_pin.sym} -20 200 0 0 {name=l4 lab=pa}
C {devices/lab_pin.sym} 20 230 2 0 {name=l5 lab=up}
C {devices/lab_pin.sym} 20 200 2 0 {name=l6 lab=vss}
T {ron 500 ohm at ss} 40 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 160 200 0 0 {name=M2 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 180 230 2 0 {name=l7 lab=bup}
C {devices/lab_pin.sym} 140 200 0 0 {name=l8 lab=pab}
C {devices/lab_pin.sym} 180 170 2 0 {name=l9 lab=up}
C {devices/lab_pin.sym} 180 200 2 0 {name=l10 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 400 0 0 {name=M3 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 370 2 0 {name=l11 lab=bup}
C {devices/lab_pin.sym} -20 400 0 0 {name=l12 lab=p2d}
C {devices/lab_pin.sym} 20 430 2 0 {name=l13 lab=vcm}
C {devices/lab_pin.sym} 20 400 2 0 {name=l14 lab=vss}
T {bottom plate reset on p2d} 40 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 160 400 0 0 {name=M4 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 180 430 2 0 {name=l15 lab=bup}
C {devices/lab_pin.sym} 140 400 0 0 {name=l16 lab=p2db}
C {devices/lab_pin.sym} 180 370 2 0 {name=l17 lab=vcm}
C {devices/lab_pin.sym} 180 400 2 0 {name=l18 lab=vdd}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 0 0 0 {name=C2 model=cap_mim_m3_1 W=15.66 L=15.66 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 600 -30 0 0 {name=l19 lab=yp}
C {devices/lab_pin.sym} 600 30 0 0 {name=l20 lab=bx1p}
T {1 pF as two units, cap_mim_m3_1 15.66 um square} 620 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 0 0 0 {name=C3 model=cap_mim_m3_1 W=15.66 L=15.66 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 800 -30 0 0 {name=l21 lab=yp}
C {devices/lab_pin.sym} 800 30 0 0 {name=l22 lab=bx1p}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 200 0 0 {name=M5 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 620 170 2 0 {name=l23 lab=bx1p}
C {devices/lab_pin.sym} 580 200 0 0 {name=l24 lab=pa}
C {devices/lab_pin.sym} 620 230 2 0 {name=l25 lab=x1p}
C {devices/lab_pin.sym} 620 200 2 0 {name=l26 lab=vss}
T {ron 250 ohm at ss, settles in pa} 640 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 760 200 0 0 {name=M6 L=0.15 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 780 230 2 0 {name=l27 lab=bx1p}
C {devices/lab_pin.sym} 740 200 0 0 {name=l28 lab=pab}
C {devices/lab_pin.sym} 780 170 2 0 {name=l29 lab=x1p}
C {devices/lab_pin.sym} 780 200 2 0 {name=l30 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 400 0 0 {name=M7 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 620 370 2 0 {name=l31 lab=bx1p}
C {devices/lab_pin.sym} 580 400 0 0 {name=l32 lab=p2d}
C {devices/lab_pin.sym} 620 430 2 0 {name=l33 lab=vcm}
C {devices/lab_pin.sym} 620 400 2 0 {name=l34 lab=vss}
T {bottom plate reset on p2d} 640 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 760 400 0 0 {name=M8 L=0.15 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 780 430 2 0 {name=l35 lab=bx1p}
C {devices/lab_pin.sym} 740 400 0 0 {name=l36 lab=p2db}
C {devices/lab_pin.sym} 780 370 2 0 {name=l37 lab=vcm}
C {devices/lab_pin.sym} 780 400 2 0 {name=l38 lab=vdd}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 0 0 0 {name=C4 model=cap_mim_m3_1 W=15.66 L=15.66 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1400 -30 0 0 {name=l39 lab=yp}
C {devices/lab_pin.sym} 1400 30 0 0 {name=l40 lab=bx2p}
T {500 fF, cap_mim_m3_1 15.66 um square} 1420 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 200 0 0 {name=M9 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1420 170 2 0 {name=l41 lab=bx2p}
C {devices/lab_pin.sym} 1380 200 0 0 {name=l42 lab=pa}
C {devices/lab_pin.sym} 1420 230 2 0 {name=l43 lab=x2p}
C {devices/lab_pin.sym} 1420 200 2 0 {name=l44 lab=vss}
T {ron 500 ohm at ss} 1440 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1560 200 0 0 {name=M10 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1580 230 2 0 {name=l45 lab=bx2p}
C {devices/lab_pin.sym} 1540 200 0 0 {name=l46 lab=pab}
C {devices/lab_pin.sym} 1580 170 2 0 {name=l47 lab=x2p}
C {devices/lab_pin.sym} 1580 200 2 0 {name=l48 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 400 0 0 {name=M11 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1420 370 2 0 {name=l49 lab=bx2p}
C {devices/lab_pin.sym} 1380 400 0 0 {name=l50 lab=p2d}
C {devices/lab_pin.sym} 1420 430 2 0 {name=l51 lab=vcm}
C {devices/lab_pin.sym} 1420 400 2 0 {name=l52 lab=vss}
T {bottom plate reset on p2d} 1440 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1560 400 0 0 {name=M12 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1580 430 2 0 {name=l53 lab=bx2p}
C {devices/lab_pin.sym} 1540 400 0 0 {name=l54 lab=p2db}
C {devices/lab_pin.sym} 1580 370 2 0 {name=l55 lab=vcm}
C {devices/lab_pin.sym} 1580 400 2 0 {name=l56 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2000 200 0 0 {name=M13 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2020 170 2 0 {name=l57 lab=yp}
C {devices/lab_pin.sym} 1980 200 0 0 {name=l58 lab=p2}
C {devices/lab_pin.sym} 2020 230 2 0 {name=l59 lab=vcm}
C {devices/lab_pin.sym} 2020 200 2 0 {name=l60 lab=vss}
T {top plate reset, small for low c_p} 2040 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2160 200 0 0 {name=M14 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2180 230 2 0 {name=l61 lab=yp}
C {devices/lab_pin.sym} 2140 200 0 0 {name=l62 lab=p2b}
C {devices/lab_pin.sym} 2180 170 2 0 {name=l63 lab=vcm}
C {devices/lab_pin.sym} 2180 200 2 0 {name=l64 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2000 400 0 0 {name=M15 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2020 370 2 0 {name=l65 lab=yp}
C {devices/lab_pin.sym} 1980 400 0 0 {name=l66 lab=cal}
C {devices/lab_pin.sym} 2020 430 2 0 {name=l67 lab=vcm}
C {devices/lab_pin.sym} 2020 400 2 0 {name=l68 lab=vss}
T {calibration short to vcm, common mode only} 2040 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2160 400 0 0 {name=M16 L=0.15 W=3 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2180 370 2 0 {name=l69 lab=yp}
C {devices/lab_pin.sym} 2140 400 0 0 {name=l70 lab=cal}
C {devices/lab_pin.sym} 2180 430 2 0 {name=l71 lab=yn}
C {devices/lab_pin.sym} 2180 400 2 0 {name=l72 lab=vss}
T {differential calibration short, 22 kohm at vcm at ss -40 C
3 um keeps the added c_p within 0.1% of g} 2200 440 0 0 0.2 0.2 {}
T {n side} 0 640 0 0 0.4 0.4 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 800 0 0 {name=C5 model=cap_mim_m3_1 W=15.66 L=15.66 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 770 0 0 {name=l73 lab=yn}
C {devices/lab_pin.sym} 0 830 0 0 {name=l74 lab=bun}
T {500 fF, cap_mim_m3_1 15.66 um square} 20 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1000 0 0 {name=M17 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 970 2 0 {name=l75 lab=bun}
C {devices/lab_pin.sym} -20 1000 0 0 {name=l76 lab=pa}
C {devices/lab_pin.sym} 20 1030 2 0 {name=l77 lab=un}
C {devices/lab_pin.sym} 20 1000 2 0 {name=l78 lab=vss}
T {ron 500 ohm at ss} 40 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 160 1000 0 0 {name=M18 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 180 1030 2 0 {name=l79 lab=bun}
C {devices/lab_pin.sym} 140 1000 0 0 {name=l80 lab=pab}
C {devices/lab_pin.sym} 180 970 2 0 {name=l81 lab=un}
C {devices/lab_pin.sym} 180 1000 2 0 {name=l82 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1200 0 0 {name=M19 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 1170 2 0 {name=l83 lab=bun}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l84 lab=p2d}
C {devices/lab_pin.sym} 20 1230 2 0 {name=l85 lab=vcm}
C {devices/lab_pin.sym} 20 1200 2 0 {name=l86 lab=vss}
T {bottom plate reset on p2d} 40 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 160 1200 0 0 {name=M20 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 180 1230 2 0 {name=l87 lab=bun}
C {devices/lab_pin.sym} 140 1200 0 0 {name=l88 lab=p2db}
C {devices/lab_pin.sym} 180 1170 2 0 {name=l89 lab=vcm}
C {devices/lab_pin.sym} 180 1200 2 0 {name=l90 lab=vdd}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 800 0 0 {name=C6 model=cap_mim_m3_1 W=15.66 L=15.66 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 600 770 0 0 {name=l91 lab=yn}
C {devices/lab_pin.sym} 600 830 0 0 {name=l92 lab=bx1n}
T {1 pF as two units, cap_mim_m3_1 15.66 um square} 620 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 800 0 0 {name=C7 model=cap_mim_m3_1 W=15.66 L=15.66 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 800 770 0 0 {name=l93 lab=yn}
C {devices/lab_pin.sym} 800 830 0 0 {name=l94 lab=bx1n}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 1000 0 0 {name=M21 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 620 970 2 0 {name=l95 lab=bx1n}
C {devices/lab_pin.sym} 580 1000 0 0 {name=l96 lab=pa}
C {devices/lab_pin.sym} 620 1030 2 0 {name=l97 lab=x1n}
C {devices/lab_pin.sym} 620 1000 2 0 {name=l98 lab=vss}
T {ron 250 ohm at ss, settles in pa} 640 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 760 1000 0 0 {name=M22 L=0.15 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 780 1030 2 0 {name=l99 lab=bx1n}
C {devices/lab_pin.sym} 740 1000 0 0 {name=l100 lab=pab}
C {devices/lab_pin.sym} 780 970 2 0 {name=l101 lab=x1n}
C {devices/lab_pin.sym} 780 1000 2 0 {name=l102 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 1200 0 0 {name=M23 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 620 1170 2 0 {name=l103 lab=bx1n}
C {devices/lab_pin.sym} 580 1200 0 0 {name=l104 lab=p2d}
C {devices/lab_pin.sym} 620 1230 2 0 {name=l105 lab=vcm}
C {devices/lab_pin.sym} 620 1200 2 0 {name=l106 lab=vss}
T {bottom plate reset on p2d} 640 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 760 1200 0 0 {name=M24 L=0.15 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 780 1230 2 0 {name=l107 lab=bx1n}
C {devices/lab_pin.sym} 740 1200 0 0 {name=l108 lab=p2db}
C {devices/lab_pin.sym} 780 1170 2 0 {name=l109 lab=vcm}
C {devices/lab_pin.sym} 780 1200 2 0 {name=l110 lab=vdd}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 800 0 0 {name=C8 model=cap_mim_m3_1 W=15.66 L=15.66 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1400 770 0 0 {name=l111 lab=yn}
C {devices/lab_pin.sym} 1400 830 0 0 {name=l112 lab=bx2n}
T {500 fF, cap_mim_m3_1 15.66 um square} 1420 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 1000 0 0 {name=M25 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1420 970 2 0 {name=l113 lab=bx2n}
C {devices/lab_pin.sym} 1380 1000 0 0 {name=l114 lab=pa}
C {devices/lab_pin.sym} 1420 1030 2 0 {name=l115 lab=x2n}
C {devices/lab_pin.sym} 1420 1000 2 0 {name=l116 lab=vss}
T {ron 500 ohm at ss} 1440 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1560 1000 0 0 {name=M26 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1580 1030 2 0 {name=l117 lab=bx2n}
C {devices/lab_pin.sym} 1540 1000 0 0 {name=l118 lab=pab}
C {devices/lab_pin.sym} 1580 970 2 0 {name=l119 lab=x2n}
C {devices/lab_pin.sym} 1580 1000 2 0 {name=l120 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 1200 0 0 {name=M27 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1420 1170 2 0 {name=l121 lab=bx2n}
C {devices/lab_pin.sym} 1380 1200 0 0 {name=l122 lab=p2d}
C {devices/lab_pin.sym} 1420 1230 2 0 {name=l123 lab=vcm}
C {devices/lab_pin.sym} 1420 1200 2 0 {name=l124 lab=vss}
T {bottom plate reset on p2d} 1440 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1560 1200 0 0 {name=M28 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1580 1230 2 0 {name=l125 lab=bx2n}
C {devices/lab_pin.sym} 1540 1200 0 0 {name=l126 lab=p2db}
C {devices/lab_pin.sym} 1580 1170 2 0 {name=l127 lab=vcm}
C {devices/lab_pin.sym} 1580 1200 2 0 {name=l128 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2000 1000 0 0 {name=M29 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2020 970 2 0 {name=l129 lab=yn}
C {devices/lab_pin.sym} 1980 1000 0 0 {name=l130 lab=p2}
C {devices/lab_pin.sym} 2020 1030 2 0 {name=l131 lab=vcm}
C {devices/lab_pin.sym} 2020 1000 2 0 {name=l132 lab=vss}
T {top plate reset, small for low c_p} 2040 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2160 1000 0 0 {name=M30 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2180 1030 2 0 {name=l133 lab=yn}
C {devices/lab_pin.sym} 2140 1000 0 0 {name=l134 lab=p2b}
C {devices/lab_pin.sym} 2180 970 2 0 {name=l135 lab=vcm}
C {devices/lab_pin.sym} 2180 1000 2 0 {name=l136 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2000 1200 0 0 {name=M31 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2020 1170 2 0 {name=l137 lab=yn}
C {devices/lab_pin.sym} 1980 1200 0 0 {name=l138 lab=cal}
C {devices/lab_pin.sym} 2020 1230 2 0 {name=l139 lab=vcm}
C {devices/lab_pin.sym} 2020 1200 2 0 {name=l140 lab=vss}
T {calibration short to vcm, common mode only} 2040 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2160 1200 0 0 {name=M32 L=0.15 W=3 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2180 1170 2 0 {name=l141 lab=yn}
C {devices/lab_pin.sym} 2140 1200 0 0 {name=l142 lab=cal}
C {devices/lab_pin.sym} 2180 1230 2 0 {name=l143 lab=yp}
C {devices/lab_pin.sym} 2180 1200 2 0 {name=l144 lab=vss}
T {mirror of M16, so yp and yn see equal junctions} 2200 1240 0 0 0.2 0.2 {}
T {wire load estimate} 0 1700 0 0 0.4 0.4 {}
C {devices/capa.sym} 0 1800 0 0 {name=C20 m=1 value=15f footprint=1206 device="wire load estimate"}
C {devices/lab_pin.sym} 0 1770 0 0 {name=l145 lab=yp}
C {devices/lab_pin.sym} 0 1830 0 0 {name=l146 lab=vss}
T {wire load estimate} -20 1850 0 0 0.15 0.15 {}
C {devices/capa.sym} 120 1800 0 0 {name=C21 m=1 value=15f footprint=1206 device="wire load estimate"}
C {devices/lab_pin.sym} 120 1770 0 0 {name=l147 lab=yn}
C {devices/lab_pin.sym} 120 1830 0 0 {name=l148 lab=vss}
T {wire load estimate} 100 1850 0 0 0.15 0.15 {}
C {devices/capa.sym} 240 1800 0 0 {name=C22 m=1 value=2f footprint=1206 device="wire load estimate"}
C {devices/lab_pin.sym} 240 1770 0 0 {name=l149 lab=bup}
C {devices/lab_pin.sym} 240 1830 0 0 {name=l150 lab=vss}
T {wire load estimate} 220 1850 0 0 0.15 0.15 {}
C {devices/capa.sym} 360 1800 0 0 {name=C23 m=1 value=2f footprint=1206 device="wire load estimate"}
C {devices/lab_pin.sym} 360 1770 0 0 {name=l151 lab=bun}
C {devices/lab_pin.sym} 360 1830 0 0 {name=l152 lab=vss}
T {wire load estimate} 340 1850 0 0 0.15 0.15 {}
C {devices/capa.sym} 480 1800 0 0 {name=C24 m=1 value=3f footprint=1206 device="wire load estimate"}
C {devices/lab_pin.sym} 480 1770 0 0 {name=l153 lab=bx1p}
C {devices/lab_pin.sym} 480 1830 0 0 {name=l154 lab=vss}
T {wire load estimate} 460 1850 0 0 0.15 0.15 {}
C {devices/capa.sym} 600 1800 0 0 {name=C25 m=1 value=3f footprint=1206 device="wire load estimate"}
C {devices/lab_pin.sym} 600 1770 0 0 {name=l155 lab=bx1n}
C {devices/lab_pin.sym} 600 1830 0 0 {name=l156 lab=vss}
T {wire load estimate} 580 1850 0 0 0.15 0.15 {}
C {devices/capa.sym} 720 1800 0 0 {name=C26 m=1 value=2f footprint=1206 device="wire load estimate"}
C {devices/lab_pin.sym} 720 1770 0 0 {name=l157 lab=bx2p}
C {devices/lab_pin.sym} 720 1830 0 0 {name=l158 lab=vss}
T {wire load estimate} 700 1850 0 0 0.15 0.15 {}
C {devices/capa.sym} 840 1800 0 0 {name=C27 m=1 value=2f footprint=1206 device="wire load estimate"}
C {devices/lab_pin.sym} 840 1770 0 0 {name=l159 lab=bx2n}
C {devices/lab_pin.sym} 840 1830 0 0 {name=l160 lab=vss}
T {wire load estimate} 820 1850 0 0 0.15 0.15 {}
T {yp and yn loads cover the bus to the 15 comparators} 0 1900 0 0 0.2 0.2 {}

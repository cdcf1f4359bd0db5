v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}

C {devices/ipin.sym} -200 100 0 0 {name=p1 lab=inp}
C {devices/ipin.sym} -200 140 0 0 {name=p2 lab=inn}
C {devices/ipin.sym} -200 180 0 0 {name=p3 lab=refp}
C {devices/ipin.sym} -200 220 0 0 {name=p4 lab=refn}
C {devices/iopin.sym} -200 260 0 0 {name=p5 lab=topp}
C {devices/iopin.sym} -200 300 0 0 {name=p6 lab=topn}
C {devices/ipin.sym} -200 340 0 0 {name=p7 lab=d}
C {devices/ipin.sym} -200 380 0 0 {name=p8 lab=db}
C {devices/ipin.sym} -200 420 0 0 {name=p9 lab=p1d}
C {devices/ipin.sym} -200 460 0 0 {name=p10 lab=p1db}
C {devices/ipin.sym} -200 500 0 0 {name=p11 lab=p2d}
C {devices/ipin.sym} -200 540 0 0 {name=p12 lab=p2db}
C {devices/iopin.sym} -200 580 0 0 {name=p13 lab=vdd}
C {devices/iopin.sym} -200 620 0 0 {name=p14 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 100 0 0 {name=C1 model=cap_mim_m3_1 W=5.44 L=5.44 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 200 70 0 1 {name=l1 lab=topp}
C {devices/lab_pin.sym} 200 130 0 1 {name=l2 lab=botp}
T {62.5 fF unit} 240 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 480 100 0 0 {name=C2 model=cap_mim_m3_1 W=5.44 L=5.44 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 480 70 0 1 {name=l3 lab=topn}
C {devices/lab_pin.sym} 480 130 0 1 {name=l4 lab=botn}
T {62.5 fF unit} 520 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 280 0 0 {name=MN1 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 220 250 0 1 {name=l5 lab=inp}
C {devices/lab_pin.sym} 180 280 0 0 {name=l6 lab=p1d}
C {devices/lab_pin.sym} 220 310 0 1 {name=l7 lab=botp}
C {devices/lab_pin.sym} 220 280 0 1 {name=l8 lab=vss}
T {as tgate, 62.5 fF load} 260 320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 480 280 0 0 {name=MP1 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 500 250 0 1 {name=l9 lab=botp}
C {devices/lab_pin.sym} 460 280 0 0 {name=l10 lab=p1db}
C {devices/lab_pin.sym} 500 310 0 1 {name=l11 lab=inp}
C {devices/lab_pin.sym} 500 280 0 1 {name=l12 lab=vdd}
T {as tgate, covers 1.4 V} 540 320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 760 280 0 0 {name=MN2 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 780 250 0 1 {name=l13 lab=inn}
C {devices/lab_pin.sym} 740 280 0 0 {name=l14 lab=p1d}
C {devices/lab_pin.sym} 780 310 0 1 {name=l15 lab=botn}
C {devices/lab_pin.sym} 780 280 0 1 {name=l16 lab=vss}
T {as tgate, 62.5 fF load} 820 320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 280 0 0 {name=MP2 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 250 0 1 {name=l17 lab=botn}
C {devices/lab_pin.sym} 1020 280 0 0 {name=l18 lab=p1db}
C {devices/lab_pin.sym} 1060 310 0 1 {name=l19 lab=inn}
C {devices/lab_pin.sym} 1060 280 0 1 {name=l20 lab=vdd}
T {as tgate, covers 1.4 V} 1100 320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1320 280 0 0 {name=MN3 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1340 250 0 1 {name=l21 lab=refp}
C {devices/lab_pin.sym} 1300 280 0 0 {name=l22 lab=ena}
C {devices/lab_pin.sym} 1340 310 0 1 {name=l23 lab=botp}
C {devices/lab_pin.sym} 1340 280 0 1 {name=l24 lab=vss}
T {as tgate, 62.5 fF load} 1380 320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 280 0 0 {name=MP3 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 250 0 1 {name=l25 lab=botp}
C {devices/lab_pin.sym} 1580 280 0 0 {name=l26 lab=enab}
C {devices/lab_pin.sym} 1620 310 0 1 {name=l27 lab=refp}
C {devices/lab_pin.sym} 1620 280 0 1 {name=l28 lab=vdd}
T {as tgate, covers 1.4 V} 1660 320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 460 0 0 {name=MN4 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 220 430 0 1 {name=l29 lab=refn}
C {devices/lab_pin.sym} 180 460 0 0 {name=l30 lab=enb}
C {devices/lab_pin.sym} 220 490 0 1 {name=l31 lab=botp}
C {devices/lab_pin.sym} 220 460 0 1 {name=l32 lab=vss}
T {as tgate, 62.5 fF load} 260 500 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 480 460 0 0 {name=MP4 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 500 430 0 1 {name=l33 lab=botp}
C {devices/lab_pin.sym} 460 460 0 0 {name=l34 lab=enbb}
C {devices/lab_pin.sym} 500 490 0 1 {name=l35 lab=refn}
C {devices/lab_pin.sym} 500 460 0 1 {name=l36 lab=vdd}
T {as tgate, covers 1.4 V} 540 500 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 760 460 0 0 {name=MN5 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 780 430 0 1 {name=l37 lab=refn}
C {devices/lab_pin.sym} 740 460 0 0 {name=l38 lab=ena}
C {devices/lab_pin.sym} 780 490 0 1 {name=l39 lab=botn}
C {devices/lab_pin.sym} 780 460 0 1 {name=l40 lab=vss}
T {as tgate, 62.5 fF load} 820 500 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 460 0 0 {name=MP5 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 430 0 1 {name=l41 lab=botn}
C {devices/lab_pin.sym} 1020 460 0 0 {name=l42 lab=enab}
C {devices/lab_pin.sym} 1060 490 0 1 {name=l43 lab=refn}
C {devices/lab_pin.sym} 1060 460 0 1 {name=l44 lab=vdd}
T {as tgate, covers 1.4 V} 1100 500 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1320 460 0 0 {name=MN6 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1340 430 0 1 {name=l45 lab=refp}
C {devices/lab_pin.sym} 1300 460 0 0 {name=l46 lab=enb}
C {devices/lab_pin.sym} 1340 490 0 1 {name=l47 lab=botn}
C {devices/lab_pin.sym} 1340 460 0 1 {name=l48 lab=vss}
T {as tgate, 62.5 fF load} 1380 500 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 460 0 0 {name=MP6 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 430 0 1 {name=l49 lab=botn}
C {devices/lab_pin.sym} 1580 460 0 0 {name=l50 lab=enbb}
C {devices/lab_pin.sym} 1620 490 0 1 {name=l51 lab=refp}
C {devices/lab_pin.sym} 1620 460 0 1 {name=l52 lab=vdd}
T {as tgate, covers 1.4 V} 1660 500 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 640 0 0 {name=MI1n L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 610 0 1 {name=l53 lab=dn}
C {devices/lab_pin.sym} 180 640 0 0 {name=l54 lab=d}
C {devices/lab_pin.sym} 220 670 0 1 {name=l55 lab=vss}
C {devices/lab_pin.sym} 220 640 0 1 {name=l56 lab=vss}
T {minimum, bit input} 260 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 820 0 0 {name=MI1p L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 790 0 1 {name=l57 lab=vdd}
C {devices/lab_pin.sym} 180 820 0 0 {name=l58 lab=d}
C {devices/lab_pin.sym} 220 850 0 1 {name=l59 lab=dn}
C {devices/lab_pin.sym} 220 820 0 1 {name=l60 lab=vdd}
T {twice the nmos} 260 860 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 480 640 0 0 {name=MI2n L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 500 610 0 1 {name=l61 lab=dbn}
C {devices/lab_pin.sym} 460 640 0 0 {name=l62 lab=db}
C {devices/lab_pin.sym} 500 670 0 1 {name=l63 lab=vss}
C {devices/lab_pin.sym} 500 640 0 1 {name=l64 lab=vss}
T {minimum, bit input} 540 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 480 820 0 0 {name=MI2p L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 500 790 0 1 {name=l65 lab=vdd}
C {devices/lab_pin.sym} 460 820 0 0 {name=l66 lab=db}
C {devices/lab_pin.sym} 500 850 0 1 {name=l67 lab=dbn}
C {devices/lab_pin.sym} 500 820 0 1 {name=l68 lab=vdd}
T {twice the nmos} 540 860 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 760 640 0 0 {name=MI3n L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 780 610 0 1 {name=l69 lab=ena}
C {devices/lab_pin.sym} 740 640 0 0 {name=l70 lab=enab}
C {devices/lab_pin.sym} 780 670 0 1 {name=l71 lab=vss}
C {devices/lab_pin.sym} 780 640 0 1 {name=l72 lab=vss}
T {drives two switch gates} 820 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 760 820 0 0 {name=MI3p L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 780 790 0 1 {name=l73 lab=vdd}
C {devices/lab_pin.sym} 740 820 0 0 {name=l74 lab=enab}
C {devices/lab_pin.sym} 780 850 0 1 {name=l75 lab=ena}
C {devices/lab_pin.sym} 780 820 0 1 {name=l76 lab=vdd}
T {twice the nmos} 820 860 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 640 0 0 {name=MI4n L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 610 0 1 {name=l77 lab=enb}
C {devices/lab_pin.sym} 1020 640 0 0 {name=l78 lab=enbb}
C {devices/lab_pin.sym} 1060 670 0 1 {name=l79 lab=vss}
C {devices/lab_pin.sym} 1060 640 0 1 {name=l80 lab=vss}
T {drives two switch gates} 1100 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 820 0 0 {name=MI4p L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 790 0 1 {name=l81 lab=vdd}
C {devices/lab_pin.sym} 1020 820 0 0 {name=l82 lab=enbb}
C {devices/lab_pin.sym} 1060 850 0 1 {name=l83 lab=enb}
C {devices/lab_pin.sym} 1060 820 0 1 {name=l84 lab=vdd}
T {twice the nmos} 1100 860 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 1000 0 0 {name=MA11n L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 970 0 1 {name=l85 lab=enab}
C {devices/lab_pin.sym} 180 1000 0 0 {name=l86 lab=p2d}
C {devices/lab_pin.sym} 220 1030 0 1 {name=l87 lab=enab_1}
C {devices/lab_pin.sym} 220 1000 0 1 {name=l88 lab=vss}
T {both bits must agree, so a split latch enables neither} 260 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 1180 0 0 {name=MA11p L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 1150 0 1 {name=l89 lab=vdd}
C {devices/lab_pin.sym} 180 1180 0 0 {name=l90 lab=p2d}
C {devices/lab_pin.sym} 220 1210 0 1 {name=l91 lab=enab}
C {devices/lab_pin.sym} 220 1180 0 1 {name=l92 lab=vdd}
T {nand3 pull-up} 260 1220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 480 1000 0 0 {name=MA12n L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 500 970 0 1 {name=l93 lab=enab_1}
C {devices/lab_pin.sym} 460 1000 0 0 {name=l94 lab=d}
C {devices/lab_pin.sym} 500 1030 0 1 {name=l95 lab=enab_2}
C {devices/lab_pin.sym} 500 1000 0 1 {name=l96 lab=vss}
T {stack of three, double width} 540 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 480 1180 0 0 {name=MA12p L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 500 1150 0 1 {name=l97 lab=vdd}
C {devices/lab_pin.sym} 460 1180 0 0 {name=l98 lab=d}
C {devices/lab_pin.sym} 500 1210 0 1 {name=l99 lab=enab}
C {devices/lab_pin.sym} 500 1180 0 1 {name=l100 lab=vdd}
T {nand3 pull-up} 540 1220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 760 1000 0 0 {name=MA13n L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 780 970 0 1 {name=l101 lab=enab_2}
C {devices/lab_pin.sym} 740 1000 0 0 {name=l102 lab=dbn}
C {devices/lab_pin.sym} 780 1030 0 1 {name=l103 lab=vss}
C {devices/lab_pin.sym} 780 1000 0 1 {name=l104 lab=vss}
T {stack of three, double width} 820 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 760 1180 0 0 {name=MA13p L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 780 1150 0 1 {name=l105 lab=vdd}
C {devices/lab_pin.sym} 740 1180 0 0 {name=l106 lab=dbn}
C {devices/lab_pin.sym} 780 1210 0 1 {name=l107 lab=enab}
C {devices/lab_pin.sym} 780 1180 0 1 {name=l108 lab=vdd}
T {nand3 pull-up} 820 1220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 1360 0 0 {name=MA21n L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 1330 0 1 {name=l109 lab=enbb}
C {devices/lab_pin.sym} 180 1360 0 0 {name=l110 lab=p2d}
C {devices/lab_pin.sym} 220 1390 0 1 {name=l111 lab=enbb_1}
C {devices/lab_pin.sym} 220 1360 0 1 {name=l112 lab=vss}
T {both bits must agree, so a split latch enables neither} 260 1400 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 1540 0 0 {name=MA21p L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 1510 0 1 {name=l113 lab=vdd}
C {devices/lab_pin.sym} 180 1540 0 0 {name=l114 lab=p2d}
C {devices/lab_pin.sym} 220 1570 0 1 {name=l115 lab=enbb}
C {devices/lab_pin.sym} 220 1540 0 1 {name=l116 lab=vdd}
T {nand3 pull-up} 260 1580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 480 1360 0 0 {name=MA22n L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 500 1330 0 1 {name=l117 lab=enbb_1}
C {devices/lab_pin.sym} 460 1360 0 0 {name=l118 lab=db}
C {devices/lab_pin.sym} 500 1390 0 1 {name=l119 lab=enbb_2}
C {devices/lab_pin.sym} 500 1360 0 1 {name=l120 lab=vss}
T {stack of three, double width} 540 1400 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 480 1540 0 0 {name=MA22p L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 500 1510 0 1 {name=l121 lab=vdd}
C {devices/lab_pin.sym} 460 1540 0 0 {name=l122 lab=db}
C {devices/lab_pin.sym} 500 1570 0 1 {name=l123 lab=enbb}
C {devices/lab_pin.sym} 500 1540 0 1 {name=l124 lab=vdd}
T {nand3 pull-up} 540 1580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 760 1360 0 0 {name=MA23n L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 780 1330 0 1 {name=l125 lab=enbb_2}
C {devices/lab_pin.sym} 740 1360 0 0 {name=l126 lab=dn}
C {devices/lab_pin.sym} 780 1390 0 1 {name=l127 lab=vss}
C {devices/lab_pin.sym} 780 1360 0 1 {name=l128 lab=vss}
T {stack of three, double width} 820 1400 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 760 1540 0 0 {name=MA23p L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 780 1510 0 1 {name=l129 lab=vdd}
C {devices/lab_pin.sym} 740 1540 0 0 {name=l130 lab=dn}
C {devices/lab_pin.sym} 780 1570 0 1 {name=l131 lab=enbb}
C {devices/lab_pin.sym} 780 1540 0 1 {name=l132 lab=vdd}
T {nand3 pull-up} 820 1580 0 0 0.2 0.2 {}
C {devices/capa.sym} 1320 1000 0 0 {name=C3 m=1 value=2f footprint=1206 device="wire load estimate"}
C {devices/lab_pin.sym} 1320 970 0 1 {name=l133 lab=topp}
C {devices/lab_pin.sym} 1320 1030 0 1 {name=l134 lab=vss}
T {wire load estimate} 1340 1040 0 0 0.2 0.2 {}
C {devices/capa.sym} 1600 1000 0 0 {name=C4 m=1 value=2f footprint=1206 device="wire load estimate"}
C {devices/lab_pin.sym} 1600 970 0 1 {name=l135 lab=topn}
C {devices/lab_pin.sym} 1600 1030 0 1 {name=l136 lab=vss}
T {wire load estimate} 1620 1040 0 0 0.2 0.2 {}
C {devices/capa.sym} 1320 1180 0 0 {name=C5 m=1 value=2f footprint=1206 device="wire load estimate"}
C {devices/lab_pin.sym} 1320 1150 0 1 {name=l137 lab=botp}
C {devices/lab_pin.sym} 1320 1210 0 1 {name=l138 lab=vss}
T {wire load estimate} 1340 1220 0 0 0.2 0.2 {}
C {devices/capa.sym} 1600 1180 0 0 {name=C6 m=1 value=2f footprint=1206 device="wire load estimate"}
C {devices/lab_pin.sym} 1600 1150 0 1 {name=l139 lab=botn}
C {devices/lab_pin.sym} 1600 1210 0 1 {name=l140 lab=vss}
T {wire load estimate} 1620 1220 0 0 0.2 0.2 {}
C {devices/capa.sym} 1320 1360 0 0 {name=C7 m=1 value=2f footprint=1206 device="wire load estimate"}
C {devices/lab_pin.sym} 1320 1330 0 1 {name=l141 lab=ena}
C {devices/lab_pin.sym} 1320 1390 0 1 {name=l142 lab=vss}
T {wire load estimate} 1340 1400 0 0 0.2 0.2 {}
C {devices/capa.sym} 1600 1360 0 0 {name=C8 m=1 value=2f footprint=1206 device="wire load estimate"}
C {devices/lab_pin.sym} 1600 1330 0 1 {name=l143 lab=enb}
C {devices/lab_pin.sym} 1600 1390 0 1 {name=l144 lab=vss}
T {wire load estimate} 1620 1400 0 0 0.2 0.2 {}

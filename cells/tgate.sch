v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}

C {devices/iopin.sym} -200 100 0 0 {name=p1 lab=a}
C {devices/iopin.sym} -200 140 0 0 {name=p2 lab=b}
C {devices/ipin.sym} -200 180 0 0 {name=p3 lab=en}
C {devices/ipin.sym} -200 220 0 0 {name=p4 lab=enb}
C {devices/iopin.sym} -200 260 0 0 {name=p5 lab=vdd}
C {devices/iopin.sym} -200 300 0 0 {name=p6 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 100 0 0 {name=M1 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 220 70 0 1 {name=l1 lab=a}
C {devices/lab_pin.sym} 180 100 0 0 {name=l2 lab=en}
C {devices/lab_pin.sym} 220 130 0 1 {name=l3 lab=b}
C {devices/lab_pin.sym} 220 100 0 1 {name=l4 lab=vss}
T {ron under 1k at ss with M2} 260 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 480 100 0 0 {name=M2 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 500 70 0 1 {name=l5 lab=b}
C {devices/lab_pin.sym} 460 100 0 0 {name=l6 lab=enb}
C {devices/lab_pin.sym} 500 130 0 1 {name=l7 lab=a}
C {devices/lab_pin.sym} 500 100 0 1 {name=l8 lab=vdd}
T {covers 1.4 V where M1 is weak} 540 140 0 0 0.2 0.2 {}
C {devices/capa.sym} 760 100 0 0 {name=C1 m=1 value=0.5f footprint=1206 device="wire load estimate"}
C {devices/lab_pin.sym} 760 70 0 1 {name=l9 lab=a}
C {devices/lab_pin.sym} 760 130 0 1 {name=l10 lab=vss}
T {wire load estimate} 780 140 0 0 0.2 0.2 {}
C {devices/capa.sym} 200 280 0 0 {name=C2 m=1 value=0.5f footprint=1206 device="wire load estimate"}
C {devices/lab_pin.sym} 200 250 0 1 {name=l11 lab=b}
C {devices/lab_pin.sym} 200 310 0 1 {name=l12 lab=vss}
T {wire load estimate} 220 320 0 0 0.2 0.2 {}

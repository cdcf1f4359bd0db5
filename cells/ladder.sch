v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -300 0 0 0 {name=p1 lab=vrefp}
C {devices/ipin.sym} -300 30 0 0 {name=p2 lab=vrefn}
C {devices/opin.sym} -300 60 0 0 {name=p3 lab=tap0}
C {devices/opin.sym} -300 90 0 0 {name=p4 lab=tap1}
C {devices/opin.sym} -300 120 0 0 {name=p5 lab=tap2}
C {devices/opin.sym} -300 150 0 0 {name=p6 lab=tap3}
C {devices/opin.sym} -300 180 0 0 {name=p7 lab=tap4}
C {devices/opin.sym} -300 210 0 0 {name=p8 lab=tap5}
C {devices/opin.sym} -300 240 0 0 {name=p9 lab=tap6}
C {devices/opin.sym} -300 270 0 0 {name=p10 lab=tap7}
C {devices/opin.sym} -300 300 0 0 {name=p11 lab=tap8}
C {devices/opin.sym} -300 330 0 0 {name=p12 lab=tap9}
C {devices/opin.sym} -300 360 0 0 {name=p13 lab=tap10}
C {devices/opin.sym} -300 390 0 0 {name=p14 lab=tap11}
C {devices/opin.sym} -300 420 0 0 {name=p15 lab=tap12}
C {devices/opin.sym} -300 450 0 0 {name=p16 lab=tap13}
C {devices/opin.sym} -300 480 0 0 {name=p17 lab=tap14}
C {devices/iopin.sym} -300 510 0 0 {name=p18 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 0 0 0 0 {name=R1 W=1 L=0.86 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 -30 0 0 {name=l1 lab=lo1}
C {devices/lab_pin.sym} 0 30 0 0 {name=l2 lab=vrefn}
C {devices/lab_pin.sym} -20 0 0 0 {name=l3 lab=vss}
T {76 units of 660 ohm, 50k and 20 uA} 20 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 200 0 0 0 {name=R2 W=1 L=0.86 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 200 -30 0 0 {name=l4 lab=lo2}
C {devices/lab_pin.sym} 200 30 0 0 {name=l5 lab=lo1}
C {devices/lab_pin.sym} 180 0 0 0 {name=l6 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 400 0 0 0 {name=R3 W=1 L=0.86 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 400 -30 0 0 {name=l7 lab=lo3}
C {devices/lab_pin.sym} 400 30 0 0 {name=l8 lab=lo2}
C {devices/lab_pin.sym} 380 0 0 0 {name=l9 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 600 0 0 0 {name=R4 W=1 L=0.86 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 600 -30 0 0 {name=l10 lab=lo4}
C {devices/lab_pin.sym} 600 30 0 0 {name=l11 lab=lo3}
C {devices/lab_pin.sym} 580 0 0 0 {name=l12 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 800 0 0 0 {name=R5 W=1 L=0.86 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 800 -30 0 0 {name=l13 lab=lo5}
C {devices/lab_pin.sym} 800 30 0 0 {name=l14 lab=lo4}
C {devices/lab_pin.sym} 780 0 0 0 {name=l15 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1000 0 0 0 {name=R6 W=1 L=0.86 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1000 -30 0 0 {name=l16 lab=lo6}
C {devices/lab_pin.sym} 1000 30 0 0 {name=l17 lab=lo5}
C {devices/lab_pin.sym} 980 0 0 0 {name=l18 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1200 0 0 0 {name=R7 W=1 L=0.86 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1200 -30 0 0 {name=l19 lab=lo7}
C {devices/lab_pin.sym} 1200 30 0 0 {name=l20 lab=lo6}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l21 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1400 0 0 0 {name=R8 W=1 L=0.86 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1400 -30 0 0 {name=l22 lab=lo8}
C {devices/lab_pin.sym} 1400 30 0 0 {name=l23 lab=lo7}
C {devices/lab_pin.sym} 1380 0 0 0 {name=l24 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1600 0 0 0 {name=R9 W=1 L=0.86 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1600 -30 0 0 {name=l25 lab=lo9}
C {devices/lab_pin.sym} 1600 30 0 0 {name=l26 lab=lo8}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l27 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1800 0 0 0 {name=R10 W=1 L=0.86 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1800 -30 0 0 {name=l28 lab=lo10}
C {devices/lab_pin.sym} 1800 30 0 0 {name=l29 lab=lo9}
C {devices/lab_pin.sym} 1780 0 0 0 {name=l30 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2000 0 0 0 {name=R11 W=1 L=0.86 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2000 -30 0 0 {name=l31 lab=lo11}
C {devices/lab_pin.sym} 2000 30 0 0 {name=l32 lab=lo10}
C {devices/lab_pin.sym} 1980 0 0 0 {name=l33 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2200 0 0 0 {name=R12 W=1 L=0.86 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2200 -30 0 0 {name=l34 lab=lo12}
C {devices/lab_pin.sym} 2200 30 0 0 {name=l35 lab=lo11}
C {devices/lab_pin.sym} 2180 0 0 0 {name=l36 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2400 0 0 0 {name=R13 W=1 L=0.86 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2400 -30 0 0 {name=l37 lab=lo13}
C {devices/lab_pin.sym} 2400 30 0 0 {name=l38 lab=lo12}
C {devices/lab_pin.sym} 2380 0 0 0 {name=l39 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2600 0 0 0 {name=R14 W=1 L=0.86 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2600 -30 0 0 {name=l40 lab=lo14}
C {devices/lab_pin.sym} 2600 30 0 0 {name=l41 lab=lo13}
C {devices/lab_pin.sym} 2580 0 0 0 {name=l42 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2800 0 0 0 {name=R15 W=1 L=0.86 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2800 -30 0 0 {name=l43 lab=lo15}
C {devices/lab_pin.sym} 2800 30 0 0 {name=l44 lab=lo14}
C {devices/lab_pin.sym} 2780 0 0 0 {name=l45 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 3000 0 0 0 {name=R16 W=1 L=0.86 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3000 -30 0 0 {name=l46 lab=lo16}
C {devices/lab_pin.sym} 3000 30 0 0 {name=l47 lab=lo15}
C {devices/lab_pin.sym} 2980 0 0 0 {name=l48 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 3200 0 0 0 {name=R17 W=1 L=0.86 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3200 -30 0 0 {name=l49 lab=lo17}
C {devices/lab_pin.sym} 3200 30 0 0 {name=l50 lab=lo16}
C {devices/lab_pin.sym} 3180 0 0 0 {name=l51 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 0 200 0 0 {name=R18 W=1 L=0.86 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 170 0 0 {name=l52 lab=lo18}
C {devices/lab_pin.sym} 0 230 0 0 {name=l53 lab=lo17}
C {devices/lab_pin.sym} -20 200 0 0 {name=l54 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 200 200 0 0 {name=R19 W=1 L=0.86 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 200 170 0 0 {name=l55 lab=lo19}
C {devices/lab_pin.sym} 200 230 0 0 {name=l56 lab=lo18}
C {devices/lab_pin.sym} 180 200 0 0 {name=l57 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 400 200 0 0 {name=R20 W=1 L=0.86 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 400 170 0 0 {name=l58 lab=lo20}
C {devices/lab_pin.sym} 400 230 0 0 {name=l59 lab=lo19}
C {devices/lab_pin.sym} 380 200 0 0 {name=l60 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 600 200 0 0 {name=R21 W=1 L=0.86 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 600 170 0 0 {name=l61 lab=lo21}
C {devices/lab_pin.sym} 600 230 0 0 {name=l62 lab=lo20}
C {devices/lab_pin.sym} 580 200 0 0 {name=l63 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 800 200 0 0 {name=R22 W=1 L=0.86 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 800 170 0 0 {name=l64 lab=lo22}
C {devices/lab_pin.sym} 800 230 0 0 {name=l65 lab=lo21}
C {devices/lab_pin.sym} 780 200 0 0 {name=l66 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1000 200 0 0 {name=R23 W=1 L=0.86 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1000 170 0 0 {name=l67 lab=lo23}
C {devices/lab_pin.sym} 1000 230 0 0 {name=l68 lab=lo22}
C {devices/lab_pin.sym} 980 200 0 0 {name=l69 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1200 200 0 0 {name=R24 W=1 L=0.86 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1200 170 0 0 {name=l70 lab=lo24}
C {devices/lab_pin.sym} 1200 230 0 0 {name=l71 lab=lo23}
C {devices/lab_pin.sym} 1180 200 0 0 {name=l72 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1400 200 0 0 {name=R25 W=1 L=0.86 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1400 170 0 0 {name=l73 lab=lo25}
C {devices/lab_pin.sym} 1400 230 0 0 {name=l74 lab=lo24}
C {devices/lab_pin.sym} 1380 200 0 0 {name=l75 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1600 200 0 0 {name=R26 W=1 L=0.86 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1600 170 0 0 {name=l76 lab=lo26}
C {devices/lab_pin.sym} 1600 230 0 0 {name=l77 lab=lo25}
C {devices/lab_pin.sym} 1580 200 0 0 {name=l78 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1800 200 0 0 {name=R27 W=1 L=0.86 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1800 170 0 0 {name=l79 lab=lo27}
C {devices/lab_pin.sym} 1800 230 0 0 {name=l80 lab=lo26}
C {devices/lab_pin.sym} 1780 200 0 0 {name=l81 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2000 200 0 0 {name=R28 W=1 L=0.86 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2000 170 0 0 {name=l82 lab=lo28}
C {devices/lab_pin.sym} 2000 230 0 0 {name=l83 lab=lo27}
C {devices/lab_pin.sym} 1980 200 0 0 {name=l84 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2200 200 0 0 {name=R29 W=1 L=0.86 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2200 170 0 0 {name=l85 lab=lo29}
C {devices/lab_pin.sym} 2200 230 0 0 {name=l86 lab=lo28}
C {devices/lab_pin.sym} 2180 200 0 0 {name=l87 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2400 200 0 0 {name=R30 W=1 L=0.86 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2400 170 0 0 {name=l88 lab=lo30}
C {devices/lab_pin.sym} 2400 230 0 0 {name=l89 lab=lo29}
C {devices/lab_pin.sym} 2380 200 0 0 {name=l90 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2600 200 0 0 {name=R31 W=1 L=0.86 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2600 170 0 0 {name=l91 lab=tap0}
C {devices/lab_pin.sym} 2600 230 0 0 {name=l92 lab=lo30}
C {devices/lab_pin.sym} 2580 200 0 0 {name=l93 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2800 200 0 0 {name=R32 W=1 L=0.86 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2800 170 0 0 {name=l94 lab=tap1}
C {devices/lab_pin.sym} 2800 230 0 0 {name=l95 lab=tap0}
C {devices/lab_pin.sym} 2780 200 0 0 {name=l96 lab=vss}
T {taps 13.2 mV apart, g 0.211 times 62.5 mV} 2820 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 3000 200 0 0 {name=R33 W=1 L=0.86 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3000 170 0 0 {name=l97 lab=tap2}
C {devices/lab_pin.sym} 3000 230 0 0 {name=l98 lab=tap1}
C {devices/lab_pin.sym} 2980 200 0 0 {name=l99 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 3200 200 0 0 {name=R34 W=1 L=0.86 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3200 170 0 0 {name=l100 lab=tap3}
C {devices/lab_pin.sym} 3200 230 0 0 {name=l101 lab=tap2}
C {devices/lab_pin.sym} 3180 200 0 0 {name=l102 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 0 400 0 0 {name=R35 W=1 L=0.86 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 370 0 0 {name=l103 lab=tap4}
C {devices/lab_pin.sym} 0 430 0 0 {name=l104 lab=tap3}
C {devices/lab_pin.sym} -20 400 0 0 {name=l105 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 200 400 0 0 {name=R36 W=1 L=0.86 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 200 370 0 0 {name=l106 lab=tap5}
C {devices/lab_pin.sym} 200 430 0 0 {name=l107 lab=tap4}
C {devices/lab_pin.sym} 180 400 0 0 {name=l108 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 400 400 0 0 {name=R37 W=1 L=0.86 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 400 370 0 0 {name=l109 lab=tap6}
C {devices/lab_pin.sym} 400 430 0 0 {name=l110 lab=tap5}
C {devices/lab_pin.sym} 380 400 0 0 {name=l111 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 600 400 0 0 {name=R38 W=1 L=0.86 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 600 370 0 0 {name=l112 lab=tap7}
C {devices/lab_pin.sym} 600 430 0 0 {name=l113 lab=tap6}
C {devices/lab_pin.sym} 580 400 0 0 {name=l114 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 800 400 0 0 {name=R39 W=1 L=0.86 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 800 370 0 0 {name=l115 lab=tap8}
C {devices/lab_pin.sym} 800 430 0 0 {name=l116 lab=tap7}
C {devices/lab_pin.sym} 780 400 0 0 {name=l117 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1000 400 0 0 {name=R40 W=1 L=0.86 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1000 370 0 0 {name=l118 lab=tap9}
C {devices/lab_pin.sym} 1000 430 0 0 {name=l119 lab=tap8}
C {devices/lab_pin.sym} 980 400 0 0 {name=l120 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1200 400 0 0 {name=R41 W=1 L=0.86 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1200 370 0 0 {name=l121 lab=tap10}
C {devices/lab_pin.sym} 1200 430 0 0 {name=l122 lab=tap9}
C {devices/lab_pin.sym} 1180 400 0 0 {name=l123 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1400 400 0 0 {name=R42 W=1 L=0.86 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1400 370 0 0 {name=l124 lab=tap11}
C {devices/lab_pin.sym} 1400 430 0 0 {name=l125 lab=tap10}
C {devices/lab_pin.sym} 1380 400 0 0 {name=l126 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1600 400 0 0 {name=R43 W=1 L=0.86 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1600 370 0 0 {name=l127 lab=tap12}
C {devices/lab_pin.sym} 1600 430 0 0 {name=l128 lab=tap11}
C {devices/lab_pin.sym} 1580 400 0 0 {name=l129 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1800 400 0 0 {name=R44 W=1 L=0.86 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1800 370 0 0 {name=l130 lab=tap13}
C {devices/lab_pin.sym} 1800 430 0 0 {name=l131 lab=tap12}
C {devices/lab_pin.sym} 1780 400 0 0 {name=l132 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2000 400 0 0 {name=R45 W=1 L=0.86 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2000 370 0 0 {name=l133 lab=tap14}
C {devices/lab_pin.sym} 2000 430 0 0 {name=l134 lab=tap13}
C {devices/lab_pin.sym} 1980 400 0 0 {name=l135 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2200 400 0 0 {name=R46 W=1 L=0.86 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2200 370 0 0 {name=l136 lab=hi1}
C {devices/lab_pin.sym} 2200 430 0 0 {name=l137 lab=tap14}
C {devices/lab_pin.sym} 2180 400 0 0 {name=l138 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2400 400 0 0 {name=R47 W=1 L=0.86 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2400 370 0 0 {name=l139 lab=hi2}
C {devices/lab_pin.sym} 2400 430 0 0 {name=l140 lab=hi1}
C {devices/lab_pin.sym} 2380 400 0 0 {name=l141 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2600 400 0 0 {name=R48 W=1 L=0.86 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2600 370 0 0 {name=l142 lab=hi3}
C {devices/lab_pin.sym} 2600 430 0 0 {name=l143 lab=hi2}
C {devices/lab_pin.sym} 2580 400 0 0 {name=l144 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2800 400 0 0 {name=R49 W=1 L=0.86 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2800 370 0 0 {name=l145 lab=hi4}
C {devices/lab_pin.sym} 2800 430 0 0 {name=l146 lab=hi3}
C {devices/lab_pin.sym} 2780 400 0 0 {name=l147 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 3000 400 0 0 {name=R50 W=1 L=0.86 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3000 370 0 0 {name=l148 lab=hi5}
C {devices/lab_pin.sym} 3000 430 0 0 {name=l149 lab=hi4}
C {devices/lab_pin.sym} 2980 400 0 0 {name=l150 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 3200 400 0 0 {name=R51 W=1 L=0.86 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3200 370 0 0 {name=l151 lab=hi6}
C {devices/lab_pin.sym} 3200 430 0 0 {name=l152 lab=hi5}
C {devices/lab_pin.sym} 3180 400 0 0 {name=l153 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 0 600 0 0 {name=R52 W=1 L=0.86 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 570 0 0 {name=l154 lab=hi7}
C {devices/lab_pin.sym} 0 630 0 0 {name=l155 lab=hi6}
C {devices/lab_pin.sym} -20 600 0 0 {name=l156 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 200 600 0 0 {name=R53 W=1 L=0.86 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 200 570 0 0 {name=l157 lab=hi8}
C {devices/lab_pin.sym} 200 630 0 0 {name=l158 lab=hi7}
C {devices/lab_pin.sym} 180 600 0 0 {name=l159 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 400 600 0 0 {name=R54 W=1 L=0.86 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 400 570 0 0 {name=l160 lab=hi9}
C {devices/lab_pin.sym} 400 630 0 0 {name=l161 lab=hi8}
C {devices/lab_pin.sym} 380 600 0 0 {name=l162 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 600 600 0 0 {name=R55 W=1 L=0.86 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 600 570 0 0 {name=l163 lab=hi10}
C {devices/lab_pin.sym} 600 630 0 0 {name=l164 lab=hi9}
C {devices/lab_pin.sym} 580 600 0 0 {name=l165 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 800 600 0 0 {name=R56 W=1 L=0.86 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 800 570 0 0 {name=l166 lab=hi11}
C {devices/lab_pin.sym} 800 630 0 0 {name=l167 lab=hi10}
C {devices/lab_pin.sym} 780 600 0 0 {name=l168 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1000 600 0 0 {name=R57 W=1 L=0.86 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1000 570 0 0 {name=l169 lab=hi12}
C {devices/lab_pin.sym} 1000 630 0 0 {name=l170 lab=hi11}
C {devices/lab_pin.sym} 980 600 0 0 {name=l171 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1200 600 0 0 {name=R58 W=1 L=0.86 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1200 570 0 0 {name=l172 lab=hi13}
C {devices/lab_pin.sym} 1200 630 0 0 {name=l173 lab=hi12}
C {devices/lab_pin.sym} 1180 600 0 0 {name=l174 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1400 600 0 0 {name=R59 W=1 L=0.86 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1400 570 0 0 {name=l175 lab=hi14}
C {devices/lab_pin.sym} 1400 630 0 0 {name=l176 lab=hi13}
C {devices/lab_pin.sym} 1380 600 0 0 {name=l177 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1600 600 0 0 {name=R60 W=1 L=0.86 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1600 570 0 0 {name=l178 lab=hi15}
C {devices/lab_pin.sym} 1600 630 0 0 {name=l179 lab=hi14}
C {devices/lab_pin.sym} 1580 600 0 0 {name=l180 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1800 600 0 0 {name=R61 W=1 L=0.86 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1800 570 0 0 {name=l181 lab=hi16}
C {devices/lab_pin.sym} 1800 630 0 0 {name=l182 lab=hi15}
C {devices/lab_pin.sym} 1780 600 0 0 {name=l183 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2000 600 0 0 {name=R62 W=1 L=0.86 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2000 570 0 0 {name=l184 lab=hi17}
C {devices/lab_pin.sym} 2000 630 0 0 {name=l185 lab=hi16}
C {devices/lab_pin.sym} 1980 600 0 0 {name=l186 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2200 600 0 0 {name=R63 W=1 L=0.86 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2200 570 0 0 {name=l187 lab=hi18}
C {devices/lab_pin.sym} 2200 630 0 0 {name=l188 lab=hi17}
C {devices/lab_pin.sym} 2180 600 0 0 {name=l189 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2400 600 0 0 {name=R64 W=1 L=0.86 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2400 570 0 0 {name=l190 lab=hi19}
C {devices/lab_pin.sym} 2400 630 0 0 {name=l191 lab=hi18}
C {devices/lab_pin.sym} 2380 600 0 0 {name=l192 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2600 600 0 0 {name=R65 W=1 L=0.86 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2600 570 0 0 {name=l193 lab=hi20}
C {devices/lab_pin.sym} 2600 630 0 0 {name=l194 lab=hi19}
C {devices/lab_pin.sym} 2580 600 0 0 {name=l195 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2800 600 0 0 {name=R66 W=1 L=0.86 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2800 570 0 0 {name=l196 lab=hi21}
C {devices/lab_pin.sym} 2800 630 0 0 {name=l197 lab=hi20}
C {devices/lab_pin.sym} 2780 600 0 0 {name=l198 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 3000 600 0 0 {name=R67 W=1 L=0.86 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3000 570 0 0 {name=l199 lab=hi22}
C {devices/lab_pin.sym} 3000 630 0 0 {name=l200 lab=hi21}
C {devices/lab_pin.sym} 2980 600 0 0 {name=l201 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 3200 600 0 0 {name=R68 W=1 L=0.86 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3200 570 0 0 {name=l202 lab=hi23}
C {devices/lab_pin.sym} 3200 630 0 0 {name=l203 lab=hi22}
C {devices/lab_pin.sym} 3180 600 0 0 {name=l204 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 0 800 0 0 {name=R69 W=1 L=0.86 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 770 0 0 {name=l205 lab=hi24}
C {devices/lab_pin.sym} 0 830 0 0 {name=l206 lab=hi23}
C {devices/lab_pin.sym} -20 800 0 0 {name=l207 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 200 800 0 0 {name=R70 W=1 L=0.86 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 200 770 0 0 {name=l208 lab=hi25}
C {devices/lab_pin.sym} 200 830 0 0 {name=l209 lab=hi24}
C {devices/lab_pin.sym} 180 800 0 0 {name=l210 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 400 800 0 0 {name=R71 W=1 L=0.86 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 400 770 0 0 {name=l211 lab=hi26}
C {devices/lab_pin.sym} 400 830 0 0 {name=l212 lab=hi25}
C {devices/lab_pin.sym} 380 800 0 0 {name=l213 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 600 800 0 0 {name=R72 W=1 L=0.86 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 600 770 0 0 {name=l214 lab=hi27}
C {devices/lab_pin.sym} 600 830 0 0 {name=l215 lab=hi26}
C {devices/lab_pin.sym} 580 800 0 0 {name=l216 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 800 800 0 0 {name=R73 W=1 L=0.86 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 800 770 0 0 {name=l217 lab=hi28}
C {devices/lab_pin.sym} 800 830 0 0 {name=l218 lab=hi27}
C {devices/lab_pin.sym} 780 800 0 0 {name=l219 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1000 800 0 0 {name=R74 W=1 L=0.86 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1000 770 0 0 {name=l220 lab=hi29}
C {devices/lab_pin.sym} 1000 830 0 0 {name=l221 lab=hi28}
C {devices/lab_pin.sym} 980 800 0 0 {name=l222 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1200 800 0 0 {name=R75 W=1 L=0.86 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1200 770 0 0 {name=l223 lab=hi30}
C {devices/lab_pin.sym} 1200 830 0 0 {name=l224 lab=hi29}
C {devices/lab_pin.sym} 1180 800 0 0 {name=l225 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1400 800 0 0 {name=R76 W=1 L=0.86 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1400 770 0 0 {name=l226 lab=vrefp}
C {devices/lab_pin.sym} 1400 830 0 0 {name=l227 lab=hi30}
C {devices/lab_pin.sym} 1380 800 0 0 {name=l228 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1000 0 0 {name=C1 model=cap_mim_m3_1 W=8.51 L=8.51 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 970 0 0 {name=l229 lab=tap0}
C {devices/lab_pin.sym} 0 1030 0 0 {name=l230 lab=vss}
T {150 fF, kickback near that of the adder} 20 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 1000 0 0 {name=C2 model=cap_mim_m3_1 W=8.51 L=8.51 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 200 970 0 0 {name=l231 lab=tap1}
C {devices/lab_pin.sym} 200 1030 0 0 {name=l232 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 1000 0 0 {name=C3 model=cap_mim_m3_1 W=8.51 L=8.51 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 400 970 0 0 {name=l233 lab=tap2}
C {devices/lab_pin.sym} 400 1030 0 0 {name=l234 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 1000 0 0 {name=C4 model=cap_mim_m3_1 W=8.51 L=8.51 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 600 970 0 0 {name=l235 lab=tap3}
C {devices/lab_pin.sym} 600 1030 0 0 {name=l236 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 1000 0 0 {name=C5 model=cap_mim_m3_1 W=8.51 L=8.51 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 800 970 0 0 {name=l237 lab=tap4}
C {devices/lab_pin.sym} 800 1030 0 0 {name=l238 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 1000 0 0 {name=C6 model=cap_mim_m3_1 W=8.51 L=8.51 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1000 970 0 0 {name=l239 lab=tap5}
C {devices/lab_pin.sym} 1000 1030 0 0 {name=l240 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 1000 0 0 {name=C7 model=cap_mim_m3_1 W=8.51 L=8.51 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 970 0 0 {name=l241 lab=tap6}
C {devices/lab_pin.sym} 1200 1030 0 0 {name=l242 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 1000 0 0 {name=C8 model=cap_mim_m3_1 W=8.51 L=8.51 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1400 970 0 0 {name=l243 lab=tap7}
C {devices/lab_pin.sym} 1400 1030 0 0 {name=l244 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 1000 0 0 {name=C9 model=cap_mim_m3_1 W=8.51 L=8.51 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1600 970 0 0 {name=l245 lab=tap8}
C {devices/lab_pin.sym} 1600 1030 0 0 {name=l246 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 1000 0 0 {name=C10 model=cap_mim_m3_1 W=8.51 L=8.51 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1800 970 0 0 {name=l247 lab=tap9}
C {devices/lab_pin.sym} 1800 1030 0 0 {name=l248 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 1000 0 0 {name=C11 model=cap_mim_m3_1 W=8.51 L=8.51 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2000 970 0 0 {name=l249 lab=tap10}
C {devices/lab_pin.sym} 2000 1030 0 0 {name=l250 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2200 1000 0 0 {name=C12 model=cap_mim_m3_1 W=8.51 L=8.51 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2200 970 0 0 {name=l251 lab=tap11}
C {devices/lab_pin.sym} 2200 1030 0 0 {name=l252 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2400 1000 0 0 {name=C13 model=cap_mim_m3_1 W=8.51 L=8.51 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2400 970 0 0 {name=l253 lab=tap12}
C {devices/lab_pin.sym} 2400 1030 0 0 {name=l254 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2600 1000 0 0 {name=C14 model=cap_mim_m3_1 W=8.51 L=8.51 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2600 970 0 0 {name=l255 lab=tap13}
C {devices/lab_pin.sym} 2600 1030 0 0 {name=l256 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2800 1000 0 0 {name=C15 model=cap_mim_m3_1 W=8.51 L=8.51 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2800 970 0 0 {name=l257 lab=tap14}
C {devices/lab_pin.sym} 2800 1030 0 0 {name=l258 lab=vss}
T {wire load estimate} 0 1200 0 0 0.4 0.4 {}
C {devices/capa.sym} 0 1300 0 0 {name=C30 m=1 value=2f footprint=1206 device="wire load estimate"}
C {devices/lab_pin.sym} 0 1270 0 0 {name=l259 lab=tap0}
C {devices/lab_pin.sym} 0 1330 0 0 {name=l260 lab=vss}
T {wire load estimate} -20 1350 0 0 0.15 0.15 {}
C {devices/capa.sym} 120 1300 0 0 {name=C31 m=1 value=2f footprint=1206 device="wire load estimate"}
C {devices/lab_pin.sym} 120 1270 0 0 {name=l261 lab=tap1}
C {devices/lab_pin.sym} 120 1330 0 0 {name=l262 lab=vss}
T {wire load estimate} 100 1350 0 0 0.15 0.15 {}
C {devices/capa.sym} 240 1300 0 0 {name=C32 m=1 value=2f footprint=1206 device="wire load estimate"}
C {devices/lab_pin.sym} 240 1270 0 0 {name=l263 lab=tap2}
C {devices/lab_pin.sym} 240 1330 0 0 {name=l264 lab=vss}
T {wire load estimate} 220 1350 0 0 0.15 0.15 {}
C {devices/capa.sym} 360 1300 0 0 {name=C33 m=1 value=2f footprint=1206 device="wire load estimate"}
C {devices/lab_pin.sym} 360 1270 0 0 {name=l265 lab=tap3}
C {devices/lab_pin.sym} 360 1330 0 0 {name=l266 lab=vss}
T {wire load estimate} 340 1350 0 0 0.15 0.15 {}
C {devices/capa.sym} 480 1300 0 0 {name=C34 m=1 value=2f footprint=1206 device="wire load estimate"}
C {devices/lab_pin.sym} 480 1270 0 0 {name=l267 lab=tap4}
C {devices/lab_pin.sym} 480 1330 0 0 {name=l268 lab=vss}
T {wire load estimate} 460 1350 0 0 0.15 0.15 {}
C {devices/capa.sym} 600 1300 0 0 {name=C35 m=1 value=2f footprint=1206 device="wire load estimate"}
C {devices/lab_pin.sym} 600 1270 0 0 {name=l269 lab=tap5}
C {devices/lab_pin.sym} 600 1330 0 0 {name=l270 lab=vss}
T {wire load estimate} 580 1350 0 0 0.15 0.15 {}
C {devices/capa.sym} 720 1300 0 0 {name=C36 m=1 value=2f footprint=1206 device="wire load estimate"}
C {devices/lab_pin.sym} 720 1270 0 0 {name=l271 lab=tap6}
C {devices/lab_pin.sym} 720 1330 0 0 {name=l272 lab=vss}
T {wire load estimate} 700 1350 0 0 0.15 0.15 {}
C {devices/capa.sym} 840 1300 0 0 {name=C37 m=1 value=2f footprint=1206 device="wire load estimate"}
C {devices/lab_pin.sym} 840 1270 0 0 {name=l273 lab=tap7}
C {devices/lab_pin.sym} 840 1330 0 0 {name=l274 lab=vss}
T {wire load estimate} 820 1350 0 0 0.15 0.15 {}
C {devices/capa.sym} 960 1300 0 0 {name=C38 m=1 value=2f footprint=1206 device="wire load estimate"}
C {devices/lab_pin.sym} 960 1270 0 0 {name=l275 lab=tap8}
C {devices/lab_pin.sym} 960 1330 0 0 {name=l276 lab=vss}
T {wire load estimate} 940 1350 0 0 0.15 0.15 {}
C {devices/capa.sym} 1080 1300 0 0 {name=C39 m=1 value=2f footprint=1206 device="wire load estimate"}
C {devices/lab_pin.sym} 1080 1270 0 0 {name=l277 lab=tap9}
C {devices/lab_pin.sym} 1080 1330 0 0 {name=l278 lab=vss}
T {wire load estimate} 1060 1350 0 0 0.15 0.15 {}
C {devices/capa.sym} 1200 1300 0 0 {name=C40 m=1 value=2f footprint=1206 device="wire load estimate"}
C {devices/lab_pin.sym} 1200 1270 0 0 {name=l279 lab=tap10}
C {devices/lab_pin.sym} 1200 1330 0 0 {name=l280 lab=vss}
T {wire load estimate} 1180 1350 0 0 0.15 0.15 {}
C {devices/capa.sym} 1320 1300 0 0 {name=C41 m=1 value=2f footprint=1206 device="wire load estimate"}
C {devices/lab_pin.sym} 1320 1270 0 0 {name=l281 lab=tap11}
C {devices/lab_pin.sym} 1320 1330 0 0 {name=l282 lab=vss}
T {wire load estimate} 1300 1350 0 0 0.15 0.15 {}
C {devices/capa.sym} 1440 1300 0 0 {name=C42 m=1 value=2f footprint=1206 device="wire load estimate"}
C {devices/lab_pin.sym} 1440 1270 0 0 {name=l283 lab=tap12}
C {devices/lab_pin.sym} 1440 1330 0 0 {name=l284 lab=vss}
T {wire load estimate} 1420 1350 0 0 0.15 0.15 {}
C {devices/capa.sym} 1560 1300 0 0 {name=C43 m=1 value=2f footprint=1206 device="wire load estimate"}
C {devices/lab_pin.sym} 1560 1270 0 0 {name=l285 lab=tap13}
C {devices/lab_pin.sym} 1560 1330 0 0 {name=l286 lab=vss}
T {wire load estimate} 1540 1350 0 0 0.15 0.15 {}
C {devices/capa.sym} 1680 1300 0 0 {name=C44 m=1 value=2f footprint=1206 device="wire load estimate"}
C {devices/lab_pin.sym} 1680 1270 0 0 {name=l287 lab=tap14}
C {devices/lab_pin.sym} 1680 1330 0 0 {name=l288 lab=vss}
T {wire load estimate} 1660 1350 0 0 0.15 0.15 {}

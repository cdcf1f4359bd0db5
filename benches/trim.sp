trim bench: trip point of one comparator at every trim code, at vcm and at the outermost threshold

.option num_threads=1
* trtol 25 let the latch resolve a difference of 0.5 mV at its input wrongly in whole runs of
* cycles, which showed as a step of 2.15 mV at ff 85 C with high R and C
.option reltol=1e-4 trtol=7

* a code window reaches 0.375 mV either side of its start and ends on 3 uV moves, so a trip point
* is known within 6 uV; the window after an acquisition starts twice as wide, because the threshold
* nodes are still settling while the acquisition decides at ss
.param tc=100n first=600n cycles=7
.param step0=0.1875m settle=0.375m acquire=16m trim=1.965m back=-1.965m jump=-30.46m center0=0 outer0=0.1556

* supply, references and bias through real source impedances
Vsupply vdd 0 pwl(0 0 200n {vdd})
Vref_p vrefp_src 0 1.4
Rref_p vrefp_src vrefp 5
Vref_n vrefn_src 0 0.4
Rref_n vrefn_src vrefn 5
Vcm vcm_src 0 0.9
Rcm vcm_src vcm 50
Ibias 0 ibias 10u

* phases timed like clkgen, each cycle starting where clk rises: p2 falls at 0.5 ns,
* p1 is high from 4 ns to 50.5 ns, lat rises at 51.7 ns and falls with the next p1, p2 rises at 54 ns
Vp1 p1_src 0 pulse(0 {vdd} {first+4n} 0.2n 0.2n 46.3n {tc})
Rp1 p1_src p1 100
Vp2 p2_src 0 pulse({vdd} 0 {first+0.5n} 0.2n 0.2n 53.3n {tc})
Rp2 p2_src p2 100
Vlat lat_src 0 pulse({vdd} 0 {first+4n} 0.2n 0.2n 47.5n {tc})
Rlat lat_src lat 100

* windows of seven cycles, changing early in p1 as the calibration logic does: 0 to 2 on the outer taps at codes 15, 15, 16; 3 to 5 at vcm
* without the half step at codes 16, 16, 15; 6 to 38 at vcm with the half step at codes 0, 0, 1 to 31
Vcal cal_src 0 pwl(0 0 {first+3*cycles*tc+2n} 0 {first+3*cycles*tc+3n} {vdd})
Rcal cal_src cal 100
Vcalb calb_src 0 pwl(0 {vdd} {first+3*cycles*tc+2n} {vdd} {first+3*cycles*tc+3n} 0)
Rcalb calb_src calb 100
Vhalf half_src 0 pwl(0 0 {first+6*cycles*tc+2n} 0 {first+6*cycles*tc+3n} {vdd})
Rhalf half_src half 100
Vhalfb halfb_src 0 pwl(0 {vdd} {first+6*cycles*tc+2n} {vdd} {first+6*cycles*tc+3n} 0)
Rhalfb halfb_src halfb 100

* trim bits from ideal logic bridges: the codes of windows 0 to 6, plus a binary count from window 7
Vt0 t0 t0_count pwl(0 {vdd} {first+2*cycles*tc+2n} {vdd} {first+2*cycles*tc+3n} 0 {first+5*cycles*tc+2n} 0 {first+5*cycles*tc+3n} {vdd} {first+6*cycles*tc+2n} {vdd} {first+6*cycles*tc+3n} 0)
Vt0_count t0_count 0 pulse(0 {vdd} {first+8*cycles*tc+2n} 1n 1n {cycles*tc-1n} {2*cycles*tc})
Vt1 t1 t1_count pwl(0 {vdd} {first+2*cycles*tc+2n} {vdd} {first+2*cycles*tc+3n} 0 {first+5*cycles*tc+2n} 0 {first+5*cycles*tc+3n} {vdd} {first+6*cycles*tc+2n} {vdd} {first+6*cycles*tc+3n} 0)
Vt1_count t1_count 0 pulse(0 {vdd} {first+9*cycles*tc+2n} 1n 1n {2*cycles*tc-1n} {4*cycles*tc})
Vt2 t2 t2_count pwl(0 {vdd} {first+2*cycles*tc+2n} {vdd} {first+2*cycles*tc+3n} 0 {first+5*cycles*tc+2n} 0 {first+5*cycles*tc+3n} {vdd} {first+6*cycles*tc+2n} {vdd} {first+6*cycles*tc+3n} 0)
Vt2_count t2_count 0 pulse(0 {vdd} {first+11*cycles*tc+2n} 1n 1n {4*cycles*tc-1n} {8*cycles*tc})
Vt3 t3 t3_count pwl(0 {vdd} {first+2*cycles*tc+2n} {vdd} {first+2*cycles*tc+3n} 0 {first+5*cycles*tc+2n} 0 {first+5*cycles*tc+3n} {vdd} {first+6*cycles*tc+2n} {vdd} {first+6*cycles*tc+3n} 0)
Vt3_count t3_count 0 pulse(0 {vdd} {first+15*cycles*tc+2n} 1n 1n {8*cycles*tc-1n} {16*cycles*tc})
Vt4 t4 t4_count pwl(0 0 {first+2*cycles*tc+2n} 0 {first+2*cycles*tc+3n} {vdd} {first+5*cycles*tc+2n} {vdd} {first+5*cycles*tc+3n} 0)
Vt4_count t4_count 0 pulse(0 {vdd} {first+23*cycles*tc+2n} 1n 1n {16*cycles*tc-1n} {32*cycles*tc})

* blocks
Xbias ibias vbn vbp vbnc vbpc vdd 0 bias
Xladder vdd 0 vrefp vrefn vcm cal calb half halfb p1 p2 vbn tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8
+ tap9 tap10 tap11 tap12 tap13 tap14 trimup trimdown halfup halfdown vtail vload vcasc vcmo ladder
Xdut vdd 0 inp inn tap14 tap0 p2 lat t0 t1 t2 t3 t4 trimup trimdown halfup halfdown vtail vload vcasc vcmo
+ q qb cmp_unit

* the other fourteen comparators: their banks on the trim rails, their gates on the bias and clock lines
Xbanks_up trimup 0 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=434 m=434
Xbanks_down trimdown 0 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=434 m=434
Xhalf_up halfup 0 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=14 m=14
Xhalf_down halfdown 0 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=14 m=14
Ctail vtail 0 12.6p
Cload vload 0 5.6p
Clat lat 0 84f
Cp2 p2 0 40f
Cq q 0 10f
Cqb qb 0 10f

* adder output as one of fifteen comparators sees it: a share of 2.15 pF, about 1 ns to its sources
Rin_p drive_p inp 7k
Cin_p inp 0 143f
Rin_n drive_n inn 7k
Cin_n inn 0 143f
Edrive_p drive_p 0 vol='0.9+v(input)/2'
Edrive_n drive_n 0 vol='0.9-v(input)/2'

* bisection: each integrator moves against the decision by a step that halves every cycle, and on
* the last cycle of a window also moves to where the next window's trip point is expected
Vwindow window 0 pulse(0 1 {first+60n} 1n 1n 20n {tc})
Bcycle cycle 0 V = max(floor((time-{first})/{tc}), 0)
Bindex index 0 V = floor(v(cycle)/7)
Bphase phase 0 V = v(cycle) - 7*v(index)
Badvance advance 0 V = abs(v(index) - 1) < 0.5 ? {trim} : abs(v(index) - 4) < 0.5 ? {back}
+ : abs(v(index) - 5) < 0.5 ? {jump} : v(index) > 6.5 ? {trim} : 0
Bmove move 0 V = (v(index) < 0.5 || abs(v(index) - 3) < 0.5 || abs(v(index) - 6) < 0.5 ? {acquire}
+ : abs(v(index) - 1) < 0.5 || abs(v(index) - 4) < 0.5 || abs(v(index) - 7) < 0.5 ? {settle} : {step0})
+ * pow(0.5, v(phase)) * (v(qb) - v(q)) / {vdd} + (v(phase) > 5.5 ? v(advance) : 0)
Bcenter 0 center I = {1p/21n} * v(window) * v(move) * (v(cal_src) > {vdd/2} ? 1 : 0)
Bouter 0 outer I = {1p/21n} * v(window) * v(move) * (v(cal_src) > {vdd/2} ? 0 : 1)
Ccenter center 0 1p ic={center0}
Couter outer 0 1p ic={outer0}
Rcenter center 0 1e12
Router outer 0 1e12
Binput input 0 V = v(cal_src) > {vdd/2} ? v(center) : v(outer)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(lat) v(inp) v(inn) v(q) v(cal_src) v(half_src) v(t0) v(t1) v(t2) v(t3) v(t4) v(tap14) v(tap0) v(xdut.rp) v(xdut.rm) v(xdut.gp) v(xdut.gn)
tran 10n 27.9u uic
wrdata trim.txt v(lat) v(inp) v(inn) v(q) v(cal_src) v(half_src) v(t0) v(t1) v(t2) v(t3) v(t4) v(tap14) v(tap0) v(xdut.rp) v(xdut.rm) v(xdut.gp) v(xdut.gn)
.endc

.end

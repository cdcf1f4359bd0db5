trim bench: trip point of one comparator at every trim code, at vcm and at the outermost threshold

.option num_threads=1
.option reltol=1e-4 trtol=25

.param tc=100n first=250n cycles=5
* the bisection sources below spell out the five cycles of a window
.param step0=1.5m advance=2.4m acquire=16m center0=-40m outer0=0.184

* supply, references and clock through real source impedances
Vsupply vdd 0 pwl(0 0 200n {vdd})
Vref_p vrefp_src 0 1.4
Rref_p vrefp_src vrefp 50
Vref_n vrefn_src 0 0.4
Rref_n vrefn_src vrefn 50
Vcm vcm_src 0 0.9
Rcm vcm_src vcm 50
Vclk clk_src 0 pulse(0 {vdd} {first} 0.5n 0.5n {tc/2-0.5n} {tc})
Rclk clk_src clk 100

* windows of five cycles: 0 and 1 on the outer taps at code 15, 2 there at code 16,
* 3 acquires at vcm, then codes 0 to 31 at vcm in windows 4 to 35
Vcal cal_src 0 pwl(0 0 {first+3*cycles*tc-10n} 0 {first+3*cycles*tc-9n} {vdd})
Rcal cal_src cal 100

* trim bits from ideal logic bridges: a binary count from window 4, plus the code of windows 0 to 2
Vt0 t0 t0_count pwl(0 {vdd} {first+2*cycles*tc-10n} {vdd} {first+2*cycles*tc-9n} 0)
Vt0_count t0_count 0 pulse(0 {vdd} {first+5*cycles*tc-10n} 1n 1n {cycles*tc-1n} {2*cycles*tc})
Vt1 t1 t1_count pwl(0 {vdd} {first+2*cycles*tc-10n} {vdd} {first+2*cycles*tc-9n} 0)
Vt1_count t1_count 0 pulse(0 {vdd} {first+6*cycles*tc-10n} 1n 1n {2*cycles*tc-1n} {4*cycles*tc})
Vt2 t2 t2_count pwl(0 {vdd} {first+2*cycles*tc-10n} {vdd} {first+2*cycles*tc-9n} 0)
Vt2_count t2_count 0 pulse(0 {vdd} {first+8*cycles*tc-10n} 1n 1n {4*cycles*tc-1n} {8*cycles*tc})
Vt3 t3 t3_count pwl(0 {vdd} {first+2*cycles*tc-10n} {vdd} {first+2*cycles*tc-9n} 0)
Vt3_count t3_count 0 pulse(0 {vdd} {first+12*cycles*tc-10n} 1n 1n {8*cycles*tc-1n} {16*cycles*tc})
Vt4 t4 t4_count pwl(0 0 {first+2*cycles*tc-10n} 0 {first+2*cycles*tc-9n} {vdd} {first+3*cycles*tc-10n} {vdd} {first+3*cycles*tc-9n} 0)
Vt4_count t4_count 0 pulse(0 {vdd} {first+20*cycles*tc-10n} 1n 1n {16*cycles*tc-1n} {32*cycles*tc})

* blocks
Xclk clk cal p1 p1b p1d p1db p2 p2b p2d p2db pa pab lat calo calob vdd 0 clkgen
Xladder vrefp vrefn tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 0 ladder
Xdut inp inn tap14 tap0 vcm calo calob lat t0 t1 t2 t3 t4 q qb vdd 0 cmp_unit

* the other fourteen comparators on lat and calo, and the threshold gates of comparator 0
Clat lat 0 140f
Ccal calo 0 60f
Ccalb calob 0 60f
Ctap14 tap14 0 10f
Ctap0 tap0 0 10f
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
* the last cycle of a window also advances by about one trim step towards the next code
Vwindow window 0 pulse(0 1 {first+60n} 1n 1n 20n {tc})
Bcycle cycle 0 V = max(floor((time-{first})/{tc}), 0)
Bindex index 0 V = floor(v(cycle)/5)
Bphase phase 0 V = v(cycle) - 5*v(index)
Bmove move 0 V = (v(index) < 0.5 || abs(v(index) - 3) < 0.5 ? {acquire} : {step0}) * pow(0.5, v(phase)) * (v(qb) - v(q)) / {vdd}
+ + (v(phase) > 3.5 && (abs(v(index) - 1) < 0.5 || v(index) > 3.5) ? {advance} : 0)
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
save v(lat) v(inp) v(inn) v(q) v(cal_src) v(t0) v(t1) v(t2) v(t3) v(t4) v(tap14) v(tap0)
tran 10n 18.26u uic
wrdata trim.txt v(lat) v(inp) v(inn) v(q) v(cal_src) v(t0) v(t1) v(t2) v(t3) v(t4) v(tap14) v(tap0)
.endc

.end

integ1 settling after a full-scale input against dac code 8, integ1 alone
.option klu

* switch of kit devices
.subckt loadswitch a b en enb vdd vss wn=4 wp=4
xn a en b vss sky130_fd_pr__nfet_01v8_lvt l=0.15 w={wn} nf=1 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
+ nrd={0.29/wn} nrs={0.29/wn} sa=0 sb=0 sd=0
xp b enb a vdd sky130_fd_pr__pfet_01v8 l=0.15 w={wp} nf=1 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
+ nrd={0.29/wp} nrs={0.29/wp} sa=0 sb=0 sd=0
.ends loadswitch

* replica of the bias cell's mirrors
* the bias voltages come from the bench's 10 uA through the same kit devices as the bias cell,
* so no ideal source stands in for that block
.subckt biasmirror ibias vbn vbp vbnc vbpc vdd vss
xm1 ibias ibias vss vss sky130_fd_pr__nfet_01v8 l=1 w=4 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
xm2 vbp vbn vss vss sky130_fd_pr__nfet_01v8 l=1 w=16 nf=4 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
xm3 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 l=0.5 w=32 nf=4 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
xm4 vbpc vbn vss vss sky130_fd_pr__nfet_01v8 l=1 w=4 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
xm5 vbpc vbpc vdd vdd sky130_fd_pr__pfet_01v8 l=0.5 w=1.2 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
xm6 vbnc vbp vdd vdd sky130_fd_pr__pfet_01v8 l=0.5 w=8 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
xm7 vbnc vbnc vss vss sky130_fd_pr__nfet_01v8 l=1 w=0.7 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
xr1 vbn ibias vss sky130_fd_pr__res_high_po w=0.35 l=20 mult=1 m=1
xc5 vbn vss sky130_fd_pr__cap_mim_m3_1 w=11 l=11 mf=1 m=1
.ends biasmirror

* c_s2 of the second integrator seen by x1, its summing node taken as vcm
.subckt samplenet inp inn vcm p1 p1b p1d p1db p2 p2b p2d p2db vdd vss
xbip inp botp p1d p1db vdd vss loadswitch
xbin inn botn p1d p1db vdd vss loadswitch
xbvp vcm botp p2d p2db vdd vss loadswitch
xbvn vcm botn p2d p2db vdd vss loadswitch
xcsp topp botp sky130_fd_pr__cap_mim_m3_1 w=5.44 l=5.44 m=4
xcsn topn botn sky130_fd_pr__cap_mim_m3_1 w=5.44 l=5.44 m=4
xtvp topp vcm p1 p1b vdd vss loadswitch m=2
xtvn topn vcm p1 p1b vdd vss loadswitch m=2
xtsp topp vcm p2 p2b vdd vss loadswitch m=6
xtsn topn vcm p2 p2b vdd vss loadswitch m=6
.ends samplenet

* x1 branch of the adder, with the u and x2 units on vcm
.subckt adderbranch x1p x1n vcm pa pab p2 p2b p2d p2db vdd vss
xsp x1p bp pa pab vdd vss loadswitch wn=4 wp=8
xsn x1n bn pa pab vdd vss loadswitch wn=4 wp=8
xrp bp vcm p2d p2db vdd vss loadswitch wn=4 wp=8
xrn bn vcm p2d p2db vdd vss loadswitch wn=4 wp=8
xc1p yp bp sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66 mf=1 m=1
xc2p yp bp sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66 mf=1 m=1
xc1n yn bn sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66 mf=1 m=1
xc2n yn bn sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66 mf=1 m=1
xcup yp vcm sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66 mf=1 m=1
xcun yn vcm sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66 mf=1 m=1
xc2xp yp vcm sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66 mf=1 m=1
xc2xn yn vcm sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66 mf=1 m=1
xtp yp vcm p2 p2b vdd vss loadswitch wn=1 wp=2
xtn yn vcm p2 p2b vdd vss loadswitch wn=1 wp=2
.ends adderbranch

* supply ramp, references and bias
vsup sup 0 pwl(0 0 20n {vdd})
rsup sup vdd 0.1
vrp rp 0 1.4
rrp rp vrefp 10
vrn rn 0 0.4
rrn rn vrefn 10
vcmsrc cms 0 0.9
rcm cms vcm 10
ib vdd ibias 10u
rib vdd ibias 100meg
xbias ibias vbn vbp vbnc vbpc vdd 0 biasmirror

* clock phases
* edges at the 50% times of the phase generator's outputs at tt, 1.8 V and 27 C, loaded by the
* whole modulator; p1 while the 100 ns clock is high, p2 while it is low
vp1 p1s 0 pulse(0 {vdd} 3.743n 0.2n 0.2n 46.373n 100n)
vp1b p1bs 0 pulse({vdd} 0 3.824n 0.2n 0.2n 46.372n 100n)
vp1d p1ds 0 pulse(0 {vdd} 4.930n 0.2n 0.2n 46.414n 100n)
vp1db p1dbs 0 pulse({vdd} 0 5.002n 0.2n 0.2n 46.430n 100n)
vp2 p2s 0 pulse(0 {vdd} 53.841n 0.2n 0.2n 46.330n 100n)
vp2b p2bs 0 pulse({vdd} 0 53.909n 0.2n 0.2n 46.340n 100n)
vp2d p2ds 0 pulse(0 {vdd} 54.946n 0.2n 0.2n 46.359n 100n)
vp2db p2dbs 0 pulse({vdd} 0 55.011n 0.2n 0.2n 46.366n 100n)
vpa pas 0 pulse(0 {vdd} 1.734n 0.2n 0.2n 51.899n 100n)
vpab pabs 0 pulse({vdd} 0 1.811n 0.2n 0.2n 51.905n 100n)
rp1 p1s p1 100
rp1b p1bs p1b 100
rp1d p1ds p1d 100
rp1db p1dbs p1db 100
rp2 p2s p2 100
rp2b p2bs p2b 100
rp2d p2ds p2d 100
rp2db p2dbs p2db 100
rpa pas pa 100
rpab pabs pab 100

* reset released in p1 of cycle 2
vrst rsts 0 pwl(0 {vdd} 210.163n {vdd} 210.363n 0)
vrstb rstbs 0 pwl(0 0 210.237n 0 210.437n {vdd})
rrst rsts rst 100
rrstb rstbs rstb 100

* input -13/32 V differential until p2 of cycle 2, then +1 V
vip ip 0 pwl(0 0.696875 275n 0.696875 276n 1.4)
vin in 0 pwl(0 1.103125 275n 1.103125 276n 0.4)
rip ip vinp 100
rin in vinn 100

* first integrator at code 8, loaded by the second integrator's sampling network and the adder
.include $ROOT/spice/integ1.spice
xi1 vinp vinn vrefp vrefn vcm vdd vdd vdd vdd vdd vdd vdd vdd 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 vdd vdd vdd vdd vdd vdd vdd
+ sum1p sum1n sum1p sum1n x1p x1n cm1 cm1 rst rstb p1 p1b p1d p1db p2 p2b p2d p2db vbn vbp vbnc vbpc vdd 0 integ1
xs2 x1p x1n vcm p1 p1b p1d p1db p2 p2b p2d p2db vdd 0 samplenet
xad x1p x1n vcm pa pab p2 p2b p2d p2db vdd 0 adderbranch

.save v(x1p) v(x1n) v(p2)
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* loose until the measured cycle, then tight enough for a 0.5 mV band
option reltol=1e-3
stop when time = 330n
tran 0.5n 405n 340n 0.5n uic
option reltol=1e-4
resume
wrdata settle_out.txt v(x1p) v(x1n) v(p2)
.endc
.end

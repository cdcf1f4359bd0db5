integ1 settling after a full-scale input against dac code 8
.option klu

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
xbias ibias vbn vbp vbnc vbpc vdd 0 bias

* p1 while clk is high, reset released in p1 of cycle 2
vclk ck 0 pulse({vdd} 0 50n 0.2n 0.2n 49.8n 100n)
rclk ck clk 100
vcal ca 0 pwl(0 {vdd} 210n {vdd} 210.2n 0)
rcal ca cal 1k
xclk clk cal p1 p1b p1d p1db p2 p2b p2d p2db pa pab lat rst rstb vdd 0 clkgen

* input -13/32 V differential until p2 of cycle 2, then +1 V
vip ip 0 pwl(0 0.696875 275n 0.696875 276n 1.4)
vin in 0 pwl(0 1.103125 275n 1.103125 276n 0.4)
rip ip vinp 100
rin in vinn 100

* first integrator at code 8, loaded by the second integrator and the adder
.include $ROOT/spice/integ1.spice
.include $ROOT/spice/integ2.spice
xi1 vinp vinn vrefp vrefn vcm vdd vdd vdd vdd vdd vdd vdd vdd 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 vdd vdd vdd vdd vdd vdd vdd
+ sum1p sum1n sum1p sum1n x1p x1n cm1 cm1 rst rstb p1 p1b p1d p1db p2 p2b p2d p2db vbn vbp vbnc vbpc vdd 0 integ1
xi2 x1p x1n sum2p sum2n sum2p sum2n x2p x2n vcm cm2 cm2 rst rstb p1 p1b p1d p1db p2 p2b p2d p2db vbn vbp vbnc vbpc vdd 0 integ2
xad vinp vinn x1p x1n x2p x2n yp yn vcm rst pa pab p2 p2b p2d p2db vdd 0 adder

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

* second integrator of GEMSIG
.subckt integ2
+ inp inn sump sumn fbp fbn outp outn vcm cmo cmc rst rstb p1 p1b p1d p1db p2 p2b p2d p2db
+ vbn vbp vbnc vbpc vdd vss

* bottom plates
xbip inp botp p1d p1db vdd vss tgate
xbin inn botn p1d p1db vdd vss tgate
xbvp vcm botp p2d p2db vdd vss tgate
xbvn vcm botn p2d p2db vdd vss tgate

* c_s2, 4 units per side
xcsp topp botp sky130_fd_pr__cap_mim_m3_1 w=5.44 l=5.44 m=4
xcsn topn botn sky130_fd_pr__cap_mim_m3_1 w=5.44 l=5.44 m=4

* top plates
xtvp topp vcm p1 p1b vdd vss tgate m=2
xtvn topn vcm p1 p1b vdd vss tgate m=2
xtsp topp fbp p2 p2b vdd vss tgate m=6
xtsn topn fbn p2 p2b vdd vss tgate m=6

* c_i2, 4 units per side
xcip fbp outp sky130_fd_pr__cap_mim_m3_1 w=5.44 l=5.44 m=4
xcin fbn outn sky130_fd_pr__cap_mim_m3_1 w=5.44 l=5.44 m=4

* reset
xrp fbp outp rst rstb vdd vss tgate
xrn fbn outn rst rstb vdd vss tgate

xota sumn sump outp outn cmc vbn vbp vbnc vbpc vdd vss ota_fc
xcm outp outn cmo vcm vbn p1 p1b p2 p2b vdd vss cmfb_sc
.ends integ2

* first integrator of GEMSIG
* drawn in layout/integ1.tcl, so its leaves are the _drawn copies without estimated wire loads
.subckt integ1
+ vinp vinn vrefp vrefn vcm
+ d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14
+ db0 db1 db2 db3 db4 db5 db6 db7 db8 db9 db10 db11 db12 db13 db14
+ sump sumn fbp fbn outp outn cmo cmc rst rstb p1 p1b p1d p1db p2 p2b p2d p2db
+ vbn vbp vbnc vbpc vdd vss

* dac units, thermometer bits 0 to 14
xu0 vinp vinn vrefp vrefn topp topn d0 db0 p1d p1db p2d p2db vdd vss dac_unit_drawn
xu1 vinp vinn vrefp vrefn topp topn d1 db1 p1d p1db p2d p2db vdd vss dac_unit_drawn
xu2 vinp vinn vrefp vrefn topp topn d2 db2 p1d p1db p2d p2db vdd vss dac_unit_drawn
xu3 vinp vinn vrefp vrefn topp topn d3 db3 p1d p1db p2d p2db vdd vss dac_unit_drawn
xu4 vinp vinn vrefp vrefn topp topn d4 db4 p1d p1db p2d p2db vdd vss dac_unit_drawn
xu5 vinp vinn vrefp vrefn topp topn d5 db5 p1d p1db p2d p2db vdd vss dac_unit_drawn
xu6 vinp vinn vrefp vrefn topp topn d6 db6 p1d p1db p2d p2db vdd vss dac_unit_drawn
xu7 vinp vinn vrefp vrefn topp topn d7 db7 p1d p1db p2d p2db vdd vss dac_unit_drawn
xu8 vinp vinn vrefp vrefn topp topn d8 db8 p1d p1db p2d p2db vdd vss dac_unit_drawn
xu9 vinp vinn vrefp vrefn topp topn d9 db9 p1d p1db p2d p2db vdd vss dac_unit_drawn
xu10 vinp vinn vrefp vrefn topp topn d10 db10 p1d p1db p2d p2db vdd vss dac_unit_drawn
xu11 vinp vinn vrefp vrefn topp topn d11 db11 p1d p1db p2d p2db vdd vss dac_unit_drawn
xu12 vinp vinn vrefp vrefn topp topn d12 db12 p1d p1db p2d p2db vdd vss dac_unit_drawn
xu13 vinp vinn vrefp vrefn topp topn d13 db13 p1d p1db p2d p2db vdd vss dac_unit_drawn
xu14 vinp vinn vrefp vrefn topp topn d14 db14 p1d p1db p2d p2db vdd vss dac_unit_drawn

* unit 15 returns to vcm
xu15 vinp vinn vcm vcm topp topn vdd vss p1d p1db p2d p2db vdd vss dac_unit_drawn

* top plates
xtvp topp vcm p1 p1b vdd vss tgate_drawn m=8
xtvn topn vcm p1 p1b vdd vss tgate_drawn m=8
xtsp topp fbp p2 p2b vdd vss tgate_drawn m=24
xtsn topn fbn p2 p2b vdd vss tgate_drawn m=24

* c_i1, 16 units per side
xcip fbp outp sky130_fd_pr__cap_mim_m3_1 w=5.44 l=5.44 m=16
xcin fbn outn sky130_fd_pr__cap_mim_m3_1 w=5.44 l=5.44 m=16

* reset
xrp fbp outp rst rstb vdd vss tgate_drawn m=2
xrn fbn outn rst rstb vdd vss tgate_drawn m=2

* sump feeds back from outp, so it drives the inverting input
xota sumn sump outp outn cmc vbn vbp vbnc vbpc vdd vss ota_fc_drawn m=3
xcm outp outn cmo vcm vbn p1 p1b p2 p2b vdd vss cmfb_sc_drawn
.ends integ1

ota loop gain of integ1 and integ2 in p1 and p2, and of their common-mode loops
.option klu

* supply, references and bias
vdd vdd 0 {vdd}
vrp rp 0 1.4
rrp rp vrefp 10
vrn rn 0 0.4
rrn rn vrefn 10
vcmsrc cms 0 0.9
rcm cms vcm 10
rinp cms vinp 100
rinn cms vinn 100
rcal cal 0 1k
ib vdd ibias 10u
rib vdd ibias 100meg
xbias ibias vbn vbp vbnc vbpc vdd 0 bias

* adder branches seen by x1 and x2
.subckt adderload x1p x1n x2p x2n up un vcm pa pab p2 p2b vdd vss
xs1p x1p b1p pa pab vdd vss tgate m=4
xs1n x1n b1n pa pab vdd vss tgate m=4
xr1p b1p vcm pab pa vdd vss tgate m=4
xr1n b1n vcm pab pa vdd vss tgate m=4
xs2p x2p b2p pa pab vdd vss tgate m=2
xs2n x2n b2n pa pab vdd vss tgate m=2
xr2p b2p vcm pab pa vdd vss tgate m=2
xr2n b2n vcm pab pa vdd vss tgate m=2
xc1p b1p tp sky130_fd_pr__cap_mim_m3_1 w=5.44 l=5.44 m=16
xc1n b1n tn sky130_fd_pr__cap_mim_m3_1 w=5.44 l=5.44 m=16
xc2p b2p tp sky130_fd_pr__cap_mim_m3_1 w=5.44 l=5.44 m=8
xc2n b2n tn sky130_fd_pr__cap_mim_m3_1 w=5.44 l=5.44 m=8
xcup up tp sky130_fd_pr__cap_mim_m3_1 w=5.44 l=5.44 m=8
xcun un tn sky130_fd_pr__cap_mim_m3_1 w=5.44 l=5.44 m=8
xcpp tp vss sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
xcpn tn vss sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
xtrp tp vcm p2 p2b vdd vss tgate m=2
xtrn tn vcm p2 p2b vdd vss tgate m=2
ltp vcm tp 1e10
ltn vcm tn 1e10
.ends adderload

* c_s2 of the second integrator seen by x1, its summing node taken as vcm
.subckt sampleload inp inn vcm p1 p1b p1d p1db p2 p2b p2d p2db vdd vss
xbip inp botp p1d p1db vdd vss tgate
xbin inn botn p1d p1db vdd vss tgate
xbvp vcm botp p2d p2db vdd vss tgate
xbvn vcm botn p2d p2db vdd vss tgate
xcsp topp botp sky130_fd_pr__cap_mim_m3_1 w=5.44 l=5.44 m=4
xcsn topn botn sky130_fd_pr__cap_mim_m3_1 w=5.44 l=5.44 m=4
xtvp topp vcm p1 p1b vdd vss tgate m=2
xtvn topn vcm p1 p1b vdd vss tgate m=2
xtsp topp vcm p2 p2b vdd vss tgate m=6
xtsn topn vcm p2 p2b vdd vss tgate m=6
.ends sampleload

* dc state of the switched-capacitor nodes, open above 10 kHz
* outputs, summing nodes and the cm control are held at their nominal levels by inductors, so
* the operating point needs no high-gain servo, which made newton fail at some corners
.subckt dcpin outp outn cmc cmo vcm vbn sump sumn
lop vcm outp 1e10
lon vcm outn 1e10
lcmc vbn cmc 1e10
lcmo vbn cmo 1e10
lsp vcm sump 1e10
lsn vcm sumn 1e10
.ends dcpin

.include $ROOT/spice/integ1.spice
.include $ROOT/spice/integ2.spice

* integ1 in p1
vclk_i1p1 ck_i1p1 0 {vdd}
rclk_i1p1 ck_i1p1 clk_i1p1 1k
xclk_i1p1 clk_i1p1 cal p1_i1p1 p1b_i1p1 p1d_i1p1 p1db_i1p1 p2_i1p1 p2b_i1p1 p2d_i1p1 p2db_i1p1 pa_i1p1 pab_i1p1 lat_i1p1 calo_i1p1 calob_i1p1 vdd 0 clkgen
xi1_i1p1 vinp vinn vrefp vrefn vcm vdd vdd vdd vdd vdd vdd vdd vdd 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 vdd vdd vdd vdd vdd vdd vdd
+ sump_i1p1 sumn_i1p1 fbp_i1p1 fbn_i1p1 x1p_i1p1 x1n_i1p1 cmo_i1p1 cmc_i1p1 0 vdd p1_i1p1 p1b_i1p1 p1d_i1p1 p1db_i1p1 p2_i1p1 p2b_i1p1 p2d_i1p1 p2db_i1p1 vbn vbp vbnc vbpc vdd 0 integ1
xs2_i1p1 x1p_i1p1 x1n_i1p1 vcm p1_i1p1 p1b_i1p1 p1d_i1p1 p1db_i1p1 p2_i1p1 p2b_i1p1 p2d_i1p1 p2db_i1p1 vdd 0 sampleload
xad_i1p1 x1p_i1p1 x1n_i1p1 vcm vcm vcm vcm vcm pa_i1p1 pab_i1p1 p2_i1p1 p2b_i1p1 vdd 0 adderload
xdc_i1p1 x1p_i1p1 x1n_i1p1 cmc_i1p1 cmo_i1p1 vcm vbn sump_i1p1 sumn_i1p1 dcpin
vtp_i1p1 sump_i1p1 fbp_i1p1 dc 0 ac 1
vtn_i1p1 sumn_i1p1 fbn_i1p1 dc 0 ac 1 180
itp_i1p1 0 sump_i1p1 dc 0 ac 0
itn_i1p1 0 sumn_i1p1 dc 0 ac 0 180
vtc_i1p1 cmx_i1p1 cmo_i1p1 dc 0 ac 1
itc_i1p1 0 cmx_i1p1 dc 0 ac 0
cbig_i1p1 cmx_i1p1 cmc_i1p1 1u

* integ1 in p2
vclk_i1p2 ck_i1p2 0 0
rclk_i1p2 ck_i1p2 clk_i1p2 1k
xclk_i1p2 clk_i1p2 cal p1_i1p2 p1b_i1p2 p1d_i1p2 p1db_i1p2 p2_i1p2 p2b_i1p2 p2d_i1p2 p2db_i1p2 pa_i1p2 pab_i1p2 lat_i1p2 calo_i1p2 calob_i1p2 vdd 0 clkgen
xi1_i1p2 vinp vinn vrefp vrefn vcm vdd vdd vdd vdd vdd vdd vdd vdd 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 vdd vdd vdd vdd vdd vdd vdd
+ sump_i1p2 sumn_i1p2 fbp_i1p2 fbn_i1p2 x1p_i1p2 x1n_i1p2 cmo_i1p2 cmc_i1p2 0 vdd p1_i1p2 p1b_i1p2 p1d_i1p2 p1db_i1p2 p2_i1p2 p2b_i1p2 p2d_i1p2 p2db_i1p2 vbn vbp vbnc vbpc vdd 0 integ1
xs2_i1p2 x1p_i1p2 x1n_i1p2 vcm p1_i1p2 p1b_i1p2 p1d_i1p2 p1db_i1p2 p2_i1p2 p2b_i1p2 p2d_i1p2 p2db_i1p2 vdd 0 sampleload
xad_i1p2 x1p_i1p2 x1n_i1p2 vcm vcm vcm vcm vcm pa_i1p2 pab_i1p2 p2_i1p2 p2b_i1p2 vdd 0 adderload
xdc_i1p2 x1p_i1p2 x1n_i1p2 cmc_i1p2 cmo_i1p2 vcm vbn sump_i1p2 sumn_i1p2 dcpin
vtp_i1p2 sump_i1p2 fbp_i1p2 dc 0 ac 1
vtn_i1p2 sumn_i1p2 fbn_i1p2 dc 0 ac 1 180
itp_i1p2 0 sump_i1p2 dc 0 ac 0
itn_i1p2 0 sumn_i1p2 dc 0 ac 0 180
vtc_i1p2 cmx_i1p2 cmo_i1p2 dc 0 ac 1
itc_i1p2 0 cmx_i1p2 dc 0 ac 0
cbig_i1p2 cmx_i1p2 cmc_i1p2 1u

* integ2 in p1
vclk_i2p1 ck_i2p1 0 {vdd}
rclk_i2p1 ck_i2p1 clk_i2p1 1k
xclk_i2p1 clk_i2p1 cal p1_i2p1 p1b_i2p1 p1d_i2p1 p1db_i2p1 p2_i2p1 p2b_i2p1 p2d_i2p1 p2db_i2p1 pa_i2p1 pab_i2p1 lat_i2p1 calo_i2p1 calob_i2p1 vdd 0 clkgen
rinp_i2p1 vcm in2p_i2p1 100
rinn_i2p1 vcm in2n_i2p1 100
xi2_i2p1 in2p_i2p1 in2n_i2p1 sump_i2p1 sumn_i2p1 fbp_i2p1 fbn_i2p1 x2p_i2p1 x2n_i2p1 vcm cmo_i2p1 cmc_i2p1 0 vdd p1_i2p1 p1b_i2p1 p1d_i2p1 p1db_i2p1 p2_i2p1 p2b_i2p1 p2d_i2p1 p2db_i2p1 vbn vbp vbnc vbpc vdd 0 integ2
xad_i2p1 vcm vcm x2p_i2p1 x2n_i2p1 vcm vcm vcm pa_i2p1 pab_i2p1 p2_i2p1 p2b_i2p1 vdd 0 adderload
xdc_i2p1 x2p_i2p1 x2n_i2p1 cmc_i2p1 cmo_i2p1 vcm vbn sump_i2p1 sumn_i2p1 dcpin
vtp_i2p1 sump_i2p1 fbp_i2p1 dc 0 ac 1
vtn_i2p1 sumn_i2p1 fbn_i2p1 dc 0 ac 1 180
itp_i2p1 0 sump_i2p1 dc 0 ac 0
itn_i2p1 0 sumn_i2p1 dc 0 ac 0 180
vtc_i2p1 cmx_i2p1 cmo_i2p1 dc 0 ac 1
itc_i2p1 0 cmx_i2p1 dc 0 ac 0
cbig_i2p1 cmx_i2p1 cmc_i2p1 1u

* integ2 in p2
vclk_i2p2 ck_i2p2 0 0
rclk_i2p2 ck_i2p2 clk_i2p2 1k
xclk_i2p2 clk_i2p2 cal p1_i2p2 p1b_i2p2 p1d_i2p2 p1db_i2p2 p2_i2p2 p2b_i2p2 p2d_i2p2 p2db_i2p2 pa_i2p2 pab_i2p2 lat_i2p2 calo_i2p2 calob_i2p2 vdd 0 clkgen
rinp_i2p2 vcm in2p_i2p2 100
rinn_i2p2 vcm in2n_i2p2 100
xi2_i2p2 in2p_i2p2 in2n_i2p2 sump_i2p2 sumn_i2p2 fbp_i2p2 fbn_i2p2 x2p_i2p2 x2n_i2p2 vcm cmo_i2p2 cmc_i2p2 0 vdd p1_i2p2 p1b_i2p2 p1d_i2p2 p1db_i2p2 p2_i2p2 p2b_i2p2 p2d_i2p2 p2db_i2p2 vbn vbp vbnc vbpc vdd 0 integ2
xad_i2p2 vcm vcm x2p_i2p2 x2n_i2p2 vcm vcm vcm pa_i2p2 pab_i2p2 p2_i2p2 p2b_i2p2 vdd 0 adderload
xdc_i2p2 x2p_i2p2 x2n_i2p2 cmc_i2p2 cmo_i2p2 vcm vbn sump_i2p2 sumn_i2p2 dcpin
vtp_i2p2 sump_i2p2 fbp_i2p2 dc 0 ac 1
vtn_i2p2 sumn_i2p2 fbn_i2p2 dc 0 ac 1 180
itp_i2p2 0 sump_i2p2 dc 0 ac 0
itn_i2p2 0 sumn_i2p2 dc 0 ac 0 180
vtc_i2p2 cmx_i2p2 cmo_i2p2 dc 0 ac 1
itc_i2p2 0 cmx_i2p2 dc 0 ac 0
cbig_i2p2 cmx_i2p2 cmc_i2p2 1u

.save v(sump_i1p1) v(sumn_i1p1) v(fbp_i1p1) v(fbn_i1p1) v(cmx_i1p1) v(cmo_i1p1) v(sump_i1p2) v(sumn_i1p2) v(fbp_i1p2) v(fbn_i1p2) v(cmx_i1p2) v(cmo_i1p2) v(sump_i2p1) v(sumn_i2p1) v(fbp_i2p1) v(fbn_i2p1) v(cmx_i2p1) v(cmo_i2p1) v(sump_i2p2) v(sumn_i2p2) v(fbp_i2p2) v(fbn_i2p2) v(cmx_i2p2) v(cmo_i2p2) v(x1p_i1p1) v(x1n_i1p1) v(x1p_i1p2) v(x1n_i1p2) i(vtp_i1p1) i(vtn_i1p1) i(vtc_i1p1) i(vtp_i1p2) i(vtn_i1p2) i(vtc_i1p2) i(vtp_i2p1) i(vtn_i2p1) i(vtc_i2p1) i(vtp_i2p2) i(vtn_i2p2) i(vtc_i2p2)
.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* voltage injection
ac dec 20 100 10g
wrdata ota_vinj.txt v(sump_i1p1) v(sumn_i1p1) v(fbp_i1p1) v(fbn_i1p1) v(cmx_i1p1) v(cmo_i1p1) v(sump_i1p2) v(sumn_i1p2) v(fbp_i1p2) v(fbn_i1p2) v(cmx_i1p2) v(cmo_i1p2) v(sump_i2p1) v(sumn_i2p1) v(fbp_i2p1) v(fbn_i2p1) v(cmx_i2p1) v(cmo_i2p1) v(sump_i2p2) v(sumn_i2p2) v(fbp_i2p2) v(fbn_i2p2) v(cmx_i2p2) v(cmo_i2p2) v(x1p_i1p1) v(x1n_i1p1) v(x1p_i1p2) v(x1n_i1p2)

* current injection
alter @vtp_i1p1[acmag]=0
alter @vtn_i1p1[acmag]=0
alter @vtc_i1p1[acmag]=0
alter @itp_i1p1[acmag]=1
alter @itn_i1p1[acmag]=1
alter @itc_i1p1[acmag]=1
alter @vtp_i1p2[acmag]=0
alter @vtn_i1p2[acmag]=0
alter @vtc_i1p2[acmag]=0
alter @itp_i1p2[acmag]=1
alter @itn_i1p2[acmag]=1
alter @itc_i1p2[acmag]=1
alter @vtp_i2p1[acmag]=0
alter @vtn_i2p1[acmag]=0
alter @vtc_i2p1[acmag]=0
alter @itp_i2p1[acmag]=1
alter @itn_i2p1[acmag]=1
alter @itc_i2p1[acmag]=1
alter @vtp_i2p2[acmag]=0
alter @vtn_i2p2[acmag]=0
alter @vtc_i2p2[acmag]=0
alter @itp_i2p2[acmag]=1
alter @itn_i2p2[acmag]=1
alter @itc_i2p2[acmag]=1
ac dec 20 100 10g
wrdata ota_iinj.txt i(vtp_i1p1) i(vtn_i1p1) i(vtc_i1p1) i(vtp_i1p2) i(vtn_i1p2) i(vtc_i1p2) i(vtp_i2p1) i(vtn_i2p1) i(vtc_i2p1) i(vtp_i2p2) i(vtn_i2p2) i(vtc_i2p2)
.endc
.end

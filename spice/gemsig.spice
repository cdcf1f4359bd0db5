* gemsig analog modulator
.subckt gemsig VDD VSS VINP VINN VREFP VREFN VCM IBIAS CLK CAL
+ TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 TRIM6 TRIM7 TRIM8 TRIM9 TRIM10 TRIM11 TRIM12 TRIM13 TRIM14
+ TRIM15 TRIM16 TRIM17 TRIM18 TRIM19 TRIM20 TRIM21 TRIM22 TRIM23 TRIM24 TRIM25 TRIM26 TRIM27 TRIM28 TRIM29
+ TRIM30 TRIM31 TRIM32 TRIM33 TRIM34 TRIM35 TRIM36 TRIM37 TRIM38 TRIM39 TRIM40 TRIM41 TRIM42 TRIM43 TRIM44
+ TRIM45 TRIM46 TRIM47 TRIM48 TRIM49 TRIM50 TRIM51 TRIM52 TRIM53 TRIM54 TRIM55 TRIM56 TRIM57 TRIM58 TRIM59
+ TRIM60 TRIM61 TRIM62 TRIM63 TRIM64 TRIM65 TRIM66 TRIM67 TRIM68 TRIM69 TRIM70 TRIM71 TRIM72 TRIM73 TRIM74
+ CMP0 CMP1 CMP2 CMP3 CMP4 CMP5 CMP6 CMP7 CMP8 CMP9 CMP10 CMP11 CMP12 CMP13 CMP14

* phases and calibration buffer
xclock CLK CAL p1 p1b p1d p1db p2 p2b p2d p2db pa pab lat calo calob VDD VSS clkgen

* bias
xbias IBIAS vbn vbp vbnc vbpc VDD VSS bias

* first integrator, summing node and cm loop closed here
xintegrator1 VINP VINN VREFP VREFN VCM
+ CMP0 CMP1 CMP2 CMP3 CMP4 CMP5 CMP6 CMP7 CMP8 CMP9 CMP10 CMP11 CMP12 CMP13 CMP14
+ cmpb0 cmpb1 cmpb2 cmpb3 cmpb4 cmpb5 cmpb6 cmpb7 cmpb8 cmpb9 cmpb10 cmpb11 cmpb12 cmpb13 cmpb14
+ sum1p sum1n sum1p sum1n x1p x1n cm1 cm1 calo calob p1 p1b p1d p1db p2 p2b p2d p2db
+ vbn vbp vbnc vbpc VDD VSS integ1

* second integrator
xintegrator2 x1p x1n sum2p sum2n sum2p sum2n x2p x2n VCM cm2 cm2 calo calob
+ p1 p1b p1d p1db p2 p2b p2d p2db vbn vbp vbnc vbpc VDD VSS integ2

* passive adder
xadder VINP VINN x1p x1n x2p x2n yp yn VCM calo pa pab p2 p2b p2d p2db VDD VSS adder

* comparators and ladder
xquantizer VDD VSS yp yn VREFP VREFN VCM calo calob p1 p2 lat vbn
+ TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 TRIM6 TRIM7 TRIM8 TRIM9 TRIM10 TRIM11 TRIM12 TRIM13 TRIM14
+ TRIM15 TRIM16 TRIM17 TRIM18 TRIM19 TRIM20 TRIM21 TRIM22 TRIM23 TRIM24 TRIM25 TRIM26 TRIM27 TRIM28 TRIM29
+ TRIM30 TRIM31 TRIM32 TRIM33 TRIM34 TRIM35 TRIM36 TRIM37 TRIM38 TRIM39 TRIM40 TRIM41 TRIM42 TRIM43 TRIM44
+ TRIM45 TRIM46 TRIM47 TRIM48 TRIM49 TRIM50 TRIM51 TRIM52 TRIM53 TRIM54 TRIM55 TRIM56 TRIM57 TRIM58 TRIM59
+ TRIM60 TRIM61 TRIM62 TRIM63 TRIM64 TRIM65 TRIM66 TRIM67 TRIM68 TRIM69 TRIM70 TRIM71 TRIM72 TRIM73 TRIM74
+ CMP0 CMP1 CMP2 CMP3 CMP4 CMP5 CMP6 CMP7 CMP8 CMP9 CMP10 CMP11 CMP12 CMP13 CMP14
+ cmpb0 cmpb1 cmpb2 cmpb3 cmpb4 cmpb5 cmpb6 cmpb7 cmpb8 cmpb9 cmpb10 cmpb11 cmpb12 cmpb13 cmpb14
+ quantizer
.ends gemsig

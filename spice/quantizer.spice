* quantizer: threshold ladder and fifteen trimmed comparators

.subckt quantizer vdd vss inp inn vrefp vrefn vcm cal calb lat trim0 trim1 trim2 trim3 trim4 trim5 trim6
+ trim7 trim8 trim9 trim10 trim11 trim12 trim13 trim14 trim15 trim16 trim17 trim18 trim19 trim20
+ trim21 trim22 trim23 trim24 trim25 trim26 trim27 trim28 trim29 trim30 trim31 trim32 trim33 trim34
+ trim35 trim36 trim37 trim38 trim39 trim40 trim41 trim42 trim43 trim44 trim45 trim46 trim47 trim48
+ trim49 trim50 trim51 trim52 trim53 trim54 trim55 trim56 trim57 trim58 trim59 trim60 trim61 trim62
+ trim63 trim64 trim65 trim66 trim67 trim68 trim69 trim70 trim71 trim72 trim73 trim74 q0 q1 q2 q3 q4
+ q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 qb0 qb1 qb2 qb3 qb4 qb5 qb6 qb7 qb8 qb9 qb10 qb11 qb12 qb13
+ qb14

Xladder vrefp vrefn tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 vss ladder

* comparator k compares against tap k less tap 14-k, trim bits 5k to 5k+4 with the msb last
Xcmp0 inp inn tap0 tap14 vcm cal calb lat trim0 trim1 trim2 trim3 trim4 q0 qb0 vdd vss cmp_unit
Xcmp1 inp inn tap1 tap13 vcm cal calb lat trim5 trim6 trim7 trim8 trim9 q1 qb1 vdd vss cmp_unit
Xcmp2 inp inn tap2 tap12 vcm cal calb lat trim10 trim11 trim12 trim13 trim14 q2 qb2 vdd vss cmp_unit
Xcmp3 inp inn tap3 tap11 vcm cal calb lat trim15 trim16 trim17 trim18 trim19 q3 qb3 vdd vss cmp_unit
Xcmp4 inp inn tap4 tap10 vcm cal calb lat trim20 trim21 trim22 trim23 trim24 q4 qb4 vdd vss cmp_unit
Xcmp5 inp inn tap5 tap9 vcm cal calb lat trim25 trim26 trim27 trim28 trim29 q5 qb5 vdd vss cmp_unit
Xcmp6 inp inn tap6 tap8 vcm cal calb lat trim30 trim31 trim32 trim33 trim34 q6 qb6 vdd vss cmp_unit
Xcmp7 inp inn tap7 tap7 vcm cal calb lat trim35 trim36 trim37 trim38 trim39 q7 qb7 vdd vss cmp_unit
Xcmp8 inp inn tap8 tap6 vcm cal calb lat trim40 trim41 trim42 trim43 trim44 q8 qb8 vdd vss cmp_unit
Xcmp9 inp inn tap9 tap5 vcm cal calb lat trim45 trim46 trim47 trim48 trim49 q9 qb9 vdd vss cmp_unit
Xcmp10 inp inn tap10 tap4 vcm cal calb lat trim50 trim51 trim52 trim53 trim54 q10 qb10 vdd vss cmp_unit
Xcmp11 inp inn tap11 tap3 vcm cal calb lat trim55 trim56 trim57 trim58 trim59 q11 qb11 vdd vss cmp_unit
Xcmp12 inp inn tap12 tap2 vcm cal calb lat trim60 trim61 trim62 trim63 trim64 q12 qb12 vdd vss cmp_unit
Xcmp13 inp inn tap13 tap1 vcm cal calb lat trim65 trim66 trim67 trim68 trim69 q13 qb13 vdd vss cmp_unit
Xcmp14 inp inn tap14 tap0 vcm cal calb lat trim70 trim71 trim72 trim73 trim74 q14 qb14 vdd vss cmp_unit

.ends quantizer

* quantizer: threshold ladder, trim rails and fifteen trimmed comparators

* the supplies lead the port list because ngspice reads a node past about the hundredth
* position of a call as a parameter of the same name
.subckt quantizer vdd vss inp inn vrefp vrefn vcm cal calb p1 p2 lat vbn trim0 trim1 trim2 trim3
+ trim4 trim5 trim6 trim7 trim8 trim9 trim10 trim11 trim12 trim13 trim14 trim15 trim16 trim17 trim18
+ trim19 trim20 trim21 trim22 trim23 trim24 trim25 trim26 trim27 trim28 trim29 trim30 trim31 trim32
+ trim33 trim34 trim35 trim36 trim37 trim38 trim39 trim40 trim41 trim42 trim43 trim44 trim45 trim46
+ trim47 trim48 trim49 trim50 trim51 trim52 trim53 trim54 trim55 trim56 trim57 trim58 trim59 trim60
+ trim61 trim62 trim63 trim64 trim65 trim66 trim67 trim68 trim69 trim70 trim71 trim72 trim73 trim74
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 qb0 qb1 qb2 qb3 qb4 qb5 qb6 qb7 qb8 qb9 qb10
+ qb11 qb12 qb13 qb14

* the half-step rails follow cal, so the search runs half a step low
Xladder vdd vss vrefp vrefn vcm cal calb cal calb p1 p2 vbn tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7
+ tap8 tap9 tap10 tap11 tap12 tap13 tap14 trimup trimdown halfup halfdown vtail vload vcasc vcmo
+ ladder

* comparator k compares against tap k less tap 14-k, trim bits 5k to 5k+4 with the msb last
Xcmp0 vdd vss inp inn tap0 tap14 p2 lat trim0 trim1 trim2 trim3 trim4 trimup trimdown halfup halfdown vtail vload vcasc vcmo q0 qb0 cmp_unit
Xcmp1 vdd vss inp inn tap1 tap13 p2 lat trim5 trim6 trim7 trim8 trim9 trimup trimdown halfup halfdown vtail vload vcasc vcmo q1 qb1 cmp_unit
Xcmp2 vdd vss inp inn tap2 tap12 p2 lat trim10 trim11 trim12 trim13 trim14 trimup trimdown halfup halfdown vtail vload vcasc vcmo q2 qb2 cmp_unit
Xcmp3 vdd vss inp inn tap3 tap11 p2 lat trim15 trim16 trim17 trim18 trim19 trimup trimdown halfup halfdown vtail vload vcasc vcmo q3 qb3 cmp_unit
Xcmp4 vdd vss inp inn tap4 tap10 p2 lat trim20 trim21 trim22 trim23 trim24 trimup trimdown halfup halfdown vtail vload vcasc vcmo q4 qb4 cmp_unit
Xcmp5 vdd vss inp inn tap5 tap9 p2 lat trim25 trim26 trim27 trim28 trim29 trimup trimdown halfup halfdown vtail vload vcasc vcmo q5 qb5 cmp_unit
Xcmp6 vdd vss inp inn tap6 tap8 p2 lat trim30 trim31 trim32 trim33 trim34 trimup trimdown halfup halfdown vtail vload vcasc vcmo q6 qb6 cmp_unit
Xcmp7 vdd vss inp inn tap7 tap7 p2 lat trim35 trim36 trim37 trim38 trim39 trimup trimdown halfup halfdown vtail vload vcasc vcmo q7 qb7 cmp_unit
Xcmp8 vdd vss inp inn tap8 tap6 p2 lat trim40 trim41 trim42 trim43 trim44 trimup trimdown halfup halfdown vtail vload vcasc vcmo q8 qb8 cmp_unit
Xcmp9 vdd vss inp inn tap9 tap5 p2 lat trim45 trim46 trim47 trim48 trim49 trimup trimdown halfup halfdown vtail vload vcasc vcmo q9 qb9 cmp_unit
Xcmp10 vdd vss inp inn tap10 tap4 p2 lat trim50 trim51 trim52 trim53 trim54 trimup trimdown halfup halfdown vtail vload vcasc vcmo q10 qb10 cmp_unit
Xcmp11 vdd vss inp inn tap11 tap3 p2 lat trim55 trim56 trim57 trim58 trim59 trimup trimdown halfup halfdown vtail vload vcasc vcmo q11 qb11 cmp_unit
Xcmp12 vdd vss inp inn tap12 tap2 p2 lat trim60 trim61 trim62 trim63 trim64 trimup trimdown halfup halfdown vtail vload vcasc vcmo q12 qb12 cmp_unit
Xcmp13 vdd vss inp inn tap13 tap1 p2 lat trim65 trim66 trim67 trim68 trim69 trimup trimdown halfup halfdown vtail vload vcasc vcmo q13 qb13 cmp_unit
Xcmp14 vdd vss inp inn tap14 tap0 p2 lat trim70 trim71 trim72 trim73 trim74 trimup trimdown halfup halfdown vtail vload vcasc vcmo q14 qb14 cmp_unit

.ends quantizer

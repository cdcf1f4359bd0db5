# GEMSIG

GEMSIG is a self-calibrating second-order switched-capacitor sigma-delta modulator for the baseband ADC of a narrowband receiver, in SKY130. It converts a 200 kHz band at 10 MS/s (OSR 25) with a 16-level quantizer and a full scale of 1 V peak differential. The loop is the unity-STF low-distortion feedforward form: a passive switched-capacitor adder sums the input and both integrator outputs at the quantizer with weights 1, 2 and 1. Because the adder scales the quantizer range by about 0.235, the fifteen StrongARM comparators carry a 5-bit capacitive trim, which a calibration FSM sets by a successive-approximation search at reset.

```
  VINP,VINN --+------------------------------------------------------------+ u
              |                                                            v
              +--> integ1 (16 units, OTA1) --x1--+--> integ2 (OTA2) --x2--> adder (1, 2, 1) --y--> quantizer
                        ^                        +-----------x1----------->                       (ladder, 15 cmp_unit)
                        |                                                                            |
                        +------------------------- CMP[14:0], thermometer <--------------------------+
                                                          |                             ^
                                                          v                             | CAL, TRIM[74:0]
                                                     gemsig_ctrl -----------------------+--> DOUT[3:0], CAL_DONE
  CLK --> clkgen --> p1, p1d, p2, p2d, pa, lat          IBIAS --> bias --> OTA1, OTA2
```

## Results

RESULTS_TABLE

## Use

```
make sch CORNER=tt VDD=1.8 T=27 VIN=0.25   # whole modulator from reset at one corner, prints the averaged output code
make test                                  # netlists, cosim build, unit tests, logic tests and signoff run
```

`make cal SEEDS=10` runs the quantizer's calibration over fixed mismatch seeds at every corner and prints comparator offsets before and after trim. CORNER is one of tt, ss and ff.

## Tools

The project needs ngspice 45 with d_cosim, Icarus Verilog, xschem with the SKY130 PDK under PDK_ROOT, Python 3 with numpy and pytest, and `signoff`, the sign-off command that judges every row of the specification. Only `SIGNOFF PASS` on the last line of `signoff run` is a sign-off. `SIGNOFF OPEN` means that everything that failed is listed in signoff/pending, which `make test` prints.

## Tree

| Folder | Contents |
|---|---|
| cells/ | xschem leaf cells and their symbols |
| spice/ | the SPICE levels integ1, integ2, quantizer and gemsig |
| rtl/ | gemsig_ctrl, its cosim wrapper and their make rules |
| benches/ | ngspice decks and bench commands with their measurement code |
| signoff/ | the signoff configuration, the copy of the locked limits, and the pending list |
| tests/ | unit tests, logic testbenches, cases/, fixtures/ and faults/ (planted bugs) |
| doc/ | datasheet, design review, design failure notes and run records |

# First integrator layout

integ1 is drawn by layout/integ1.tcl, a Magic script that places the kit's own device generators (the sky130:: procedures of Magic's sky130A technology) and wires them on fixed tracks. It draws exactly the circuit of spice/integ1.spice and its leaves dac_unit, tgate, ota_fc and cmfb_sc. `make layout` writes build/layout/integ1.gds, and doc/integ1_png.py makes the picture below from it.

![integ1 layout](integ1_layout.png)

## Floorplan

The cell is 260.5 um wide and 610.1 um tall (0.159 mm2, the bounding box).

| Region | Place | Contents |
|---|---|---|
| switch stack | left, top 442 um | sixteen cells of DAC switches and their enable logic, unit 0 on top, unit 15 (tied to VCM) at the bottom |
| core | left, below the stack | three OTA copies, the top-plate switches (p1 to VCM, p2 to the summing node), the reset switches, the CMFB switches and its four MIM caps |
| fan-in | between the stack and the array | one metal 3 line per DAC bottom plate, 32 in all |
| MIM array | right, beside the core | 64 units of 5.44 um by 5.44 um and a ring of 36 dummies |
| buses | below the array | metal 4 lines for topp, topn, fbp, fbn, outp, outn and the dummy ring (vss) |

Every device is a generator cell with its own guard ring. Devices stand in rows; gates are strapped on top and reach metal 2 tracks in the channel above the row, while sources, drains and rings reach tracks in the channel below. A net that appears in more than one channel gets a metal 3 trunk. The nets shared by all DAC units (vinp, vinn, vrefp, vrefn, vcm, p1d, p1db, p2d, p2db, vdd, vss) run as full-height trunks through each switch cell, so they join where the cells are stacked, and continue into the core at the same places.

Switches at L = 0.15 um are single-finger cells, one per unit of m, because the generator staggers the gate contacts of narrower fingers. The OTA devices keep their fingers. OTA1's m = 3 is drawn as three copies, each with its own inner nets, since netgen reads m on a subcircuit as separate instances. Each copy's input pair is drawn as four half devices in the order m1 m2 m2 m1, so each pair and the whole set are common-centroid.

## MIM array

Each column of the array holds one top-plate net, joined on metal 4 over the plates. The bottom plates of C_i1 are joined on the bare metal 3 beside the capacitor; each DAC unit's bottom plates are reached by their own metal 2 line under the plates of their row. The units of DAC unit 2i sit in the left columns at row i, those of unit 2i+1 in the right columns at row 7 - i, so each pair is point-symmetric about the centre and a linear gradient cancels after every second thermometer step. Every group (DAC p, DAC n, C_i1 p, C_i1 n) has its centroid at the array centre.

| Row | -1 | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 |
|---|---|---|---|---|---|---|---|---|---|---|
| 8 | d | d | d | d | d | d | d | d | d | d |
| 7 | d | P14 | N14 | Ip | In | In | Ip | N1 | P1 | d |
| 6 | d | P12 | N12 | Ip | In | In | Ip | N3 | P3 | d |
| 5 | d | P10 | N10 | Ip | In | In | Ip | N5 | P5 | d |
| 4 | d | P8 | N8 | Ip | In | In | Ip | N7 | P7 | d |
| 3 | d | P6 | N6 | Ip | In | In | Ip | N9 | P9 | d |
| 2 | d | P4 | N4 | Ip | In | In | Ip | N11 | P11 | d |
| 1 | d | P2 | N2 | Ip | In | In | Ip | N13 | P13 | d |
| 0 | d | P0 | N0 | Ip | In | In | Ip | N15 | P15 | d |
| -1 | d | d | d | d | d | d | d | d | d | d |

Pk and Nk are the caps of DAC unit k (top plates topp and topn), Ip and In the units of C_i1 (top plates fbp and fbn, bottom plates outp and outn), and d a dummy. Each dummy has its plates shorted through a via beside the cap, and the ring is tied to vss. The top plates and the C_i1 bottom plates leave through a metal 4 pad below row 0 and drop on metal 5 over the dummy row to their buses, because the kit's cell makes the top plate a contact array on which no via may land.

## Ports

Every port of spice/integ1.spice is labelled in the top cell.

| Ports | Labelled on |
|---|---|
| d0 to d14, db0 to db14 | metal 2 at the left edge of each switch cell |
| vinp, vinn, vrefp, vrefn, p1d, p1db, p2d, p2db | metal 3, on the stack trunks just below the stack |
| vcm, vdd, vss, fbp, fbn, outp, outn, cmo, p2, p2b, vbn | metal 3, on their trunks in the core |
| sump, sumn, cmc, rst, rstb, p1, p1b, vbp, vbnc, vbpc | metal 2, on their only track in the core |

## Checks

`make ext` runs Magic's full DRC, a flat extraction, netgen's LVS against spice/integ1.spice with the _drawn leaves, then `signoff extract` and the ota and settle benches on the extracted netlist at three points. The netgen setup is the kit's, with shorted MIM dummies left out of the match.

| Check | Result |
|---|---|
| Magic DRC, style drc(full) | 0 errors |
| netgen LVS | circuits match uniquely |
| signoff drc (kit deck and Magic) | pass |
| signoff lvs | pass |

## Extracted figures

Capacitance only is extracted (parasitics = "c"). The OTA figures come from `signoff sim signoff/gemsig.toml ota --corner CORNER --at temp=T` and the settling from `signoff sim signoff/integ1.toml settle --corner CORNER --at temp=T` while that bench was benches/settle.sp, both on build/extracted/integ1.spice. Every other block of these benches (bias, clkgen, integ2, adder) is its schematic. benches/settle.sp is now the settle bench of signoff/gemsig.toml only.

| Corner | ota1 gain | ota1 phase margin | settling | settling, schematic | CPU, ota and settle runs |
|---|---|---|---|---|---|
| tt, 1.8 V, 27 C | 58.75 dB | 84.1 deg | 23.8 ns | 16.2 ns | 65 s, 70 s |
| ss, 1.71 V, -40 C | 58.92 dB | 89.2 deg | 25.2 ns | 18.7 ns | 67 s, 70 s |
| ff, 1.89 V, 85 C | 58.08 dB | 83.7 deg | 22.9 ns | 15.8 ns | 56 s, 72 s |

The CPU times are user plus system time of each `signoff sim` run, which includes its own extraction of integ1. A whole `make ext` took 7 min 16 s, and `signoff run signoff/integ1.toml -j 2` took 5 min 49 s (9 min 56 s of CPU), ending SIGNOFF OPEN on the pending settling row.

The limits are the specification's: at least 50 dB, at least 60 deg and at most 40 ns. The schematic column comes from the same command with --schematic, where integ1's leaves carry no estimated wire loads. On the schematic the gain is within 0.03 dB and the phase margin 1 to 4 deg higher. The extracted settling is about 7 ns longer. The extracted wiring adds about 310 fF to each DAC top-plate net (topp, topn), 230 fF to fbp and fbn and 270 fF to outp and outn, spread over the switches' own source and drain wiring, the core tracks and trunks, and the drops and buses from the array. It lowers the feedback factor in p2. Over all nine corner and temperature points (each corner at -40, 27 and 85 C), the settling of `signoff run signoff/integ1.toml` is 28.4 ns at worst (ss 85 C). The same run of the ota and settle rows with signoff/gemsig.toml's corners (`signoff run --only spec` on a copy of that configuration reduced to these two benches, not committed) gave a worst ota1 gain of 58.08 dB (ff 85 C) and a worst ota1 phase margin of 83.4 deg (ff -40 C). The whole of signoff/gemsig.toml was not run.

## Settling of integ1 alone

The settle bench of signoff/integ1.toml (benches/settle_integ1.sp) makes the same measurement as benches/settle.sp, with integ1 as its only library cell. Everything around it is built in the deck from kit devices:

| Part | Built from |
|---|---|
| clock phases | pulse sources behind 100 Ohm, with 0.2 ns edges |
| vbn, vbp, vbnc, vbpc | a replica of the bias cell's mirrors (same devices and sizes, without its wire load estimates), fed from the bench's 10 uA |
| x1 load | the second integrator's sampling network (C_s2 and its switches, summing node taken as VCM) and the adder's x1 branch (its switches and two units per side, with the u and x2 units on VCM) |
| supply, references, input | the sources and impedances of benches/settle.sp |

The phase edges are the 50% crossings of clkgen's outputs in benches/settle.sp at tt, 1.8 V and 27 C on the schematic, in the measured cycle (clock rising at 300.1 ns), taken from one ngspice run of that deck with the phases saved. The 10 to 90% times there were 0.06 to 0.26 ns.

| Phase | Rises at | Falls at |
|---|---|---|
| p1 | 303.84 ns | 350.42 ns |
| p1d | 305.03 ns | 351.64 ns |
| p2 | 353.94 ns | 400.47 ns |
| p2d | 355.05 ns | 401.61 ns |
| pa | 301.83 ns | 353.93 ns |
| rst | | 210.26 ns |

Each complement (p1b, p1db, p2b, p2db, pab, rstb) crosses 0.07 to 0.09 ns after its phase. The figures below come from `signoff run signoff/integ1.toml -j 2` on build/extracted/integ1.spice, which took 5 min 39 s (9 min 58 s of CPU) and ended SIGNOFF PASS, with the planted bottom-plate short caught by LVS. The final output is 0.472 to 0.476 V against 0.46875 V for an ideal integrator.

| Corner | -40 C | 27 C | 85 C |
|---|---|---|---|
| tt, 1.8 V | 23.1 ns | 24.7 ns | 26.2 ns |
| ss, 1.71 V | 24.5 ns | 27.1 ns | 29.0 ns |
| ff, 1.89 V | 21.0 ns | 22.5 ns | 23.9 ns |

At the three points of the table above, benches/settle.sp gave 23.8 ns (tt 27 C), 25.2 ns (ss -40 C) and 22.9 ns (ff 85 C) and this bench gives 24.7 ns, 24.5 ns and 23.9 ns, so the two agree within 1 ns. The worst point is ss 85 C in both, at 29.0 ns here and 28.4 ns in benches/settle.sp, against the specification's 40 ns. On the schematic at tt (`signoff sim signoff/integ1.toml settle --corner tt --schematic`), this bench gives 15.7, 17.1 and 18.0 ns at -40, 27 and 85 C, and benches/settle.sp gave 16.9, 16.2 and 17.6 ns. The main differences from benches/settle.sp are that the phase edges here do not move with the corner or the temperature, and that the adder's u and x2 units and the second integrator's summing node sit on VCM.

## Known limits

The switch stack is far taller than the array, so the bottom-plate lines of the fan-in are up to about 440 um long, and each DAC bottom plate carries 53 to 124 fF of wiring and coupling to its neighbours. They only load the input and reference switches, which settle within the phase. A denser switch cell, or two stacks on either side of the array, would shorten them. The drops and buses that bring the top plates, fbp, fbn, outp and outn to the core add to their wiring capacitance, and moving the core next to the array would shorten them.

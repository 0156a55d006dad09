# Behavioural model

`model/siblna.va` is a Verilog-A model of siblna after calibration, for receiver simulations that cannot carry the transistors. It covers the input match, the gain from RFIN to RFOUT with its frequency response near the band, the noise and the distortion of the core and the buffer. It does not model the calibration, the DC bias or the supply: both pins carry signals about the operating point and sit at 0 V, and RFOUT must see the 1 pF and 1 kohm mixer load that it was fitted with. OpenVAF compiles it during `make` into `build/model/siblna.osdi`, which ngspice loads with `pre_osdi`.

    .model lna siblna gm1=92.8m ...
    nlna RFIN RFOUT lna

The defaults in the file are the fitted parameters of the tt corner at its trimmed code (12), from the model bench of the run named under Results. Each corner has its own parameter set, which the model bench prints and writes into `model.inc` of its run folder.

## Equations

The model has four inner nodes: the gate G, the feedback node F, the cascode node X and OUT1. Every voltage below is a deviation from the operating point.

| Branch | Equation |
|---|---|
| RFIN pad | i = cpad dV(RFIN)/dt |
| Cin, RFIN to G | i = cin dV(RFIN, G)/dt |
| gate, G to ground | i = gg V(G) + cg dV(G)/dt |
| feedback, G to F to OUT1 | CF and RF in series, i = cf dV(G, F)/dt = V(F, OUT1)/rf |
| M1, X to ground | i = gm1 V(G) + gm2 V(G)^2 + gm3 V(G)^3 |
| M2, OUT1 to X | i = gc1 u + gc2 u^2 + gc3 u^3, with u = -V(X) |
| node X | capacitance cx to ground |
| OUT1 load | i = go V(OUT1) + cout1 dV(OUT1)/dt |
| follower | i(RFOUT) = gbuf (V(RFOUT) - e) + cbuf dV(RFOUT)/dt, e = abuf V(OUT1) + abuf2 V(OUT1)^2 + abuf3 V(OUT1)^3 |

The noise is white: the thermal noise of rf at the simulation temperature, and three current sources into G (ngate), OUT1 (ncore) and RFOUT (nbuffer).

## Where each parameter comes from

The `model` bench (`benches/model.py`, decks `benches/model.cir` and `benches/model_run.cir`) runs at every corner. It first runs the transistor search with the logic, then measures the blocks at the code found, with the whole circuit around them so that every bias comes from the DAC at that code. It holds M1's gate and the servo's output VBP at their operating points through switches that the deck closes after the operating point, so that the servo cannot follow a sweep. VBP is held rather than the bleed gate because VBP also moves VCASP through the bleed's replica.

| Parameter | Measurement |
|---|---|
| gm1, gm2, gm3 | DC sweep of M1's gate from 45 mV below to 25 mV above its operating point with the servo held and CF open at DC: the current into OUT1 (its change times go) against the gate, as a fifth-order polynomial over +-20 mV, whose first three Taylor terms are kept |
| gc1, gc2, gc3 | the same sweep: that current against the fall of node X |
| go | DC sweep of a current into OUT1, gate and servo held |
| abuf, abuf2, abuf3 | the same gate sweep through the transistor buffer to RFOUT with the 1 kohm load, as RFOUT against OUT1 over +-0.2 V where OUT1 reaches, referred to open circuit |
| gbuf | DC sweep of a current into RFOUT with the 1 kohm load |
| cbuf | .ac at 666 MHz, gate held and OUT1 driven: the output capacitance that gives the follower's measured loss |
| cout1 | .ac at 666 MHz, gate held and OUT1 driven: OUT1's admittance less the feedback branch's |
| rf, cf | the same .ac: the current that reaches the held gate from OUT1, as a series R and C |
| cx | .ac at 666 MHz with the gate driven: the phase of the core's transconductance, as the pole gc1/cx |
| cin, cpad | .ac at 666 MHz with the gate held and the source driven |
| cg, gg | .ac at 666 MHz with the gate driven: what the gate draws beyond the feedback branch and Cin |
| ngate, ncore, nbuffer | .noise of the closed loop at 666 MHz: the output noise of RB and the DAC, of the buffer, and of every other device of siblna, each divided by the closed-loop transimpedance from its node to RFOUT |

rf and cf are the series equivalent of the feedback branch as the held gate sees it at 666 MHz. The drawn resistor's capacitance and the extracted plate capacitance make cf smaller than the drawn 21.6 pF, and the model's input match and gain follow that equivalent rather than the drawn values.

The bench then runs the compiled model with the same source and load. gain_error_db is the difference between the model's v(RFOUT)/v(RFIN) and the transistors' at 666 MHz. iip3_dbm comes from two tones at 666 and 676 MHz, each at the available power given as level_dbm, fitted over 100 to 300 ns by least squares at every mixing product up to fifth order. The bench starts at -35 and -30 dBm and steps both levels down by 10 dB until the IM3 products rise by 2.7 to 3.3 dB per dB. The intercept is taken at the lower level and is the worse of its two sides. The model's noise figure at 666 MHz is printed beside the transistors' for information.

## Results

From the model bench of the `signoff run signoff/siblna.toml` named in the README (the clean-clone CI run of commit 6a33c5b), on the extracted layouts with capacitance only. The model bench runs on an ideal supply, without the package. Both levels of each pair are the available power of one tone.

| Figure | tt | slow | fast |
|---|---|---|---|
| code found by the search | 13 | 6 | 26 |
| IIP3 at 666 MHz, model (row iip3, at least -12 dBm) | -3.13 dBm | -4.59 dBm | -1.85 dBm |
| levels, and the IM3 slope between them | -35 and -30 dBm, 3.21 | -35 and -30 dBm, 3.23 | -35 and -30 dBm, 3.17 |
| gain at 666 MHz, model and transistors | 15.99 and 15.93 dB | 16.06 and 16.08 dB | 15.83 and 15.60 dB |
| gain error (row model_gain_agreement, at most 0.5 dB) | 0.06 dB | 0.01 dB | 0.23 dB |
| noise figure at 666 MHz, model and transistors | 3.47 and 3.46 dB | 3.01 and 2.99 dB | 3.89 and 3.92 dB |
| gate swing below the operating point at which OUT1 clips | 36 mV | 35 mV | 37 mV |
| OUT1 and RFOUT at the operating point | 1.498 and 0.607 V | 1.420 and 0.496 V | 1.576 and 0.716 V |

The distortion is set by OUT1's room towards VDD. The load resistors carry only the part of M1's current that the bleed leaves, so OUT1 reaches VDD some 36 mV of gate swing below its operating point. The planted fault `tests/faults/reference_divider_swapped.patch` swaps the servo's reference resistors, which lifts OUT1 to within 40 to 81 mV of VDD and leaves 5 to 9 mV of gate swing. Its IIP3 then reads -24.5, -21.5 and -25.0 dBm at tt, slow and fast in the fault run of the same signoff run, and the iip3 row catches it.

## Against the transistors

`make linearity-check` runs `linearity/siblna_linearity.toml`, outside CI, on the extracted layouts of the drawn cells as in the whole-circuit configuration. At each corner it runs the search, fits the model as the model bench does, and then runs the same two tones on the transistors at the trimmed code and the levels that the model used, and a single 666 MHz tone from -24 to -9 dBm in 3 dB steps, against one at -40 dBm, for the 1 dB compression point. A 300 ns two-tone transient of the extracted netlists takes about half an hour at each level.

The run below was made on 2026-12-24 from commit fc334c8, before the package and the rewired cells, and was not made again on the later drawing. Its last line was SIGNOFF PASS siblna_linearity.

| Figure | tt | slow | fast |
|---|---|---|---|
| code found by the search | 12 | 5 | 24 |
| IIP3 at 666 MHz, transistors (-35 and -30 dBm) | -4.14 dBm | -5.51 dBm | -2.89 dBm |
| IIP3 at 666 MHz, model, same levels | -2.66 dBm | -3.91 dBm | -1.52 dBm |
| model above the transistors (at most 2 dB) | 1.48 dB | 1.60 dB | 1.37 dB |
| IM3 slope, transistors and model | 3.15 and 3.20 | 3.16 and 3.21 | 3.12 and 3.16 |
| IM3 against the tone at -35 dBm, transistors: gate, OUT1, RFOUT | -68.4, -62.4, -61.7 dB | -65.8, -59.8, -59.0 dB | -70.5, -65.0, -64.4 dB |
| input 1 dB compression point at 666 MHz, transistors | -16.2 dBm | -17.1 dBm | -14.9 dBm |

The model reads 1.4 to 1.6 dB above the transistors at every corner, inside the 2 dB that this check allows but always on the optimistic side, so a receiver budget should take the transistors' figures. Most of the IM3 arises in the core, and the buffer adds 0.6 to 0.8 dB to it. The gain compresses by clipping rather than gradually, as OUT1 reaches VDD, so the compression point lies about 12 dB below the IIP3, further than the 9.6 dB of a pure cubic.

A first run of the same check on the schematics, from commit 6b72a6d with the IM3 printout of fc334c8's bench added, gave transistor IIP3s of -3.37, -4.85 and -2.15 dBm against the schematic model's -2.35, -3.99 and -1.00 dBm, and compression points of -16.3, -17.1 and -15.1 dBm, at tt, slow and fast. The extracted layouts cost the transistors 0.7 to 0.8 dB of IIP3, of which the model follows about a third.

A model that reads more than 2 dB above the transistors is wrong, whatever its row says.

The failures met while fitting the model are in `doc/design_notes.rst`.

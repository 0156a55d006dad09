# siblna

siblna is an inductorless wideband low-noise amplifier for the tuner of a DVB-H receiver, on the SkyWater SKY130 PDK. It covers 470 to 862 MHz with 16 dB of voltage gain from the matched input pin to the mixer load (1 pF in parallel with 1 kohm). The input stage is a resistive shunt-feedback cascode, so the band needs no coil. Its gain and its input match both rest on gm times RL, which spreads by about 30% over process, sheet resistance and temperature, so at power-up a replica of the input stage measures gm times R against a resistor ratio and a successive-approximation search sets the bias current that holds it.

```
                         VDD
                   RL     |    degenerated low-Vt PMOS bleed, cascoded, set by the servo
 RFIN --Cin--+-- M1 gate  |           |
             |      M2 ---+--- OUT1 --+-- rf_buffer -- RFOUT --> mixer, 1 pF || 1 kohm
             RF, CF   |  X <----------+
             |      M1
             RB ------------------- VB
                                    ^
 IREF -- bias_dac ------------------+-- VB, VCAS, buffer bias, replica bias current IREP
            ^ CODE[5:0], CAL_EN
 gm_replica -- VRP, VRN --> strongarm --> CMP --> siblna_cal (SystemVerilog)
            ^ IREP, CAL_EN          ^ CAL_CLK          <-- CAL_CLK, RST_N
```

| Block | Contents |
|---|---|
| `lna_core` | M1 (W 640 um, 9 mA) and its cascode M2, RL and RF (res_high_po), CF and Cin (MIM), RB to VB, a degenerated low-Vt PMOS bleed into the cascode node X with its cascode bias VCASP, and the bleed servo |
| `rf_buffer` | NMOS source follower in its own p-well with the body on the source, and its 5.4 mA sink |
| `bias_dac` | 6-bit trim DAC of 5 uA unit sources (18.5 units of offset and a binary span) with current steering, VB mirror, the replica's copy of it (IREP), VCAS and the buffer bias |
| `gm_replica` | its own bias diode fed by IREP, two quarter-size legs of the input stage at VB plus and minus 40 mV, loads of RL's type, and the threshold drop in resistors |
| `strongarm` | StrongARM latch with a NOR SR latch on its outputs |
| `siblna_cal` | SAR search: reset released through a two-flop synchroniser, code 19 after reset, done after 11 clock edges |

The leaf cells are xschem schematics in `xschem/`. `lna_core`, `rf_buffer`, `bias_dac` and `gm_replica` are typed out by `xschem/gen_schematics.py` from its device lists, with the reason for each size beside the device (`make schematics`); `strongarm` is drawn in xschem. The analog top `spice/siblna.spice` is hand-written SPICE over the leaves, with estimated loads on the wires between cells; the logic's outputs enter through kit buffer cells at transistor level.

The four blocks other than the comparator are drawn by Magic Tcl scripts in `layout/` (`make layout`, into `build/layout/`), each signed off on its own by `signoff/CELL.toml` with one row on that block alone. The whole-circuit configuration `signoff/siblna.toml` simulates their extracted netlists (capacitance only). The layout reference and the pictures are in `doc/layout.rst` and `doc/layout/`.

## Views

| View | Source | Built into |
|---|---|---|
| leaf schematics | `xschem/*.sch`, four of them typed out by `xschem/gen_schematics.py` | `build/xschem/` |
| analog top | `spice/siblna.spice`, hand-written SPICE | |
| layout of the four drawn cells | `layout/*.tcl` (Magic) | `build/layout/` |
| calibration logic | `rtl/siblna_cal.sv`, with `rtl/siblna_cal_cosim.sv` for ngspice's d_cosim | `build/cal/` |
| logic hardened on sky130hd | `flow/` (stock OpenROAD flow) | `build/flow/` |
| behavioural model | `model/siblna.va` (Verilog-A, OpenVAF) | `build/model/siblna.osdi` |
| benches | `benches/` (ngspice decks, their Python drivers and the logic's testbenches), measurements in `siblna_meas/` | `build/signoff/` |
| datasheet | `doc/datasheet.md`, plots in `doc/datasheet/` by `doc/datasheet.py` | Touchstone files in `build/datasheet/` |

The model is described in `doc/model.md`, the logic's testbenches and flow in `doc/logic.md`, the layout in `doc/layout.rst`, the review findings and their fixes in `doc/design_review.rst`, and the failures met while designing in `doc/design_notes.rst`.

## Ports

| Port | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.71 to 1.89 V |
| RFIN | input | from the 50 ohm source, AC-coupled on chip |
| RFOUT | output | about 0.6 V DC, drives the mixer |
| IREF | input | 20 uA into the pin |
| CAL_CLK | input | calibration clock, 10 MHz |
| CODE[5:0], CAL_EN | input | trim code and calibration enable from `siblna_cal` |
| CMP | output | 1 when the replica's gm times R is above its target |

## Package, decoupling and wiring

Every whole-circuit bench (top, trim, gain, s11, nf, stability, power, search and gain_drift) runs the die on the package model in `spice/package.spice`: 1 nH and 0.1 ohm on VDD, 0.2 nH and 0.05 ohm on VSS (an exposed pad or several down-bonds), and 1 nH with a 0.2 pF pad on RFIN. The mixer load returns to the die's VSS, and gain is taken across it from the RFIN pin. lna_core and rf_buffer carry 182 pF of MOS decoupling from VDD to VSS in 24 units, each damped by two 107 ohm resistors, which places the supply resonance with the VDD wire near 380 MHz with a Q near 1. The model bench and the linearity check still run on an ideal supply.

The drawn cells are wired for their currents and extracted with resistance in their own configurations; the wiring table and the rows that remain open are in `doc/layout.rst`. On its RC extraction lna_core meets its gain rows (15.62, 16.76 and 13.98 dB at tt, slow and fast) and its noise figure rows (3.49, 2.81 and 4.32 dB against 3.71, 2.92 and 4.72), and rf_buffer its gain and follower gate rows, while its noise row misses at fast (1.013 against at most 0.93 nV/sqrt(Hz)) and stands in `signoff/pending` (each cell's own configuration on its RC extraction, in the clean-clone CI run of f56a3f7, whose last line was SIGNOFF PASS siblna). `make nf-rc` runs the whole-circuit noise figure with lna_core and rf_buffer on their RC extractions, at the codes that the trims find, outside CI; its figures are in `doc/design_notes.rst`, "Noise figure on the RC extraction of the RF path". The run of 247af3c, the last with RST_N released at 2 us, met every row of `signoff/siblna.toml` but one, `gain_drift`, which ran past its time-out (doc/design_notes.rst, "Whole-circuit run past its time-outs"); the run of 6a33c5b met them all and took 88 minutes, over the 45 that CI aims at.

## Results

Every figure below comes from one `signoff run signoff/siblna.toml` of commit 6a33c5b, with the package and the decoupling, made by `.ci/run` on a clean clone with an empty HOME (its last line was SIGNOFF PASS siblna; later commits change a noise-list reader, the drawing script's piece splitter, which writes the same GDS, the way the top bench passes its tone start, and documents, and then redraw rf_buffer with MF at 400 um and L 0.18 um over a degenerated sink, bias_dac with MBD degenerated to match, and lna_core with its bias filter capacitors under the VDD bus, so that the buffer's gain, the trimmed gain and the noise figure of the present drawing differ from the table: in the clean-clone CI run of f56a3f7 the trims still land at codes 13, 6 and 26, the gain reads 16.23 to 16.38, 16.29 to 16.40 and 15.93 to 16.16 dB at tt, slow and fast against the table's 16.02 to 16.15, 16.16 to 16.27 and 15.69 to 15.89, the noise figure 3.21, 2.80 and 3.57 dB against 3.42, 2.94 and 3.87, and the buffer's sink carries 4.83 mA at tt against 5.40; those figures, like the table's, come from the extracted cells with capacitance only and so do not see the wiring's resistance, whose effect on the noise figure `make nf-rc` records), at the corners of the specification: tt (1.8 V, 27 C), slow (ss, 1.71 V, -30 C, high R and C) and fast (ff, 1.89 V, 85 C, low R and C), and 30 mismatch samples at tt. The four drawn cells (lna_core, rf_buffer, bias_dac, gm_replica) are simulated from their extracted layouts (capacitance only) and the comparator and kit buffers from their schematics, so every figure is from the extracted layout in that sense, except the IIP3 and model rows, which come from the Verilog-A model, and the logic and flow rows. The project's command benches print their own figures, which signoff's table labels "on the schematic" because it cannot see which netlist a command used. Gain is the voltage across the mixer load over the voltage at the RFIN pin, after the transistor search with the logic.

| Row | Limit | tt | slow | fast | Status |
|---|---|---|---|---|---|
| tone gain at 666 MHz from power-up (top) | 15 to 17 dB | 16.10 | 16.22 | 15.83 | met |
| code found by the search | (reported) | 13 | 6 | 26 | |
| gain after trim, lowest to highest in band | 15 to 17 dB | 16.02 to 16.15 | 16.16 to 16.27 | 15.69 to 15.89 | met |
| gain after trim, the project's centred window | 15.5 to 16.5 dB (own rows) | 16.02 to 16.15 | 16.16 to 16.27 | 15.69 to 15.89 | met |
| gain untrimmed at code 19, lowest to highest in band | (reported) | 16.78 to 16.91 | 18.12 to 18.20 | 15.03 to 15.23 | |
| core gain and buffer gain at 666 MHz after trim | (reported) | 16.80 and -0.68 | 16.89 and -0.65 | 16.54 and -0.70 | |
| gain after trim, 30 mismatch samples at tt (codes 11 to 15) | 14.5 to 17.5 dB | 15.50 to 16.55 | | | met |
| noise figure at 666 MHz | at most 4.5 dB | 3.42 | 2.94 | 3.87 | met |
| noise figure at 666 MHz, stretch | at most 3.5 dB at tt | 3.42 | | | met (gates nothing) |
| S11, highest in band | at most -8 dB | -18.4 | -19.8 | -15.8 | met |
| Rollett K, lowest 10 MHz to 10 GHz | above 1 | 8.29 | 7.85 | 8.77 | met |
| Delta, highest 10 MHz to 10 GHz | below 1 | 0.54 | 0.56 | 0.52 | met |
| servo phase margin, codes 0 and 63 | at least 45 deg | 57.5 | 58.0 | 56.4 | met |
| search error against the comparator's swept decisions | at most 1 LSB | 0 | 0 | 0 | met |
| cycles from reset release to done | at most 20 | 11 | 11 | 11 | met |
| M1 and M2 saturation margin, 64 codes | at least 0 mV at slow (50 mV own row) | 272 | 301 | 236 | met |
| bleed pair saturation margin, 64 codes | at least 50 mV (own row) | 212 | 159 | 198 | met |
| servo static error, 64 codes | at most 20 mV (own row) | 10.1 | 14.2 | 6.2 | met |
| buffer sink current | 4.37 to 6.55 mA (own row) | 5.40 | 5.47 | 5.30 | met |
| replica legs' mid bias against VB, 64 codes | at most 1 mV (own row) | 0.27 | 0.33 | 0.46 | met |
| temperature change for 1 dB of gain drift at a held code | at least 20 C (own row) | 79 | 85 | 67 | met |
| power after calibration | at most 45 mW | 27.8 | | | met |
| IIP3 at 666 MHz, two tones on the Verilog-A model | at least -12 dBm (-6 dBm stretch at tt) | -3.13 | -4.59 | -1.85 | met |
| model gain against the transistors' at 666 MHz | at most 0.5 dB apart | 0.06 | 0.01 | 0.23 | met |
| noise figure at 666 MHz, model and transistors, ideal supply | (reported) | 3.47 and 3.46 | 3.01 and 2.99 | 3.89 and 3.92 | |
| failed checks of the logic testbench, unknown outputs after reset | 0 and 0 | 0 and 0 | | | met |
| violations after detailed routing, stock OpenROAD flow | 0 | 0 | | | met |
| worst setup and hold slack of the routed logic, 5% derate | at least 0 ns | | 8.12 and 0.28 | 9.28 and 0.11 | met |

The logic and flow rows are single runs whose own slow and fast Liberty corners appear under slow and fast. The model's IIP3 is compared with a transistor two-tone at each corner in `doc/model.md`.

Each drawn cell also signs off on its own configuration (`signoff/CELL.toml`): zero DRC errors, an LVS match and one row on that block alone at the three corners, as listed in `doc/layout.rst`. The shortest bench of each block was also run once at four crossings of the specification's ranges, on the schematics; `doc/crossings.rst` records it.


## Calibration and temperature

After RST_N is released, siblna_cal synchronises the release over two clock edges, raises CAL_EN and decides the six bits, one each clock cycle. DONE rises 11 CAL_CLK cycles (1.1 us at 10 MHz) after the release, and the top and power benches find the core settled 3.6 us later. The code is then held until RST_N is pulsed again. With the code held, the gain falls by about 0.012 to 0.015 dB for each degree the die warms (gain_drift bench in the run of 6a33c5b), so a change of 67 C moves it by 1 dB at the worst corner. Since the trimmed gain at that corner is 15.69 dB at its lowest in the same run, RST_N must be pulsed whenever the die temperature has moved by more than 30 C from the last calibration, which keeps the gain inside 15 to 17 dB at every corner.

## Use

The project needs the `signoff` command, which judges every row of the specification. Only a run whose last line is SIGNOFF PASS is signed off; SIGNOFF OPEN means every miss is on the list in `signoff/pending`.

Run the whole circuit from power-up at typical, which prints the code found and the 666 MHz tone gain:

    make main

Run the tests of the measurement code and the logic's co-simulation:

    make test

`make model` compiles the Verilog-A model, `make logic` runs the logic's two testbenches and `make flow` hardens the logic. `make signoff` runs every bench at every corner and the mismatch samples, and `make bench BENCH=gain CORNER=slow` runs one bench at one corner. Each command bench's ngspice deck is a file in `benches/` (trim.cir, gain.cir, nf.cir and so on); its script copies the deck into the run folder and completes it with a generated corner.inc, which includes the corner's header and netlist, `spice/siblna.spice` and `spice/siblna_cal.spice` and sets parameters such as the trim code. The top and power benches measure 3.6 us after DONE and fail when M1's gate or OUT1 moves by 1 mV or more across their window. The whole-circuit transients ramp VDD and IREF in 0.5 us and release RST_N at 1 us. The top bench's 666 MHz tone starts at 6.3 us, after the latest settling window has closed, and its gain is read over 40 periods from 20 periods after its start; the bench also fails when RFOUT holds more than 1% of the tone's amplitude at 666 MHz in the 40 periods before it starts. The measurements are Python (numpy, scipy and scikit-rf) in `siblna_meas/`.

`make layout` draws the four cells into `build/layout/`, `make layout-png` redraws the pictures in `doc/layout/`, and `make schematics` types out the four leaf schematics again. After a whole `make signoff`, `make datasheet` redraws the plots in `doc/datasheet/` (matplotlib) and the results table of `doc/datasheet.md` from that run, and writes Touchstone files of the trimmed circuit at each corner into `build/datasheet/`. Outside CI, `make crossings` runs the shortest bench of each block at four crossings of the specification's ranges (recorded in `doc/crossings.rst`), `make nf-rc` runs the whole-circuit noise figure on the RC extractions of lna_core and rf_buffer at tt, slow, fast and ss, 1.71 V, 85 C with high R and C (16 to 26 minutes with its four corners in parallel, recorded in `doc/design_notes.rst`), `make linearity-check` runs a two-tone and a compression sweep on the transistors against the model (recorded in `doc/model.md`), and `make strongarm-check` sweeps the comparator's decision time, kickback and offset over corners and 20 mismatch seeds.

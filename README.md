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

## Results

Every figure below comes from one `signoff run signoff/siblna.toml` of the commit that carries this table, at the corners of the specification: tt (1.8 V, 27 C), slow (ss, 1.71 V, -30 C, high R and C) and fast (ff, 1.89 V, 85 C, low R and C), and 30 mismatch samples at tt. The four drawn cells (lna_core, rf_buffer, bias_dac, gm_replica) are simulated from their extracted layouts (capacitance only) and the comparator and kit buffers from their schematics, so every figure is from the extracted layout in that sense. The project's command benches print their own figures, which signoff's table labels "on the schematic" because it cannot see which netlist a command used. Gain is v(RFOUT)/v(RFIN) with the mixer load connected, after the transistor search with the logic.

| Row | Limit | tt | slow | fast | Status |
|---|---|---|---|---|---|
| tone gain at 666 MHz from power-up (top) | 15 to 17 dB | 15.82 | 15.92 | 15.49 | met |
| code found by the search | (reported) | 12 | 5 | 24 | |
| gain after trim, lowest to highest in band | 15 to 17 dB | 15.79 to 15.89 | 15.90 to 16.03 | 15.46 to 15.52 | met |
| gain untrimmed at code 19, lowest to highest in band | (reported) | 16.74 to 16.84 | 18.13 to 18.26 | 14.93 to 14.99 | |
| core gain and buffer gain at 666 MHz after trim | (reported) | 16.56 and -0.68 | 16.65 and -0.65 | 16.23 and -0.71 | |
| gain after trim, 30 mismatch samples at tt | 14.5 to 17.5 dB | 15.48 to 16.27 | | | met |
| noise figure at 666 MHz | at most 4.5 dB | 3.51 | 3.01 | 4.00 | met |
| noise figure at 666 MHz, stretch | at most 3.5 dB at tt | 3.51 | | | missed by 0.01 dB (gates nothing) |
| S11, highest in band | at most -8 dB | -14.6 | -14.9 | -13.3 | met |
| Rollett K, lowest 10 MHz to 10 GHz | above 1 | 5.91 | 5.44 | 6.44 | met |
| Delta, highest 10 MHz to 10 GHz | below 1 | 0.52 | 0.54 | 0.50 | met |
| servo phase margin, codes 0 and 63 | at least 45 deg | 57.7 | 58.1 | 56.5 | met |
| search error against the comparator's swept decisions | at most 1 LSB | 0 | 0 | 0 | met |
| cycles from reset release to done | at most 20 | 11 | 11 | 11 | met |
| M1 and M2 saturation margin, 64 codes | at least 0 mV at slow (50 mV own row) | 270 | 304 | 228 | met |
| bleed pair saturation margin, 64 codes | at least 50 mV (own row) | 213 | 158 | 203 | met |
| load resistor drop, 64 codes | at most 0.5 V | 0.304 | 0.293 | 0.314 | met |
| servo static error, 64 codes | at most 20 mV (own row) | 10.1 | 14.2 | 6.1 | met |
| buffer sink current | 4.37 to 6.55 mA (own row) | 5.40 | 5.47 | 5.30 | met |
| replica legs' mid bias against VB, 64 codes | at most 1 mV (own row) | 0.26 | 0.32 | 0.45 | met |
| temperature change for 1 dB of gain drift at a held code | at least 20 C (own row) | 75 | 79 | 67 | met |
| power after calibration | at most 45 mW | 27.2 | | | met |

Each drawn cell also signs off on its own configuration (`signoff/CELL.toml`): zero DRC errors, an LVS match and one row on that block alone at the three corners, as listed in `doc/layout.rst`. The shortest bench of each block was also run once at four crossings of the specification's ranges, on the schematics; `doc/crossings.rst` records it.

The Verilog-A model is not built yet, and its rows stand in `signoff/pending`. The logic's own rows are measured by separate benches, described below.

## Calibration and temperature

After RST_N is released, siblna_cal synchronises the release over two clock edges, raises CAL_EN and decides the six bits, one each clock cycle. DONE rises 11 CAL_CLK cycles (1.1 us at 10 MHz) after the release, and the top and power benches find the core settled 3.6 us later. The code is then held until RST_N is pulsed again. With the code held, the gain falls by about 0.013 to 0.015 dB for each degree the die warms (gain_drift bench), so a change of 67 C moves it by 1 dB at the worst corner. Since the trimmed gain at that corner is 15.46 dB at its lowest, RST_N must be pulsed whenever the die temperature has moved by more than 30 C from the last calibration, which keeps the gain inside 15 to 17 dB at every corner.

## Calibration logic benches

The `logic` bench (`benches/logic.py`) compiles the two testbenches in `benches/logic/` with Icarus (`iverilog -g2012`) in its run folder and runs them once, because no process corner, supply or temperature bears on them. It fails when a compile or a run fails or a figure is missing.

`siblna_cal_tb.sv` drives siblna_cal from a 10 MHz CAL_CLK and a behavioural replica and comparator. The comparator's trip point lies half way between a threshold code and the next code, so the largest code with a decision of 0 is the threshold, as in the search bench's reference. The comparator decides at each falling edge of CAL_CLK, and its decision is random while CAL_EN is low and for the first two cycles after CAL_EN rises. Each search is replayed decision by decision on a model of the SAR, so every trial code, the two settling cycles and DONE are checked at each edge. The result must lie within 1 LSB of the threshold, DONE must rise 11 edges after the release (12 when the release falls in the same instant as an edge and that edge misses it) and never later than 20, and the code must hold for four cycles afterwards whatever the comparator does.

| Case | Searches |
|---|---|
| thresholds 0 to 63, and every decision 1 | 65 |
| random decisions at the two codes beside the trip point (fixed seed), thresholds 0 to 63 four times | 256 |
| release 2, 0.5, 0.1 and 0.001 ns before and after an edge, thresholds 0, 21, 42 and 63 | 32 |
| release in the same instant as an edge, taken by that edge or by the next | 8 |
| reset asserted with each of edges 1 to 12 after a release, or 20 ns after it as a 5 ns pulse, then a full search | 24 |

Zero-delay RTL shows no metastability. A release inside the first synchroniser flop's recovery and removal window is taken either at that edge or at the next one, and the release cases show that either outcome costs at most one cycle and skips no step of the search. The window itself is a matter of timing, for the OpenROAD flow.

`siblna_cal_reset_tb.sv` starts three copies of siblna_cal with every flop unknown and the reset high, low from time zero or unknown, and later asserts reset in each during a search, in the same instant as a clock edge and after DONE. The comparator input is unknown whenever CAL_EN is low. From the first clock edge after reset asserts, every output bit is sampled 1 ps after each clock edge and after each output change, and every x or z is counted.

| Figure | Meaning | make logic |
|---|---|---|
| failures | failed checks of the search testbench (row logic_bench, at most 0) | 0 |
| searches, checks | searches run and checks made | 385, 10483 |
| worst_error_lsb | largest distance of a result from its threshold | 1 |
| worst_cycles | latest DONE, in edges from the release | 12 |
| reset_unknowns | unknown output bits in the reset test (row logic_reset, at most 0) | 0 |
| reset_samples | samples taken by the reset test | 424 |

These values come from `make logic` (`signoff sim signoff/siblna.toml logic --corner tt`), not from a whole signoff run. The planted fault `tests/faults/reset_sync_bypassed.patch` takes the sequencer's reset straight from RST_N, so DONE rises two edges early and the logic_bench row counts 435 failed checks.

## Logic implementation

siblna_cal is placed and routed on sky130hd by the stock OpenROAD flow (`make flow`, which runs `flow/run_flow.sh` into `build/flow/`). Its design configuration and constraints are in `flow/siblna_cal/`. The core is about 60 um square. The flow repairs timing at the slow (ss, 1.60 V, 100 C) and fast (ff, 1.95 V, -40 C) Liberty corners with a hold margin of 0.1 ns, and reads the constraints again after clock tree synthesis, so that port delays count from the mean clock arrival at the registers. The flow's own `make lvs` fails as installed and is not run.

| Port | Constraint | Reason |
|---|---|---|
| clk | CAL_CLK, 100 ns period | |
| cmp | input, 0 to 20 ns after the falling edge | the comparator decides while CAL_CLK is low, and its SR latch holds the decision through the rising edge |
| rst_n | input, 0 to 20 ns after the rising edge | asynchronous, bounded so that recovery and removal are timed at the synchroniser's flops |
| code[5:0], cal_en, done | output, valid 10 ns after the rising edge | the DAC and the replica need 40 ns to settle before the comparator evaluates |

Every path carries a 5% derate (0.95 early, 1.05 late), and the clock 0.2 ns of setup and 0.05 ns of hold uncertainty. The flow bench (`benches/flow.py`) runs the flow, takes the detailed router's violations from its final DRC report, and times the routed database in OpenSTA one corner at a time, with parasitics extracted by OpenRCX using the PDK's maximum RC rules at slow and its minimum RC rules at fast. The figures below are from `signoff sim signoff/siblna.toml flow` on the commit that carries them.

| Figure | Limit | slow | fast |
|---|---|---|---|
| violations after detailed routing | 0 | 0 | |
| worst setup slack | at least 0 ns | 8.116 | 9.279 |
| worst hold slack | at least 0 ns | 0.280 | 0.110 |
| recovery slack from rst_n | (reported) | 78.705 | 79.382 |
| removal slack from rst_n | (reported) | 0.567 | 0.210 |

The worst setup path at both corners runs from code[1]'s register to its port. The worst hold path is a removal check, from the second synchroniser flop to trial[0]. The routed block has 88 cells, 20 of them flip-flops, in a core of 3416 um2, and the flow takes about 75 s on two cores.

## Use

The project needs the `signoff` command, which judges every row of the specification. Only a run whose last line is SIGNOFF PASS is signed off; SIGNOFF OPEN means every miss is on the list in `signoff/pending`.

Run the whole circuit from power-up at typical, which prints the code found and the 666 MHz tone gain:

    make main

Run the tests of the measurement code and the logic's co-simulation:

    make test

`make logic` runs the logic's two testbenches. `make signoff` runs every bench at every corner and the mismatch samples, and `make bench BENCH=gain CORNER=slow` runs one bench at one corner. Each command bench's ngspice deck is a file in `benches/` (trim.cir, gain.cir, nf.cir and so on); its script copies the deck into the run folder and completes it with a generated corner.inc, which includes the corner's header and netlist, `spice/siblna.spice` and `spice/siblna_cal.spice` and sets parameters such as the trim code. The top and power benches measure 3.6 us after DONE and fail when M1's gate or OUT1 moves by 1 mV or more across their window. The measurements are Python (numpy, scipy and scikit-rf) in `siblna_meas/`.

`make layout` draws the four cells into `build/layout/`, `make layout-png` redraws the pictures in `doc/layout/`, and `make schematics` types out the four leaf schematics again. After a whole `make signoff`, `make datasheet` redraws the plots in `doc/datasheet/` (matplotlib) and the results table of `doc/datasheet.md` from that run, and writes Touchstone files of the trimmed circuit at each corner into `build/datasheet/`. Outside CI, `make crossings` runs the shortest bench of each block at four crossings of the specification's ranges (recorded in `doc/crossings.rst`), and `make strongarm-check` sweeps the comparator's decision time, kickback and offset over corners and 20 mismatch seeds.

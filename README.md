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

All figures come from the schematic, from one `signoff run signoff/siblna.toml` of the commit that carries this table, at the corners of the specification: tt (1.8 V, 27 C), slow (ss, 1.71 V, -30 C, high R and C) and fast (ff, 1.89 V, 85 C, low R and C). Gain is v(RFOUT)/v(RFIN) with the mixer load connected, after the transistor search.

| Row | Limit | tt | slow | fast | Status |
|---|---|---|---|---|---|
| tone gain at 666 MHz from power-up (top) | 15 to 17 dB | 15.77 | 18.18 | 14.39 | met at tt, open at slow and fast |
| gain after trim, lowest in band | at least 15 dB | 15.54 | 18.99 | 14.16 | open at fast |
| gain after trim, highest in band | at most 17 dB | 15.92 | 19.41 | 14.56 | open at slow |
| gain untrimmed at code 19, lowest to highest in band | (reported) | 15.54 to 15.92 | 16.77 to 17.13 | 13.20 to 13.56 | |
| gain after trim, 30 mismatch samples at tt | 14.5 to 17.5 dB | 14.97 to 16.32 | | | met |
| noise figure at 666 MHz | at most 4.5 dB | 5.36 | 3.74 | 6.14 | open |
| S11, highest in band | at most -8 dB | | | -15.9 (worst) | met |
| Rollett K, lowest 10 MHz to 10 GHz | above 1 | | 2.19 (worst) | | met |
| Delta, highest 10 MHz to 10 GHz | below 1 | | | 0.55 (worst) | met |
| servo phase margin, codes 0 and 63 | at least 45 deg | | | 47.0 (worst) | met |
| search error against the exhaustive sweep | at most 1 LSB | 0 | 0 | 0 | met |
| cycles from reset release to done | at most 20 | 11 | | | met |
| cascode saturation margin, 64 codes | at least 0 mV | | 209 | | met |
| load resistor drop, 64 codes | at most 0.5 V | | 0.473 (worst) | | met |
| power after calibration | at most 45 mW | 25.3 | | | met |

rf_buffer, bias_dac, gm_replica and lna_core are drawn and signed off each on its own configuration, with one row on the block alone; the layout reference gives their rows and figures. The whole-circuit configuration still simulates their schematics.

At slow the search moves the gain away from 16 dB rather than towards it, so the replica's sense of gm times R does not yet follow the core over corners. The model, the logic's own benches and the OpenROAD flow are not built yet, and their rows stand in `signoff/pending` with the other open rows.

## Use

The project needs the `signoff` command, which judges every row of the specification. Only a run whose last line is SIGNOFF PASS is signed off; SIGNOFF OPEN means every miss is on the list in `signoff/pending`.

Run the whole circuit from power-up at typical, which prints the code found and the 666 MHz tone gain:

    make main

Run the tests of the measurement code and the logic's co-simulation:

    make test

`make signoff` runs every bench at every corner and the mismatch samples. The measurements are Python (numpy, scipy and scikit-rf) in `siblna_meas/`, and the benches are in `benches/`. `make strongarm-check` sweeps the comparator's decision time, kickback and offset over corners and 20 mismatch seeds, outside CI.

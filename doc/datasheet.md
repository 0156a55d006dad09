# siblna datasheet

siblna is an inductorless low-noise amplifier for the UHF tuner of a DVB-H receiver, on the SkyWater SKY130 PDK. It amplifies 470 to 862 MHz by 16 dB, measured as voltage gain from the matched input pin to the mixer input (1 pF in parallel with 1 kohm). The input stage is a resistive shunt-feedback cascode, whose gain and input match both depend on gm times the load resistance. At power-up a replica of the input stage compares gm times R with a resistor ratio, and a successive-approximation search sets the bias current that holds it, so the gain stays within 1 dB over process, supply and temperature.

The IP has two parts. The analog top `siblna` is SPICE over xschem leaf cells, of which the core, the buffer, the trim DAC and the replica are drawn in Magic. The calibration logic `siblna_cal` is SystemVerilog.

## Pins

| Pin | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.71 to 1.89 V |
| RFIN | input | from the 50 ohm source, AC-coupled on chip |
| RFOUT | output | to the mixer input, DC-coupled, about 0.6 V |
| IREF | input | reference current into the pin |
| CAL_CLK | input | calibration clock, also clocks the comparator |
| RST_N | input | active-low calibration reset, asynchronous assertion |
| DONE | output | high once the search has finished and the code is held |

The analog top and the logic are joined inside the IP by the nets below. They enter and leave the analog top through kit buffer cells.

| Net | From | To | Function |
|---|---|---|---|
| CODE[5:0] | siblna_cal | bias_dac | trim code, 19 during reset |
| CAL_EN | siblna_cal | bias_dac, gm_replica, strongarm | high during the search; powers the replica and the comparator |
| CMP | strongarm | siblna_cal | 1 when the replica's gm times R is above its target |

## Operating conditions

| Parameter | Value |
|---|---|
| supply VDD | 1.71 to 1.89 V |
| die temperature | -30 to 85 C |
| IREF | 20 uA into the pin; 18 to 22 uA is the range that the calibration absorbs |
| CAL_CLK | 10 MHz |
| source impedance at RFIN | 50 ohm |
| load at RFOUT | 1 pF in parallel with 1 kohm to the die's VSS (the on-chip mixer) |
| package, VDD | 1 nH and 0.1 ohm bond wire |
| package, VSS | 0.2 nH and 0.05 ohm (an exposed pad or several down-bonds) |
| package, RFIN | 1 nH bond wire and a 0.2 pF pad to the die's VSS |

Every whole-circuit figure is taken with this package model (`spice/package.spice`) between the board and the die, and with the die's own decoupling: 182 pF of MOS capacitance from VDD to VSS in 24 units, each damped by two 107 ohm resistors, so that its resonance with the VDD wire lies near 380 MHz with a Q near 1. Gain is the voltage across the on-chip mixer load over the voltage at the RFIN pin of the package, and S11 is taken at that pin. The model's figures (IIP3) come without the package.

The figures below are taken at three corners of these ranges: tt (1.8 V, 27 C), slow (ss, 1.71 V, -30 C, high resistors and capacitors) and fast (ff, 1.89 V, 85 C, low resistors and capacitors). IREF and CAL_CLK were held at the values in the table in every simulation, and other values are not characterised. IREF must lie within 18 to 22 uA (20 uA within 10%), which the calibration absorbs and no more: at ss, 1.71 V, 85 C with low resistors and capacitors, 18 uA takes the search to code 63, the top of the trim range, with the gain at 15.86 to 16.04 dB, and at ff, 1.89 V, -30 C with high resistors and capacitors, 22 uA takes it to code 0 with the gain at 16.14 to 16.31 dB. Over six such crossings the gain after trim stays within 15.76 to 16.48 dB (`signoff run crossings/siblna_iref.toml` on the drawn cells' extracted layouts with capacitance only, without the wiring's resistance, with the package, at the drawing of commit 98132dd, which later commits keep; recorded in `doc/crossings.rst`).

## Calibration

RST_N resets the logic as soon as it goes low. While it is low, CODE is 19, CAL_EN is low and DONE is low, and the core runs at the code 19 bias. RST_N must be held low until VDD and IREF are up. The power-up benches ramp both in 0.5 us and release RST_N 0.5 us later.

The release is synchronised to CAL_CLK by two flip-flops, and the search then runs on the rising edges below, counted from the release. The comparator decides while CAL_CLK is low, and its SR latch holds the decision for the next rising edge.

| Rising edge of CAL_CLK | Event |
|---|---|
| 1 and 2 | reset release passes the synchroniser |
| 3 | CAL_EN rises, trial code 32 |
| 4 and 5 | the replica settles |
| 6 to 11 | one bit decided on each edge, bit 5 first; a decision of 1 clears the trial bit |
| 11 | DONE rises and CAL_EN falls |

DONE therefore rises 1.1 us after the release at 10 MHz. The code is held until RST_N is pulled low again, and the replica and the comparator are off while CAL_EN is low. The core's bias settles after DONE, and the figures of this datasheet hold from 3.6 us after DONE, where the power-up bench finds M1's gate and OUT1 moving by less than 1 mV. CAL_CLK was kept running after DONE in every simulation.

### Recalibration after a temperature change

The search trims the gain at the die temperature of the moment. With the code held, the gain falls by about 0.015 dB for every degree that the die warms, and the gain_drift row below gives the temperature change that moves it by 1 dB at each corner. At the fast corner the trimmed gain lies 0.69 dB above its 15 dB limit (gain_min in the table), so RST_N must be pulsed whenever the die temperature has moved by more than 30 C since the last calibration. The gain is not specified from the pulse until 3.6 us after the following DONE, so the pulse should fall where the tuner is not receiving.

The transistor benches calibrate from power-up only. A later pulse on RST_N runs the same sequence in the logic, from the same reset state.

## Results

Gain is v(RFOUT)/v(RFIN) with the mixer load connected, after the search at each corner and sample. The untrimmed rows hold the code at 19, the code after reset, and show what the calibration removes. The noise figure comes from .noise on the transistors, referred to a 50 ohm source at 290 K. K and |Delta| are taken between two 50 ohm ports, with the mixer load off.

The table and the plots below come from the whole-circuit run of commit 6a33c5b that the README names. The drawing has changed since: the buffer's follower is wider and shorter (400 um at L 0.18 um) over a degenerated sink, which raises the buffer's gain by about 0.25 dB, so in the clean-clone CI run of f56a3f7 the trimmed gain of the present drawing reads 16.23 to 16.38 dB at tt, 16.29 to 16.40 dB at slow and 15.93 to 16.16 dB at fast at the same codes, the noise figure 3.21, 2.80 and 3.57 dB, and the buffer's sink carries 4.83 mA at tt instead of 5.40 mA. Like the table's, these come from the extracted layout with capacitance only, which does not see the wiring's resistance; `doc/design_notes.rst` gives the noise figure with the RF path's resistance (3.58, 3.13 and 3.99 dB).

<!-- results table: generated by doc/datasheet.py from a signoff run, edit the script and not the table -->

Every figure comes from one `signoff run signoff/siblna.toml` (verdict PASS), the run that the README's results name. From names the source of each figure: the extracted layout of the four drawn cells (capacitance only, with the comparator and the kit buffers as schematics), the schematics, the Verilog-A model, the RTL or the OpenROAD flow. Rows that the run did not measure read not run.

| Row | Limit | tt | slow | fast | Mismatch at tt | From | Status |
|---|---|---|---|---|---|---|---|
| Whole circuit from power-up: 666 MHz tone gain after self-calibration, typical (function_tt) | 15 to 17 dB | 16.10 |  |  |  | extracted layout | met |
| Whole circuit from power-up: 666 MHz tone gain after self-calibration (function) | 15 to 17 dB | 16.10 | 16.22 | 15.83 |  | extracted layout | met |
| Voltage gain after trim, lowest in 470-862 MHz (gain_min) | at least 15 dB | 16.02 | 16.16 | 15.69 |  | extracted layout | met |
| Voltage gain after trim, highest in 470-862 MHz (gain_max) | at most 17 dB | 16.15 | 16.27 | 15.89 |  | extracted layout | met |
| Code found by the search | (reported) | 13 | 6 | 26 | 11 to 15 | extracted layout |  |
| Voltage gain untrimmed at code 19, lowest in band | (reported) | 16.78 | 18.12 | 15.03 | 16.56 to 16.90 | extracted layout |  |
| Voltage gain untrimmed at code 19, highest in band | (reported) | 16.91 | 18.20 | 15.23 | 16.69 to 17.02 | extracted layout |  |
| Voltage gain after trim, lowest in band, every mismatch sample (gain_mismatch_min) | at least 14.5 dB |  |  |  | 15.50 to 16.43 | extracted layout | met |
| Voltage gain after trim, highest in band, every mismatch sample (gain_mismatch_max) | at most 17.5 dB |  |  |  | 15.64 to 16.55 | extracted layout | met |
| Noise figure at 666 MHz after trim, .noise on transistors (nf) | at most 4.5 dB | 3.42 | 2.94 | 3.87 |  | extracted layout | met |
| Noise figure at 666 MHz, typical (nf_stretch) | at most 3.5 dB, stretch | 3.42 |  |  |  | extracted layout | met (stretch) |
| Input reflection after trim, highest in 470-862 MHz (s11) | at most -8 dB | -18.43 | -19.84 | -15.77 |  | extracted layout | met |
| Rollett K at the buffer output, lowest from 10 MHz to 10 GHz (rollett_k) | at least 1 | 8.29 | 7.85 | 8.77 |  | extracted layout | met |
| \|Delta\| at the buffer output, highest from 10 MHz to 10 GHz (rollett_delta) | at most 1 | 0.543 | 0.559 | 0.522 |  | extracted layout | met |
| Bleed servo loop phase margin, worst of trim codes 0 and 63 (servo_phase_margin) | at least 45 deg | 57.5 | 58.0 | 56.4 |  | extracted layout | met |
| \|search result - code from an exhaustive sweep of the comparator's decision\| (search_error) | at most 1 LSB | 0 | 0 | 0 |  | extracted layout | met |
| Clock cycles from reset release to done (search_cycles) | at most 20 cycles | 11 | 11 | 11 |  | extracted layout | met |
| Least Vds - Vdsat of the input device and its cascode over all 64 trim codes (cascode_saturation) | at least 0 mV |  | 301 |  |  | extracted layout | met |
| Highest DC drop across the load resistor over all 64 trim codes (load_drop) | at most 0.5 V | 0.304 | 0.293 | 0.314 |  | extracted layout | met |
| Supply power after calibration, at the selected code (power) | at most 45 mW | 27.8 |  |  |  | extracted layout | met |
| IIP3 at 666 MHz, two tones on the Verilog-A model (iip3) | at least -12 dBm | -3.13 | -4.59 | -1.85 |  | Verilog-A model | met |
| IIP3 at 666 MHz on the model, typical (iip3_stretch) | at least -6 dBm, stretch | -3.13 |  |  |  | Verilog-A model | met (stretch) |
| \|model gain - transistor gain\| at 666 MHz, same corner and code (model_gain_agreement) | at most 0.5 dB | 0.06 | 0.01 | 0.23 |  | Verilog-A model | met |
| Failed checks of the self-checking SAR bench (logic_bench) | at most 0 | 0 |  |  |  | RTL | met |
| Unknown output bits after reset, Icarus (logic_reset) | at most 0 | 0 |  |  |  | RTL | met |
| Violations after detailed routing, stock OpenROAD flow on sky130hd (flow_route) | at most 0 | 0 |  |  |  | OpenROAD flow | met |
| Worst setup slack, slow corner, 5% derate (flow_setup_slow) | at least 0 ns | 8.12 |  |  |  | OpenROAD flow | met |
| Worst setup slack, fast corner, 5% derate (flow_setup_fast) | at least 0 ns | 9.28 |  |  |  | OpenROAD flow | met |
| Worst hold slack, slow corner, 5% derate (flow_hold_slow) | at least 0 ns | 0.28 |  |  |  | OpenROAD flow | met |
| Worst hold slack, fast corner, 5% derate (flow_hold_fast) | at least 0 ns | 0.11 |  |  |  | OpenROAD flow | met |
| Temperature change after which RST_N must be pulsed to hold the gain within 1 dB (gain_drift) | at least 20 C | 79.2 | 84.7 | 67.3 |  | extracted layout | met |
| Trimmed gain, lowest in band, with the package: the trim centred 0.5 dB inside the specification's window (gain_centred_min) | at least 15.5 dB | 16.02 | 16.16 | 15.69 |  | extracted layout | met |
| Trimmed gain, highest in band, with the package (gain_centred_max) | at most 16.5 dB | 16.15 | 16.27 | 15.89 |  | extracted layout | met |
| Replica legs' mid gate bias against the core's VB, worst of 64 codes with CAL_EN high (leg_bias) | at most 1 mV | 0.272 | 0.326 | 0.457 |  | extracted layout | met |
| Buffer sink current, mean over 64 codes, within 20% of its typical 5.46 mA (buffer_current) | 4.37 to 6.55 mA | 5.40 | 5.47 | 5.30 |  | extracted layout | met |
| Bleed servo static error referred to OUT1, worst of 64 codes (servo_error) | at most 20 mV | 10.1 | 14.2 | 6.17 |  | extracted layout | met |
| Least Vds - Vdsat of M1 and M2 over 64 codes, at every corner (cascode_margin) | at least 50 mV | 272 | 301 | 236 |  | extracted layout | met |
| Least Vsd - Vdsat of the bleed pair over 64 codes (bleed_margin) | at least 50 mV | 212 | 159 | 198 |  | extracted layout | met |

<!-- end of the results table generated by doc/datasheet.py -->

## Power

Power is drawn from VDD after DONE, at the code that the search found, with the replica and the comparator off. Most of it goes to the input device, whose current the trim code sets, and to the buffer's sink (5.40 mA at tt in the buffer_current row of the same run). The power row of the table is taken at tt alone, as the specification sets it.

## Plots

The plots are drawn by `make datasheet` from the same run as the table. The noise figure against frequency comes from a second .noise sweep in the nf bench (15 points), which must agree with the bench's 666 MHz figure within 0.01 dB. The two-tone spectrum gives the power of each line in the 1 kohm load, at two levels of available power for each tone from the 50 ohm source.

![Gain against frequency, trimmed and at code 19](datasheet/gain.png)

![Noise figure against frequency](datasheet/noise_figure.png)

![S11 against frequency](datasheet/s11.png)

![Rollett K and |Delta| from 10 MHz to 10 GHz](datasheet/stability.png)

![Gain over the mismatch samples](datasheet/mismatch.png)

![Two-tone output spectrum of the Verilog-A model](datasheet/model_spectrum.png)

## S-parameters

`make datasheet` also writes the S-parameters of the trimmed circuit at each corner as Touchstone files, `build/datasheet/siblna_tt.s2p`, `siblna_slow.s2p` and `siblna_fast.s2p`. Port 1 is RFIN and port 2 is RFOUT, both at 50 ohm, from 10 MHz to 10 GHz at 40 points a decade, in real and imaginary parts. The mixer load is not connected, so the files hold the bare two-port and the load can be added in the tuner's own simulation. Each file's comment line gives its corner and code.

## Behavioural model

`model/siblna.va` models the calibrated LNA between RFIN and RFOUT for receiver simulations: the input network, the gain and its response near the band, the noise and the distortion to third order. OpenVAF compiles it into `build/model/siblna.osdi`. Its pins carry signals about the operating point, so it needs the 50 ohm source and the mixer load that it was fitted with, and it does not model the calibration or the DC bias. Its defaults are the tt corner's parameters, and the model bench prints a set for each corner. The IIP3 rows of the table come from this model, and `doc/model.md` gives its equations, where each parameter is measured, and its IIP3 against a transistor two-tone at each corner.

## Layout

The four drawn cells are shown below, from the layout reference. There is no drawn top level yet, since the analog top is SPICE, so the pin placement and the total area are not final.

![lna_core](layout/lna_core.png)

![rf_buffer](layout/rf_buffer.png)

![bias_dac](layout/bias_dac.png)

![gm_replica](layout/gm_replica.png)

## Regenerating

`make datasheet` reads a finished `signoff run signoff/siblna.toml` from `build/signoff/siblna` (or the folder given as `RUN=...`) and runs no simulation. It fails on any missing file, vector or row, and it writes the plots in `doc/datasheet/`, the results table above and the Touchstone files in `build/datasheet/`.

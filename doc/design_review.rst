Design review findings
======================

The plan was reviewed once before any circuit existed (findings R1 to R9), and a second reading of the plan and the specification gave four more cases (C1 to C4). Each case below has the fix that the design carries, or the reason there is none yet, and the run that covers it. A run named here is a bench of ``signoff/siblna.toml``; rows still open stand in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 33 8 30 24

   * - Id
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - R1
     - A bleed pair on OUT1 adds 0.45 to 0.65 pF there, rolls the band off by up to 1.4 dB at slow, leaves saturation at fast and costs about 0.5 of F - 1.
     - high
     - The bleed enters the cascode node X through a cascoded PMOS pair (``lna_core`` MB1, MB2). OUT1 carries RL, RF, the buffer gate and the servo sense only.
     - gain, nf; the headroom bench prints the bleed pair's margin
   * - R2
     - At slow and code 63 the bleed needs more than 1.2 V of gate drive, which a plain OTA cannot give, so the load drop rises past 0.5 V.
     - medium
     - The servo amplifier drives one degenerated NMOS into a 1:40 cascoded low-Vt PMOS mirror of the bleed (F4 below).
     - headroom (load_drop), servo (servo_phase_margin at codes 0 and 63)
   * - R3
     - A follower with its body on VSS loses 1.8 to 2.3 dB, so a K set from hand figures centres the gain 0.6 dB low.
     - high
     - The follower sits in its own p-well over deep n-well with the body on the source, and the p-well junction comes from the extracted layout. K, set by the length of the threshold chains RK and RN, is centred on the simulated gain with the buffer in place.
     - gain at every corner, top (function_tt)
   * - R4
     - The core's gate node (about 150 pF effective) drags the shared VB after each code step, so a search started after the sweep's last code misses by 3 LSB.
     - high
     - The first cut opened a transmission gate between VB and RB while CAL_EN was high. That gate failed at slow (F1, F2 below), so the replica now has its own bias diode fed by a copy of the VB mirror, and VB no longer sees the search. RB (3 kohm) stays connected, and the top and power benches check that the core has settled.
     - search (started from code 63 with CAL_EN high), top
   * - R5
     - Truncation below K plus the 1 LSB search error gives up to 0.46 dB at the slow corner's low codes.
     - medium
     - A half-unit source in ``bias_dac`` is off while CAL_EN is high, so each trial is judged half an LSB low and the search rounds.
     - search (search_error), gain at slow
   * - R6
     - The noise table undercounted RF and the buffer, so the typical noise figure was 3.6 to 4.5 dB.
     - medium
     - The table was corrected. The first cut measured 5.36 dB at tt; after F7 below the nf bench gives 3.51 dB at tt and 4.00 dB at fast.
     - nf, nf_stretch
   * - R7
     - With a 0.4 dB mismatch sigma only 77% of 30-sample runs pass the 1.5 dB window.
     - medium
     - Replica legs of 28.8 um2 (W 160 um, L 0.18 um, a quarter of M1 in its own 8 um fingers), delta near 80 mV, loads the same pair of res_high_po_5p73 units as RL, the delta and threshold mirrors at W 8 L 8 um and the bias diodes at eight fingers. The 30 samples spread from 15.48 to 16.27 dB.
     - gain under 30 mismatch samples (gain_mismatch_min, gain_mismatch_max)
   * - R8
     - An unsynchronised reset release inside the removal window skips a step of the search.
     - medium
     - Reset asserts at once and is released through a two-flop synchroniser on CAL_CLK. The logic bench releases reset from 2 ns before to 2 ns after a clock edge and in the same instant on either side of it, and DONE comes 11 or 12 edges after the release with every step of the search taken. The flow's constraints give rst_n input delays on CAL_CLK, so recovery and removal are timed at the synchroniser's flops (removal slack from rst_n 0.21 ns at fast). In the whole-circuit run of fc334c8 the logic bench printed failures = 0 with DONE at most 12 edges after a release, and the flow bench hold slack 0.28 and 0.11 ns at slow and fast, the worst a removal check.
     - logic_bench, search_cycles; flow_setup_slow, flow_setup_fast, flow_hold_slow, flow_hold_fast
   * - R9
     - A model whose cubic term comes from M1 alone misses the output side and reads high.
     - medium
     - The model bench sweeps M1's gate with the servo's output held, so the core is open-loop with RL, M2 and the bleed in place, and takes the core's polynomial, M2's polynomial and OUT1's conductance from that sweep and a current sweep into OUT1. OUT1's capacitance comes from .ac of the core at 666 MHz. In the whole-circuit run of fc334c8 (extracted cells) the model bench printed gain_error_db 0.08, 0.02 and 0.23 dB and iip3_dbm -2.66, -3.91 and -1.52 dBm at tt, slow and fast; ``make linearity-check`` at the same commit puts that IIP3 1.37 to 1.60 dB above the transistors' (``doc/model.md``).
     - model_gain_agreement, iip3
   * - C1
     - The code is held after power-up at 27 C. Warming to 85 C lowers gm by about 1.1 dB (2.5 dB from -30 C), while every gain row trims at the temperature where it measures.
     - medium
     - The gain_drift bench trims at 27 C and measures at -30 and 85 C, and trims at each end and measures at the other. The gain moves by at most 0.015 dB/C at the held code, so 1 dB takes 67 C at the worst corner (fast). The README gives the recalibration rule.
     - gain_drift (row of the project's own, at least 20 C)
   * - C2
     - In ngspice the 50 ohm source takes the circuit temperature, so a noise figure taken as total over source noise reads 0.6 dB low at 85 C.
     - medium
     - Fixed in the measurement. The noise figure is 1 plus the output noise without the source resistor's share, over gain squared times 4 k 290 K 50 ohm, with the gain taken from the source EMF.
     - nf; ``tests/test_noise.py`` checks a source at 358 K against the 290 K answer
   * - C3
     - Buffer distortion at -12 dBm input is invisible to a model whose cubic term ends at OUT1.
     - medium
     - The same DC sweep runs through the transistor buffer to RFOUT with the 1 kohm load connected, and the follower's gain polynomial and output conductance come from it and from a current sweep into RFOUT. In the transistor two-tone of ``make linearity-check`` at fc334c8 (extracted cells, -35 dBm) the IM3 products stand at -62.4, -59.8 and -65.0 dB against the tone at OUT1 and -61.7, -59.0 and -64.4 dB at RFOUT at tt, slow and fast, so the buffer adds 0.6 to 0.8 dB.
     - iip3
   * - C4
     - A replica bleed copied from the core follows the held code, not the trial code, so CMP reads 0 and the slow corner lands about 1 dB high.
     - high
     - Already handled. The replica has no bleed. Its cascodes are sized for the leg current and its loads carry the whole leg current.
     - search and gain at slow

Review of the first cut
-----------------------

The first landed schematic was read again with short runs of its benches, and eight faults were found (F1 to F8). Each is fixed at its cause, and each fix has a figure that a bench prints at every corner. The figures below come from the ``signoff run signoff/siblna.toml`` of the commit that carries this table, on the extracted layouts of the four drawn cells (the comparator stays a schematic); the table in the README gives every corner.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 33 24

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F1
     - The replica legs took VB through a transmission gate that also carried the delta chain's imbalance, and at slow the gate was nearly off, so the legs sat up to 146 mV low and every decision was 0.
     - high
     - The replica has its own bias diode (MRR, MRRC), fed by MPR, a copy of the core's VB mirror, through a switch matched by one in the VB path. The chain's push and pull currents both pass through the two delta resistors, and the push mirror is long enough to match the pull within 1%.
     - search bench, ``leg_bias_error_mv`` with the row ``leg_bias`` (at most 1 mV): 0.26 mV at tt, 0.32 mV at slow, 0.45 mV at fast
   * - F2
     - The core's bias gate was a second transmission gate at VB, about 85 kohm at slow, so the top and power benches measured an unsettled core.
     - high
     - The gate is gone, because the replica no longer draws on VB. RB joins VB to M1's gate at all times. The top and power benches check that M1's gate and OUT1 move less than 1 mV across their windows and fail otherwise.
     - top and power, ``g_drift_mv`` and ``out1_drift_mv``: M1's gate within 0.011 mV and OUT1 within 0.037 mV across the top bench's window at every corner, power's within 0.002 mV at tt
   * - F3
     - VCASP came from two stacked PMOS diodes that collapse at 1.71 V and -30 C, and the buffer sink was biased from them (13:1 over corners).
     - high
     - The buffer bias comes from VNREF through an NMOS mirror and one PMOS diode. VCASP is made inside the core (F5).
     - headroom, ``buffer_current_ma`` with the row ``buffer_current`` (within 20% of 5.46 mA): 5.30 to 5.47 mA over the corners
   * - F4
     - The servo's input pair sat in triode at slow, so OUT1 stood up to 192 mV off its setpoint.
     - high
     - The servo senses 0.55 of OUT1 against 0.458 of VDD with a low-Vt pair, its devices are at L 2 um, and it drives the bleed mirror through one degenerated NMOS whose gate stays well inside the amplifier's range.
     - headroom, ``servo_error_mv`` with the row ``servo_error`` (at most 20 mV): 14.2 mV at slow, the worst corner
   * - F5
     - The bleed's top device left saturation at fast and at tt because VCASP was fixed while the bleed current moved.
     - medium
     - The bleed devices are low-Vt, MB2 is in its own n-well, and VCASP sits one low-Vt diode below SP, a copy of the bleed's source made by the mirror's degeneration, so MB1's margin follows the code and the corner.
     - headroom, ``bleed_margin_mv`` and ``sat_margin_mv`` with the rows ``bleed_margin`` and ``cascode_margin`` (at least 50 mV): bleed 158 mV at slow, M1 and M2 228 mV at fast, the worst corners
   * - F6
     - The replica saw neither the core's loss at node X nor the buffer, and the search left the fast corner 1.1 to 1.5 dB low.
     - high
     - M2 is twice as wide (gm 43 mS against about 4 mS at X), X is held near 0.4 V, and Cin and CF are doubled, which took the input network's corner-dependent loss out of the band. K is centred on the simulated gain with the buffer in place. The gain after trim spreads 0.6 dB over the three corners on the extracted cells.
     - gain bench, ``core_gain_db``, ``buffer_gain_db`` and the code; gain_min, gain_max, function: core gain 16.56, 16.65 and 16.23 dB and buffer -0.68, -0.65 and -0.71 dB at tt, slow and fast (codes 12, 5 and 24); gain after trim 15.46 to 16.04 dB over the three corners
   * - F7
     - F - 1 was 2.36 at tt, with M1 at 1.29 and the bleed, the follower's gate resistor and the VCASP devices adding most of the rest.
     - high
     - M1 is W 640 um at 9 mA, the bleed is degenerated by 14 ohm, the follower's gate resistor is gone (K stays above 3.8) and VCASP has no stacked diodes.
     - nf bench with its five largest contributors; nf and nf_stretch: 3.51 dB at tt (F - 1 of 1.24: M1 0.56, RF 0.18, the follower 0.08, its sink 0.06, RL 0.03 of it), 3.01 dB at slow, 4.00 dB at fast
   * - F8
     - The search bench's reference was the sign of VRP - VRN at DC, not the comparator's decision.
     - medium
     - The reference comes from the clocked comparator, one transient with the 64 codes held two periods each. Running it also showed the DAC's switched units kicking VNREF, which left the search 2 LSB off, so each bit's current is now steered to VDD when off, and the replica outputs carry small capacitors against the comparator's kickback.
     - search bench, ``reference`` from CMP; search_error: search and reference agree (12, 5 and 24 at tt, slow and fast), error 0 LSB

Review of the drawn cells
-------------------------

The four drawn cells were read again on their RC extraction, with every bench on an ideal ground, and five faults were found (F9 to F13). The cells' figures below come from ``signoff run`` of each cell's own configuration in the clean-clone CI runs of commits 247af3c and 7c81348, which agree, and from ``benches/blocks/wiring.py`` on each cell's RC extraction at 85 C on the same drawing. The whole-circuit figures of F12 and F13 come from the clean-clone CI run of 6a33c5b, on the extracted cells with capacitance only, and the schematic K from ``signoff sim signoff/siblna.toml stability --schematic`` at the commit that first added the package.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 33 24

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F9
     - M1's sources reached VSS through one 0.44 um metal 4 track and single-cut risers, 51 ohm by RC extraction, so the core current fell to 1.7 mA.
     - high
     - M1's source strap is cut up to a metal 3 sheet along its whole length and drops onto an 8 um VSS bus on metal 3, 4 and 5 with the VSS port over M1. Long cut arrays are laid in 2.5 um pieces, because Magic takes one array as one node. Every heavy net of the four cells is drawn for its current.
     - lna_core's row ``wiring_m1_source`` (at most 0.3 ohm): 0.060 ohm of wiring at 85 C, 0.378 ohm with M1's own contacts; the wiring table of ``doc/layout.rst``; ``core_gain_tt``, ``_slow`` and ``_fast`` on the RC extraction (15.41, 16.55 and 13.79 dB, each within 0.3 dB of the schematic), and the layout fault ``m1_source_narrow`` (M1's sources on one cut and a 0.44 um track), which takes ``core_gain_tt`` out of its window
   * - F10
     - The gate path from CIN to M1 was 55 to 74 ohm, plus about 11 ohm of gate poly, and the noise figure rose to 6.05 dB.
     - high
     - CIN and CF lie under the VSS bus with their plates on G joined into one metal 3 sheet, which reaches M1's lower gate row on metal 2 strips and the upper row on metal 4 links. M1 is in 4 um fingers, and a poly comb contacts every inner finger at both ends, so its poly is 1.06 ohm by hand.
     - ``wiring_gate_path`` (at most 4 ohm): 1.74 ohm; ``core_nf_*`` on the RC extraction, which stand in ``signoff/pending`` (3.98 dB at tt against 3.71 dB; 13.6% of F - 1 is the noise of the extracted wiring, gate poly and body resistance, 5.3% of it the gate path and poly, as ``lna_core_rf`` lists)
   * - F11
     - RL's wiring (65 and 43 ohm) and the replica loads' (40 and 15 ohm) differed, and the bleed dropped about 0.8 V at code 63.
     - high
     - RL sits over M2 on the cell's edge, joined by metal 3, with its upper ends on the VDD bus. The replica's loads sit over their own cascodes, drawn alike for A and B. The bleed runs on metal 3 sheets the full width of the rows.
     - ``wiring_rl_drain``, ``wiring_rl_vdd`` (at most 1 ohm) and ``wiring_bleed`` (at most 20 mV): 0.081 ohm, 0 ohm and 12.3 mV; replica loads 0.286 ohm for A and B alike
   * - F12
     - siblna had no decoupling and every bench an ideal ground; with 1 nH on VDD and VSS K fell to -0.40.
     - high
     - ``spice/package.spice`` (1 nH and 0.1 ohm on VDD, 0.2 nH and 0.05 ohm on VSS, 1 nH and a 0.2 pF pad on RFIN) in the top, trim, gain, s11, nf, stability, power, search and gain_drift benches. 182 pF of MOS decoupling in 24 units, each damped by two 107 ohm resistors, puts the supply resonance near 380 MHz with a peak of 3.8 ohm. The stability bench's output port sits on the die's VSS behind a bias tee with a 1 kohm feed. The model bench stays on an ideal supply, and its model carries no package.
     - ``rollett_k`` and ``rollett_delta`` with the package on the extracted cells (capacitance only) in the clean-clone CI run of 6a33c5b: K at least 8.29, 7.85 and 8.77 and |Delta| at most 0.543, 0.559 and 0.522 at tt, slow and fast (6.29, 6.09 and 6.64 for K on the schematics); gain, s11, nf, top and power with the package in the same run, the tone gain 16.10, 16.22 and 15.83 dB
   * - F13
     - The model fits RF and CF as one series pair and folds the X-to-G coupling into it, which accounts for 0.63 dB of its IIP3 optimism.
     - medium
     - Not fixed here. The model's feedback branch is the next piece of work.
     - ``model_gain_agreement`` in the clean-clone CI run of 6a33c5b: 0.056, 0.014 and 0.229 dB at tt, slow and fast; ``make linearity-check`` was not run again here

Review of the rewired cells
---------------------------

The rewired cells were read again with the whole-circuit nf deck on the RC extractions of lna_core and rf_buffer, at the codes that the trims find, and two faults were found (F14 and F15). The noise figures below come from ``make nf-rc`` (``signoff run noise/siblna_nf_rc.toml``, lna_core and rf_buffer on their RC extractions) on the drawing of commit 98132dd, which later commits keep, and the cells' rows from ``signoff run signoff/rf_buffer.toml`` and ``signoff run signoff/lna_core.toml`` on the RC extractions in the clean-clone CI run of f56a3f7; the design notes give the steps between.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 33 24

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F14
     - The binding noise figure failed on the extraction that sees resistance: at fast, code 26, the whole-circuit nf deck read 4.67 dB with lna_core and rf_buffer RC-extracted, against at most 4.5 dB, and the wiring added 0.43 to F (0.20 in rf_buffer, 0.23 in lna_core).
     - high
     - The follower's gate (F15). CBF and CCASP under the VDD bus at the bleed pair's gates, with VBPF and VCASP on short metal 3 columns; M2's poly comb; the upper tap stripe over M1 widened and tied to the VSS bus twice more; the sink degenerated, and MF at 400 um and L 0.18 um.
     - ``make nf-rc``: 3.58, 3.13 and 3.99 dB at tt, slow and fast, at codes 13, 6 and 26, and 4.28 dB at ss, 1.71 V, 85 C with high R and C (code 11), against at most 4.5 dB and, at fast, at most 4.2 dB. ``wiring_noise_fast`` (at most 0.15 of F) reads 0.204 and stands in ``signoff/pending``: Magic lumps the gate poly of M1 and MF, see the design notes. lna_core's ``core_nf_tt``, ``_slow`` and ``_fast`` on its RC extraction: 3.49, 2.81 and 4.32 dB, met (``doc/layout.rst`` says how their limits were set)
   * - F15
     - The follower's gate resistance was seen by no row: MF's 20 fingers of 10 um at L 0.25 um, contacted at one end, gave about 40 ohm at the gate by hand, the largest single wiring term (0.176 of F at fast).
     - high
     - MF in 80 fingers of 5 um at L 0.18 um under the poly comb, every finger contacted at both ends: 2.40 ohm of poly by hand.
     - rf_buffer's ``wiring_follower_gate`` (at most 10 ohm): 7.15 ohm at 85 C with the poly; ``buffer_noise`` (at most 0.93 nV/sqrt(Hz) at OUT1): 0.887, 0.775 and 1.013 at tt, slow and fast, the fast corner in ``signoff/pending``

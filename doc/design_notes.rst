Design notes
============

Failures met while building the first cut, each with its cause and fix. Every figure here comes from the schematic, at tt unless a corner is named, from ngspice runs of the core, servo and buffer decks and of the signoff benches made while the failure stood; those runs were not kept. The last note's figures come from the first ``signoff run`` at every corner.

The notes after "Search runs to code 63 at slow" were met while closing the corners. Their figures come from static ngspice decks of the whole circuit (operating point, .ac and .noise at one code) and from ``signoff sim`` runs of single benches, made while each failure stood and not kept; the figures of the design as it now stands are in the README's results.

Input coupling capacitor far too small
   The first core simulation showed S11 near -1.5 dB and a gain that rose through the band. The kit's ``cap_mim_m3_1`` subcircuit ignores ``MF``, so Cin was 1.8 pF instead of 25 pF. The schematics keep the symbol's ``MF``, whose netlist line also writes ``m``, which the model does honour.

Low gain from M1's output resistance
   At L 0.15 um and X near 0.3 V, M1's output resistance took about a quarter of its drain current away from the cascode, and the gain was 2 dB short. M1 and the replica legs moved to L 0.18 um, and VCAS was raised so that X sits near 0.45 V at the nominal code.

Bleed mirror ratio lost in short channel
   The 1:20 bleed mirror gave 1:9.5 because the diode saw 1 V of drain voltage and the bleed device 0.24 V. The diode now has its own cascode at VCASP.

Buffer loss and high-frequency droop
   The follower lost 1.1 dB at low frequency to the output conductance of 0.15 um devices, and another 1 dB at 666 MHz because RFOUT coupled through the sink's gate-drain capacitance into the undecoupled bias diode. The follower went to L 0.25 um, the sink to L 0.5 um, and VBUF has 3.6 pF of MIM decoupling.

Servo latched at power-up
   At code 0 the operating point settled with OUT1 at VDD and the bleed at full scale. The servo pair, with its inputs near VDD, had no drain voltage left and no gain. The servo now compares 0.8 of OUT1 with 0.625 of VDD, which keeps its pair in range even with OUT1 at the rail.

Servo tail device lost in an edit
   After a schematic edit the OTA tail device had dropped out of the netlist, the pair floated and the loop gain read -33 dB. The loop-gain deck found it. The device was restored.

Noise figure of 13 dB
   The servo's drive chain (the degenerated PMOS, the NMOS mirror and the bleed mirror diode) sits after the dominant pole, so its noise reached the bleed at full bandwidth and multiplied by 20. A 3.5 kohm and 5.4 pF filter on the bleed gate, near 8 MHz, brought the figure to 5.4 dB with the servo's phase margin still above 45 degrees. The buffer's gate resistor was also cut from 360 to 100 ohm. The remaining excess is open.

IREF pin left unconnected
   In the generated DAC schematic two labels placed on one point did not join the IREF port to the reference diode. A 1p41 resistor of about 360 ohm now joins them.

Servo slow to start
   With 5 uA of tail current into 36 pF the servo slewed at 0.14 V/us, and after power-up the bleed sat at full scale with OUT1 at the rail for several microseconds. The core bounced in that state and the search transient took minutes instead of seconds. The compensation capacitor now returns to VDD, so the bleed starts off, the tail carries four DAC units (20 uA) and the capacitor is 18 pF. OUT1 settles within 4 us of the supply ramp, and the phase margin stays above 45 degrees.

Search runs to code 63 at slow
   In the first full run at every corner the slow corner's search ended at code 63 with the gain at 19 dB, while code 19 gave 16.8 dB. The replica's legs took their mid bias from VB through a transmission gate, which also carried the difference between the delta chain's PMOS source and NMOS sink. At ss, 1.71 V and -30 C both devices of that gate are nearly off with VB near 0.9 V, so the legs sat 40 to 146 mV below VB and every decision was 0. The replica now has its own bias diode (MRR with its cascode MRRC), fed by MPR, a copy of the core's VB mirror MPB, and both copies pass through equal PMOS switches (MPRS, MPBS) so that their drains sit alike. The delta chain's push and pull both run through the two resistors, and the push mirror is at L 2 um, so their difference is under 1% and the legs' mid bias is within 0.5 mV of VB at every corner in a static sweep of the 64 codes.

Core bias settling slowly after the search
   The core's bias gate was a second transmission gate at VB, about 85 kohm at slow, so the gate node settled with a time constant near 8 us after DONE. Since the replica no longer draws on VB, the gate is gone and RB (3 kohm) joins VB to M1's gate at all times.

Bleed cascode and buffer bias collapsing at low supply
   VCASP came from two stacked PMOS diodes at 20 uA, which need more than 1.71 V at ss and -30 C, and the buffer sink was biased from them, so its current spread 13:1 over the corners. The buffer bias now comes from VNREF through an NMOS mirror into one PMOS diode, and VBUF holds the sink within 2% of 5.4 mA. VCASP is now made inside the core (see the bleed notes below).

Bleed unable to reach code 63 at slow
   With M1 at 9 mA nominal the bleed must carry up to 17 mA at code 63. A regular PMOS at ss and -30 C has a threshold near 1 V with its body at VDD, and even at W 1200 um it delivered 12 mA with its gate at 0.1 V. MB1 and MB2 are now low-Vt devices at L 0.35 um, and MB2 sits in its own n-well with its body on its source.

Bleed top device out of saturation at fast
   A VCASP set 0.3 V below a copy of node X left MB2 with 18 mV at fast, code 63, while MB1 had only 50 mV at slow. VCASP now sits one low-Vt diode (MQ) below SP, the source of the bleed's mirror device, whose degeneration is forty times the bleed's, so SP copies the bleed's source S1. MB1's margin is then the difference of two low-Vt overdrives and follows both corner and code.

Servo offset and starved amplifier
   The servo pair sat in triode at slow, and after the first fix its output still rose within 0.16 V of VDD at slow, code 63, because the PMOS drive device needs a high gate to pass a small current. The servo now senses 0.55 of OUT1 against 0.458 of VDD with a low-Vt pair at L 2 um and PMOS loads at L 2 um, and drives the bleed mirror through one NMOS (MD) degenerated by RDG, whose gate stays between 0.5 and 1.1 V. The compensation capacitor returns to VSS so the bleed still starts off at power-up. The static error is under 15 mV at every code and corner.

Bleed floor at the lowest codes
   The diode MQ that sets VCASP first drew 20 uA through the mirror's degeneration RSP. At the lowest codes that was as much as the mirror's own current, so the bleed could not fall below about 1.8 mA and OUT1 stood 39 mV above its setpoint at fast, code 0. MQ now runs at 5 uA and the mirror ratio is 1:40, so MQ's share is small at every code.

Servo phase margin
   With the bleed gate filter at 3 kohm into 5.4 pF and the bleed device's own gate, the filter pole fell near the servo's crossover and the margin was 38 degrees at code 63. The filter is now 1.2 kohm into 1.8 pF, well above the crossover, and the noise it removed matters little since the bleed is degenerated.

Noise figure near 5.4 dB
   M1 gave 55% of F - 1 at gm 47 mS, the bleed 0.28, the follower's gate resistor 0.17 and the VCASP bias devices 0.35 at fast. M1 is now W 640 um at 9 mA (gm 110 mS), with RL at 104 ohm and RF at 356 ohm to hold 16 dB and the match. The bleed is degenerated (now by 14 ohm), so its noise is close to that of the resistor, the gate resistor is gone (the follower stays stable without it, see the stability bench) and VCASP has no stacked diodes. The nf bench's contributor list in the README's run gives the new split.

Gain spread between corners after trim
   With the replica tracking gm times R of M1 within 1.4% over the corners, the gain at the codes where the decision flips still differed by about 0.9 dB between slow and fast. Static runs ruled out the cascode share at X, the size of delta and the RF to RL ratio. The loss was in the input network: Cin at 25 pF put a high-pass corner near 130 MHz with the matched input, so the gain at 470 MHz rose and fell with the MIM spread and the input resistance. Cin is now 50 pF and CF 22 pF, the gain is flat within 0.1 dB across the band, S11 improved by 3 to 5 dB, and the spread between corners after trim fell to about 0.4 dB. K was then centred again.

Search off by 2 LSB
   With the comparator's own clocked decision as the reference, the search landed 2 LSB above the sweep at tt. Two causes were found in a transient of the replica outputs. The comparator's kickback through the 17 kohm threshold chains disturbed the sweep's decisions, so VRP and VRN now carry a 0.2 pF MIM capacitor each. And when a bit switched on, its units came out of triode and their gate charge kicked VNREF, which is shared by every unit and recovers in about 100 ns, so the replica read low for the whole decision window. Each bit's current is now steered to VDD when its bit is 0 (MX0 to MX5, with six code inverters), so the units never leave saturation, and the search lands on the sweep's code.

Gain spread under mismatch
   The first mismatch run after the redesign spread from 15.21 to 17.42 dB, with the untrimmed gain spread under 0.3 dB. The replica's delta and threshold currents came from W 4 L 4 mirrors whose ratio sets K, about 3.5% of sigma between them. They are now W 8 L 8, the replica's and the core's bias diodes are four times larger, and the run spreads from 15.29 to 16.27 dB on the extracted cells.

Bleed margin at the slow and hot crossing
   At ss, 1.71 V and 85 C with high resistors, both bleed devices were 15 mV into triode at code 63. X sat higher than M1 needs (0.57 V, with 0.38 V of margin) and the degeneration dropped more on the hot, high resistors. The degeneration is now ten units (14 ohm), X is held near 0.4 V, and MQ is narrower, which leaves at least 76 mV on both devices at every corner and crossing.

Search skipped steps at one crossing
   At ss, 1.71 V and 85 C the search finished in 7 cycles instead of 11 and landed 4 LSB low, and reruns of the same deck gave other codes. The logic's input bridges had a 20 mV band between their 0 and 1 thresholds. When an analog time point fell inside the band on a clock edge, the bridge sent X, and Verilog takes both 0 to X and X to 1 as rising edges, so the sequencer stepped twice. The bridges now have one threshold at VDD/2.

Search bench too slow on the extracted cells
   Magic extracts every finger as its own device, so lna_core has about 630 instances against 44 in the schematic, and the search bench, which holds each of the 64 codes for two clock periods, ran past its 10 minute limit. The sweep now holds each code for one period, as the search itself does, and the benches that run long transients have 20 minutes.

Noise printout broken by solver notes
   On the new circuit the nf bench failed at tt with a garbled line: the operating point of the following .ac needed gmin stepping, and ngspice's note about it landed inside the noise printout. The deck now runs the operating point and the .ac before the noise analysis and prints last.

Servo fault too slow to judge on the extracted core
   The planted fault that swaps the servo's inputs turns the loop positive, and on the extracted core the headroom bench's 64 operating points then ran for more than 15 minutes at each corner without finishing. The circuit fault is now the bleed cascode bias diode MQ entered and drawn ten times too wide, a slipped decimal point, which the bleed margin row catches in about two minutes.


The notes below were met while building the Verilog-A model. Their figures come from ``signoff sim`` runs of the model bench and from transistor two-tone decks at tt, made while each failure stood and not kept.

Open-loop sweep followed by the servo
   A first DC sweep of M1's gate held the bleed gate VBPF. The servo's output VBP still moved VCASP through the bleed's replica, so the bleed current followed OUT1 and the open-loop output resistance at OUT1 read 37 ohm instead of 103 ohm on the extracted core at tt. The bench now holds VBP, which fixes both.

Follower feedthrough made the model's gain high
   A follower with a gate-to-source feedthrough capacitor matched the buffer's complex gain at 666 MHz exactly, but the feedthrough, with RFOUT lagging OUT1, put a negative conductance on OUT1, and the model's gain read 0.51 dB above the transistors' on the extracted cells at tt. The follower now has an output capacitance only, fitted to its loss at 666 MHz, and the gain agrees within 0.23 dB.

Model IIP3 2.4 dB above the transistors
   With M1's polynomial taken straight to OUT1 and the cascode as a linear pole, the model gave -0.93 dBm on the schematic at tt against the transistors' -3.37 dBm. The transistors' OUT1 carried 50% more of the 1.33 GHz product than the model's, and less of the 10 MHz one, so the missing term grew with frequency. M2 carries only the load resistors' 2.9 mA, which two tones at -35 dBm modulate by about a third, and node X's capacitance takes a share of M1's current that depends on M2's transconductance at RF, which no DC sweep shows. M2 is now a nonlinear transconductor from node X, fitted from the same sweep, with X's capacitance from the phase of the core's transconductance. The model then read 1.0 dB high at tt.

Cubic term lost in the solver's tolerance
   At ngspice's default tolerances the gate sweep's third-order coefficient changed sign between fit spans of 20, 30 and 40 mV, because each point was solved to about a millivolt at OUT1. The sweep now runs at reltol 1e-6 and vntol 1 nV. At reltol 1e-7 the gmin stepping failed and the sweep did not finish.

IM3 slope far from 3 under the model fault
   With the reference divider swapped, the model's IM3 rose 3.5 to 3.6 dB per dB between -35 and -30 dBm at tt, and 121 dB per dB in a later fault run at tt, so no intercept could be extrapolated and the bench stopped, which signoff counts as no catch. The bench now steps both levels down by 10 dB until the slope lies between 2.7 and 3.3. The fault then reads -21.0 to -24.6 dBm. Its buffer fit also failed at first, because OUT1 cannot rise 0.15 V towards VDD; the follower is now fitted over whatever part of +-0.2 V the sweep reaches, at least 20 mV either side.

Compression points overwritten
   The compression deck wrote ``compression_$level.raw``, which ngspice reads as a variable named ``level.raw``, so every level went to one file and the bench found none of them. The name is now ``compression_{$level}.raw``.

Linearity check timed out under load
   A first run of ``make linearity-check`` on the extracted cells, started at low priority beside a CI run, had its search exceed the bench's 900 s limit at every corner. It was run again on an otherwise idle machine, where the search takes about two minutes. The limit is unchanged.

The notes below were met while drawing the cells for their currents, adding the package and the decoupling, and proving the wiring on each cell's RC extraction. Their figures come from ``signoff sim`` runs of single benches on the schematics, from ngspice decks of single devices under the corner headers that signoff writes, and from ``signoff extract`` with ``parasitics = "rc"``, made while each failure stood and not kept.

M1 in 2 um fingers lost 9% of its gm
   M1 first went to 320 fingers of 2 um, which puts its gate poly near 1 ohm. In the kit's continuous model M1 then gave 104 mS at 9.5 mA and tt against 114 mS in 8 um fingers (112 mS in 4 um, 107 mS in 3.2 um), and the trimmed gain fell 0.3 dB at tt and 0.85 dB at fast, to 14.86 dB. M1, MR, MRR and the replica legs are now in 4 um fingers, whose poly is about 2.2 ohm by hand.

Decoupling resistors read as one
   The decoupling was first typed out as one resistor instance with ``mult=40``. The kit's ``res_high_po`` subcircuits ignore ``m`` (a test gave 106.7 ohm for one unit and for two), so the whole bank was a single 107 ohm damper and the supply impedance still rose to 60 ohm at 10 GHz. Repeated units are now vector instances, which xschem writes out one by one; the MOS capacitors, which honour ``m``, follow the same form. The supply impedance seen through the package now peaks at 3.8 ohm near 380 MHz and settles at 2.2 ohm.

Solver notes inside the noise printout
   With the package in place the noise bench's second noise analysis needed gmin stepping, and its note landed inside the device printout of the first, which the measurement refuses. The band sweep now runs before the single point, so no analysis follows the printout. A first try of that order wrote the band's file from the integrated plot, because ngspice leaves the integral current after a swept noise analysis; the deck now selects the spectrum plot before writing.

Decoupling capacitors too far from a tap
   Each decoupling capacitor of four 30 um fingers failed Magic's rule that n-diffusion lie within 15 um of a tap (LU.2) in its middle column. Each is now drawn as two halves of two fingers, which LVS merges.

Contact arrays lumped into one extraction node
   Magic's resistance extraction joined a long via array into one node, which made the left replica leg 25% worse than the right. The ``plate`` proc lays its cuts in arrays at most 2.5 um long, so that the extraction spreads the current, and the legs now agree within 0.1%.

Core gain lost to a lumped cut array
   With M1 in 4 um fingers the RC extraction gave M1's source 1.35 ohm of wiring, worse than before the straps were widened. Magic's resistance extraction takes one contact area as one node, so a via 2 array 79 um long along the source strap led every finger's current to one point. ``via`` now lays long arrays in pieces at most 2.5 um long, and the wiring fell to 0.06 ohm. A row of mcon split that way broke the mcon spacing, so mcon rows stay whole.

Core gain lost to body resistance
   On the RC extraction, with one tap stripe under M1's guard ring tied to the bus at every gate link, the core's gain stood at 14.73 dB at tt against 15.60 dB on the schematic, and its noise figure at 4.32 against 3.51 dB, with every wiring budget met. Shorting all of VSS's resistors in the netlist recovered 0.57 dB and VDD's 0.27 dB. Magic extracts the body of each finger through the p-well, or the n-well of the bleed devices, to a guard ring tied to metal on one side, some kohm per finger, and the drain junctions couple X into that body, where gmb and the well resistance take gain back and add noise. Three further steps, each run on the cell's RC extraction at tt: a second stripe over M1's upper gate row, tied to the bus on metal 5 beside every link, with MB2's ring tied on three sides (15.21 dB); MB2 drawn as two rows of 4 um fingers, so that no finger's well lies more than 2.8 um from a tied side (15.24 dB); and the stripes' cuts laid in pieces over one continuous strip of local interconnect (next note), which gave 15.41 dB. The gain rows are now met at the three corners. The noise figure came down from 4.32 to 3.98 dB at tt and stays over its limit: 13.6% of F - 1 is the noise of the extracted wiring, gate poly and body resistance (``lna_core_rf``'s contributor list).

Body contacts lumped into one extraction node
   The first tap stripes were drawn with one mcon and via array each. Magic's resistance extraction takes one contact area as one node, so each stripe reached metal at one point and the fingers far from it kept their well resistance. The stripes and the tied ring sides are now drawn by ``tap_stripe`` and ``ring_side``, which lay their cuts in pieces at most 2.5 um long (``pieces``) over continuous local interconnect. A first version left the local interconnect in pieces too, which broke its spacing (li.3) at the piece ends; the stripe now carries one local interconnect strip along its whole length.

Wide metal at the gate feed
   The first gate feed strips were 4 um wide and joined the gate row into wide metal 2, which needs more spacing (met2.3b), and the sheets made wide metal 3. The strips are 2.8 um with 0.4 um gaps.

Input match lost to the feedback path
   A first drawing put about 80 ohm on F and ran OUT1 and F side by side, and S11 read -7.2 dB on the RC extraction. RF and RB now sit beside CF, and OUT1 reaches RF on metal 5.

Power-up transient past the time limit
   In the clean-clone CI run of the package and decoupling, the top bench's transient on the extracted cells reached 6.49 of its 7.25 us in the 900 s that the bench allowed ngspice, on a machine that a crossings run shared. All three corners stood near 6.5 us. The top and power benches now give ngspice 1740 s, inside the bench's 30 minutes. Shortening the run itself is the lasting fix.

Whole-circuit run past its time-outs
   The clean-clone CI run of commit 247af3c took 108 minutes, and ``gain_drift`` failed at every corner: its three trims from power-up ran one after another for 6.3 minutes each on a loaded machine, past the bench's 20 minutes. The trim transient had grown with the rewired cells (lna_core alone is 1028 extracted devices) and the package, and the whole-circuit run spent 76 minutes on its rows and 19 on its faults. The power-up benches (trim, top, power) now ramp VDD and IREF in 0.5 us and release RST_N at 1 us instead of 2 us, which in the clean-clone CI run of 6a33c5b found the same codes (13, 6 and 26 at tt, slow and fast) and tone gains within 0.002 dB of those of 247af3c (16.10, 16.22 and 15.83 dB), and ``gain_drift`` has 30 minutes. ngspice's KLU solver ran the trim at tt in 281 s against 404 s with the same code (ngspice on copies of that CI run's tt folder of ``gain``, on an otherwise idle machine), and the CI run of commit 7c81348 with it finished its rows in 42 minutes, but its trim at tt and 85 C stopped at 1.25 us with a time step too small on the package's VDD wire, where Sparse runs through; on lna_core's RC netlist KLU also gave a core current 1.6% apart from Sparse's, and the noise analysis refuses it. Every deck stays on Sparse. Dropping the 1 ns step limit, tried with KLU, made the trim slower (26483 points against 12175). Listing the benches longest first in the configuration changes nothing, since signoff starts the runs in the order of the rows.

Schematic devices named by a fragment of an expression
   The first contributor list of ``lna_core_rf`` on the schematic named M1 "w' g to x": the shared instance reader took the last word without an equals sign as the model, and xschem writes quoted area expressions with spaces (``ad='int((nf+1)/2) * W/nf * 0.29'``). The reader now drops quoted and braced values before it splits a line.

Follower's gate resistance seen by no row
   MF was drawn as 20 fingers of 10 um at L 0.25 um, each contacted at one end, about 40 ohm at the gate by hand, and no row judged it: lna_core's noise rows drive a bench-side follower and rf_buffer's configuration had only a gain row. With lna_core and rf_buffer on their RC extractions the whole-circuit nf deck read 4.67 dB at fast against at most 4.5 dB in the design review's run, the follower's gate being the largest wiring term (0.176 of F). MF now has the poly comb of M1, every finger contacted at both ends, first as 40 fingers of 5 um (4.02 ohm of poly by hand), then as 80 fingers of 5 um at L 0.18 um (2.40 ohm; next note). rf_buffer's row ``wiring_follower_gate`` holds the gate path at most 10 ohm with the poly, and its row ``buffer_noise`` the follower's input-referred noise.

Buffer gain bench without the bias decoupling
   With MF in 40 fingers, ``buffer_gain`` read -1.210 and -1.217 dB at tt and fast on the RC extraction against at least -1.2 dB (``signoff sim signoff/rf_buffer.toml rf_buffer_ac`` on that drawing, not kept). The bench fed VBUF from a bare diode, while the circuit has CBUF (two MIM units) on VBUF in bias_dac, and the 16 fF of wiring from RFOUT to VBUF inside the cell coupled the output into the sink's gate. The bench now copies bias_dac's network (MBD over its degeneration, fed the 40 uA of MH, and CBUF's two units), and the row reads -0.469, -0.518 and -0.471 dB at tt, slow and fast on the RC extraction in the clean-clone CI run of f56a3f7.

Buffer noise over its budget
   The plan gives the buffer 0.09 of F - 1 at tt, 0.93 nV/sqrt(Hz) at OUT1 with the core's gain from the source EMF. With MF in 40 fingers of 5 um the RC extraction read 1.445, 1.267 and 1.619 nV/sqrt(Hz) at tt, slow and fast, with VBUF from a bare diode (``signoff sim`` of the bench on that drawing, not kept). The sink MS was then degenerated: five res_high_po_5p73 units of L 2.6 um (about 43 ohm, gm RS near 2) under MS widened to 50 fingers of 10 um, so that it keeps more than 50 mV of saturation margin (219 mV at slow over the 64 codes in the headroom bench of the clean-clone CI run of f56a3f7, on the extracted cells with capacitance only), and MBD over 25 such units in series, so that the 1:125 ratio holds over the corners (4.87 to 4.95 mA in the sink at the three corners); 1.162, 0.992 and 1.330 (``signoff run signoff/rf_buffer.toml`` on that drawing). MF was then widened to 400 um at L 0.18 um, for more gm at the same 5 mA: 0.887, 0.775 and 1.013 on the RC extraction in the clean-clone CI run of f56a3f7, met at tt and slow. At fast MF's channel is 65% of the buffer's added noise and the extracted wiring of OUT1 into its gates, with each finger's poly lumped, 18%, so the row stands in ``signoff/pending`` with its three attempts. On the schematic, 400 um at L 0.18 um reads 0.898 at fast (ngspice on a copy of the bench's fast deck with the schematic's netlist, not kept).

Noise of the core's bias filters in their wiring
   In the whole-circuit nf deck at fast, with lna_core and rf_buffer on their RC extractions, the wiring of VBPF added 0.029 to F, VDD's 0.028 and VCASP's 0.005; it carried noise into the bleed pair's gates, because the filter capacitors CBF and CCASP sat in the servo's MIM row, far from MB1 and MB2's gates, and their top plates reached VDD on long metal 4. CBF and CCASP now stand in the stack under the VDD bus, whose metal 4 is their top plate, with VBPF on a metal 3 column from MB1's gate riser to CBF's plate and VCASP from MB2's. M2's gate has the poly comb, and the upper tap stripe over M1 is widened and tied to the VSS bus twice more. The core's own bench at fast, on lna_core's RC extraction, went from 4.94 to 4.81 dB, VBPF's wiring from 0.029 to 0.010 of F - 1 (the rest is MB1's metal 1 gate bars) and VDD's from 0.030 to 0.0065 (``signoff sim signoff/lna_core.toml lna_core_rf --corner fast`` before and after, not kept).

A finger named X0 taken for a kit cell's part
   The first contributor list of ``rf_buffer_ac`` on the RC extraction named a device "xbuf": the noise reader drops the inner parts that the kit's cells add below a placed instance, and it took x0, the inner instance of the kit's resistors, for one of them wherever it stood. Magic names the first device of every extracted cell X0, so one finger of MF was listed apart from the rest, and in the whole circuit the first transistor of each kit buffer cell was folded into the cell. x0 is now dropped only under a resistor's body or heads.

Noise figure on the RC extraction of the RF path
   ``make nf-rc`` (``signoff run noise/siblna_nf_rc.toml``, outside CI) runs the whole-circuit nf deck with lna_core and rf_buffer on their RC extractions and gm_replica and bias_dac capacitance-only, on the package, at the codes that the whole-circuit run's trims find (13, 6 and 26 at tt, slow and fast, found again in the clean-clone CI run of f56a3f7, and 11 at ss, 1.71 V, 85 C with high R and C, the code that the design review's trim found there on a netlist with each device's fingers merged, not run again here), held without a trim of their own. Its rows are NF at most 4.5 dB at every corner, at most 4.2 dB at fast, and the plan's 0.15 of F for the wiring at fast. Each row below names its drawing. The first row is the design review's reading; the second is the same deck at fast alone, and the others are whole ``make nf-rc`` runs, each on the drawing of the day.

   .. list-table::
      :header-rows: 1

      * - Drawing
        - tt
        - slow
        - fast
        - ss, 1.71 V, 85 C, high R and C
        - Wiring at fast (of F)
      * - as reviewed (MF 20 fingers of 10 um, contacted at one end)
        - 
        - 
        - 4.67
        - 4.83
        - 0.43
      * - MF in 40 fingers of 5 um, combed; lna_core as reviewed
        - 
        - 
        - 4.43
        - 
        - 0.291
      * - and CBF, CCASP under the VDD bus, M2's comb, the tap stripe tied, the sink degenerated
        - 3.70
        - 3.21
        - 4.17
        - 4.40
        - 0.214
      * - and MF at 400 um and L 0.18 um (the present drawing)
        - 3.58
        - 3.13
        - 3.99
        - 4.28
        - 0.204

   The present drawing meets 4.2 dB at fast by 0.21 dB and 4.5 dB at the ss crossing by 0.22 dB, and misses the wiring row, which stands in ``signoff/pending``. At fast the wiring terms of more than 0.02 of F are M1's gate G (0.098), VSS in lna_core (0.039) and MF's gate OUT1 (0.025); VCAS (0.011), VBPF (0.010), OUT1 in lna_core (0.006) and VDD (0.006) follow. G's gate path meets its 4 ohm budget (1.74 ohm with 1.06 ohm of poly by hand), and most of its term is M1's gate poly, which Magic lumps at about three times the distributed figure; M1 in 2 um fingers would cut that fourfold but lost 9% of its gm (note above). VSS's term lies mostly in M1's own source contacts and the body path from each finger's p-well to the tap stripes, which Magic also lumps at each finger; with the upper stripe widened and tied twice more it fell from 0.049 to 0.039 over the steps of the table. MF's gate path is 7.15 ohm with its poly against a 10 ohm budget, and its term is its poly lumped the same way.

Search past its time-out
   In the clean-clone CI run of commit 079a25c the whole-circuit ``search`` bench failed at all three corners: its transient had reached 6.45 of its 7.85 us at tt when ngspice's 900 s ran out, on a machine that the other whole-circuit benches shared. Every other row of that run was met. The drawn rf_buffer (MF in 80 fingers, MS in 50, five RS units) and bias_dac (25 RBD units) had added about 110 extracted devices to a transient that was already near its limit, and the IREF crossings had shown the same time-outs. The search bench now gives ngspice 1740 s, as top and power do, inside the bench's 30 minutes. Shortening the search deck itself is the lasting fix.

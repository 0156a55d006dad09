Layout
======

The drawn cells are Magic Tcl scripts under ``layout/``, one for each cell, over a small file of shared procs (``layout/common.tcl``). Every device is one of the PDK's own generated devices (``magic::gencell_makecell`` on the ``sky130::`` generators, the same parametrised cells that the xschem symbols stand for). The scripts place the devices, paint the wires and drop the port labels. There is no router and no schematic writer. Each transistor's W, L and finger count are set once, near the top of its cell's script, in the schematic's terms, so a size change is a one-line edit.

``make layout`` runs each script in Magic from ``build/layout/``, which receives ``CELL.mag``, the generated device cells and ``CELL.gds``. The pictures in ``doc/layout/`` are drawn from the built GDS by ``doc/layout/render.py``, which must run under ``$PYTHON_EXE`` for its KLayout module.

Drawing procs
-------------

Lengths are in um. Wires land on the 5 nm grid and device origins on the 10 nm grid.

.. list-table::
   :header-rows: 1

   * - Proc
     - Use
   * - ``start CELL``, ``finish CELL``
     - open the cell; write the mag files and the GDS, and print the cell's size
   * - ``rect LAYER x1 y1 x2 y2``
     - paint one rectangle
   * - ``via CUT x1 y1 x2 y2``
     - a cut (``mcon``, ``via1``, ``via2``, ``via3``) with both of its layers 0.06 um larger all round
   * - ``cut CUT x y``
     - the same cut at its smallest size, centred at x y
   * - ``column_via x low high``
     - a metal 1 column onto a metal 2 strap between ``low`` and ``high``, at least 0.26 um long, with the metals grown only along the column
   * - ``pin NAME LAYER x1 y1 x2 y2``
     - metal with a port label in the top cell; ports are numbered in the order that they are made
   * - ``device NAME MODEL x y PARAMETERS``
     - a generated device with its origin at x y; equal parameter sets share one cell
   * - ``mos NAME MODEL x y SIZE PARAMETERS``
     - a transistor from ``{W .. L .. nf ..}``; returns ``mos_geometry``
   * - ``mos_geometry MODEL x y SIZE``
     - diffusion columns (even ones drains), gate centres, gate contact rows, guard ring centre lines
   * - ``wire_mos GEOMETRY DRAIN_END SOURCE_END``
     - metal 2 drain strap above the centre line and source strap below, gate bars along both contact rows joined left of the guard ring
   * - ``wire_narrow GEOMETRY X``
     - a single finger under 1 um wide: its drain on a metal 2 stub up past the guard ring, its source on one down past it and right to x
   * - ``resistor``, ``res_geometry``
     - a ``res_high_po`` of the width in its model name, with the inner part of its metal 1 ends and its guard ring
   * - ``transistor NAME MODEL x y SIZE PARAMETERS``
     - ``mos`` with its wiring, kept by name for ``tie``; chooses the source riser's place (an inner source column at least 0.75 um from the first drain column, or else past the guard ring on a lengthened source strap)
   * - ``channel y NETS``
     - the y of one metal 4 track for each net, 0.8 um apart from y up
   * - ``tie NAME TERMINAL NET LANES [X ...]``
     - a riser from a transistor's drain, source, gate or body up to the net's track in a channel
   * - ``tie_resistor GEOMETRY END NET LANES [OFFSET]``
     - the same from a resistor's top or bottom end or its guard ring
   * - ``riser x from to``, ``land NET y x``, ``draw_tracks``
     - a metal 3 riser with a via 2 onto a metal 2 strap at ``from`` and a via 3 onto a track at ``to``; a point that a net's track must reach; the tracks, painted last from their first point to their last
   * - ``reach MODEL SIZE``
     - the room that a routed transistor takes left and right of its centre
   * - ``matched NAMES MODEL x y SIZE``
     - transistors of one size on one diffusion in one guard ring, with two dummy fingers at each end and between them; sources on the outer columns, shared with the dummies
   * - ``place``, ``place_resistor``, ``place_matched``
     - the same devices placed left to right from the global ``cursor`` at the global ``row_y``
   * - ``trunk NET x CHANNELS``, ``trunk_pin NET``, ``edge_pin NET LANES x``
     - a metal 3 trunk through the net's track in each channel; a port on a trunk or at a track's end

The routed cells (bias_dac, gm_replica, lna_core) share one scheme. Inside a device, drains and sources are metal 2 straps over metal 1 columns and the gate is metal 1. Every connection leaves a device upward on a metal 3 riser to a horizontal metal 4 track in the channel above the device's row. Nets that reach more than one channel are joined by vertical metal 3 trunks beside the rows, and the ports are labelled on those trunks or at the ends of tracks. The body riser stands on the guard ring's right-hand side, so every routed transistor has ``viagr 100``.

rf_buffer
---------

The sink MS sits at the origin in the substrate, inside its own guard ring, which is tied to VSS with its source. The follower MF sits above it in an isolated p-well over deep n-well. The p-well is tapped by MF's guard ring and tied to RFOUT with its source, and the deep n-well's n-well ring is tapped to VDD with its drain. OUT1 enters on metal 1 from the left, across the n-well ring, onto MF's gate connector. A 3 um metal 2 spine joins MF's source strap to MS's drain strap.

The p-well junction to the deep n-well is extracted as capacitance from RFOUT to VDD (65 fF). The schematic has no device for it, because Magic's extraction has no pw2dn diode for LVS to match.

.. image:: layout/rf_buffer.png

.. list-table::
   :header-rows: 1

   * - Port
     - Layer
     - Where
   * - VDD
     - metal 2
     - MF's drain strap, out to the n-well ring
   * - VSS
     - metal 2
     - MS's source strap, out to its guard ring
   * - OUT1
     - metal 1
     - left of the deep n-well
   * - RFOUT
     - metal 2
     - spine between MF and MS
   * - VBUF
     - metal 1
     - MS's gate connector

bias_dac
--------

The cell is built bottom up. The unit array lies at the origin, with one metal 3 trunk for each output on its right. Above it is the NMOS row, with the reference resistor RIN, the buffer bias units MK0 to MK7, MBD, MC, MR, MRC and MEN over the array, and right of the array's trunks the steering switches (MSOFF, MSHALF, MXHALF, then MS and MX for each bit) and the code inverters' NMOS MIN0 to MIN5. RX (L 75 um) stands alone at the right-hand edge, beside the trunks and level with the array's foot, because it is taller than any row. It is kept as one body, since each extra unit in series would add the kit's 255 ohm end resistance to the 17 kohm that sets XT. The PMOS mirror (MEP, MPD, MPB, MPBS, MPR, MPRS, MPC, MQ, MH) and the inverters' PMOS MIP0 to MIP5 form the next row. MPB and MPR are drawn alike (40 fingers of 10 um at L 0.5 um) in one orientation, two places apart, and so are MPBS and MPRS (16 fingers of 10 um). MR has eight fingers of 8 um at L 0.18 um, the fingers of M1 and of the replica's MRR. The five MIM units (CREF, CVB, CCAS and the two of CBUF) lie along the top, their bottom plates joined on metal 3 to VSS. Each top plate reaches its own track in the channel under the row on a metal 4 stub and a via 3 at least 1.34 um from the MIM (capm.11). Twenty-two trunks on the right join the three channels, among them one for each CODE and CODEB net, which reach both device rows.

.. image:: layout/bias_dac.png

The array is drawn by the proc ``dac_array x y`` in ``layout/dac_array.tcl``, from the unit sizes at the top of that file. It has 4 active rows of 22 slots, ringed by dummy units whose gates, drains and sources all go to VSS. The four middle slots take G0, GHALF and the two units of G1. Every other weight, the four reference diodes MI0 to MI3 included, takes pairs of slots mirrored through the centre, handed out in order of distance from it, so that each weight's centroid is the array's centre and the reference sees the same gradients as the outputs. The plan below has the top row first (O offset, 5 to 0 the binary weights, h the half unit, R a reference diode, d a spare dummy).

::

   d 5 4 5 3 5 5 4 5 4 5 3 O 2 O O O O R 5 3 5
   O 5 2 4 5 5 3 R 5 O h 1 5 4 5 5 4 4 5 O O 4
   4 O O 5 4 4 5 5 4 5 1 0 O 5 R 3 5 5 4 2 5 O
   5 3 5 R O O O O 2 O 3 5 4 5 4 5 5 3 5 4 5 d

Each unit's drain and source rise on metal 1 into a channel of metal 2 lanes above its row (VSS, GOFF, G5 down to G0, GHALF, VNREF). The output lanes run right to the trunks, and the VNREF lane runs left to the metal 1 VNREF trunk, which also takes the gates. The gates join along each row on local interconnect. A substrate tap crosses the foot of every channel and is tied through each source that passes over it, because no n-diffusion may lie 15 um or more from a tap (LU.2). The guard ring is tapped to VSS on its right-hand side.

.. list-table::
   :header-rows: 1

   * - Port
     - Layer
     - Where
   * - VDD, VSS, CAL_EN, VB, VCAS, VNREF, VBUF
     - metal 3
     - trunks on the right
   * - IREF, CODE0 to CODE5
     - metal 4
     - right-hand ends of their tracks in the NMOS row's channel
   * - IREP
     - metal 4
     - right-hand end of its track in the PMOS row's channel

gm_replica
----------

The NMOS row holds the two legs, their cascodes MCA and MCB, the replica's own bias diode (MRR under MRRC), MOFF and MIN, and the delta chain's and threshold's current sinks with their enable switches. The PMOS devices and every resistor form the second row. The kickback capacitors CKP and CKN (one 10 um MIM unit each) lie above a third channel at the left-hand end, and eleven trunks on the right join the three channels.

.. image:: layout/gm_replica.png

The legs MLA and MLB are drawn by ``matched`` as D A D B D on one diffusion in one guard ring. D is a pair of dummy fingers, so every finger of either leg has a neighbour at the same pitch on both sides, and both legs see the same surroundings. The legs have M1's 8 um fingers, L 0.18 um and orientation. Each leg's outer columns are its sources, shared with the dummies, and its drains (XA, XB) are the ten inner odd columns. The dummies' gates and columns, the sources and the guard ring all go to VSS. LVS drops the dummies as shorted devices.

The replica is a cell of its own, so placing its legs beside the core's M1 is a job for a drawn top level, which does not exist yet: the analog top is SPICE. Until then the legs match M1 in finger width, length, orientation and dummy fingers, but not in place.

The four loads are res_high_po_5p73 at L 2.4 um, all vertical, placed RA1 RB1 RB2 RA2 so that both legs' loads share one centroid. The threshold chains (L 17.3 um) are placed RK1 RN1 RN2 RK2 RK3 RN3 RN4 RK4 for the same reason, beside RD1 and RD2, all res_high_po_1p41 in the same orientation. MRR has eight fingers of 8 um at L 0.18 um, the fingers of M1 and of the DAC's MR, and MRRC copies MRC. The current sinks MKN, MDN and MTH, on whose ratio K rests, are single fingers of W 8 um and L 8 um in one orientation.

.. list-table::
   :header-rows: 1

   * - Port
     - Layer
     - Where
   * - VSS, IREP, CAL_EN, VRP
     - metal 3
     - trunks on the right
   * - VCAS, VNREF
     - metal 4
     - right-hand ends of their tracks in the NMOS row's channel
   * - VDD, VRN
     - metal 4
     - right-hand ends of their tracks in the second channel

lna_core
--------

The cell has four device rows under the MIM block, each with its channel above it:

- the NMOS row, with M1 drawn by ``matched`` between two dummy fingers at each end, as the replica legs are, then M2 (64 fingers), MKQ, the servo drive MD, the tail MT and the low-Vt pair MI1 and MI2;
- the bleed cascode MB2 (200 fingers of 8 um) in its own n-well, its guard ring tied to P1, and MP2 in its own n-well on P1R;
- the bleed source MB1 (150 fingers) and MP1 with their wells on VDD, MQ in its own n-well on SP, and the servo loads ML1 and ML2;
- every resistor, vertical, the two RL units side by side, RF, the ten RSB units, then RB, RSP, RBF, RDG and the servo dividers placed RS1 RR1 RS2 RR2. RSP is a res_high_po_5p73 unit like RSB.

The 64 MIM units lie six to a row in eleven rows at a pitch of 33.2 um, which keeps each MIM 1.34 um from its neighbour's bottom plate (capm.11, met3.3d). CIN's 28 units take the first four rows and four units of the fifth, and CF's 12 the rest of that row, the sixth and four units of the seventh, which ends with CBF and CS. The eighth row starts with the two units of CCASP, and the 20 units of CC fill the rest. Every unit reaches its two nets in the channel under its row. Nineteen trunks on the right join the fifteen channels.

.. image:: layout/lna_core.png

Besides each 30 um MIM unit itself, the extraction reports about 85 fF between its two nets, so CIN gains 2.4 pF and CF 1.0 pF, and the bottom plates of both put 662 fF from G to VSS. CC gains 1.75 pF in the same way. OUT1 carries 236 fF of wiring and junction capacitance.

.. list-table::
   :header-rows: 1

   * - Port
     - Layer
     - Where
   * - VDD, VSS, RFIN, OUT1
     - metal 3
     - trunks on the right
   * - VB
     - metal 4
     - right-hand end of its track in the resistor row's channel
   * - VCAS, VNREF
     - metal 4
     - right-hand ends of their tracks in the NMOS row's channel

Sign-off
--------

Each drawn cell has a configuration of kind analog with the specification's three corners and one row on the cell alone. The configurations of all four cells pass with zero errors in both the KLayout deck and Magic's rules and an exact LVS match. The configuration of gm_replica also carries a layout fault, MRR drawn with seven of its eight fingers, which LVS must report as a size mismatch. The figures in the table come from ``signoff run signoff/CELL.toml`` of the commit that carries this table, simulated on each cell's extracted netlist (capacitance only), the same runs that CI makes.

.. list-table::
   :header-rows: 1

   * - Configuration
     - Row
     - Limit
     - Extracted
     - Status
   * - ``signoff/rf_buffer.toml``
     - buffer_gain: OUT1 to RFOUT at 666 MHz into 1 pF || 1 kohm, OUT1 at 1.4 V through 100 ohm, VBUF from a 1/200 diode at 22.5 uA (about 5.1 mA in the sink at tt)
     - at least -1.2 dB
     - -1.146 (tt), -1.118 (slow), -1.166 (fast)
     - 786 um2, ``SIGNOFF PASS rf_buffer: 5 passed; not applicable: lef, rebuilt, goals, faults``
   * - ``signoff/bias_dac.toml``
     - dac_vb_current: a quarter of the current into the VB diode at code 19 with CAL_EN low and IREF at 20 uA, in a bench-side copy of two of MR's fingers under two of MRC's at VB and VCAS
     - 211 to 257 uA (234 uA within 10%)
     - 229.9 (tt), 221.7 (slow), 238.9 (fast)
     - 41905 um2, ``SIGNOFF PASS bias_dac: 5 passed; not applicable: lef, rebuilt, goals, faults``
   * - ``signoff/gm_replica.toml``
     - replica_sign_change: VRP - VRN with CAL_EN high at the IREP currents of codes 0 and 63 (450 and 2025 uA), VCAS from a bench-side copy of MC over RX fed the DAC's fixed 20 uA, VNREF from four bench-side units at 20 uA; the smaller of the two magnitudes, each with the sign that its code should give (negative at code 0)
     - at least 10 mV
     - 54.9 (tt), 26.3 (slow), 38.8 (fast)
     - 11790 um2, ``SIGNOFF PASS gm_replica: 6 passed; not applicable: lef, rebuilt, goals``
   * - ``signoff/lna_core.toml``
     - core_s11: S11 at 666 MHz from a 50 ohm source, VB from a bench-side copy of two of MR's fingers under two of MRC's fed 225 uA (a fortieth of the nominal 9 mA in M1), VCAS from a copy of MC over RX fed the DAC's fixed 20 uA, VNREF from four bench-side units at 20 uA, OUT1 into a bench-side follower and sink with the mixer load
     - at most -8 dB
     - -14.04 (tt), -14.56 (slow), -13.01 (fast)
     - 112590 um2, ``SIGNOFF PASS lna_core: 5 passed; not applicable: lef, rebuilt, goals, faults``

The extraction is capacitance only, so the resistance of the routing does not enter these figures. The heavy currents (M1's source, the bleed through X, the RL and RSB units) run on 0.44 um risers and tracks and a single trunk, whose resistance and current density are not checked.

Drawing notes
-------------

- The generators leave the fingers of a transistor unconnected. Drains and sources alternate from the left-hand column (a drain), at a pitch of 2 max(L/2, 0.095) + 0.29 um for two or more fingers and L + 0.29 um for one. Each column's metal 1 covers the finger's width, 0.23 um wide.
- Below L 0.26 um the gate contacts alternate between the rows above and below the fingers, starting in the lower row, so both rows must be wired. ``viagate 0`` keeps the gate contacts on local interconnect, which leaves metal 1 free for the columns to pass.
- ``guard 1`` draws a tap ring on local interconnect only. ``viagr 100`` (or ``viagl``, ``viagt``, ``viagb``) adds metal 1 along one side. With the ring, the nfet generator paints p-well under the device and the ring.
- An isolated p-well is p-well painted inside deep n-well. ``sky130::deep_nwell_draw`` paints the deep n-well over the box and its n-well ring 0.4 um outside and 1.03 um inside, with a tap on local interconnect only. rf_buffer keeps 0.6 um between that ring and the p-tap inside it, which passes.
- ``sky130::subconn_draw`` and ``sky130::subconn_guard_draw`` draw a p-tap stripe and a p-tap ring on the box.
- A device placed on an odd 5 nm step gave Magic a sliver error inside a resistor, so origins go on the 10 nm grid.
- Magic's hierarchical extraction lost the resistor of a placed cell. The checks extract the flattened layout, which is correct.
- Port labels must be on metal in the top cell, so ``pin`` repaints the metal that it labels.
- A single finger at L 0.15 has its columns 0.44 um apart, so a via pad grown 0.06 um across the column fails met1.2. ``column_via`` grows the metals only along the column.
- Risers are 0.44 um wide, as wide as their via pads, so that a short riser leaves no notch (met3.2), and stand at least 0.75 um apart. A source riser on the last column would stand too close to the body riser on the guard ring, which is why ``transistor`` runs such a source past the ring.
- A metal 2 strap wider than 3 um needs 0.28 um to other metal 2 (met2.3b), so the body's via on the ring sits 0.5 um above the fingers.
- The MIM generator always draws its bottom-plate contact, a via 3 strip with metal 4 along the right-hand edge, whatever ``bconnect`` says. Metal 3 not on the bottom plate must keep 1.34 um from the MIM (capm.11).
- A track with a single via 3 is under the 0.24 um2 of met4.4a, so ``draw_tracks`` makes every track at least 0.64 um long.

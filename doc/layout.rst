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
     - a cut (``mcon``, ``via1`` to ``via4``) with both of its layers 0.06 um larger all round (0.31 um for via 4); over a large rectangle Magic writes an array of cuts, which is laid in pieces at most 2.5 um long (a row of mcon stays whole)
   * - ``stack FROM TO x1 y1 x2 y2``
     - cut arrays through every layer between two metals over one rectangle
   * - ``plate FROM TO x1 y1 x2 y2``
     - every metal between two layers exactly over one rectangle, joined by cut arrays at most 2 um long along it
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
   * - ``wire_mos GEOMETRY DRAIN_END SOURCE_END [FLIP]``
     - metal 2 drain strap above the centre line and source strap below (drains below with ``FLIP``), gate bars along both contact rows joined left of the guard ring
   * - ``strap_up GEOMETRY WIRES TERMINAL``
     - a via 2 array from a wired transistor's drain or source strap up to metal 3, kept 0.2 um inside the outer columns
   * - ``ring_to_source GEOMETRY WIRES``
     - the guard ring tied to the source strap along its right-hand side, for a body on the source net
   * - ``end_up GEOMETRY END [MARGIN]``
     - via 1 and via 2 arrays over a resistor's end, up to metal 3
   * - ``ring_tap x y``
     - single cuts from metal 1 on a guard ring up to metal 4
   * - ``comb GEOMETRY``
     - a poly bar along both gate contact rows with a contact on every inner finger, so that each finger under L 0.26 um is reached from both ends
   * - ``pieces x1 x2 [LONGEST GAP]``
     - the spans, at most LONGEST long (2 um) and GAP apart (0.3 um), in which ``via``, ``tap_stripe`` and ``ring_side`` lay a row of cuts
   * - ``tap_stripe x1 x2 y``
     - a p-tap stripe 0.17 um high, its mcon in pieces under one continuous strip of local interconnect
   * - ``ring_side x1 x2 y``
     - mcon in pieces along one side of a guard ring, under a metal 1 strip
   * - ``ring_corners GEOMETRY``
     - metal 1 patches at a guard ring's right-hand corners, which join its top and bottom sides to its right-hand column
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

The sink's degeneration RS (five res_high_po_5p73 units of L 2.6 um side by side in one guard ring) sits on the VSS bus at the foot of the cell. The sink MS (50 fingers of 10 um at L 0.5 um) sits over it in the substrate, inside its own guard ring, which is tied to VSS. The follower MF (80 fingers of 5 um at L 0.18 um) sits above it in an isolated p-well over deep n-well. The p-well is tapped by MF's guard ring and tied to RFOUT with its source, and the deep n-well's n-well ring is tapped to VDD with its drain. OUT1 enters on metal 1 from the left, across the n-well ring, onto MF's gate connector. MF has the poly comb of M1 (``comb``), which contacts every finger at both ends. A metal 2 spine as wide as MF's row of fingers joins MF's source strap to MS's drain strap.

A VSS bus (metal 2 to 4, 4 um) runs along the foot of the cell and a VDD bus (metal 2 to 4) along its top. MS's source strap runs down as a sheet of metals 2 to 4 onto the upper ends of the five RS units, and the VSS bus rises over their lower ends, so each unit's current (about 1 mA) runs straight down into the bus. MS's guard ring, whose lower side lies under that sheet, reaches the bus on a metal 1 strap from its lower right-hand corner. MF's drain strap is stacked on metals 2 to 4 up into the VDD bus. The supply decoupling lies in a row right of the buffer, between the two buses. Each MCD unit is drawn as two halves of two 30 um fingers side by side, because the middle column of four such fingers lies more than 15 um from any tap (LU.2), so the row holds eight halves. Every column of a half is on one metal 2 plate, which runs down into the VSS bus. Each half's gate bar rises on metal 1 into the lower end of one RCD unit above it, and the eight lower ends are joined on metal 2 (DK). The upper ends lie under the VDD bus. The RCD units have no guard ring of their own and sit on the capacitors' tapped substrate.

Both guard rings carry metal 1 on their top, bottom and right-hand sides, joined by metal 1 patches at the right-hand corners. MF's lower side goes down on a via 1 array onto the spine, and the lower side of RS's ring onto the VSS bus. The gate bars reach 0.22 um past the contact rows, to keep 0.14 um from the rings' metal 1. The resistance extraction models each finger's body as reached through p-well and the ring's tap and local interconnect, and with metal on the right-hand side alone that path rose to about 780 ohm at MS's left-hand finger and 470 ohm at MF's. On three sides it is about 110 ohm at MS and 130 ohm at MF.

The p-well junction to the deep n-well is extracted as capacitance from RFOUT to VDD (65 fF). The schematic has no device for it, because Magic's extraction has no pw2dn diode for LVS to match.

.. image:: layout/rf_buffer.png

.. list-table::
   :header-rows: 1

   * - Port
     - Layer
     - Where
   * - VDD
     - metal 4
     - VDD bus over MF
   * - VSS
     - metal 4
     - VSS bus under MS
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

The cell is built bottom up. The unit array lies at the origin, with one metal 3 trunk for each output on its right. Above it is the NMOS row, with the reference resistor RIN, the buffer bias units MK0 to MK7, MBD, MC, MR, MRC and MEN over the array, and right of the array's trunks the steering switches (MSOFF, MSHALF, MXHALF, then MS and MX for each bit) and the code inverters' NMOS MIN0 to MIN5. RX (L 75 um) stands alone at the right-hand edge, beside the trunks and level with the array's foot, because it is taller than any row. It is kept as one body, since each extra unit in series would add the kit's 255 ohm end resistance to the 17 kohm that sets XT. The PMOS mirror (MEP, MPD, MPB, MPBS, MPR, MPRS, MPC, MQ, MH) and the inverters' PMOS MIP0 to MIP5 form the next row. MPB and MPR are drawn alike (40 fingers of 10 um at L 0.5 um) in one orientation, two places apart, and so are MPBS and MPRS (16 fingers of 10 um). MR has 16 fingers of 4 um at L 0.18 um, the fingers of M1 and of the replica's MRR. The mirror's heavy terminals (about 2 mA each at code 63) do not rise to the channels. Their straps carry plates of metals 2 to 4, and neighbours are joined on metal 4 bridges through the gap between their guard rings: PB from MPB to MPBS, RP from MPR to MPRS and XR from MR to MRC. VB runs on a 2 um metal 5 strap from MPBS's drain plate down across the NMOS row's channel onto MRC's, and VDD comes down on metal 5 from a 3 um bar over the PMOS row onto the source plates of MPB and MPR. The VSS port is on MR's source plate and the IREP port on MPRS's drain plate. The five MIM units (CREF, CVB, CCAS and the two of CBUF) lie along the top, their bottom plates joined on metal 3 to VSS. Each top plate reaches its own track in the channel under the row on a metal 4 stub and a via 3 at least 1.34 um from the MIM (capm.11). MBD's degeneration RBD (25 res_high_po_5p73 units of L 2.6 um, 125 times the sink's RS, so that MBD copies the degenerated sink over the corners) stands right of the capacitors in one guard ring, five columns of five in series, up the first column and down the second on metal 1 joins; the chain starts on SB at the foot of the first column and ends on VSS at the head of the last. Twenty-three trunks on the right join the three channels, among them one for each CODE and CODEB net, which reach both device rows.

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
   * - VDD
     - metal 5
     - bar over the PMOS row, between MPB and MPR
   * - VSS
     - metal 4
     - MR's source plate
   * - CAL_EN, VB, VCAS, VNREF, VBUF
     - metal 3
     - trunks on the right
   * - IREF, CODE0 to CODE5
     - metal 4
     - right-hand ends of their tracks in the NMOS row's channel
   * - IREP
     - metal 4
     - MPRS's drain plate

gm_replica
----------

The heavy part of the cell is drawn as a stack on the left, so that each leg's current runs straight up through its cascode and its loads. The legs MLA and MLB lie at the foot over a VSS bus (metal 2 to 4). Each cascode stands over its own leg, and each load pair over its cascode, under a VDD bus (metal 2 to 4). The replica's bias diode MRR stands right of the legs with its cascode MRRC over it, and the VSS bus runs on under MRR. The small NMOS devices (MOFF, MIN, the delta chain's and threshold's current sinks and their switches) finish the first row under the first channel. The PMOS devices and the other resistors form the second row, under the second channel. The kickback capacitors CKP and CKN (one 10 um MIM unit each) lie above a third channel at the left-hand end, and nine trunks on the right join the three channels.

.. image:: layout/gm_replica.png

The legs are drawn by ``matched`` as D A D B D on one diffusion in one guard ring. D is a pair of dummy fingers, so every finger of either leg has a neighbour at the same pitch on both sides, and both legs see the same surroundings. The legs have M1's 4 um fingers (40 each), L 0.18 um and orientation, and the same poly comb. Each leg's outer columns are its sources, shared with the dummies, and its drains (XA, XB) are the 20 inner odd columns. The dummies' gates and columns, the sources and the guard ring all go to VSS. LVS drops the dummies as shorted devices. The source strap continues as one metal 2 sheet through the guard ring into the VSS bus.

Leg B, its cascode and its loads are leg A's drawn again one leg (39.36 um) to the right, and the VDD and VSS ports are labelled on the axis between the legs, so the two legs see the same wiring. Each leg's drain strap meets its cascode's source strap on one metal 2 sheet. The cascode's drain strap runs up on another sheet across the first channel to the lower ends of its two loads, which are joined on that sheet over via 1 arrays that cover each end. The loads' upper ends go up the same way on a metal 2 sheet into the VDD bus. The threshold chains start at the loads: RN1 and RK1 reach down into the first channel, where DA and DB are tapped by a riser on the lower end of RA1 and RB1. Each cascode's guard ring is tied at its top right-hand corner to a metal 3 strip that runs from the VSS bus to the VSS track. MRR's source strap continues on metal 2 into the VSS bus, its drain strap meets MRRC's source strap on a metal 2 sheet, and MRRC's drain strap is stacked on metals 2 to 4 as the IREP port.

The replica is a cell of its own, so placing its legs beside the core's M1 is a job for a drawn top level, which does not exist yet: the analog top is SPICE. Until then the legs match M1 in finger width, length, orientation and dummy fingers, but not in place.

The four loads are res_high_po_5p73 at L 2.4 um, all vertical, each pair side by side over its own cascode. The pairs are placed apart rather than interleaved, which gives both legs the same load wiring at the cost of a common centroid. The threshold chains (L 17.5 um) are placed RK1 RN1 RN2 RK2 RK3 RN3 RN4 RK4 for the same centroid reason, beside RD1 and RD2, all res_high_po_1p41 in the same orientation. MRR has 16 fingers of 4 um at L 0.18 um, the fingers of M1 and of the DAC's MR, and MRRC copies MRC. The current sinks MKN, MDN and MTH, on whose ratio K rests, are single fingers of W 8 um and L 8 um in one orientation.

.. list-table::
   :header-rows: 1

   * - Port
     - Layer
     - Where
   * - VDD, VSS
     - metal 4
     - on the VDD and VSS buses, on the axis between the legs
   * - IREP
     - metal 4
     - over MRRC's drain strap
   * - CAL_EN, VRP
     - metal 3
     - trunks on the right
   * - VCAS, VNREF
     - metal 4
     - right-hand ends of their tracks in the NMOS row's channel
   * - VRN
     - metal 4
     - right-hand end of its track in the second channel

lna_core
--------

The current path is one stack at the right-hand edge of the cell. From the bottom it holds the VSS bus, M1, the X sheet, MB2 and M2, the P1 sheet, MB1, the S1 sheet, the ten RSB units with RL1 and RL2, and the VDD bus. Each shared net between two rows is a metal 3 sheet over the drain or source straps of both rows, on via 2 arrays along the straps, and the sheets cross the gate rows of the transistors under them. MB1 and MB2 are drawn with their drains below the centre line. The buses are metal 3, 4 and 5 on via 3 and via 4 arrays. MB2 is drawn as two rows, XMB2A and XMB2B, of 200 fingers of 4 um each, which LVS merges into one device of W 1600 um and nf 400. The two rings share their middle side, and each is tied to its source strap (P1) and carries metal 1 on its top, bottom and right-hand sides (``ring_side``, ``ring_corners``), so that no finger's n-well lies more than 2.8 um from a tied side. The lower row's sources rise on metal 3 islands to a metal 4 plate, which comes down on the P1 sheet over the upper row, and the X sheet reaches the upper row's drains through the gaps between the islands. MB1's ring reaches VDD and M2's ring VSS on metal 4 tracks.

M1 is drawn by ``matched`` between two dummy fingers at each end, 164 fingers of 4 um at a pitch of 0.48 um, with a poly comb along both gate rows that contacts every inner finger at both ends. Its right-hand end and RL2's are the cell's edge, with nothing beyond their guard rings, so that a later cell can place the replica legs in line with M1 and their loads beside RL. The sources rise through via 2 pieces over the whole source strap to metal 3, which crosses the lower gate row in 3 um strips onto the VSS bus. A p-tap stripe under M1's guard ring is tied to the bus beside every gate link, because the ring alone reaches metal only at its right-hand end. A second stripe over the upper gate row holds the upper half of every finger's body; it goes down to the bus on metal 5 beside every link, past the X strips, as well as to the ring's right-hand side. The gate rows are 0.8 um of metal 1, the lower one with metal 2 over it. The upper row has no metal 2, since metal 2 beside the drain strap couples G to X, whose swing is about 2.6 times the gate's. A metal 4 link across the fingers every 10 um joins the two rows through notches in the metal 3.

CIN and CF lie under the VSS bus in five columns of eight units at a pitch of 33.4 by 31.8 um. CF takes the first column and the upper half of the second, CIN the rest. The bottom plates of all 40 units are G and are joined by metal 3 bridges into one plate, which reaches M1's lower gate row on eight 2.8 um metal 2 strips under the bus. The top plates are joined on metal 5 over the units, RFIN on the right and F on the left. RF stands left of CF with its lower end on the CF plates, and OUT1 reaches its upper end from M2's drains on a 3 um metal 5 strip over the stack and a 2 um metal 3 drop past the bus. RB stands under RF, with its G end on the CIN plate and the VB port on its other end.

The decoupling lies left of the stack between the same two buses. RCD's forty units sit under the VDD bus with their lower ends on a metal 3 DK sheet, and the twenty MCD units form two rows below it, their gates on DK sheets and their drains, sources and guard rings under a metal 4 VSS plane. Each MCD unit is drawn as two halves of two 30 um fingers in their own guard rings (W 60 um, nf 2), which LVS merges into one device of W 120 um and nf 4. Four fingers of 30 um in one ring would leave the middle diffusion 15.7 um from any tap (LU.2).

The servo, the bleed mirror and the other capacitors are placed under the decoupling in the channel scheme of the other routed cells: the NMOS row (MKQ, MD, MT, MI1, MI2), the PMOS row (MP2, MP1, MQ, ML1, ML2), the resistor row (RSP, RBF, RDG, RS1, RR1, RS2, RR2) and three rows of MIM units (CS and CC). Ten trunks and the 2 um VDD and VSS trunks join their channels to the stack. The bleed pair's filter capacitors CBF (one unit) and CCASP (two) stand under the VDD bus, at the pitch of the input capacitors' columns, and the bus's metal 4 is their top plate, notched over each unit's bottom plate strip. VBPF rises on a metal 3 column from MB1's gate riser to CBF's plate, and VCASP on another from MB2's to a strip that feeds both CCASP plates, so that the noise of neither net's wiring reaches the bleed gates unfiltered.

.. image:: layout/lna_core.png

.. list-table::
   :header-rows: 1

   * - Port
     - Layer
     - Where
   * - VDD
     - metal 5
     - VDD bus over the stack
   * - VSS
     - metal 5
     - VSS bus under the middle of M1
   * - RFIN
     - metal 5
     - over the lowest CIN units
   * - OUT1
     - metal 3
     - OUT1 sheet over M2, under RL
   * - VB
     - metal 3
     - lower end of RB
   * - VCAS
     - metal 4
     - left-hand end of its track from M2's gate
   * - VNREF
     - metal 4
     - left-hand end of its track in the NMOS row's channel

The wiring resistance of each heavy and RF path, from the RC extraction, is in the table under "Wiring for current and RF" below. Most of each extracted figure lies in the devices' own contacts, which Magic counts as wiring: every diffusion contact is 185 ohm (585 ohm on p-diffusion), so each source column of M1 adds about 40 ohm, 0.25 ohm over the row, and each head of a res_high_po_5p73 unit is about 2.8 ohm.

Sign-off
--------

Each drawn cell has a configuration of kind analog with the specification's three corners and rows on the cell alone, and each is extracted with resistance and capacitance (``parasitics = "rc"``). All four pass with zero errors in both the KLayout deck and Magic's rules and an exact LVS match. The configuration of gm_replica also carries a layout fault, MRR drawn with 15 of its 16 fingers, which LVS must report as a size mismatch, and lna_core's carries ``m1_source_narrow``, which its gain row must catch. The figures of gm_replica in the table come from the clean-clone CI run of commit 7c81348, which gave the same figures as that of 247af3c (``signoff run signoff/CELL.toml``; the lock check reads N/A there because the clone has no shared lock folder beside it), and the schematic figures beside them from ``signoff sim --schematic`` of the same benches at that commit. The figures of rf_buffer, bias_dac and lna_core come from the clean-clone CI run of f56a3f7, on their RC extractions.

.. list-table::
   :header-rows: 1

   * - Configuration
     - Row
     - Limit
     - Extracted
     - Status
   * - ``signoff/rf_buffer.toml``
     - buffer_gain: OUT1 to RFOUT at 666 MHz into 1 pF || 1 kohm, OUT1 at 1.4 V through 100 ohm, VBUF from a copy of bias_dac's MBD over its 25 RBD units fed 40 uA, with CBUF's two MIM units (4.87 to 4.95 mA in the sink)
     - at least -1.2 dB
     - -0.469 (tt), -0.518 (slow), -0.471 (fast)
     - 9101 um2, ``SIGNOFF OPEN rf_buffer``: buffer_noise at fast stands in ``signoff/pending``
   * - ``signoff/rf_buffer.toml``
     - buffer_noise: the follower's noise at 666 MHz referred to OUT1 through its gain, without the 100 ohm source's own, same bench
     - at most 0.93 nV/sqrt(Hz), the plan's 0.09 of F - 1
     - 0.887 (tt), 0.775 (slow), 1.013 (fast)
     - missed at fast, pending
   * - ``signoff/rf_buffer.toml``
     - wiring_follower_gate: OUT1 to MF's gates, effective, with the gate poly by hand
     - at most 10 ohm
     - 6.36 (tt), 5.59 (slow), 7.15 (fast)
     - met
   * - ``signoff/bias_dac.toml``
     - dac_vb_current: a quarter of the current into the VB diode at code 19 with CAL_EN low and IREF at 20 uA, in a bench-side copy of two of MR's fingers under two of MRC's at VB and VCAS
     - 211 to 257 uA (234 uA within 10%)
     - 246.3 (tt), 242.2 (slow), 252.0 (fast)
     - 42551 um2, ``SIGNOFF PASS bias_dac``
   * - ``signoff/gm_replica.toml``
     - replica_sign_change: VRP - VRN with CAL_EN high at the IREP currents of codes 0 and 63 (450 and 2025 uA), VCAS from a bench-side copy of MC over RX fed the DAC's fixed 20 uA, VNREF from four bench-side units at 20 uA; the smaller of the two magnitudes, each with the sign that its code should give (negative at code 0)
     - at least 10 mV
     - 59.67 (tt), 35.77 (slow), 19.84 (fast)
     - 13836 um2, ``SIGNOFF PASS gm_replica``, fault caught
   * - ``signoff/lna_core.toml``
     - core_s11: S11 at 666 MHz from a 50 ohm source, VB from a bench-side copy of four of MR's fingers under two of MRC's fed 225 uA (a fortieth of the nominal 9 mA in M1), VCAS from a copy of MC over RX fed the DAC's fixed 20 uA, VNREF from four bench-side units at 20 uA, OUT1 into a bench-side copy of the follower, its degenerated sink and the sink's bias (MBD over its 25 units, CBUF) with the mixer load
     - at most -8 dB
     - -16.68 (tt), -17.73 (slow), -14.81 (fast)
     - 198753 um2, ``SIGNOFF PASS lna_core``, fault caught
   * - ``signoff/lna_core.toml``
     - core_gain_tt, _slow, _fast: core gain from the source EMF to OUT1, plus 6 dB, at 666 MHz with the bias of code 19, same bench
     - the schematic's 15.60, 16.81 and 13.88 dB within 0.3 dB
     - 15.62 (tt), 16.76 (slow), 13.98 (fast)
     - met
   * - ``signoff/lna_core.toml``
     - core_nf_tt, _slow, _fast: noise figure of the core at 666 MHz, same bench
     - the schematic's 3.51, 2.72 and 4.52 dB plus 0.2 dB, with the bench's follower as it then stood (200 um at L 0.25 um, sink without degeneration)
     - 3.49 (tt), 2.81 (slow), 4.32 (fast)
     - met
   * - ``signoff/lna_core.toml``
     - wiring_m1_source, wiring_gate_path, wiring_rl_drain, wiring_rl_vdd, wiring_bleed, at 85 C (fast)
     - 0.3, 4, 1 and 1 ohm, 20 mV
     - 0.060, 1.74, 0.081 and 0 ohm, 12.3 mV
     - met

The schematic gives 23.82 mV for replica_sign_change at fast and 234.0 uA for dac_vb_current at tt, so the drawn gm_replica loses 4.0 mV of its fast-corner margin and the drawn bias_dac gains 12.3 uA, most of it from the contact resistance in MR's fingers, which the bench's copy of MR does not have. The schematic gives -1.078, -1.051 and -1.098 dB for buffer_gain at tt, slow and fast, so the drawn rf_buffer loses 0.04 to 0.06 dB. Of that, 0.05 dB at tt is the contact resistance of MF's sources inside the generated device. The wiring capacitance from RFOUT to VBUF (16 fF) costs another 0.09 dB, because VBUF comes from a diode with no decoupling and the sink turns the coupled signal into output current, and the resistance of the wiring recovers part of it. The body path costs under 0.005 dB with the guard rings tied on three sides. With the rings tied on the right-hand side only, it cost 0.11 dB at MS and 0.03 dB at MF, and the row was missed at every corner (-1.271 dB at tt). The drain junction couples RFOUT into MS's body, whose transconductance then loads the output, and MF's body lags its source.

Wiring for current and RF
-------------------------

Every net that carries more than about 0.5 mA, and every RF net, is drawn for its current at code 63 and 85 C and for a resistance budget, with cut arrays at every change of layer. The kit's ratings (tech LEF, average at 90 C) are 2.8 mA/um on metal 1 and 2, 6.8 mA/um on metal 3 and 4, 10.17 mA/um on metal 5, and 0.36, 0.29, 0.48, 0.48 and 2.49 mA for one cut of mcon, via 1, via 2, via 3 and via 4. Magic's resistance extraction takes one contact area as one node, so ``via`` lays a long array in pieces at most 2.5 um long.

The figures come from ``benches/blocks/wiring.py`` on each cell's RC extraction (for lna_core, its rows in the clean-clone CI runs of 247af3c, 7c81348 and 6a33c5b, which agree; for rf_buffer, its rows in the clean-clone CI run of f56a3f7; for lna_core the same figures again in that run; for gm_replica and bias_dac, ``signoff extract`` at 247af3c with the bench run by hand, and bias_dac has changed since only by MBD's degeneration, on no path of the table), raised to 85 C with the metal coefficient of the kit's models (3.42e-3/K). Magic joins each device terminal to the drawn metal through the device's own diffusion or poly contacts, local interconnect and, on a gate, part of its poly. The wiring figure shorts that nearest resistor of every terminal, and the figure in brackets keeps it. Each figure is the worst drop from the port (or the feeding devices) to a terminal over the path's current, except the gate path, which is the effective resistance from CIN's plates on G and adds the gate poly by hand. The lna_core figures are rows of ``signoff/lna_core.toml``; the others are printed by the same bench.

.. list-table::
   :header-rows: 1

   * - Cell and path
     - Current
     - Drawn on
     - Wiring (with the devices' contacts)
     - Budget
   * - lna_core, M1's sources to the VSS port
     - 20 mA
     - via 2 pieces over the whole source strap, metal 3 sheet and strips, 8 um bus on metal 3, 4 and 5 with the port over M1
     - 0.060 ohm (0.378)
     - 0.3 ohm
   * - lna_core, CIN's plates to M1's gates, poly included
     - RF
     - CIN and CF plates on one metal 3 sheet under the bus, metal 2 strips to the lower gate row, metal 4 links to the upper row, poly comb
     - 0.676 ohm, plus 1.06 ohm of poly by hand, 1.74 ohm (3.11 as extracted)
     - 4 ohm
   * - lna_core, M2's drains to RL
     - 3 mA
     - metal 3 over M2's drains up to RL's lower ends
     - 0.081 ohm (3.44)
     - 1 ohm
   * - lna_core, RL to the VDD port
     - 3 mA
     - RL's upper ends on the VDD bus, metal 3, 4 and 5
     - 0.000 ohm (1.67)
     - 1 ohm
   * - lna_core, bleed from the VDD port through S1, P1 and X
     - 17 mA
     - metal 3 sheets the full width of the rows between RSB, MB1, MB2 and M1
     - 12.3 mV (56.2)
     - 20 mV
   * - lna_core, MB2's two rows: X to the upper row's drains, the lower row's sources to P1
     - 8.5 mA each (half of the bleed)
     - 34 metal 3 strips 1 um wide between 34 islands of via 2 and via 3, each 2 um long, and a metal 4 plate down on the P1 sheet; 4144 via 2 and 1840 via 3 cuts over the two rows, counted in the GDS
     - inside the bleed drop above
     - 231 mA on the strips, 0.25 mA an island against 0.48 mA for one cut
   * - gm_replica, VSS port to leg A's and leg B's sources
     - 5 mA each
     - metal 2 sheet into the VSS bus
     - 0.064 and 0.061 ohm (1.341 and 1.340)
     - four times M1's
   * - gm_replica, cascode drains to the loads, A and B
     - 5 mA each
     - metal 2 sheets over each load end
     - 0.286 and 0.286 ohm (2.942 and 2.942)
     - RL's
   * - gm_replica, VDD port to the loads, A and B
     - 5 mA each
     - VDD bus on metal 2 to 4
     - 0.000 and 0.129 ohm (1.705 and 1.705)
     - RL's
   * - gm_replica, VSS port to MRR's sources
     - 2 mA
     - metal 2 sheet into the VSS bus
     - 0.168 ohm (3.348)
     - ten times M1's
   * - bias_dac, VSS port to MR's sources
     - 2 mA
     - plate on metal 2 to 4 with the port on it
     - 0.181 ohm (3.350)
     - ten times M1's
   * - bias_dac, VDD port to MPB and MPR
     - 4 mA
     - metal 5 bar and drops
     - 0.078 ohm (0.762)
     -
   * - rf_buffer, VDD port to MF's drains, MF to MS, MS to RS, RS to the VSS port
     - 5.5 mA
     - metal 2 to 4 into the buses, a metal 2 spine as wide as MF's row, a sheet of metals 2 to 4 from MS's source strap onto RS's upper ends, the VSS bus over their lower ends
     - 0.044, 0.032, 0.059 and 0.000 ohm (1.370, 0.917, 1.058 and 0.676)
     -
   * - rf_buffer, OUT1 port to MF's gates, poly included
     - RF
     - metal 1 across the n-well ring onto MF's gate connector, poly comb on both gate rows
     - 4.75 ohm, plus 2.40 ohm of poly by hand, 7.15 ohm (10.53 as extracted)
     - 10 ohm

The wiring meets every budget, and every net in the table is inside the kit's rating at its current. In lna_core the bleed filter capacitors take the VDD bus's metal 3 off the left-hand part of the stack and cut 2.4 um slots in its metal 4 over their bottom plates; its metal 5 stays whole, and the RL-to-VDD and bleed figures stand as before (0 ohm and 12.3 mV at 85 C in the clean-clone CI run of f56a3f7). In rf_buffer the sink's 5.5 mA leaves MS's sources on a sheet of metals 2 to 4 as wide as MS, under 0.2 mA/um, and each RS unit's 1.1 mA enters and leaves on a via 1 array over its whole head. The last column of MB2's row gives the rating where the budget column of the others gives the resistance budget, since that path's resistance is part of the bleed's. The body tap stripes over M1 and the tied sides of MB2's rings carry only junction leakage. The contacts inside the devices do not: M1's own diffusion contacts (185 ohm a cut) alone come to about 0.3 ohm, and each res_high_po_5p73 head to about 1.4 ohm for the RL pair, which the kit's resistor model already counts in its end resistance. The replica's legs, MRR and MR have M1's 4 um fingers, so their contact resistance scales with the finger count as M1's does (MR and MRR at 8.9 times M1's for a tenth of its width).

The gate poly by hand: each 4 um finger at L 0.18 um is contacted at both ends by the poly comb, so it has 48.2 x 4 / (12 x 0.18) = 89 ohm of distributed poly and two contacts of 152 ohm (licon) and 9.3 ohm (mcon) in parallel, 170 ohm in all, and 160 fingers give 1.06 ohm. Without the comb the generator contacts each finger at one end only (357 plus 161 ohm), which gives 3.24 ohm. The follower's 5 um fingers at L 0.18 um, combed the same way, have 48.2 x 5 / (12 x 0.18) = 112 ohm of poly and 81 ohm of contacts each, and 80 fingers give 2.40 ohm; MF's earlier 20 fingers of 10 um at L 0.25 um, contacted at one end, gave 48.2 x 40 / 3 + 161 = 804 ohm a finger, about 40 ohm. Magic's RC extraction lumps each finger's poly between its contacts and one gate node, which for M1 reads about three times the distributed figure.

On the RC extraction (``signoff run signoff/lna_core.toml`` in the clean-clone CI run of f56a3f7) the core's gain at 666 MHz is 15.62, 16.76 and 13.98 dB at tt, slow and fast, and its noise figure 3.49, 2.81 and 4.32 dB, and every row is met. The bench's follower is a copy of the drawn one (400 um at L 0.18 um over the degenerated sink), whose gate the rf_buffer rows judge. The noise rows' limits were set at the schematic plus 0.2 dB with the bench's earlier follower (3.51, 2.72 and 4.52 dB); on the present bench the schematic reads 3.15, 2.46 and 4.00 dB (``signoff sim signoff/lna_core.toml lna_core_rf --schematic``), so the extraction costs 0.32 to 0.35 dB, more than those 0.2 dB, and the quieter copy of the follower is part of why the rows are met. At fast 10.5% of F - 1 is the noise of the extracted resistance: the wiring of G 5.9% (most of it M1's gate poly as Magic lumps it, see the gate poly by hand above) and VSS 2.8% lead the wiring in the list that ``lna_core_rf`` prints, after M1 (49%), RF (18%) and the follower (7%). Three recorded steps brought the noise figure down from 3.98, 3.21 and 4.94 dB: CBF and CCASP moved under the VDD bus at the bleed pair's gates, with M2's poly comb (4.81 dB at fast); the upper tap stripe over M1 widened and tied to the bus twice more (4.80 dB at fast); and the bench's copy of the follower and sink brought to the drawn rf_buffer (3.62, 2.88 and 4.52 dB with MF at 200 um and L 0.25 um, then the figures above). Those step figures come from ``signoff sim signoff/lna_core.toml lna_core_rf`` on the RC extraction of each step's drawing; the runs were not kept.

The gain was first lost to body resistance. Magic extracts each finger's body through the p-well, or the n-wells of the bleed devices, to the guard ring, and the drain junctions couple X into it. With one tap stripe under M1's guard ring the gain was 14.73 dB at tt. The stripe over M1's upper gate row, MB2's two rows with rings tied on three sides, and the stripes' cuts laid in pieces over continuous local interconnect brought it to 15.41 dB. The layout fault ``m1_source_narrow`` (M1's sources on one via 2 cut and a 0.44 um metal 3 track) takes core_gain_tt out of its window and is caught.

Drawing notes
-------------

- The generators leave the fingers of a transistor unconnected. Drains and sources alternate from the left-hand column (a drain), at a pitch of 2 max(L/2, 0.095) + 0.29 um for two or more fingers and L + 0.29 um for one. Each column's metal 1 covers the finger's width, 0.23 um wide.
- Below L 0.26 um the gate contacts alternate between the rows above and below the fingers, starting in the lower row, so both rows must be wired. ``viagate 0`` keeps the gate contacts on local interconnect, which leaves metal 1 free for the columns to pass.
- ``guard 1`` draws a tap ring on local interconnect only. ``viagr 100`` (or ``viagl``, ``viagt``, ``viagb``) adds metal 1 along one side. With the ring, the nfet generator paints p-well under the device and the ring.
- A side drawn at 100 runs its cuts into the corners, so two adjacent sides at 100 break the mcon spacing (ct.2) and leave metal 1 slivers there. rf_buffer keeps the right-hand side at 100, draws the top and bottom sides at 95 (MS) and 90 (MF) and joins them with metal 1 patches.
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
- Magic's resistance extraction lumps one contact array into one node, so a long plate whose cuts were one array carried all of its current to that node. ``plate`` lays its cuts as arrays at most 2 um long, which spreads the vertical current along the plate. It also made leg A's source figure 25% above leg B's until the arrays were split.
- A wide sheet needs 0.28 um to other metal 2 (met2.3b) and a wide plate 0.4 um to other metal 3 or 4, so the sheet over a cascode's drain strap stops short of the guard ring's corner, where the body riser stands.
- Where a riser from the lower strap crosses the upper one, the upper strap's plate starts 0.67 um past it.
- A metal 3 shape wider than 3 um needs 0.4 um to other metal 3 (met3.3d), which sets the gaps between the lna_core sheets and the gate links and risers beside them.
- The bottom plates of MIM units on one net may be joined on metal 3. Magic's capm.11 lets metal 3 that surrounds the MIM pass, and the KLayout deck checks only metal 3 that does not touch a MIM.
- A p-tap stripe beside a guard ring needs 0.38 um between their p+ implants (psdm.1).

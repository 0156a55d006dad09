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
   * - ``column_via x low high``
     - a metal 1 column onto a metal 2 strap between ``low`` and ``high``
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
   * - ``resistor``, ``res_geometry``
     - a ``res_high_po`` of the width in its model name, with the inner part of its metal 1 ends and its guard ring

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

DAC unit array
--------------

``layout/dac_array.tcl`` holds the proc ``dac_array x y``, which draws the unit sources of bias_dac into the current cell so that the whole bias_dac cell can place it. Run on its own, the file draws the cell ``dac_array``. The active array has 4 rows of 21 slots, ringed by dummy units whose gates, drains and sources all go to VSS. Every weight except the single units takes pairs of slots mirrored through the centre, handed out in order of distance from it, so that each weight's centroid is the array's centre. The plan below has the top row first (O offset, 5 to 0 the binary weights, h the half unit, d a spare dummy).

::

   d O 5 4 5 O 4 4 O 5 2 O 3 5 5 5 4 5 O 4 5
   5 2 5 O 5 5 O 3 4 5 1 h O 5 5 4 4 5 3 O 3
   3 O 3 5 4 4 5 5 O 0 1 5 4 3 O 5 5 O 5 2 5
   5 4 O 5 4 5 5 5 3 O 2 5 O 4 4 O 5 4 5 O d

Each unit's drain and source rise on metal 1 into a channel of metal 2 tracks above its row (VSS, GOFF, G5 down to G0, GHALF), and the tracks run right to one metal 3 trunk per output. The gates join along each row on local interconnect and run left on metal 1 to the VNREF trunk. A substrate tap crosses the foot of every channel and is tied through each source that passes over it, because no n-diffusion may lie 15 um or more from a tap (LU.2). The guard ring is tapped to VSS on its right-hand side.

.. image:: layout/dac_array.png

The array's LVS reference is cut from the bias_dac netlist: ``build/layout/dac_array.spice`` holds its ``XMU`` lines (XMUOFF_*, XMU0_* to XMU5_*, XMUH) under ``.subckt dac_array VSS VNREF GOFF G0 G1 G2 G3 G4 G5 GHALF``.

Sign-off
--------

Each drawn cell has a configuration of kind analog with the specification's three corners and one row on the cell alone.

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
     - signed off, 786 um2
   * - ``signoff/dac_array.toml``
     - dac_dnl: largest DNL of the binary span, outputs at 1.0 V, VNREF from four units at 5 uA, 30 mismatch samples at tt
     - at most 0.5 LSB
     - 0.085 to 0.717
     - open

The array's DNL comes from the unit's own mismatch (W 2 L 1, about 0.15 LSB sigma of the largest DNL), so the layout can't improve it.

Drawing notes
-------------

- The generators leave the fingers of a transistor unconnected. Drains and sources alternate from the left-hand column (a drain), at a pitch of 2 max(L/2, 0.0925) + 0.29 um. Each column's metal 1 covers the finger's width, 0.23 um wide.
- Below L 0.26 um the gate contacts alternate between the rows above and below the fingers, so both rows must be wired. ``viagate 0`` keeps the gate contacts on local interconnect, which leaves metal 1 free for the columns to pass.
- ``guard 1`` draws a tap ring on local interconnect only. ``viagr 100`` (or ``viagl``, ``viagt``, ``viagb``) adds metal 1 along one side. With the ring, the nfet generator paints p-well under the device and the ring.
- An isolated p-well is p-well painted inside deep n-well. ``sky130::deep_nwell_draw`` paints the deep n-well over the box and its n-well ring 0.4 um outside and 1.03 um inside, with a tap on local interconnect only. rf_buffer keeps 0.6 um between that ring and the p-tap inside it, which passes.
- ``sky130::subconn_draw`` and ``sky130::subconn_guard_draw`` draw a p-tap stripe and a p-tap ring on the box.
- A device placed on an odd 5 nm step gave Magic a sliver error inside a resistor, so origins go on the 10 nm grid.
- Magic's hierarchical extraction lost the resistor of a placed cell. The checks extract the flattened layout, which is correct.
- Port labels must be on metal in the top cell, so ``pin`` repaints the metal that it labels.

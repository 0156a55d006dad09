Crossings
=========

The specification's ranges also allow corners that the three sign-off corners do not cover: a slow process that is cold but has low resistors and capacitors, a fast process that is hot at the low supply, and so on. The shortest bench of each block was run once at four such crossings with ``make crossings``, which runs ``signoff run crossings/siblna_crossings.toml``. CI does not run it. The configuration simulates the schematics of every cell and repeats the limits of the specification's rows and of the project's own rows for these benches.

The run below was made on 2026-12-24 from commit b566a95. Its last line was ``SIGNOFF PASS siblna_crossings``.

.. list-table::
   :header-rows: 1

   * - Bench
     - Figure
     - Limit
     - ss, 1.71 V, -30 C, low R and C
     - ff, 1.71 V, 85 C, low R and C
     - ff, 1.89 V, -30 C, high R and C
     - ss, 1.71 V, 85 C, high R and C
   * - headroom
     - cascode margin (mV)
     - at least 50
     - 203
     - 214
     - 358
     - 287
   * - headroom
     - bleed margin (mV)
     - at least 50
     - 212
     - 91
     - 223
     - 77
   * - headroom
     - servo static error (mV)
     - at most 20
     - 13.2
     - 10.1
     - 9.5
     - 11.8
   * - servo
     - phase margin (deg)
     - at least 45
     - 58.0
     - 56.5
     - 59.1
     - 57.6
   * - search
     - code found and sweep reference
     - within 1 LSB
     - 22 and 22
     - 28 and 28
     - 3 and 3
     - 11 and 11
   * - gain
     - lowest to highest in band (dB)
     - 15 to 17
     - 15.90 to 15.98
     - 15.55 to 15.59
     - 16.23 to 16.26
     - 15.76 to 15.93
   * - nf
     - noise figure at 666 MHz (dB)
     - at most 4.5
     - 2.92
     - 3.92
     - 2.81
     - 4.09

Two earlier runs of the same configuration missed. At ss, 1.71 V and 85 C with high resistors, both bleed devices were 15 mV into triode at code 63, and the search there ended 4 LSB low because the logic's input bridges stepped the sequencer twice on some clock edges. Both were mended in the circuit and the bridges, and the design notes give the causes. The margins they left are kept as the project's rows ``bleed_margin`` and ``search_error`` at the sign-off corners and here.

IREF tolerance
--------------

The search trims the core's current as a multiple of IREF, so an IREF off its 20 uA moves the code that the search finds and uses up trim range at one end. crossings/siblna_iref.toml runs the search and gain benches with IREF at 18 and 22 uA at the two crossings whose codes lie nearest the ends of the range, at ff, 1.71 V, 85 C with low R and C also at 20 uA, and at ss, 1.71 V, 85 C with low R and C, which needs the most current of all, at 18 uA. It simulates the four drawn cells from their extracted layouts with capacitance only, as the whole-circuit run does, so its gains do not see the wiring's resistance (the design review read the core's gain about 0.5 dB lower at OUT1 on its RC extraction, before the trim). The gain figures come from ``signoff run crossings/siblna_iref.toml`` (the second half of make crossings) on the drawing of commit 98132dd, which later commits keep; in that run the search bench ran past ngspice's 900 s at every crossing, on a machine that more than a dozen other runs shared, and its last line was SIGNOFF FAIL siblna_iref for that reason alone. The search figures come from ``signoff sim crossings/siblna_iref.toml search`` at the same six crossings, run afterwards on a quieter machine: it ran six crossings in parallel and then the three that had not finished, and at ff, 1.89 V, -30 C with high R and C and 22 uA ngspice ran past the 900 s that the bench then gave it in both (it now has 1740 s, and the crossing was not run again), so that crossing has no sweep reference, and its code comes from the gain bench's own trim. That miss stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1

   * - Crossing
     - IREF
     - Code found and sweep reference
     - Gain after trim, lowest to highest in band (dB)
   * - ff, 1.89 V, -30 C, high R and C
     - 18 uA
     - 5 and 5
     - 16.30 to 16.48
   * - ff, 1.89 V, -30 C, high R and C
     - 22 uA
     - 0 from the gain bench's trim; the search bench ran past 900 s, no reference
     - 16.14 to 16.31
   * - ff, 1.71 V, 85 C, low R and C
     - 18 uA
     - 35 and 35
     - 15.76 to 15.95
   * - ff, 1.71 V, 85 C, low R and C
     - 20 uA
     - 28 and 28
     - 15.78 to 15.94
   * - ff, 1.71 V, 85 C, low R and C
     - 22 uA
     - 23 and 23
     - 15.78 to 15.90
   * - ss, 1.71 V, 85 C, low R and C
     - 18 uA
     - 63 and 63
     - 15.86 to 16.04

The calibration absorbs IREF within 10% of 20 uA at these crossings, and no more at the low end: at ss, 1.71 V, 85 C with low R and C, 18 uA takes the search to code 63, the top of the range, so with IREF below 18 uA there the trim runs out of codes and the gain falls below what the top code gives (at code 19, before the trim, it reads 13.96 to 14.13 dB). The IREF tolerance is therefore 18 to 22 uA. At the high end, ff, 1.89 V, -30 C with high R and C and 22 uA lands at code 0 with its gain inside the window. The earlier run of this configuration, on the schematics and without the ss crossing, claimed 23 codes in hand at the top from ff, 1.71 V, 85 C; the ss crossing is the one that uses the top up.

At ff, 1.71 V, 85 C with low R and C and the nominal 20 uA the trim lands at code 28 with the gain at 15.78 to 15.94 dB, inside the project's own centred window (at least 15.5 dB). Before the follower was widened (400 um at L 0.18 um, which raised the buffer's gain by about 0.25 dB), that crossing read 15.48 to 15.58 dB at code 28 on a netlist with each device's fingers merged, under that window; the present drawing meets it there. The four crossings of the first table were not run again with the package, nor on the present drawing of rf_buffer, bias_dac and lna_core.

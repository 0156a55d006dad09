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

The search trims the core's current as a multiple of IREF, so an IREF off its 20 uA moves the code that the search finds and uses up trim range at one end. crossings/siblna_iref.toml runs the search and gain benches with IREF at 18 and 22 uA at the two crossings whose codes lie nearest the ends of the range. It was run on 2026-12-25 with ``signoff run crossings/siblna_iref.toml`` (the second half of make crossings) from commit 247af3c, on the schematics with the package, and its last line was ``SIGNOFF PASS siblna_iref``.

.. list-table::
   :header-rows: 1

   * - Crossing
     - IREF
     - Code found and sweep reference
     - Gain after trim, lowest to highest in band (dB)
   * - ff, 1.89 V, -30 C, high R and C
     - 18 uA
     - 6 and 6
     - 16.25 to 16.37
   * - ff, 1.89 V, -30 C, high R and C
     - 22 uA
     - 1 and 1
     - 16.15 to 16.26
   * - ff, 1.71 V, 85 C, low R and C
     - 18 uA
     - 40 and 40
     - 15.64 to 15.75
   * - ff, 1.71 V, 85 C, low R and C
     - 22 uA
     - 26 and 26
     - 15.64 to 15.72

The calibration absorbs IREF within 10% of 20 uA at both ends: the low end keeps one code in hand at 22 uA, and the high end 23 codes at 18 uA. The four crossings of the earlier run were not run again with the package.

Layout
------

The core (folder_q, folder_i, the interpolation ring and the four delay resistors) is drawn by one Magic script, ``layout/core.tcl``, which ``make layout`` runs to write ``build/layout/core.gds``.
The HBTs are the kit's npn13G2 cell from ``sg13g2_pr.gds``, read after ``gds readonly true``, and the MOS and rppd devices come from the kit's Magic generators.
Every wire is a straight rectangle placed by the script, without a router.
Device sizes and instance counts sit in tables at the top of the script, so a schematic change is an edit of one row.

.. figure:: layout.png

   The core, 689 um x 179 um, with the I folder above the ring band and the Q folder below it.
   Made by ``make layout`` and ``$PYTHON_EXE doc/layout_image.py``.

Floorplan
~~~~~~~~~

A band across the middle holds the resistors, and the I folder lies above it with the Q folder mirrored below.
Each folder is built outward from the band in the same order, so the two are mirror images about the ring:

.. list-table::
   :header-rows: 1

   * - Strip, from the band outward
     - Contents
   * - Inner base channel
     - M3 tracks VINP, tap, VINN
   * - Inner HBT row
     - bases toward the band, collectors outward
   * - Collector channel
     - OUTP and OUTN on M3, 2.8 um apart
   * - Outer HBT row
     - collectors toward the channel, bases outward
   * - Outer base channel
     - VINN, tap, VINP
   * - Tails
     - two rows of NU units under their quads, NBIAS between the rows, substrate ties either side
   * - Sources
     - one row of PU units in one n-well, with its n-well tie
   * - Tap buses
     - one M3 track for each ladder tap that the folder uses

Horizontal wires are on M3 and vertical ones on M2 inside a strip.
M4 straps cross the strips: each pair's emitter line goes out to its tail tracks, each tap track to its bus, and each folder output to its sources and to the band.
The band holds, from left to right, the four loads, the ring and the four delay resistors, each array with a dummy at each end.
Its Q and I buses and the phase tracks end at the right edge.

.. list-table::
   :header-rows: 1

   * - Ports
     - Where
     - Layer
   * - AVDD, VSS, PBIAS, NBIAS, VCM, VINP, VINN
     - vertical trunks at the left edge, labelled at their lower ends
     - M4
   * - TAP1 to TAP11, VREFP, VREFN
     - left ends of the tap buses, Q taps at the bottom and I taps at the top
     - M3
   * - QP, QN, IP, IN, QPD, QND, IPD, IND, PH1P to PH7N
     - right edge of the band
     - M3

Matching
~~~~~~~~

Every quad has eight instances a device, so each of its pairs occupies eight columns of the two HBT rows, with its two devices in a common centroid, ABBAABBA above and BAABBAAB below.
The quads of a folder sit in one row in threshold order, with the dummy quads (+-500 mV for Q, +-600 mV for I) at the ends, for example in Q (thresholds in mV):

    -500 (dummy), -300, -100, offset half, offset half, +100, +300, +500 (dummy)

The centre of the Q row holds the offset HBT XQC (Nx = 16), split into two halves of four columns, each with half of its 14 NU tail.
The Q matching load has left the schematic, so the two halves now abut.
The centre of the I row holds the quad at 0 mV, with the tail compensation HBTs XQK1 to its left and XQK2 to its right (Nx = 8 each, four columns).
These two are not interleaved, because their emitters differ.
The offset and compensation HBTs are sized so that each group is as wide as its tail.

The tails of a group are two rows of NU units just outside it (on the side away from the ring), in a checkerboard of its two tails (7 NU of 10u/2u each at present).
The PU sources of a folder form one row in the middle of the folder, with OUTP and OUTN units (10u/1u in two fingers) alternating.

The ring resistors are one array of the sixteen segments in ring order, with a dummy at each end.
Adjacent segments share a node at alternate ends, so every ring node is a short jumper.
The segments have equal width and pitch but different lengths (4.16 to 6.25 um), so each segment is drawn at its own length and centred on a common axis, with the same heads.
The dummies take the longest length, and all dummies in the band have both heads on VCM, so LVS drops them as shorted devices.
Splitting the segments into equal units was not done, because the head resistance of each unit would change the fitted ratios.

Results
~~~~~~~

``signoff run signoff/core.toml`` ended with SIGNOFF PASS:

.. list-table::
   :header-rows: 1

   * - Check
     - Result
   * - DRC, kit KLayout decks on one thread
     - clean (antenna and density rules not run)
   * - LVS, Magic extraction against ``cells/core.spice``
     - matched
   * - Area
     - 123,644 um^2 (689 um x 179 um)
   * - Wiring capacitance, all nets
     - 4.65 pF
   * - Planted fault (tests/faults/core_wrong_net.patch)
     - caught by LVS

The row on the core alone is the smaller of the peak Q and I folds, from a DC sweep of the extracted core over +-400 mV with the project's bias and ladder cells and 20 fF on every comparator input (``benches/core_fold.sp``):

.. list-table::
   :header-rows: 1

   * - Corner
     - Q peak
     - I peak
     - Limit
   * - tt
     - 106.1 mV
     - 104.4 mV
     - at least 60 mV
   * - slow_cold
     - 113.2 mV
     - 111.3 mV
     - at least 60 mV
   * - fast_hot
     - 90.7 mV
     - 89.3 mV
     - at least 60 mV

The schematic gives 105.4 mV and 103.7 mV at tt (``signoff sim signoff/core.toml core_fold --corner tt --schematic``).

The folder outputs carry the wiring that sets the fold delay:

.. list-table::
   :header-rows: 1

   * - Net
     - Wiring capacitance
   * - QP, QN
     - 244 fF, 252 fF (42 fF of it between the two)
   * - IP, IN
     - 276 fF, 277 fF (48 fF between the two)
   * - VINP, VINN
     - 386 fF, 389 fF

These are the sums of the coupling capacitors on each net in ``build/signoff/core/netlists/core.spice``.
About 50 fF of each output's share is to AVDD and 30 to 40 fF to PBIAS, most of it between the drain of each PU unit and its own source columns and gates.
Another 57 to 65 fF is to VSS.

Note that signoff's extracted netlist joins the parallel HBT instances of a device into one npn13g2 with nx = 8 (nx = 16 for XQC), and its HBTs carry no selft=0.
A mismatch run on the extracted core therefore draws one area error a device, not one an instance, and the self-heating network is active.

Noise by block
==============

The channel's ENC at tt is 9,340 e rms against the specification's 11,000 e
(``noise`` bench, schematic, tt). We split the output noise of that run by
block from ngspice's per-device noise summary (the bench deck with a summary
point count of 1 on its ``noise`` line), integrated from 1 kHz to 10 GHz and
grouped by instance. Shares add in power, so the electron column adds in
quadrature to the total.

.. list-table::
   :header-rows: 1

   * - Block
     - Share of output noise power
     - Equivalent noise charge (e rms)
   * - preamplifier
     - 62.3 %
     - 7,373
   * - detector source resistance (10 ohm, bench)
     - 14.2 %
     - 3,515
   * - main amplifier
     - 12.6 %
     - 3,312
   * - baseline restorer
     - 9.0 %
     - 2,810
   * - threshold stage
     - 1.8 %
     - 1,249
   * - bias
     - 0.1 %
     - 289
   * - monitor, comparator
     - under 0.1 %
     - under 100

In the preamplifier the input device gives 6,135 e (white and flicker), the
PMOS source 3,129 e and the output sink 2,206 e. The RC filters on the bias
gates work: the bias block and the mirrors' reference diodes are below 300 e.

Two terms are larger than the plan carried. The main amplifier's own devices
give about 3,300 e, where the plan counted 1,400 e of resistor noise. Its input
pair gives 1,200 e per side and its follower current sources 930 e per side.
The restorer's transconductor gives 1,490 e from each of its two NMOS devices,
because their current noise lands on the summing nodes at full gain. The
restorer's hold node was held by 1 F in this run, so the loop itself adds
nothing. These two terms set the margin at ff_hot and block the 8,000 e
stretch target.

Noise by block
==============

The ENC at 150 pF and 16 ns peaking is 9,801 e rms at tt, 9,040 e at ss_cold
and 11,144 e at ff_hot, against the specification's 11,000 e at every corner
(``noise`` bench, schematic, ``signoff run`` of this revision). ff_hot misses
by 1.3 % and stays on the pending list.

The ``noise`` bench writes ngspice's per-device noise summary, integrated from
1 kHz to 10 GHz, and ``scripts/noise_shares.py`` groups it by block instance
into the figures ``noise.noise_BLOCK_e``. Shares add in power, so each column
adds in quadrature to the ENC above it. The restorer's hold node is held by
1 F in this bench, so its loop adds nothing and only its devices count.

.. list-table:: ENC share by block (e rms)
   :header-rows: 1

   * - Block
     - tt
     - ss_cold
     - ff_hot
   * - preamplifier
     - 7,967
     - 7,323
     - 9,096
   * - detector source resistance (10 ohm, bench)
     - 3,859
     - 3,445
     - 4,356
   * - main amplifier
     - 3,769
     - 3,583
     - 4,294
   * - threshold stage
     - 1,717
     - 1,728
     - 1,792
   * - bias
     - 514
     - 376
     - 666
   * - baseline restorer
     - 482
     - 445
     - 562
   * - comparator, monitor, bench sources
     - under 210 each
     - under 210 each
     - under 210 each

In the preamplifier the input device gives about 6,100 e at tt (white and
flicker), the PMOS source 3,100 e and the output sink 2,200 e. The RC filters
on the bias gates work, since the bias block stays near 500 e.

Two terms are larger than the plan carried. The main amplifier's own devices
give about 3,800 e at tt where the plan counted 1,400 e of resistor noise. Its
input pair gives about 1,200 e per side and its follower current sources about
930 e per side. The threshold stage gives 1,700 to 1,800 e, mostly from its two
tail sources, whose current noise reaches cmpp and cmpn without degeneration.
The restorer's transconductor was 2,800 e at tt with NMOS mirrors and is now
480 e, with follower-driven resistors feeding the summing nodes.

Noise by block
==============

The ENC at 150 pF and 16 ns peaking is 9,216 e rms at tt, 8,533 e at ss_cold
and 10,519 e at ff_hot, against the specification's 11,000 e at every corner
(``noise`` bench, schematic, ``signoff run`` of this revision).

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
     - 7,268
     - 6,674
     - 8,354
   * - detector source resistance (10 ohm, bench)
     - 3,882
     - 3,418
     - 4,382
   * - main amplifier
     - 3,700
     - 3,627
     - 4,217
   * - threshold stage
     - 1,686
     - 1,750
     - 1,760
   * - baseline restorer
     - 473
     - 451
     - 552
   * - bias
     - 471
     - 328
     - 634
   * - comparator, monitor, bench sources
     - under 200 each
     - under 210 each
     - under 210 each

In the preamplifier at tt the input device gives 6,567 e (white and flicker),
the PMOS source 1,781 e with 1,694 e from its degeneration resistor, the output
sink 1,303 e with 794 e from its resistor, and the cascode 756 e. The RC
filters on the bias gates work, since the bias block stays near 500 e.

Two terms are larger than the plan carried. The main amplifier's own devices
give about 3,700 e at tt where the plan counted 1,400 e of resistor noise. Its
input pair gives about 1,200 e per side and its follower current sources about
930 e per side. The threshold stage gives 1,700 to 1,800 e, mostly from its two
tail sources, whose current noise reaches cmpp and cmpn without degeneration
and which have only about 0.18 V of headroom at ss_cold.

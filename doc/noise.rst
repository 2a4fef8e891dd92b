Noise by block
==============

The ENC at 150 pF, with the channel peaking at 16.75 ns at tt (its top lies
within 0.5 % of the peak from about 16.0 to 17.3 ns), is 9,126 e rms at tt,
9,140 e at ss_cold and 10,508 e at ff_hot, against the specification's
11,000 e at every corner (``noise`` bench, ``signoff run`` of this revision,
with the discriminator as its extracted layout and the other blocks as
schematics).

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
     - 7,221
     - 7,224
     - 8,356
   * - detector source resistance (10 ohm, bench)
     - 3,834
     - 3,755
     - 4,341
   * - main amplifier
     - 3,755
     - 3,856
     - 4,345
   * - threshold stage
     - 1,320
     - 1,387
     - 1,408
   * - baseline restorer
     - 473
     - 454
     - 566
   * - bias
     - 546
     - 441
     - 682
   * - comparator, monitor, bench sources
     - under 240 each
     - under 220 each
     - under 290 each

The split inside the preamplifier was read at tt on the first channel,
before its cascode became pfet_01v8_lvt, and was not read again: the input
device gave 6,567 e (white and flicker), the PMOS source 1,781 e with 1,694 e
from its degeneration resistor, the output sink 1,303 e with 794 e from its
resistor, and the cascode 756 e. The RC filters on the bias gates work, since
the bias block stays near 550 e.

Two terms are larger than the plan carried. The main amplifier's own devices
give about 3,700 e at tt where the plan counted 1,400 e of resistor noise. Its
input pair gives about 1,200 e per side and its follower current sources about
930 e per side. The threshold stage gives 1,300 to 1,400 e, mostly from its two
tail sources, whose current noise reaches cmpp and cmpn without degeneration.

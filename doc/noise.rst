Noise by block
==============

The ENC at 150 pF is 9,224 e rms at tt, 9,043 e at ss_cold and 10,643 e at
ff_hot, against the specification's 11,000 e at every corner (``noise``
bench of the sign-off run, ``make signoff`` on a clean clone of revision
f2867df, all leaves extracted). The specification gives the ENC at the
nominal 16 ns peaking, but with every leaf extracted the channel peaks at
17.95 ns at tt, 19.07 ns at ss_cold and 17.15 ns at ff_hot, and the ENC is
taken at that peaking. The shaper's time constants are not retuned yet
(``signoff/pending``). Every block is simulated from its capacitance-only
extraction, the preamplifier, shaper, bias and monitor with the fingers of
each device merged, and only the wires between blocks are estimates.

The ``noise`` bench writes ngspice's per-device noise summary, integrated from
1 kHz to 10 GHz, and ``scripts/noise_shares.py`` groups it by block instance
into the figures ``noise.noise_BLOCK_e``. Shares add in power, so each column
adds in quadrature to the ENC above it. The restorer's hold node is held by
1 F in this bench, so its loop adds nothing and only its devices count.

.. list-table:: ENC share by block (e rms), sign-off run
   :header-rows: 1

   * - Block
     - tt
     - ss_cold
     - ff_hot
   * - preamplifier
     - 7,409
     - 7,195
     - 8,601
   * - main amplifier
     - 3,847
     - 3,886
     - 4,496
   * - detector source resistance (10 ohm, bench)
     - 3,623
     - 3,548
     - 4,039
   * - threshold stage
     - 1,361
     - 1,409
     - 1,468
   * - baseline restorer
     - 491
     - 464
     - 593
   * - bias
     - 310
     - 252
     - 386
   * - comparator
     - 243
     - 219
     - 299
   * - monitor, bench sources
     - under 120 each
     - under 80 each
     - under 120 each
   * - ENC
     - 9,224
     - 9,043
     - 10,643

``scripts/noise_shares.py`` stops at the block, so the split inside the
preamplifier is no figure of the bench, and the merged extraction renames
every device. The noise summaries of the same run (``noise_summary.txt``)
still list each merged device. The largest terms, taken from them and
matched to the schematic by size and nodes, are these, each as that device's
own share of the ENC:

.. list-table:: Largest terms inside the preamplifier (e rms), sign-off run
   :header-rows: 1

   * - Device (merged extracted instance)
     - tt
     - ss_cold
     - ff_hot
   * - input device ``xmin``, nfet_01v8 4200/0.15 um (X1)
     - 6,694
     - 6,619
     - 7,572
   * - PMOS source ``xmsource``, pfet_01v8 972/0.5 um (X0)
     - 1,981
     - 1,704
     - 2,589
   * - its degeneration resistor ``xrssource``, 30 ohm (X160)
     - 1,870
     - 1,743
     - 2,261
   * - output sink ``xmsink``, nfet_01v8 54/1.5 um (X25)
     - 1,035
     - 889
     - 1,378
   * - its resistor ``xrssink``, 300 ohm (X631)
     - 624
     - 577
     - 770
   * - input cascode ``xmincas``, nfet_01v8_lvt 400/0.5 um (X16)
     - 606
     - 457
     - 1,008

At tt the input device splits into 5,553 e of channel noise and 3,548 e of
flicker noise. The input cascode adds almost only channel noise, and its
share is largest at ff_hot, where it still adds only about 50 e to the ENC
in quadrature. The RC filters on the bias gates
work, since the bias block stays near 300 e.

Two terms are larger than the plan carried. The main amplifier's own devices
give about 3,800 e at tt where the plan counted 1,400 e of resistor noise.
When it was last split, its input pair gave about 1,200 e per side and its
follower current sources about 930 e per side. The threshold stage gives 1,360
to 1,470 e, mostly from its two tail sources, whose current noise reaches
cmpp and cmpn without degeneration.

With the detector capacitance swept from 20 to 330 pF, the ENC grows by about
42 e per pF at tt (``enc_sweep`` data bench, ``doc/datasheet.rst``).

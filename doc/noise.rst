Noise by block
==============

The specification gives the ENC at 150 pF and the nominal 16 ns peaking as a
.noise estimate on the schematic. With every block on its schematic the
channel peaks at 16.25 ns at tt, and the ENC is 9,189 e rms at tt, 8,268 e
at ss_cold and 10,776 e at ff_hot, against 11,000 e at every corner
(``noise`` bench in ``signoff/gasdpet_schematic.toml``, ``.ci/run`` on a
clean clone of revision 303a59d). The same bench with every leaf extracted, in
``signoff/gasdpet.toml``, reads 8,522, 8,346 and 9,918 e, because the drawn
blocks' wiring slows the shaper to 17.95, 19.03 and 17.15 ns of peaking and
most of the ENC at 150 pF is series white noise (same run; the preamplifier,
shaper, bias and monitor are simulated with the fingers of each device
merged).

The ``noise`` bench writes ngspice's per-device noise summary, integrated from
1 kHz to 10 GHz, and ``scripts/noise_shares.py`` groups it by block instance
into the figures ``noise.noise_BLOCK_e``. Shares add in power, so each column
adds in quadrature to the ENC above it. The restorer's hold node is held by
1 F in this bench, so its loop adds nothing and only its devices count.

.. list-table:: ENC share by block (e rms), same run
   :header-rows: 1

   * - Block
     - tt, schematic
     - ss_cold, schematic
     - ff_hot, schematic
     - ff_hot, extracted
   * - preamplifier
     - 6,958
     - 6,164
     - 8,271
     - 7,698
   * - main amplifier
     - 4,234
     - 3,916
     - 5,028
     - 4,475
   * - detector source resistance (10 ohm, bench)
     - 3,936
     - 3,549
     - 4,383
     - 4,067
   * - threshold stage
     - 1,482
     - 1,451
     - 1,625
     - 1,427
   * - baseline restorer
     - 499
     - 447
     - 614
     - 586
   * - comparator
     - 283
     - 264
     - 326
     - 291
   * - bias
     - 257
     - 210
     - 308
     - 257
   * - monitor, bench sources
     - under 80 each
     - under 70 each
     - under 120 each
     - under 100 each
   * - ENC
     - 9,189
     - 8,268
     - 10,776
     - 9,918

On the schematic each device keeps its name, so the split inside the blocks
can be read from ``noise_summary.txt`` in the same run. The largest terms are
these, each as that device's own share of the ENC:

.. list-table:: Largest device terms on the schematic (e rms), same run
   :header-rows: 1

   * - Device
     - tt
     - ss_cold
     - ff_hot
   * - input device ``xmin``, nfet_01v8 8400/0.15 um, channel noise
     - 5,502
     - 4,804
     - 6,650
   * - the same, flicker noise
     - 2,582
     - 2,594
     - 2,430
   * - PMOS source ``xmsource``, pfet_01v8 1164/0.5 um
     - 1,965
     - 1,553
     - 2,583
   * - its degeneration resistor ``xrssource``, 25 ohm
     - 1,802
     - 1,547
     - 2,184
   * - main amplifier input pair, ``xmip`` and ``xmin`` each
     - 1,530
     - 1,420
     - 1,797
   * - main amplifier follower sources, ``xmsfi`` and ``xmsfr`` each
     - 1,225
     - 1,114
     - 1,460
   * - main amplifier followers, ``xmfi`` and ``xmfr`` each
     - 1,051
     - 937
     - 1,272
   * - main amplifier common-mode sinks, ``xmkcp`` and ``xmkcn`` each
     - 1,058
     - 1,041
     - 1,209
   * - preamplifier output sink ``xmsink``
     - 935
     - 737
     - 1,263
   * - threshold stage tails, ``xmtailp`` and ``xmtailn`` each
     - 800 and 748
     - 786 and 709
     - 867 and 809

The input device is wide for its flicker noise, which falls with its width
while its channel noise, near weak inversion, hangs on its current. Its
source's noise is set by the drop it is given (about 0.3 V between its
V_DSAT and its resistor), so more drop would cost the headroom that the
bias block's copy for the preamplifier leaves at ss_cold. The main amplifier's
own devices give about 5,000 e at ff_hot, of which the pair, the followers'
current sources and the common-mode sinks are the larger parts. The
threshold stage's tail sources reach cmpp and cmpn without degeneration, but
they have only about 0.19 V across them at ss_cold and 1.62 V, so a source
of lower transconductance does not fit there. The attempts on each of these
are in ``doc/failures/noise.rst``.

With the detector capacitance swept from 20 to 330 pF, the ENC grows by about
36 e per pF at tt (``enc_sweep`` data bench, ``doc/datasheet.rst``, every
leaf extracted).

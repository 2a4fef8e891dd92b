Crossings
=========

The sign-off corners pair slow transistors with slow passives, cold and at
1.62 V, and fast ones with fast passives, hot and at 1.98 V. The crossings
below take the combinations those corners leave out. ``make crossings`` runs
every bench except the two mismatch runs at them, through
``crossings/gasdpet_crossings.toml``, which adds the four corners to
``signoff/gasdpet.toml``. It is run once by hand, not in CI, and writes its
output to ``build/crossings.txt``.

.. list-table:: Crossing corners
   :header-rows: 1

   * - Corner
     - Transistors
     - Supply
     - Temperature
     - Resistors and MIM
   * - ss_res_low
     - ss
     - 1.62 V
     - 0 C
     - low
   * - ff_res_high
     - ff
     - 1.98 V
     - 70 C
     - high
   * - ss_hot
     - ss
     - 1.62 V
     - 70 C
     - high
   * - ff_low_hot
     - ff
     - 1.62 V
     - 70 C
     - low

The figures come from the last ``make crossings`` at the revision that
carries this file, with the discriminator (restorer, threshold stage and
comparator) as its extracted layout and the other blocks as schematics. The
oppoint bench also runs both supply ends and both temperature ends at each
crossing, and the worst of those four is given.

.. list-table:: Results at the crossings
   :header-rows: 1

   * - Figure
     - Limit
     - ss_res_low
     - ff_res_high
     - ss_hot
     - ff_low_hot
   * - function errors
     - 0
     - 0
     - 0
     - 0
     - 0
   * - powerup errors
     - 0
     - 0
     - 0
     - 0
     - 0
   * - ENC (e rms)
     - 11,000
     - 9,616
     - 9,195
     - 9,607
     - 10,360
   * - peaking time (ns)
     -
     - 15.07
     - 18.95
     - 19.55
     - 16.65
   * - G (mV/fC)
     -
     - 1.083
     - 1.314
     - 1.183
     - 1.046
   * - walk (ns)
     - 4.0
     - 2.87
     - 3.35
     - 3.69
     - 3.03
   * - baseline shift (fC)
     - 3
     - 0.06
     - 0.23
     - 0.14
     - 0.02
   * - preamplifier linearity (%)
     - 2
     - 0.15
     - 1.02
     - 0.13
     - 0.83
   * - preamplifier margin (deg)
     - 50
     - 96.8
     - 97.3
     - 95.0
     - 97.0
   * - replica loop margin (deg)
     - 50
     - 87.6
     - 87.7
     - 88.2
     - 88.2
   * - shaper differential margin (deg)
     - 50
     - 74.0
     - 76.3
     - 76.8
     - 73.5
   * - shaper common-mode margin (deg)
     - 50
     - 72.6
     - 60.2
     - 69.5
     - 75.6
   * - restorer decision width (mV)
     - 2
     - 0.54
     - 0.53
     - 0.37
     - 1.16
   * - headroom, worst of 1.62/1.98 V and 0/70 C (mV)
     - 50
     - 54.2
     - 77.6
     - 54.2
     - 75.1
   * - hysteresis (fC)
     -
     - 2.45
     - 2.65
     - 2.72
     - 1.34
   * - effective threshold at the 10 fC setting (fC)
     -
     - 11.7
     - 10.3
     - 11.2
     - 10.1

Every row holds at every crossing. The walk at ss_hot (3.69 ns) is the
closest to its limit, because slow transistors at 70 C with high resistors
and MIM stretch both the shaping and the comparator. The hysteresis at
ff_low_hot (1.34 fC) is the smallest; no row holds it.

Two earlier runs of the same target found the cases that the ``headroom``
row now keeps. The preamplifier's source kept 38 mV at ss_res_low, 70 C, and
the restorer's sense pair went 27 mV into triode at ff_res_high, 70 C,
1.62 V. Both were mended in the cells (``doc/failures/preamp.rst`` and
``doc/failures/discriminator.rst``), and both cases run in CI at every
process corner through the row's supply and temperature ends. The first of
those runs also took the function bench's 30 mismatch samples to each
crossing, on an earlier design: at ff_low_hot 5 of the 30 samples fired on a
5 fC pulse or twice on the 2 pC pulse (up to 3 errors in a sample). Those
are the misses that the function_mm row now holds at tt, after the threshold
scale and hysteresis were mended; the crossings were not run with mismatch
again. The mismatch samples are not part of this target.

Crossings
=========

The sign-off corners pair slow transistors with slow passives, cold and at
1.62 V, and fast ones with fast passives, hot and at 1.98 V. The crossings
below take the combinations those corners leave out. ``make crossings`` runs
every bench except the two mismatch runs and the model at them, through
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

The figures come from the last ``make crossings``, run at the revision that
adds this text (every leaf extracted, the preamplifier, shaper, bias and
monitor with their fingers merged). The oppoint bench also runs both supply
ends and both temperature ends at each crossing, and the worst of those four
is given. The mismatch samples are not part of this target.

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
     - 9,551
     - 9,257
     - 9,505
     - 10,471
   * - peaking time (ns)
     - 
     - 16.15
     - 20.25
     - 20.65
     - 17.95
   * - G (mV/fC)
     - 
     - 1.041
     - 1.286
     - 1.166
     - 1.022
   * - walk (ns)
     - 4.0
     - 3.05
     - 3.63
     - 3.75
     - 3.26
   * - baseline shift (fC)
     - 3
     - 0.22
     - 1.41
     - 1.84
     - 0.35
   * - preamplifier linearity (%)
     - 2
     - 0.44
     - 0.29
     - 0.15
     - 0.05
   * - preamplifier margin (deg)
     - 50
     - 92.4
     - 93.4
     - 92.3
     - 90.1
   * - preamplifier margin, input open (deg)
     - 
     - 19.4
     - 13.4
     - 13.9
     - 16.0
   * - replica loop margin (deg)
     - 50
     - 79.6
     - 81.1
     - 80.8
     - 80.6
   * - shaper differential margin (deg)
     - 50
     - 71.8
     - 74.4
     - 75.0
     - 71.5
   * - shaper common-mode margin (deg)
     - 50
     - 72.2
     - 61.6
     - 69.4
     - 74.8
   * - restorer decision width (mV)
     - 2
     - 0.54
     - 0.53
     - 0.37
     - 1.16
   * - headroom, worst of 1.62/1.98 V and 0/70 C (mV)
     - 50
     - 53.0
     - 78.4
     - 53.0
     - 78.4
   * - hysteresis (fC)
     - 
     - 2.54
     - 2.58
     - 2.66
     - 1.39
   * - effective threshold at the 10 fC setting (fC)
     - 
     - 12.2
     - 10.5
     - 11.3
     - 10.4
   * - supply step errors
     - 0
     - 0
     - 0
     - 0
     - 0
   * - supply step, shift of a 0.1 pC hit (ns)
     - 
     - 0.71
     - 0.56
     - 0.73
     - 0.49
   * - ripple at 1 MHz (fC)
     - 1
     - 0.19
     - 0.26
     - 0.28
     - 0.12
   * - ripple at 10 MHz (fC)
     - 2
     - **2.14**
     - 1.10
     - 1.60
     - 1.63
   * - supply dip errors
     - 0
     - 0
     - **6**
     - **2**
     - **6**

Two rows miss at the crossings. The ripple at 10 MHz reaches 2.14 fC at
ss_res_low, against 2 fC. Slow transistors and low MIM leave the input
cascode's gate filter a smaller share of the cascode's C_gd, so more of the
fold node's swing reaches the input device. The supply dip gives 2 to 6
errors, as it does at the sign-off corners: hits with VDD between the
detector's trip and 1.5 V. Both are listed in ``signoff/pending``. Every
other row holds. The walk at ss_hot (3.75 ns) is again the closest to its
limit, because slow transistors at 70 C with high resistors and MIM stretch
both the shaping and the comparator.

The preamplifier's margin with its input open, which no row holds, is now 13
to 19 degrees. The input cascode and the 2 pF output load that keeps the ENC
within its row took it from about 46 degrees (``doc/failures/preamp.rst``).

Earlier runs of the same target found the cases that the ``headroom`` row
now keeps. The preamplifier's source kept 38 mV at ss_res_low, 70 C, and
the restorer's sense pair went 27 mV into triode at ff_res_high, 70 C,
1.62 V. Both were mended in the cells (``doc/failures/preamp.rst`` and
``doc/failures/discriminator.rst``), and both cases run in CI at every
process corner through the row's supply and temperature ends. The first of
those runs also took the function bench's 30 mismatch samples to each
crossing, on an earlier design: at ff_low_hot 5 of the 30 samples fired on a
5 fC pulse or twice on the 2 pC pulse (up to 3 errors in a sample). Those
are the misses that the function_mm row now holds at tt, after the threshold
scale and hysteresis were mended; the crossings were not run with mismatch
again.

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
     - 8,820
     - 8,646
     - 8,807
     - 9,754
   * - ENC on the schematic (e rms)
     - 11,000
     - 9,446
     - 9,340
     - 9,371
     - 10,560
   * - peaking time (ns)
     - 
     - 16.25
     - 20.05
     - 20.65
     - 17.95
   * - G (mV/fC)
     - 
     - 1.073
     - 1.331
     - 1.203
     - 1.051
   * - walk (ns)
     - 4.0
     - 3.08
     - 3.64
     - 3.81
     - 3.21
   * - baseline shift (fC)
     - 3
     - 0.35
     - 1.65
     - 2.13
     - 0.45
   * - preamplifier linearity (%)
     - 2
     - 0.41
     - 0.34
     - 0.10
     - 0.07
   * - preamplifier margin (deg)
     - 50
     - 89.5
     - 91.3
     - 89.9
     - 87.6
   * - preamplifier margin, input open (deg)
     - 
     - 36.2
     - 31.0
     - 31.1
     - 34.0
   * - replica loop margin (deg)
     - 50
     - 77.8
     - 79.2
     - 79.2
     - 78.5
   * - shaper differential margin (deg)
     - 50
     - 69.4
     - 71.3
     - 72.3
     - 69.2
   * - shaper common-mode margin (deg)
     - 50
     - 71.6
     - 60.8
     - 68.8
     - 74.4
   * - restorer decision width (mV)
     - 2
     - 0.54
     - 0.53
     - 0.37
     - 1.16
   * - headroom, worst of 1.62/1.98 V and 0/70 C (mV)
     - 50
     - 52.9
     - 78.3
     - 52.9
     - 78.3
   * - hysteresis (fC)
     - 
     - 2.46
     - 2.56
     - 2.57
     - 1.34
   * - effective threshold at the 10 fC setting (fC)
     - 
     - 11.8
     - 10.2
     - 11.0
     - 10.1
   * - supply step errors
     - 0
     - 0
     - 0
     - 0
     - 0
   * - supply step, shift of a 0.1 pC hit (ns)
     - 
     - 0.73
     - 0.55
     - 0.69
     - 0.51
   * - ripple at 1 MHz (fC)
     - 1
     - 0.19
     - 0.25
     - 0.26
     - 0.11
   * - ripple at 10 MHz (fC)
     - 2
     - 1.88
     - 0.87
     - 1.29
     - 1.39
   * - supply dip errors
     - 0
     - 0
     - **7**
     - **2**
     - **6**

One row misses at the crossings. The supply dip gives 2 to 7 errors, as it
does at the sign-off corners: hits with VDD between the detector's trip and
1.5 V, one hit with no pulse during the fast fall at ff_res_high and
ff_low_hot, and at ff_res_high and ss_hot one or two pulses missed 5 to 6 us
after the dip to 1.0 V, where the first hit comes 7.4 us after the return at
ff_res_high. The supply_dip row is listed in ``signoff/pending``. The
supply_dip bench run by hand on the schematic at ff_res_high misses the pulse
5.4 us after the return both with the present cells and with the cells as
they were before the ENC was mended, so the late recovery is not new. Against the last record, ff_res_high gives one error more (7,
against 6) and the sign-off corner ff_hot one fewer (5, against 6). Every
other row holds. The walk at ss_hot (3.81 ns) is again the closest to its
limit, because slow transistors at 70 C with high resistors and MIM stretch
both the shaping and the comparator.

The ripple at 10 MHz at ss_res_low, which read 2.14 fC against 2 fC in the
last record, is now 1.88 fC. The input cascode's gate filter grew from 20 to
30 pF against the larger drain sensitivity of the wider input device, and
slow transistors with low MIM had left that filter the smallest share of the
cascode's C_gd. The ENC row is stated on the schematic, and the second ENC
row of the table is the noise bench on the schematics at the crossings
(``signoff sim crossings/gasdpet_crossings.toml noise --schematic``, same
revision), whose worst case, ff_low_hot, peaks at 16.45 ns.

The preamplifier's margin with its input open, which no row holds, is 31 to
36 degrees. The input cascode took it from about 46 degrees, and the
preamplifier's output load, now 3.2 pF, sets it (``doc/failures/preamp.rst``).

Skewed corners
--------------

The supply detector's trip sets an NMOS against a PMOS, so ``make skewed``
runs the function, powerup and supply_dip benches at the kit's fs and sf
corners, with typical resistors and MIM, through the same configuration.
It is run once by hand and writes ``build/skewed.txt``. The figures are from
its run at the revision that adds this text (every leaf extracted).

.. list-table:: Results at the skewed corners
   :header-rows: 1

   * - Corner
     - Supply, temperature
     - function errors
     - powerup errors
     - V_b less VOCM, settled (mV)
     - supply dip
   * - fs_typ
     - 1.8 V, 27 C
     - **3**
     - **3**
     - -871
     - no trip found
   * - fs_cold
     - 1.62 V, 0 C
     - **3**
     - **3**
     - -787
     - no trip found
   * - fs_hot
     - 1.98 V, 70 C
     - **3**
     - **3**
     - -950
     - no release found
   * - sf_cold
     - 1.62 V, 0 C
     - 0
     - **1**
     - -153
     - no trip found
   * - sf_hot
     - 1.62 V, 70 C
     - 0
     - 0
     - -155
     - no trip found

At fs the detector reads every rated supply as low. It holds HIT low and
keeps the restorer's hold node near 0 V, so V_b settles 0.8 to 0.95 V below
VOCM and every one of the three pulses of each sequence is missed. At sf the
channel works, but the detector never trips during the supply_dip bench's
slow fall to 0.6 V, so the bench finds no trip and reports no figure. At
sf_cold the supply-only power-up gives one hit before the restorer has
settled. The same bench on the schematic at sf_cold gives that hit with the
cells as they were before the ENC was mended as well. A detector whose trip
does not follow the transistors is not built, and the item stands in
``signoff/pending``.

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

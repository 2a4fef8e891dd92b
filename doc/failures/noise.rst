ENC design failures
===================

Each entry is a failure met while sizing the channel for its ENC, with its
cause and the fix now in the cells. The figures come from the ``noise`` bench
run with every block on its schematic (``signoff/gasdpet_schematic.toml``, or
``signoff sim signoff/gasdpet.toml noise --schematic``), at ff_hot unless
named, and the other rows' figures from the same benches on the schematic.

ENC held only on the extracted channel
  The ``noise`` bench ran only in ``signoff/gasdpet.toml``, where every block
  is extracted. The extraction's wiring slows the shaper (17.15 ns of peaking
  at ff_hot against 15.65 ns on the schematic), and since most of the ENC at
  150 pF is series white noise the extracted channel read about 900 e lower.
  On the schematic, which the specification names, the ENC was 11,535 e at
  ff_hot (9,896 e at tt with 16.25 ns of peaking). A second configuration now
  runs the bench on the schematics and holds the row there.

Main amplifier alone
  A stronger input pair (1.5 and 2 times the current), wider followers (160
  and 240 um) and larger C_2 and R_2, with C_2 retuned for 16.15 to 16.25 ns
  at tt, brought the ENC to 11,160 to 11,400 e. The best cases damp the
  amplifier's loop (the fitted Q of its closed-loop pole pair falls from 0.9
  to about 0.6), which lowers the noise that reaches the comparator for the
  same peaking. They also slow the shaper's own step response to 6.6 to
  7.3 ns at ss_cold on the schematic, beyond what the shaper's drawn row
  (at most 7.3 ns, about 9 % above the schematic) leaves room for, and the
  wider followers' lower source voltage took the tail's saturation margin to
  17 to 32 mV at ff_hot, 1.62 V and 70 C.

A stronger main amplifier pair and the model's fall
  With the preamplifier's changes below, a pair and tail at 1.5 times their
  current (folding sources to 51 units) and C_2 at 7.2 um square gave
  10,643 e, and every row held on the extracted channel except one of the
  model's: the model's HIT fell up to 1.20 ns off the transistors' at ff_hot
  (limit 1 ns). The model's 2 pC pulse approaches the baseline more slowly
  than the transistors' (from 20 to 10 mV in 0.82 ns against 0.29 ns), so one
  release delay cannot serve 0.1 and 2 pC. With the pair as it was and
  C_2 kept at 7.2 um the error was 0.52 ns, and 51 folding units against the
  stronger pair only brought it to 1.04 ns. The pair is as it was, and C_2 is
  5.6 um square, which gives the peaking back the 0.2 ns that the slower
  preamplifier adds.

Threshold stage tails
  The tails leave only 0.19 V across them at ss_cold with 1.62 V and 0 C, so
  a longer tail with twice the saturation voltage (8/8 um) cut their noise
  from 834 to 639 e each but left no saturation margin. A four times wider
  input pair gives them 45 mV more, but its drain capacitance on cmpp and cmpn
  slowed the output pole, so the peaking went to 17.15 ns at tt and G fell
  from 1.13 to 0.99 mV/fC at ff_hot. The stage is unchanged. Its tails give
  about 1,200 e of the ENC in quadrature.

Preamplifier input device length
  At L = 0.18 and 0.25 um the ENC rose to 11,721 and 11,847 e. The kit's
  flicker noise did not fall with the longer gate, and the faster loop
  shortened the peaking.

Preamplifier source degeneration
  At 45 ohm rather than 30 (with every copy's resistor scaled) the ENC fell
  by 128 e, but the larger drop on the reference lowered ib_pa, and the bias
  block's copy for the preamplifier kept only 34 mV of saturation margin at
  ss_cold, 1.62 V and 0 C, against 95 mV. The drop is as it was.

Ripple at 10 MHz with a busier input
  The wider input device and its larger current raise the ripple that
  reaches IN through the input device's drain. With the stronger main
  amplifier pair of the entry above and the input cascode's gate filter as it
  was (20 pF), the ``psrr`` bench read 1.95 fC at 10 MHz at ff_hot, against
  2 fC, and 0.99 fC at the ss_res_low crossing, against 0.80 fC before. At
  30 pF the filter held 1.74 fC at ff_hot (1.73 fC before). With its old
  109 kohm the 30 pF filter settled in 3 us, and the comparator input swung
  1.1 V at ff_hot after the supply passed 1.62 V, against 0.39 V before. With
  27 kohm it settles in 0.8 us and the swing is 0.44 V. With the pair as it was
  the schematic reads 1.67 fC at ff_hot, and every leaf extracted 1.54 fC at
  ff_hot and 1.88 fC at ss_res_low (``doc/crossings.rst``).

Fix
  The input device is twice as wide (8400 um) for half its flicker noise,
  the source carries 388 units (3.7 mA, 3.4 mA in the input device at tt) with its
  degeneration and the replica scaled, and the output load is 3.2 pF so the
  preamplifier's input time constant stays inside its row. The input
  cascode's gate filter is 30 pF with 27 kohm, and C_2 is 5.6 um square.
  On the schematic the ENC is 9,189, 8,268 and 10,776 e at tt, ss_cold and
  ff_hot, with 16.25 ns of peaking at tt. The channel's power at tt rises
  from 10.09 to 11.26 mW.

Supply dip on the schematic
  Every change above, each on its own, turned the schematic's supply dip at
  ff_hot from 2 errors into 4: a hit with no pulse at 1.36 V during the
  1 V/us fall, which counts as a hit below 1.5 V as well. The final circuit
  gives 4 there too. The extracted channel already gave this hit before, and
  reads 5 errors at ff_hot now against 6 before.

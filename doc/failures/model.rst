Model failures
==============

Each entry is a failure met while building the channel model, its bench and
its long records, with its cause and the fix. The figures come from
``signoff sim signoff/gasdpet.toml model`` at the corner named, with the
discriminator extracted, unless an entry says otherwise.

HIT falling late
  The model's HIT fell 5.5 to 16.4 ns after the transistors' in the walk
  sequence (``fall_err_ns`` 16.44, 16.00 and 15.02 ns at tt, ss_cold and
  ff_hot), 6 ns late even at 0.1 pC, where nothing clips. Its shaper was
  four real poles fitted to the leading edges only. On the channel deck's 50
  fC response at tt the transistors' pulse crosses zero at 36.3 ns and
  undershoots by 3.1 mV (4.8 % of its peak) at 42.7 ns, while the model's
  was still at 13.8 mV at 35 ns and never undershot. The undershoot scales
  with charge up to 0.5 pC and recovers within about 15 ns, far faster than
  the restorer's 0.027 mV/ns, so it is neither the restorer nor a pole-zero
  residual of the 36 ns preamplifier decay. A complex pole pair with a Q
  near 0.77 gives it. Four real poles with a subtracted slow residual,
  fitted outside the bench to the whole 50 fC pulse, left 0.5 to 2.4 mV rms,
  against 0.3 to 0.4 mV for one real pole, the pair and the output pole. The
  shaper is now the input pole, the pair and the output pole, fitted to both
  edges of the 50 fC pulse and to its voltage over 100 ns. That brought the
  falls within 2.2 ns up to 1 pC, but HIT still fell 7.6 ns early at 2 pC at
  tt and 13.9 ns early at ss_cold (Icarus on copies of the earlier run
  folders, refitted), because the transistors recover from the clip later
  than a tanh followed by a linear pole (at tt the 2 pC response crosses
  zero at 43.3 ns against the model's 36.1 ns). Three recoveries were tried
  in scratch fits on the saved tt and ss_cold responses. A clamp on the
  pair's state, so that it winds up, gained about 2 ns. A charge-conserving
  limit on the current, after the pair or ahead of it, moved the top but not
  the late, slow part of the fall. An output pole that slows with the
  output's swing, TAU_OUT_NS (1 + (v / SLOW_V)^2), matched the 2 pC fall at
  tt within 0.6 ns rms and is now in the model, with SLOW_V fitted to the 2
  pC fall between 70 and 3 % of its top. Making the slowing follow an
  envelope of the output with 5 to 20 ns of memory helped ss_cold and hurt
  tt, so it was not taken. ``fall_err_ns`` is now 1.41, 4.98 and 1.44 ns,
  and ``walk_err_ns`` 0.082, 0.037 and 0.071 ns (0.103, 0.045 and 0.024
  before). The ss_cold figure comes from its 2 pC pulse, whose fall the
  overload fit leaves 2.2 ns rms off. Below 2 pC the model now falls between
  2.2 ns early and 0.6 ns late, which is mostly the comparator's release
  (see doc/model.rst). In ``make trains`` the hit fractions at tt rose from
  92.0, 86.7, 74.7 and 57.4 % to 94.0, 89.9, 82.3 and 67.4 % at 1, 2, 5 and
  10 MHz.

Comparator late in the channel
  The first comparator bench rested at -20 mV of drive (-22.3 mV at the
  comparator input). The model's hits then came 0.2 to 0.37 ns late at tt and
  ss_cold (walk_err_ns 0.295 and 0.370) and 0.05 ns early at ff_hot, although
  the fit on the bench's steps left 0.04 ns rms. Feeding the channel's own
  v(cmpp,cmpn) into the fitted comparator left it 0.22 to 0.29 ns late, so the
  shaper part was not the cause. Four suspects were cleared on saved tt and
  ss_cold runs. A saturating first stage and two unequal poles converged to
  the same prediction. The channel's bias block in place of the bench's ideal
  10 uA moved the step delays by under 0.03 ns. A 0.05 ns maximum step in the
  channel's transient moved its hit times by under 0.06 ns. With the
  threshold stage and the 10 fF hit wire on the comparator bench, the fitted
  comparator came out early rather than late. The cause was the rest level.
  In the channel the comparator input rests at -15 mV at the walk threshold,
  and its internal nodes recover faster from there than from -22 mV, which
  two linear poles cannot express. With the bench at a -15 mV drive the same
  check came within 0.07 ns. The bench now takes the rest from the channel
  deck of the same corner and sets its drive so that the comparator input
  idles there. walk_err_ns is now 0.103, 0.045 and 0.024 ns at tt, ss_cold and
  ff_hot.

Node shift taken as the hysteresis
  The fit took HYST_V as the shift of v(cmpp,cmpn) between the comparator's
  low and high states on the comparator bench at 50 mV of drive, 4.70 mV at
  tt. The model's static hysteresis is HYST_V itself, 3.7 fC at tt, while the
  scale bench gives 1.95 fC on the transistors. The comparator's own trip
  point moves against that shift with its state, so the transistors release
  sooner than the shift suggests. A slow
  ramp of the drive on the comparator bench read 3.4 mV at tt (a hand run that
  was not kept), so the comparator alone behind its ideal sources does not
  give the channel's figure either. Whether the threshold stage's load on the
  comparator input, which that bench leaves out, accounts for the rest was not
  checked. ``hysteresis.sp`` now sweeps the channel's threshold setting slowly
  down and back up, and HYST_V is SLOPE_V_V times the difference between the
  settings at which HIT falls and rises. It is 2.52, 3.25 and 2.18 mV at tt,
  ss_cold and ff_hot, or 1.99, 2.58 and 1.90 fC against the scale bench's
  1.95, 2.56 and 1.83 fC. A first sweep at about 4 mV/us read 2.70 mV at
  tt, so the sweep runs at 2 mV/us. walk_err_ns stayed at 0.103, 0.045 and 0.024 ns, because HYST_V
  acts only once HIT is high. In the walk sequence at tt HIT now falls 0.9 to
  1.1 ns sooner than with the node shift. It still falls 5.5 to 16.4 ns later
  than on the transistors (``fall_err_ns`` 16.44, 16.00 and 15.02 ns), which
  comes from the shaper's tail and is not fixed by this. The trains' hit
  fractions at tt rose from 91.7, 86.5, 74.3 and 56.8 % to 92.0, 86.7, 74.7
  and 57.4 % at 1, 2, 5 and 10 MHz (``make trains``). The width is now right,
  but the sweep also showed that the model's static trip point lies about
  2.5 mV above the transistors' (COMP_TRIP_V comes from the step delays). Its
  static release point at tt therefore moved from -4.61 mV, 0.34 mV above the
  transistors' -4.95 mV, to -2.44 mV. Matching both the width and the release
  point would need a static trip that the step delays do not give. With the
  trip held at the static -2.43 mV, a fit of the two poles and the fixed
  delay on the tt run's comparator steps left 0.55 ns rms, against 0.024 ns
  (a hand fit, not kept).

Planted faults that failed no row
  The shaper's feedback capacitors at 12 by 12 um (R_2 C_2 four times too
  long) moved G to 0.878 mV/fC but left walk at 3.486 ns and blr_shift at
  0.354 fC at tt. The comparator's tail copy at half its width left walk at
  3.173 ns at tt. Neither failed a row, so neither is a fault entry. The
  preamplifier's current source at half its fingers moves G and the peaking
  time and fails enc (11,845 e at ff_hot), and it is the model's fault now.

Baseline shift taken from the shaper output
  The trains first gave the shaper output just before each signal pulse as
  the baseline shift, and got 81.5 fC at 5 MHz. That level holds the tails of
  the earlier pulses of a Poisson train, while its median stayed at zero. The
  shift is now the restorer's correction against its value at rest, and the
  level is printed beside it as a median.

Dark counts not settled on
  The trains started the dark counts and the signal pulses together, so the
  restorer never settled on the dark counts alone. The dark counts now start
  5 us ahead of the first signal pulse.

Computed delays rejected by Verilator
  ``records.sv`` waits for each Poisson arrival with ``#(next - $realtime)``.
  Verilator treats a delay it cannot prove non-zero as a ZERODLY warning,
  which stops the build. The waits are inside a ``lint_off ZERODLY`` block,
  as the model's own step is, because every arrival lies strictly ahead.

Restorer given as a slew
  The first model stepped V_b by the hold node's measured slew, so its
  steered current and hold capacitor did not appear. ``correction.sp`` now
  also records the current into the hold node, and the fit derives the
  capacitance from current and slew: 5.38 pF at tt, 5.93 pF at ss_cold and
  4.84 pF at ff_hot, as the MIM corners expect.

Bad charge silencing the model
  A strike with charge_pc = NaN left the detector pulse's state NaN, so the
  shaper and the comparator stayed NaN and the channel never hit again, with
  no message, in both simulators. A negative charge gave a late 10 ns hit.
  The strike handler took any real. It now drops a charge that is not within
  0 to 1000 pC with ``$error``, written as a range check that a NaN fails
  both ways. Verilator stops at the first ``$error`` unless the run is given
  ``+verilator+error+limit``, while Icarus goes on, so every Verilator run of
  ``scripts/model_simulators.py`` now carries a high limit. In exchange a
  ``$error`` in the output now fails a model run in either simulator unless
  the caller expects it. ``tests/test_model_input.py`` strikes NaN, infinity
  and -1 pC and then 0.5 pC. On the model before the fix it saw no error and
  no hit for the 0.5 pC strike in either simulator. Icarus 13.0 cannot fold
  ``$bitstoreal`` into a parameter ("Unable to evaluate real parameter"), so
  the testbench makes the NaN and the infinity at run time.

Two short hits for a large pulse
  100 pC in the standard shape gave two short hits in the model, against one
  hit of 0.87 us on the transistors at tt. The model had no preamplifier of
  its own. The whole pulse went through the linear chain (127 V at the
  comparator before the clip), the tanh cut its top and its 5 % undershoot
  alike, and the ringing crossed the threshold a second time. On the
  transistors the preamplifier output pins at 1.14 V above its reference,
  the input node drops by 0.6 V (90 pC on the detector's 150 pF), and Rf
  drains it for the best part of a microsecond, during which the shaper
  output sits flat at 1.27 V. The model now has a preamplifier that saturates
  (PA_SAT_PC, PA_TAU_NS, PA_DRAIN_NS), fitted to the input node's recovery
  at 10 and 100 pC. At tt the fit gives 3.88 pC, 59.1 ns and 864 ns, and
  the flat current of 66 uA brings the shaper's plateau to 1.29 V. The
  drain comes out at about half of Rf times 150 pF (1.8 us) and is left
  free. HIT's width at tt is 118.6 and 885.6 ns against the transistors'
  120.3 and 874.8 ns. The clip and the slowing pole were left as they were.
  A harder clip (CLIP_V of 1.6 to 2.0 V) moved the 10 and 100 pC falls by up
  to 3.4 ns in a scratch replica and was not needed.

Fall times quantised by the deck's step
  The transistors' HIT fall times in the walk sequence ended in .518 or
  .519 ns at every charge. The walk run allowed 1 ns steps, and HIT falls on
  the slow tail of the pulse, where the simulator takes them, so the
  measure interpolated across a whole step. The same deck with 0.1 ns steps
  moved the falls by -0.08 to +0.58 ns and the hit times by under 0.05 ns.
  Holding the walk run at 0.1 ns made ``channel.sp`` take 5.5 minutes at
  tt and 19 minutes at ss_cold once the preamplifier was extracted. The
  walk run is back at 1 ns, and ``grid.inc`` places breakpoints 0.1 ns apart
  from 25 to 75 ns after each walk pulse. At tt that gave the falls of the
  0.1 ns run within 0.03 ns, and the whole deck took 86 s.

HIT released early on slow tails
  The model's HIT fell up to 2.0 ns early at tt (0.1 pC, Icarus on a saved
  tt run, refitted). Two causes were found. The release threshold was
  COMP_TRIP_V - HYST_V, about 2.5 mV above the channel's static release
  point, because COMP_TRIP_V comes from the step delays. It is now
  COMP_RELEASE_V, the static release point itself, which moved the falls
  0.1 to 0.6 ns later. Against the 0.1 ns deck the model still fell 1.1 ns
  early at 0.1 and 0.2 pC. The rest is the comparator's own release. At 0.1 pC the model's
  comparator input crosses the release point within about 0.2 ns of the
  transistors' (their node shift taken off), but the transistors' HIT
  falls about 3 ns later and the model's 2.2 ns later. Near its release
  point on a slow tail the comparator is slower than its step delays. A
  separate release delay COMP_RELEASE_NS, the lag between the model's own
  release decisions and the transistors' falls in the walk sequence,
  brings ``fall_err_ns`` to 0.50 ns at tt. Note that it is fitted on the
  same five falls that ``fall_err_ns`` judges, so the figure shows half the
  spread of the lags rather than an independent check. The delay was first
  the mean lag. At ss_cold the transistors' 2 pC fall came 118 ns after
  the model's release decision (see below), the mean became 21.6 ns, and
  every other fall went 18 ns late.
  The median then left 1.16 ns at ff_hot, where the lags spread over 1.9 ns.
  The fit now leaves out lags more than 3 ns from their median and takes the
  midpoint of the rest, which gives 0.50, 0.95 and 0.15 ns (2 pC left out)
  at tt, ff_hot and ss_cold.

Channel changed under the bench
  A tt run failed in ``hysteresis.sp`` with "Too many parameters for
  subcircuit type gasdpet_blr", and the next could not extract gasdpet_blr
  ("the port low has no label"). The restorer and the comparator were given
  a supply_low port by their owners while the bench ran, so its first decks
  and its last one saw different netlists. The fits above were developed on
  a saved copy of the first run's netlist with the channel as committed, and
  the figures in doc/model.rst come from clean reruns.

Late second hump at ss_cold
  With the preamplifier and the other blocks extracted (the tree as it stood
  during the ss_cold run), the transistors' shaper output at ss_cold carries
  a second, slow hump about 3 % of the peak high, 80 ns after the pulse,
  which decays with about 50 ns. The 50 fC response shows it too small to
  matter to the shape fit. It lifts the comparator input back over the
  threshold, so the transistors hit twice at 0.5 and 1 pC
  (``transistor_extra_hits`` 2), keep HIT high for 168 ns at 2 pC and for
  333 ns at 10 pC. The model has no such tail. At ss_cold it gives
  ``fall_err_ns`` 92 ns (2 pC only, the other falls within 0.15 ns) and
  ``width_err_pct`` 39 % (10 pC, 202 against 333 ns). The hump looks like
  a pole-zero residual of the preamplifier's slow decay, but a residual of
  the fitted PA_TAU_NS (107 ns) would need half the feedback charge to reach
  the shaper and would decay twice as slowly, so it was not modelled. It is
  a fault of the channel at ss_cold rather than of the model, and is
  reported to the preamplifier's owner.

Bench timed out at ss_cold
  With the preamplifier extracted, ``channel.sp`` took 19 minutes at ss_cold
  with the walk run held at 0.1 ns throughout, and the bench passed its
  30 minutes in ``hysteresis.sp``. The fine step is now confined to the
  falls by ``grid.inc`` (see doc/model.rst). The ss_cold figures come from
  that run's folder with ``hysteresis.sp`` completed by hand on the same
  netlist and the fit and the model runs of ``run.py`` run on it.

Recovered convergence taken as a failure
  At ff_hot ``correction.sp`` printed "Warning: Dynamic gmin stepping
  failed", after which true gmin stepping converged and the sweep finished.
  The bench's error pattern matched any line ending in "failed" and failed
  the run. Lines that ngspice marks as warnings are now left out of the
  check.

Fall growing with charge at ss_cold
  With every block extracted and the preamplifier's feedback resistor
  mended, the bench gave ``fall_err_ns`` 0.50, 1.93 and 1.01 ns at tt,
  ss_cold and ff_hot, and ``width_err_pct`` 13.3 at ss_cold. At ss_cold the
  model's HIT fell 0.7 ns late at 0.1 pC, 1.9 ns late at 1 pC and 1.9 ns
  early at 2 pC. The comparator's release was not the cause. On the
  transistors, the lag from the comparator input (node shift taken off)
  crossing the static release point to HIT's fall stayed within 0.3 ns over
  the five charges at each corner (3.0 to 3.1 ns at tt, 3.6 to 3.9 ns at
  ss_cold, 2.5 to 2.7 ns at ff_hot). The model's comparator input was wrong
  instead. The output pole's slowing, fitted with SLOW_V = 0.47 V at ss_cold,
  stretched the pole fourfold at 1 pC, which cut the 1 pC peak to 907 mV
  against 1026 mV and held its fall back. The amplifier's output
  (``sense``, already in ``response.txt``) shows that the pole from outp/outn
  to the comparator slows only from 2.6 ns to about 4.3 ns at 1.2 V. The
  flat top and the late fall of the 2 pC pulse belong to the amplifier, whose
  output clips at 1.40 V and then falls at about 50 mV/ns at ss_cold,
  whatever the pole pair asks of it. Four fits were tried on copies of the
  saved run folders. (1) TAU_OUT_NS from ``sense`` to the comparator input,
  CLIP_V from the top of ``sense``, and SLOW_V from the 2 pC fall left
  SLOW_V at 0.31 V and the 2 pC peak at 971 mV against 1323 mV, so a clip
  alone cannot give that fall. (2) A falling slew limit after the clip, with
  CLIP_V and SLEW_V_NS fitted to the whole 2 pC ``sense`` (43 to 75 mV rms),
  gave ``fall_err_ns`` 1.02, 0.41 and 0.74 ns. (3) The same two fitted to the
  fall times of ``sense`` put the 1 pC crossing 1.2 to 1.5 ns early.
  (4) CLIP_V from the top of ``sense``, then SLEW_V_NS and SLOW_V together
  from the comparator input's 2 pC fall down to 1 % of its top, gave 0.49,
  0.43 and 0.51 ns. That fit is now in the model. Its slews (68, 49 and
  77 mV/ns) lie within 3 % of those of fit (2), so the slew is a property of
  the amplifier and not a free knob.

Width short after 10 pC at ss_cold
  The fits above left the 10 pC width at ss_cold 15.6 % short (157 against
  186 ns), while tt and ff_hot stayed within 6 %. The input node empties at
  about 140 ns in the model and on the transistors alike. The transistors'
  comparator input then holds up and falls over about 40 ns, while the
  model's fell within 10 ns, because the current into its shaper stopped as
  soon as the preamplifier left saturation. PA_RECOVER_NS now lets that
  current die away with its own time constant. It is fitted to the final fall
  of the comparator input after the 10 and 100 pC pulses (at 30 to 5 % of
  each top), and gave 5.2, 12.4 and 4.6 ns at tt, ss_cold and ff_hot.
  ``width_err_pct`` became 4.3, 2.6 and 1.3 on the saved folders. This fit
  uses the same large-pulse run that ``width_err_pct`` judges, so the width is
  no longer an independent check. Its residual is 5 to 11 ns rms, and the
  model's plateau at ss_cold still sits at 890 mV against the transistors'
  665 mV, which was not explained. A real run of the bench at all three
  corners on the same netlist gave the same
  figures as the saved folders: ``walk_err_ns`` 0.040, 0.076 and 0.121,
  ``fall_err_ns`` 0.49, 0.43 and 0.51, ``width_err_pct`` 4.3, 2.6 and 1.3, and
  no extra hits. The walk error at ff_hot rose from 0.073 ns, because the 1 pC
  hit now comes 0.12 ns late.

Comparator chattering between its two trip points
  With the release fitted to its own, longer delay, the logic bench failed 124
  checks in Icarus (CI run): the model's comparator switched more than four
  times within its delay on pulses near the threshold, and lost hits. The
  hysteresis followed the delayed output, so an input between the release
  and the trip points toggled the decision every time the output caught up,
  and a trip decided soon after a release could be scheduled before it. The
  hysteresis now follows the decision itself, and a trip that lands before a
  pending release cancels it, so the output never falls. The logic bench
  passes again, and the pulses of the model bench hit and fall as before.

Channel model
=============

``model/gasdpet_channel.sv`` is a real-number SystemVerilog model of one
channel, for chip-level simulations that cannot afford the transistors. It
steps the detector pulse, the shaper, the baseline restorer, the threshold
stage and the comparator as difference equations on a fixed 0.1 ns grid, and
it turns a charge event into a HIT edge at the time the channel would give it.
The same source runs unchanged in Icarus (13.0) and Verilator (5.046).

Its parameters sit in ``model/gasdpet_channel_params.svh``, which
``scripts/fit_model.py`` writes from block simulations at one corner. The
committed file holds the tt fit. The model bench (``model``) refits the
parameters at every corner in CI and compares the model's hit times with the
transistors'.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 16 12 72

   * - Port
     - Type
     - Function
   * - ``strike``
     - logic in
     - a rising edge is one detector pulse that starts at that instant
   * - ``charge_pc``
     - real in
     - charge of the pulse in pC, read at the rising edge of ``strike``
   * - ``threshold_v``
     - real in
     - threshold setting VTH - VTHREF in V, as on the channel's pins
   * - ``trim``
     - logic [4:0] in
     - threshold trim, offset binary, 16 is none, 0.5 fC a step
   * - ``mask``
     - logic in
     - holds HIT low while set
   * - ``hit``
     - logic out
     - the HIT output as seen after the hd buffer (50 % crossing)

An unknown ``mask`` or ``trim`` gives an unknown ``hit``, so a register that
comes out of reset unknown shows up in a simulation. The walk bench sets
10 fC equivalent as ``threshold_v = 10 x GAIN_MV_FC x 1e-3 / SLOPE_V_V``, and
the model bench and the long records do the same. Adding
``REST_V / SLOPE_V_V`` puts the threshold exactly 10 fC above the baseline.
The include path must contain ``model/`` (``-Imodel``).

Equations
---------

Every stage is a first-order section on the grid, y[n] = a y[n-1] + (1 - a) x[n]
with a = exp(-STEP_NS / tau), so that the model reads like the block diagram
and needs no solver.

Detector pulse
  Each strike adds Q (exp(-t/3 ns) - exp(-t/0.3 ns)) / 2.7 ns, the standard
  pulse, starting DELAY_NS after the strike. Strikes are kept with their own
  arrival times, so a pulse that lands between grid points starts where it
  should.

Shaper
  The current passes the input pole (TAU_IN_NS, the detector capacitance
  against the preamplifier's input impedance), the CR (TAU_DIFF_NS, what is
  left of the preamplifier's integration and the shaper's differentiation
  after pole-zero cancellation) and the first RC (TAU_INT_NS). The result is
  scaled so that the unclipped peak of the whole chain is GAIN_MV_FC times the
  charge, then
  clipped by CLIP_V tanh(v / CLIP_V), which stands for the amplifier's swing
  at outp/outn. The output resistors' pole (TAU_OUT_NS) comes last, as R_o C_o
  does in the cell. The peaking time is a result of these four time
  constants, not a parameter.

Restorer
  The hold voltage V_b moves up by BLR_UP_UA x STEP_NS / BLR_HOLD_PF each step
  while the shaper output (ahead of R_o) is at or below zero, and down by
  BLR_DOWN_UA x STEP_NS / BLR_HOLD_PF while it is above. It is clamped to
  BLR_LOW_V and BLR_HIGH_V about its rest value, where the transconductor
  runs out of range. The correction BLR_GAIN x V_b (G_mb R_2) is added to
  the shaper output. This is a sign servo, so the baseline settles where the
  output is positive half of the time, as on the transistors.

Threshold
  The threshold at the comparator is SLOPE_V_V x threshold_v - REST_V, plus
  (trim - 16) x 0.5 fC x GAIN_MV_FC. REST_V holds every static offset of the
  channel at rest (threshold stage, restorer, the comparator's hysteresis
  current in R_o).

Comparator
  The overdrive (shaper output minus threshold, minus COMP_TRIP_V, plus HYST_V
  while HIT is high) passes two poles of COMP_TAU_NS each. HIT changes
  COMP_DELAY_NS after the second pole crosses zero, with the crossing
  interpolated between grid points. HIT therefore releases HYST_V below the
  level at which it trips, and HYST_V is the channel's static hysteresis in
  terms of the comparator input at rest. Two poles with a fixed delay give the
  familiar fall of delay with overdrive. On the comparator bench at tt the
  extracted comparator takes 9.4 ns at 2 mV and 1.2 ns at 500 mV, and the
  fit follows its eight steps within 0.024 ns rms.

Parameters
----------

The values are the committed tt fit. The model bench prints the measured
figures behind them (``model.gain_mv_fc``, ``model.blr_up_ua`` and so on).

.. list-table::
   :header-rows: 1
   :widths: 20 14 66

   * - Parameter
     - tt
     - Fitted from
   * - GAIN_MV_FC
     - 1.268 mV/fC
     - ``channel.sp``: peak of v(cmpp,cmpn) for a 50 fC standard pulse, as G is defined
   * - TAU_IN_NS, TAU_DIFF_NS, TAU_INT_NS
     - 4.12 ns each
     - ``channel.sp``: leading edge of the 50 fC and 2 pC responses, fitted in time at fixed levels (0.029 ns rms)
   * - TAU_OUT_NS
     - 4.18 ns
     - as above
   * - DELAY_NS
     - 1.31 ns
     - as above (transit delay of the chain)
   * - CLIP_V
     - 1.69 V
     - ``channel.sp``: clipped top of the 2 pC response (1.47 V)
   * - SLOPE_V_V, REST_V
     - 0.1295, -2.37 mV
     - ``channel.sp``: rest of v(cmpp,cmpn) at two settings (0.1 and 0.2 V)
   * - HYST_V
     - 2.52 mV
     - ``hysteresis.sp``: SLOPE_V_V times the difference between the settings at which HIT falls and rises in a slow sweep
   * - COMP_TAU_NS, COMP_DELAY_NS, COMP_TRIP_V
     - 0.740 ns, 0.706 ns, +0.09 mV
     - ``comparator.sp``: hit times for steps of 2 to 500 mV from the channel's rest (0.024 ns rms)
   * - BLR_UP_UA, BLR_DOWN_UA
     - 0.548 uA, 0.575 uA
     - ``correction.sp``: current into the hold node within 0.2 V of rest, either sign
   * - BLR_HOLD_PF
     - 5.38 pF
     - the steered currents over the slews of ``restorer.sp`` (101.5 and 107.2 mV/us)
   * - BLR_GAIN, BLR_LOW_V, BLR_HIGH_V
     - 0.262, -0.90 V, +0.48 V
     - ``correction.sp``: shaper output against the hold voltage, and where its slope halves

The decks are in ``benches/model/``. ``channel.sp``, ``correction.sp`` and
``hysteresis.sp`` run the whole channel (``cells/gasdpet_channel.spice`` with
its loads), ``restorer.sp`` and ``comparator.sp`` the block alone with its
real load
(the comparator drives an hd buf_2 from 8.8 kohm res_high_po input
resistors). The discriminator is extracted in all of them, as it is in the
sign-off configuration.

The comparator bench rests where the channel's comparator input rests at the
walk threshold (-15.1 mV at tt, measured by ``channel.sp`` just before the
first pulse) and steps up from there. This matters more than one would
expect. Resting at -22 mV, as a first version of the bench did, made every
step about 0.25 ns slower than the same comparator in the channel, so the
model's hits came 0.2 to 0.37 ns late at tt and ss_cold. The comparator's
internal nodes recover more slowly from a deeper rest, which two linear
poles cannot follow, so we fit the comparator at the rest it will see.

The hysteresis is taken from the channel, not from the comparator bench. The
comparator steers its hysteresis current out of the input resistors, which
shifts v(cmpp,cmpn) by 4.70 mV at tt between its two states
(``model.node_shift_mv``). Its own trip point moves against that shift with
its state, so HIT releases only about 2.5 mV below where it trips. ``hysteresis.sp``
sweeps the threshold setting with no pulses, so that the comparator input at
rest runs from -9 to +6 mV and back at about 2 mV/us, and reads the settings
at which HIT rises and falls. Their difference times SLOPE_V_V is HYST_V,
printed as ``model.hysteresis_mv``. The sweep's rate matters. At tt a sweep
twice as fast read 2.70 mV and one half as fast 2.50 mV, against 2.52 mV.

.. list-table:: Static hysteresis, ``hysteresis.sp`` against the scale bench
   :header-rows: 1

   * - Corner
     - HYST_V
     - In charge
     - Scale bench
     - Node shift
   * - tt
     - 2.52 mV
     - 1.99 fC
     - 1.95 fC
     - 4.70 mV
   * - ss_cold
     - 3.25 mV
     - 2.58 fC
     - 2.56 fC
     - 4.72 mV
   * - ff_hot
     - 2.18 mV
     - 1.90 fC
     - 1.83 fC
     - 4.52 mV

The charge divides HYST_V by the corner's G. The scale bench's figures are
those of the datasheet (``hysteresis_fc`` of ``benches/scale.sp``), which
sweeps the whole channel's threshold more slowly and converts with the local
slope. It was not rerun here.

The sweep also gives the static trip point, as the comparator input at rest
where HIT rises (``model.static_trip_mv``): -2.43, -2.16 and -2.71 mV at tt,
ss_cold and ff_hot. COMP_TRIP_V sits about 2.5 mV higher (+0.09 mV at tt),
because it is fitted to the step delays and not to the static trip. With the
trip held at the static level, a hand fit on the tt run's comparator steps
left 0.55 ns rms against 0.024 ns, so the step delays keep it. A signal that
creeps up to the threshold therefore trips the transistors about 2 fC earlier
than the model, and the model's release point is as much too high. Detector
pulses cross the threshold far faster, and the walk error covers them.

Parameters for another corner
-----------------------------

The model bench writes the fit of every corner it runs. For example::

    signoff sim signoff/gasdpet.toml model --corner ss_cold

leaves ``build/signoff/gasdpet.sim.model/spec/model/ss_cold/model/gasdpet_channel_params.svh``.
Put that folder first on the include path to simulate the chip at ss_cold. The
committed tt file is regenerated from a tt run of the bench with::

    python3 scripts/fit_model.py build/signoff/gasdpet.sim.model/spec/model/tt model/gasdpet_channel_params.svh --corner tt

and its first line records that command. Note that every run of the bench
clears the run folders of all corners, so a fit must be copied out before the
next run.

Agreement with the transistors
------------------------------

The model bench runs the walk bench's sequence on both: the threshold at
10 fC equivalent from the measured G and slope, then 0.1, 0.2, 0.5, 1 and 2 pC
one microsecond apart. The hit time is taken from the pulse start to the hd
buffer's 50 % crossing. The transistor run is the whole channel with the
discriminator extracted and the other blocks as schematics. Its figure
``walk_err_ns`` is the worst difference over the five charges and both
simulators, against the specification's 0.5 ns (row model_walk).

These come from ``signoff sim signoff/gasdpet.toml model --corner
tt,ss_cold,ff_hot -j 2``. The run folders are
``build/signoff/gasdpet.sim.model/spec/model/CORNER/``, each with its
``hit_times.csv``.

.. list-table:: Hit times in ns, model against transistors
   :header-rows: 1

   * - Charge
     - tt transistors
     - tt model
     - ss_cold transistors
     - ss_cold model
     - ff_hot transistors
     - ff_hot model
   * - 0.1 pC
     - 7.816
     - 7.786
     - 8.561
     - 8.558
     - 7.432
     - 7.408
   * - 0.2 pC
     - 6.874
     - 6.771
     - 7.498
     - 7.453
     - 6.460
     - 6.456
   * - 0.5 pC
     - 5.800
     - 5.785
     - 6.418
     - 6.381
     - 5.533
     - 5.532
   * - 1 pC
     - 5.234
     - 5.214
     - 5.761
     - 5.761
     - 4.996
     - 4.996
   * - 2 pC
     - 4.759
     - 4.747
     - 5.296
     - 5.256
     - 4.556
     - 4.561
   * - walk
     - 3.057
     - 3.039
     - 3.265
     - 3.302
     - 2.876
     - 2.847
   * - walk_err_ns
     - 0.103
     -
     - 0.045
     -
     - 0.024
     -

Icarus and Verilator give the same hit times to the printed 1 ps at every
corner. The worst error is at 0.2 pC at tt, where the model is 0.10 ns early.
The hit times did not move when HYST_V was taken from the sweep, because
HYST_V acts only once HIT is high.

The bench also reads when HIT falls again after each pulse, writes
``fall_times.csv`` beside ``hit_times.csv`` and prints the worst difference as
``fall_err_ns``. No row judges it.

.. list-table:: HIT fall times in ns from the pulse start, model against transistors
   :header-rows: 1

   * - Charge
     - tt transistors
     - tt model
     - ss_cold transistors
     - ss_cold model
     - ff_hot transistors
     - ff_hot model
   * - 0.1 pC
     - 36.02
     - 42.12
     - 40.02
     - 45.70
     - 34.02
     - 39.56
   * - 0.2 pC
     - 37.52
     - 46.54
     - 41.52
     - 50.47
     - 35.52
     - 43.70
   * - 0.5 pC
     - 38.47
     - 52.02
     - 42.52
     - 56.39
     - 36.52
     - 48.84
   * - 1 pC
     - 39.52
     - 55.96
     - 44.64
     - 60.64
     - 37.52
     - 52.54
   * - 2 pC
     - 45.64
     - 59.75
     - 54.99
     - 64.74
     - 41.47
     - 56.11
   * - fall_err_ns
     - 16.44
     -
     - 16.00
     -
     - 15.02
     -

The model's HIT falls 5.5 to 16.4 ns late. The cause is the tail of the
shaper, which the fit leaves to the poles of the leading edge, and not the
hysteresis. With the node shift as HYST_V (4.70 mV) the model's HIT fell a
further 0.9 to 1.1 ns later at tt (the same sequence in Icarus with the
previous tt parameters). The transistors' fall times lie on a shallow tail
and are good to about 0.5 ns: two runs of the same deck differed by that
much at 0.2 pC.

The bench takes about 3.0 CPU minutes a corner (9.0 for the three corners),
nearly all of it in ngspice. The sweep adds about 0.6 of them.

A planted fault checks that the model sees the blocks.
``tests/faults/preamp_source_half.patch`` draws the preamplifier's current
source with half its fingers. On a patched copy at tt the model bench gave
G = 1.159 mV/fC (1.268 clean) and a peaking time of 17.4 ns (16.8 clean), and
the model still followed the transistors (``walk_err_ns`` 0.058). The row it
fails is enc: 10,096 e at tt and 11,845 e at ff_hot on the patched copy
(``signoff sim ... noise``), against 11,000 e.

Long records
------------

Two make targets run the model with the committed tt parameters in both
simulators, through ``scripts/model_records.py`` and
``benches/model/records.sv``. Both draw their events from one seeded
xorshift generator (seed 7), so the simulators see the same pulses.

``make trains`` runs Poisson trains of 1 pC pulses at 1, 2 and 5 MHz, and at
10 MHz beyond the rating, 1000 pulses each, over 0.1 pC dark counts at
1 MHz. The dark counts run alone for 5 us first, so the restorer settles on
them. The shift is the restorer's correction when a signal pulse arrives,
against its value with no pulses, in fC equivalent. The level is the shaper
output just before the pulse, which also holds the tails of earlier pulses.
Its median stays at zero, because the restorer is a median servo. A pulse
counts as hit when HIT rises within 30 ns of it, so a pulse that lands while
HIT is still high from the one before is lost.

.. list-table:: Poisson trains, model, tt parameters (``make trains``)
   :header-rows: 1

   * - Rate
     - Pulses
     - Hit
     - Mean shift
     - Worst shift
     - Median level
   * - 1 MHz
     - 1007
     - 92.0 %
     - -0.12 fC
     - -2.5 fC
     - 0.000 fC
   * - 2 MHz
     - 1020
     - 86.7 %
     - -0.25 fC
     - -3.0 fC
     - 0.000 fC
   * - 5 MHz
     - 990
     - 74.7 %
     - -0.72 fC
     - -7.7 fC
     - 0.000 fC
   * - 10 MHz
     - 1008
     - 57.4 %
     - -2.6 fC
     - -11.5 fC
     - 0.000 fC

Both simulators gave the same rows. The hit fraction falls with rate because
of pile-up. HIT stays high for 51 ns after a lone 1 pC pulse in the model at
tt, against 34 ns on the transistors (the model bench's fall and hit times),
so the model loses more pulses to pile-up than the channel would. With the
node shift as HYST_V the hit fractions were 91.7, 86.5, 74.3 and 56.8 %. The
worst shift comes from bursts of a Poisson train, during which the output is
positive for more than half the time and the restorer walks the baseline
down. These are model figures for Poisson trains. The specification's baseline shift (row blr_shift)
is judged on the transistors with a periodic train, in the rate bench.

``make histograms`` strikes 1000 isolated pulses, 400 ns apart, with charges
drawn log-uniformly from 0.1 to 2 pC, and plots the hit times into
``doc/model/walk_histogram.png``. The hit times run from 4.749 to 7.780 ns
(3.03 ns of walk, median 5.91 ns) in both simulators.

.. image:: model/walk_histogram.png
   :alt: Histogram of hit times from 4.7 to 7.8 ns, and hit time against charge

Speed
-----

Measured by ``scripts/model_records.py`` as simulated time over the CPU time
of the simulator run (build excluded), on one core:

.. list-table::
   :header-rows: 1

   * - Simulator
     - Trains
     - Histograms
   * - Icarus 13.0
     - 15.2 to 16.3 us per CPU second
     - 15.8 us per CPU second
   * - Verilator 5.046
     - 569 to 600 us per CPU second
     - 603 us per CPU second

The trains and the histograms ran at the same time, on one core each. The
figures move between runs on the shared machine, and an earlier run of the
trains gave Verilator 355 to 571 us per CPU second. A 1 ms record costs
about a minute in Icarus and 2 to 3 s in Verilator. Most of it is the fixed
0.1 ns step, which the comparator's sub-nanosecond poles need.

What was not run
----------------

The model bench ran at the three sign-off corners only, not at the
crossings. The trains and histograms ran with the tt parameters only. The
planted fault's model figures come from the model bench at tt on a patched
copy. Its enc figures come from the noise bench at tt and ff_hot, not ss_cold.
The scale bench was not rerun for the hysteresis comparison, and the
comparator bench's own static hysteresis is not measured by the model bench.
The model's late HIT fall, which comes from the shaper's tail, is reported
but not fixed. Mismatch is not modelled, and the model has no noise. The
comparator is fitted at the rest it sees at the walk threshold, so at a much
higher threshold setting, where it rests deeper, the model's hits may come
early. That case was not run.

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

Most stages are first-order sections on the grid, y[n] = a y[n-1] + (1 - a) x[n]
with a = exp(-STEP_NS / tau), so that the model reads like the block diagram
and needs no solver. The shaper's pole pair is one complex pole on the grid,
z[n] = p z[n-1] + x[n], kept as two reals.

Detector pulse
  Each strike adds Q (exp(-t/3 ns) - exp(-t/0.3 ns)) / 2.7 ns, the standard
  pulse, starting DELAY_NS after the strike. Strikes are kept with their own
  arrival times, so a pulse that lands between grid points starts where it
  should.

Shaper
  The current passes the input pole (TAU_IN_NS) and a complex pole pair of
  natural frequency 1/PAIR_TAU_NS and quality factor PAIR_Q. The pair's pole
  per step is p = exp(-STEP_NS / (2 PAIR_Q PAIR_TAU_NS)) exp(i w STEP_NS),
  with w = sqrt(1 - 1/(4 PAIR_Q^2)) / PAIR_TAU_NS, and its output is the
  imaginary part of the state, scaled for unit gain at DC. A Q above 0.5 gives
  the pulse the fast fall and the small undershoot that the transistors show.
  The result is scaled so that the unclipped peak of the whole chain is
  GAIN_MV_FC times the charge, then clipped by CLIP_V tanh(v / CLIP_V), which
  stands for the amplifier's swing at outp/outn. The output resistors' pole
  comes last, as R_o C_o does in the cell. Its time constant is
  TAU_OUT_NS (1 + (v / SLOW_V)^2) at an output of v, so that a large pulse
  falls late, as it does on the transistors. At tt it stays within 3 % of
  TAU_OUT_NS below 0.1 V. The peaking time is a result of the time
  constants and the pair, not a parameter.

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
   * - TAU_IN_NS, TAU_OUT_NS
     - 3.27 ns, 3.24 ns
     - ``channel.sp``: both edges of the 50 fC response and the leading edge of the 2 pC one, in time at fixed levels (0.050 ns rms), with the voltage error over the whole 50 fC pulse (0.37 mV rms against a 63.4 mV peak)
   * - PAIR_TAU_NS, PAIR_Q
     - 5.12 ns, 0.765
     - as above
   * - DELAY_NS
     - 1.10 ns
     - as above (transit delay of the chain)
   * - CLIP_V, SLOW_V
     - 3.48 V, 0.613 V
     - ``channel.sp``: clipped top of the 2 pC response (1.47 V), and the times at which its fall crosses 70 to 3 % of that top (0.54 ns rms)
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

The shape fit cannot tell TAU_IN_NS from TAU_OUT_NS. It takes the clip out
while it fits the edges, and linear sections commute, so the two stay near
their common start and come out within 1 % of each other at every corner.
Which of them sits after the clip matters only for large pulses, where
CLIP_V and SLOW_V are fitted on top of it.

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
tt,ss_cold,ff_hot -j 3``. The run folders are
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
     - 7.824
     - 8.561
     - 8.583
     - 7.432
     - 7.482
   * - 0.2 pC
     - 6.874
     - 6.792
     - 7.498
     - 7.472
     - 6.460
     - 6.531
   * - 0.5 pC
     - 5.800
     - 5.784
     - 6.418
     - 6.393
     - 5.533
     - 5.602
   * - 1 pC
     - 5.234
     - 5.199
     - 5.761
     - 5.769
     - 4.996
     - 5.063
   * - 2 pC
     - 4.759
     - 4.720
     - 5.296
     - 5.259
     - 4.556
     - 4.622
   * - walk
     - 3.057
     - 3.104
     - 3.265
     - 3.324
     - 2.876
     - 2.860
   * - walk_err_ns
     - 0.082
     -
     - 0.037
     -
     - 0.071
     -

The whole ``signoff run signoff/gasdpet.toml`` in CI on revision ac765a0 gave
the same hit times at every corner. Icarus and Verilator give the same hit
times to the printed 1 ps at every corner. The worst error is at 0.2 pC at tt, where the model is 0.082 ns early.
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
     - 34.61
     - 40.02
     - 37.84
     - 34.02
     - 32.57
   * - 0.2 pC
     - 37.52
     - 36.29
     - 41.52
     - 39.50
     - 35.52
     - 34.31
   * - 0.5 pC
     - 38.47
     - 38.00
     - 42.52
     - 41.27
     - 36.52
     - 35.98
   * - 1 pC
     - 39.52
     - 40.12
     - 44.64
     - 44.02
     - 37.52
     - 37.47
   * - 2 pC
     - 45.64
     - 44.99
     - 54.99
     - 50.01
     - 41.47
     - 41.02
   * - fall_err_ns
     - 1.41
     -
     - 4.98
     -
     - 1.44
     -

Up to 1 pC the model's HIT falls between 2.2 ns early and 0.6 ns late, and
early in all but one case. Most of that is the comparator's release, not the
shaper. On the transistors HIT falls 1.9 to 3.8 ns after the comparator input
falls back through -2.4 mV, about its static trip point, while the model
releases a fixed delay after its two poles cross, and its release point lies
about 2.5 mV high (see the static trip above). At 2 pC the transistors' output
recovers from the clip more slowly than the model at ss_cold, where the
overload fit leaves 2.2 ns rms on the 2 pC fall against 0.54 ns at tt and 0.47 ns
at ff_hot, and HIT falls 5.0 ns early there. The transistors' fall times
lie on a shallow tail and are good to about 0.5 ns. Two runs of the same deck
differed by that much at 0.2 pC.

The bench takes about 3.0 CPU minutes a corner (8.9 for the three corners,
3.1 minutes of wall time on three cores), nearly all of it in ngspice. The
fit takes about 20 CPU seconds of it, most of them in the overload fit,
which steps the output pole sample by sample.

A planted fault checks that the model sees the blocks.
``tests/faults/preamp_source_half.patch`` draws the preamplifier's current
source with half its fingers. On a patched copy at tt the model bench gave G =
1.159 mV/fC (1.268 clean) and a peaking time of 17.4 ns (16.8 clean), and the
model still followed the transistors (``walk_err_ns`` 0.058). These figures
come from the model before the pole pair, and the patched copy was not rerun
with it. The row it fails is enc: 10,096 e at tt and 11,845 e at ff_hot on the
patched copy (``signoff sim ... noise``), against 11,000 e.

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
     - 94.0 %
     - -0.06 fC
     - -1.3 fC
     - 0.000 fC
   * - 2 MHz
     - 1020
     - 89.9 %
     - -0.11 fC
     - -1.4 fC
     - 0.000 fC
   * - 5 MHz
     - 990
     - 82.3 %
     - -0.29 fC
     - -3.8 fC
     - 0.000 fC
   * - 10 MHz
     - 1008
     - 67.4 %
     - -0.74 fC
     - -5.2 fC
     - 0.000 fC

Both simulators gave the same rows. The hit fraction falls with rate because
of pile-up. HIT stays high for 34.9 ns after a lone 1 pC pulse in the model at
tt, against 34.3 ns on the transistors (the model bench's fall and hit times).
Before the shaper had its pole pair, HIT stayed high for 51 ns and the hit
fractions were 92.0, 86.7, 74.7 and 57.4 %, with mean shifts of -0.12, -0.25,
-0.72 and -2.6 fC, so the mean shifts are smaller now as well. With the node
shift as HYST_V the hit fractions had been 91.7, 86.5, 74.3 and 56.8 %. The
worst shift comes from bursts of a Poisson train, during which the output is
positive for more than half the time and the restorer walks the baseline down.
These are model figures for Poisson trains. The specification's baseline shift
(row blr_shift) is judged on the transistors with a periodic train, in the
rate bench.

``make histograms`` strikes 1000 isolated pulses, 400 ns apart, with charges
drawn log-uniformly from 0.1 to 2 pC, and plots the hit times into
``doc/model/walk_histogram.png``. The hit times run from 4.723 to 7.818 ns
(3.10 ns of walk, median 5.91 ns) in both simulators.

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
     - 14.3 to 14.8 us per CPU second
     - 14.5 us per CPU second
   * - Verilator 5.046
     - 540 to 615 us per CPU second
     - 598 us per CPU second

The trains and the histograms ran at the same time, on one core each, with the
model that has the pole pair and the slowing output pole. The figures move
between runs on the shared machine. The model before the pole pair gave Icarus
15.2 to 16.3 and Verilator 569 to 603 us per CPU second, and an earlier run of
its trains gave Verilator 355 to 571 us per CPU second. A 1 ms record costs
about a minute in Icarus and 2 to 3 s in Verilator. Most of it is the fixed
0.1 ns step, which the comparator's sub-nanosecond poles need.

What was not run
----------------

The model bench ran at the three sign-off corners only, not at the crossings.
The trains and histograms ran with the tt parameters only. The planted fault's
model figures come from the model bench at tt on a patched copy. Its enc
figures come from the noise bench at tt and ff_hot, not ss_cold. The scale
bench was not rerun for the hysteresis comparison, and the comparator bench's
own static hysteresis is not measured by the model bench. The model's HIT
still falls up to 2.2 ns early below 2 pC and 5.0 ns early at 2 pC at ss_cold.
A separate release delay for the comparator was not tried. The planted fault
was not rerun with the pole pair. Mismatch is not modelled, and the model has
no noise. The comparator is fitted at the rest it sees at the walk threshold,
so at a much higher threshold setting, where it rests deeper, the model's hits
may come early. That case was not run.

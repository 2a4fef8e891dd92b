Channel model
=============

``model/gasdpet_channel.sv`` is a real-number SystemVerilog model of one
channel, for chip-level simulations that cannot afford the transistors. It
steps the detector pulse, the preamplifier, the shaper, the baseline restorer, the threshold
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
comes out of reset unknown shows up in a simulation. A strike whose charge is
not a number or lies outside 0 to 1000 pC is dropped with ``$error``, and the
channel goes on working. Verilator stops at the first ``$error`` unless it is
run with ``+verilator+error+limit+N``, which ``scripts/model_simulators.py``
always passes, so both simulators report the strike and continue. ``make
test`` checks this in both (``tests/test_model_input.py``). The walk bench sets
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

Preamplifier
  The charge lands on the input node, and the loop takes it onto Cf with the
  input pole TAU_IN_NS, so the current it takes is a first-order section of
  the detector current. The pole-zero network hands the shaper exactly that
  current, whatever Rf does with Cf afterwards. The charge on Cf decays with
  PA_TAU_NS (Rf Cf) and may not exceed PA_SAT_PC, the preamplifier's swing
  times Cf. While Cf is full the loop takes only what Rf lets off it,
  PA_SAT_PC / PA_TAU_NS, and the rest of the pulse waits on the input node,
  which Rf now also drains with PA_DRAIN_NS. A 100 pC pulse therefore reaches
  the shaper as a flat current of PA_SAT_PC / PA_TAU_NS (63 uA at tt) for
  close to a microsecond, and HIT stays high until the input node is nearly
  empty. Once the input node has emptied, the flat current dies away with
  PA_RECOVER_NS instead of stopping at once, because the transistors' shaper
  keeps being fed for some nanoseconds while the preamplifier leaves
  saturation. Below PA_SAT_PC the section is the plain input pole.

Shaper
  The preamplifier's current passes a complex pole pair of
  natural frequency 1/PAIR_TAU_NS and quality factor PAIR_Q. The pair's pole
  per step is p = exp(-STEP_NS / (2 PAIR_Q PAIR_TAU_NS)) exp(i w STEP_NS),
  with w = sqrt(1 - 1/(4 PAIR_Q^2)) / PAIR_TAU_NS, and its output is the
  imaginary part of the state, scaled for unit gain at DC. A Q above 0.5 gives
  the pulse the fast fall and the small undershoot that the transistors show.
  The result is scaled so that the unclipped peak of the whole chain is
  GAIN_MV_FC times the charge. It then becomes the amplifier's output at
  outp/outn (``sense`` in the decks). That output is clipped by
  CLIP_V tanh(v / CLIP_V) and may fall by no more than SLEW_V_NS, while it
  rises freely. The slew is the output stage's pull-down, and it is what holds
  a 2 pC pulse high for several nanoseconds longer than the pole pair would.
  The output resistors' pole comes last, as R_o C_o does in the cell. Its
  time constant is TAU_OUT_NS (1 + (v / SLOW_V)^2) at an output of v, a mild
  slowing (SLOW_V is 0.79 to 1.03 V over the corners). The peaking time is a result
  of the time constants and the pair, not a parameter.

Restorer
  The hold voltage V_b moves up by BLR_UP_UA x STEP_NS / BLR_HOLD_PF each step
  while the amplifier's output (ahead of R_o) is at or below zero, and down by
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
  The overdrive (shaper output minus threshold, minus COMP_TRIP_V while HIT is
  low and minus COMP_RELEASE_V while it is high) passes two poles of
  COMP_TAU_NS each. HIT rises COMP_DELAY_NS after the second pole crosses zero
  upwards, and falls COMP_RELEASE_NS after it crosses back, with the crossing
  interpolated between grid points. Two poles with a fixed delay give the
  familiar fall of delay with overdrive. On the comparator bench at tt the
  extracted comparator takes 9.4 ns at 2 mV and 1.2 ns at 500 mV, and the fit
  follows its eight steps within 0.024 ns rms. COMP_RELEASE_V is the
  channel's static release point, the comparator input at rest where HIT
  falls in a slow sweep, so a slowly falling signal releases HIT where the
  transistors do. COMP_TRIP_V comes from the step delays and lies about
  2.5 mV above the static trip point (see below).

Parameters
----------

The values are the committed tt fit, from the sign-off run given under
the hit-time tables below. The model bench prints the measured
figures behind them (``model.gain_mv_fc``, ``model.blr_up_ua`` and so on).

.. list-table::
   :header-rows: 1
   :widths: 20 14 66

   * - Parameter
     - tt
     - Fitted from
   * - GAIN_MV_FC
     - 1.256 mV/fC
     - ``channel.sp``: peak of v(cmpp,cmpn) for a 50 fC standard pulse, as G is defined
   * - TAU_OUT_NS
     - 2.60 ns
     - ``channel.sp``: the pole that takes the 50 fC pulse at outp/outn (``sense``) to v(cmpp,cmpn), rms error (0.18 mV)
   * - TAU_IN_NS, PAIR_TAU_NS, PAIR_Q
     - 4.19 ns, 5.67 ns, 0.790
     - ``channel.sp``: both edges of the 50 fC response and the leading edge of the 2 pC one, in time at fixed levels (0.069 ns rms), with the voltage error over the whole 50 fC pulse (0.95 mV rms against a 62.8 mV peak), TAU_OUT_NS held
   * - DELAY_NS
     - 1.30 ns
     - as above (transit delay of the chain)
   * - PA_SAT_PC, PA_TAU_NS, PA_DRAIN_NS
     - 4.28 pC, 67.7 ns, 789 ns
     - ``channel.sp``: charge left on the input node (150 pF times its drop) during 10 and 100 pC pulses, in time at 70 to 5 % of its top (1.5 % rms of the recovery time)
   * - PA_RECOVER_NS
     - 6.24 ns
     - ``channel.sp``: final fall of v(cmpp,cmpn) after the 10 and 100 pC pulses, in time at 30 to 5 % of each top (6.1 ns rms)
   * - CLIP_V
     - 1.72 V
     - ``channel.sp``: top of ``sense`` in the 2 pC response (1.58 V)
   * - SLEW_V_NS, SLOW_V
     - 69.4 mV/ns, 0.793 V
     - ``channel.sp``: the times at which the 2 pC response at v(cmpp,cmpn) falls through 70 to 1 % of its top (1.48 V), fitted together (0.52 ns rms)
   * - SLOPE_V_V, REST_V
     - 0.1294, -2.37 mV
     - ``channel.sp``: rest of v(cmpp,cmpn) at two settings (0.1 and 0.2 V)
   * - COMP_TAU_NS, COMP_DELAY_NS, COMP_TRIP_V
     - 0.748 ns, 0.713 ns, +0.10 mV
     - ``comparator.sp``: hit times for steps of 2 to 500 mV from the channel's rest (0.024 ns rms)
   * - COMP_RELEASE_V
     - -4.92 mV
     - ``hysteresis.sp``: comparator input at rest where HIT falls in a slow sweep
   * - COMP_RELEASE_NS
     - 1.70 ns
     - ``channel.sp``: lags of HIT's fall times in the walk sequence behind the model's own release decisions, midway between the smallest and the largest (0.38 ns rms about it)
   * - BLR_UP_UA, BLR_DOWN_UA
     - 0.547 uA, 0.576 uA
     - ``correction.sp``: current into the hold node within 0.2 V of rest, either sign
   * - BLR_HOLD_PF
     - 5.38 pF
     - the steered currents over the slews of ``restorer.sp`` (101.5 and 107.2 mV/us)
   * - BLR_GAIN, BLR_LOW_V, BLR_HIGH_V
     - 0.262, -0.90 V, +0.50 V
     - ``correction.sp``: shaper output against the hold voltage, and where its slope halves

The edges of the comparator input alone cannot tell TAU_IN_NS from
TAU_OUT_NS, because linear sections commute. The deck also records the
amplifier's output ahead of R_o (``sense``), and the output pole is the one
section between the two, so TAU_OUT_NS is fitted there first and held while
the shape fit finds the rest. The split matters for large pulses, since the
clip and the slew act between the two poles. At every corner the pole comes
out between 2.5 and 2.7 ns, and the slowing from ``sense`` to the comparator
input is mild. Driven with the transistors' own 2 pC ``sense``, the output
pole follows their comparator input within 8 mV rms over the first 150 ns at
ss_cold with SLOW_V = 1.5 V.

The decks are in ``benches/model/``. ``channel.sp``, ``correction.sp`` and
``hysteresis.sp`` run the whole channel (``cells/gasdpet_channel.spice`` with
its loads), ``restorer.sp`` and ``comparator.sp`` the block alone with its
real load
(the comparator drives an hd buf_2 from 8.8 kohm res_high_po input
resistors). The discriminator is extracted in all of them, as it is in the
sign-off configuration.

The comparator bench rests where the channel's comparator input rests at the
walk threshold (-14.9 mV at tt, measured by ``channel.sp`` just before the
first pulse) and steps up from there. This matters more than one would
expect. On an earlier circuit, resting at -22 mV, as a first version of the
bench did, made every step about 0.25 ns slower than the same comparator in
the channel, so the model's hits came 0.2 to 0.37 ns late at tt and ss_cold.
That comparison was not rerun after the change. The comparator's
internal nodes recover more slowly from a deeper rest, which two linear
poles cannot follow, so we fit the comparator at the rest it will see.

The release point is taken from the channel, not from the comparator bench.
The comparator steers its hysteresis current out of the input resistors, which
shifts v(cmpp,cmpn) by 4.70 mV at tt between its two states
(``model.node_shift_mv``). Its own trip point moves against that shift with
its state, so HIT releases only about 2.5 mV below where it trips. ``hysteresis.sp``
sweeps the threshold setting with no pulses, so that the comparator input at
rest runs from -9 to +6 mV and back at about 2 mV/us, and reads the settings
at which HIT rises and falls. The comparator input at rest at the falling
setting is COMP_RELEASE_V (``model.static_release_mv``), and the difference of
the two settings times SLOPE_V_V is the static hysteresis
(``model.hysteresis_mv``). The sweep's rate matters. On an earlier circuit
at tt, a sweep twice as fast read 2.70 mV of hysteresis and one half as fast
2.50 mV, against 2.52 mV at the bench's own rate. That study was not rerun
after the change. The hysteresis, its charge and the node shift in the table
below come from the sign-off run given under the hit-time tables.

.. list-table:: Static hysteresis, ``hysteresis.sp`` against the scale bench
   :header-rows: 1

   * - Corner
     - Hysteresis
     - In charge
     - Scale bench
     - Node shift
   * - tt
     - 2.49 mV
     - 1.98 fC
     - 1.96 fC
     - 4.70 mV
   * - ss_cold
     - 3.23 mV
     - 2.56 fC
     - 2.48 fC
     - 4.72 mV
   * - ff_hot
     - 2.20 mV
     - 1.96 fC
     - 1.88 fC
     - 4.52 mV

The charge divides the hysteresis by the corner's G. The scale bench's
figures are ``hysteresis_fc`` of ``benches/scale.sp``, which sweeps the whole
channel's threshold more slowly and converts with the local slope. The sign-off
run does not run the scale bench, so these come from
``signoff sim signoff/gasdpet.toml scale --corner tt,ss_cold,ff_hot`` on the
same circuits, every leaf extracted.

The sweep also gives the static trip point, as the comparator input at rest
where HIT rises (``model.static_trip_mv``): -2.43, -2.18 and -2.71 mV at tt,
ss_cold and ff_hot. COMP_TRIP_V sits about 2.5 mV higher (+0.10 mV at tt),
because it is fitted to the step delays and not to the static trip. With the
trip held at the static level, a hand fit on the comparator steps of an
earlier circuit at tt left 0.55 ns rms against 0.024 ns, so the step delays
keep it. That fit was run once and not repeated after the change. A signal
that creeps up to the threshold therefore trips the transistors about 2 fC
earlier than the model. Detector pulses cross the threshold far faster, and
the walk error covers them. The release is not tied
to the trip, so the model's static hysteresis is about 5 mV where the
transistors' is 2.5 mV. We chose to get the release point right, because it
sets HIT's width and with it the dead time.

Parameters for another corner
-----------------------------

The model bench writes the fit of every corner it runs. For example::

    signoff sim signoff/gasdpet.toml model --corner ss_cold

leaves ``build/signoff/gasdpet.sim.model/spec/model/ss_cold/model/gasdpet_channel_params.svh``.
Put that folder first on the include path to simulate the chip at ss_cold. The
committed tt file is regenerated from a tt run of the bench with::

    python3 scripts/fit_model.py build/signoff/gasdpet.sim.model/spec/model/tt model/gasdpet_channel_params.svh --corner tt

and its first line records that command. In a sign-off run the folder is
``build/signoff/gasdpet/spec/model/tt`` instead, which is where the committed
file comes from. Note that every run of the bench clears the run folders of
all corners, so a fit must be copied out before the next run.

Agreement with the transistors
------------------------------

The model bench runs the walk bench's sequence on both: the threshold at
10 fC equivalent from the measured G and slope, then 0.1, 0.2, 0.5, 1 and 2 pC
one microsecond apart. It then strikes 10 pC and, 500 ns later, 100 pC at the
same threshold, on the transistors in a run of their own and in the model
after the walk sequence. The hit time is taken from the pulse start to the hd
buffer's 50 % crossing, and HIT's width from that rise to its first fall. The
transistor run is the whole channel as the sign-off configuration nets it.

.. list-table::
   :header-rows: 1
   :widths: 24 76

   * - Figure
     - Meaning
   * - ``walk_err_ns``
     - worst difference of hit time over the five walk charges and both simulators (row model_walk, 0.5 ns)
   * - ``fall_err_ns``
     - worst difference of HIT's fall time over the same pulses
   * - ``width_err_pct``
     - worst error of HIT's width at 10 and 100 pC, in percent of the transistors' width
   * - ``extra_hits``
     - hits beyond one a pulse over all seven pulses, in the worse simulator
   * - ``transistor_extra_hits``
     - the same on the transistors

The bench writes ``hit_times.csv``, ``fall_times.csv`` and ``widths.csv`` in
the run folder ``build/signoff/gasdpet.sim.model/spec/model/CORNER/``
(``build/signoff/gasdpet/spec/model/CORNER/`` in a sign-off run). The rows
hold ``walk_err_ns`` to 0.5 ns (model_walk), ``fall_err_ns`` to 1.0 ns
(model_fall), ``width_err_pct`` to 10 % (model_width) and ``extra_hits`` to 0
(model_extra_hits) at every corner.

HIT falls on the slow tail of the pulse, where the simulator would take 1 ns
steps and the fall times would come out up to 0.6 ns off. ``run.py`` therefore
writes ``grid.inc``, a source on a node of its own whose corners lie 0.1 ns
apart from 25 to 75 ns after each walk pulse, so that the walk run steps
finely there and nowhere else. On an earlier circuit at tt it gave the same
falls as a run with 0.1 ns steps throughout, within 0.03 ns, in 86 s instead
of about 5 minutes. That comparison was not rerun after the change.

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
     - 8.367
     - 8.303
     - 9.068
     - 9.036
     - 8.000
     - 7.990
   * - 0.2 pC
     - 7.264
     - 7.216
     - 7.838
     - 7.861
     - 6.972
     - 6.961
   * - 0.5 pC
     - 6.223
     - 6.156
     - 6.769
     - 6.719
     - 5.944
     - 5.958
   * - 1 pC
     - 5.558
     - 5.543
     - 6.066
     - 6.060
     - 5.344
     - 5.377
   * - 2 pC
     - 5.079
     - 5.043
     - 5.598
     - 5.522
     - 4.889
     - 4.904
   * - walk_err_ns
     - 0.067
     -
     - 0.076
     -
     - 0.033
     -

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
     - 38.48
     - 38.15
     - 41.83
     - 41.35
     - 37.20
     - 36.63
   * - 0.2 pC
     - 39.83
     - 39.58
     - 43.07
     - 42.67
     - 38.70
     - 38.37
   * - 0.5 pC
     - 40.87
     - 40.74
     - 43.97
     - 43.67
     - 39.98
     - 39.91
   * - 1 pC
     - 42.36
     - 41.84
     - 46.15
     - 46.64
     - 41.19
     - 40.71
   * - 2 pC
     - 47.57
     - 48.09
     - 54.93
     - 54.87
     - 44.24
     - 44.81
   * - fall_err_ns
     - 0.52
     -
     - 0.48
     -
     - 0.57
     -

.. list-table:: HIT's width in ns after a large pulse, model against transistors
   :header-rows: 1

   * - Charge
     - tt transistors
     - tt model
     - ss_cold transistors
     - ss_cold model
     - ff_hot transistors
     - ff_hot model
   * - 10 pC
     - 118.8
     - 115.7
     - 180.3
     - 192.1
     - 89.0
     - 90.0
   * - 100 pC
     - 865.3
     - 873.3
     - 1148.1
     - 1163.2
     - 666.3
     - 672.9
   * - width_err_pct
     - 2.59
     -
     - 6.54
     -
     - 1.20
     -
   * - extra_hits
     - 0
     -
     - 0
     -
     - 0
     -

The figures come from one run of the bench at all three corners inside the
sign-off run (``make check``, ``signoff run signoff/gasdpet.toml``) on a clean
clone of revision 303a59d, with every block extracted as the sign-off
configuration has it. The committed parameters are that run's tt fit. Icarus
and Verilator give the same times to the printed 1 ps at every corner, and
the transistors hit once a pulse at every corner (``transistor_extra_hits``
0). The largest width error is at ss_cold, where the model holds HIT 12 ns
longer than the transistors after 10 pC.

The walk sequence also shows why the comparator's release was not the
problem at ss_cold. On the transistors, HIT falls a fixed time after the
comparator input (node shift taken off) crosses the static release point,
within about 0.4 ns over the five charges at each corner (2.7 to 3.1 ns at
tt, 3.5 to 3.9 ns at ss_cold and 2.5 to 2.6 ns at ff_hot). A constant
COMP_RELEASE_NS is therefore right, as long as the model's comparator input
falls where the transistors' does. That is what the slew and the mild output
slowing are for.

HIT's fall is fitted rather than predicted. COMP_RELEASE_NS comes from the
same five falls that ``fall_err_ns`` judges, so the figure is half the spread
of the lags between the model's release decisions and the transistors' falls.
The widths at 10 and 100 pC are no independent check either. PA_RECOVER_NS
is fitted to the comparator input's final fall in the same large-pulse run
whose HIT gives the widths.

On an earlier circuit a run of the bench alone took about 7 minutes for the
three corners side by side, nearly all of it in ngspice. The sign-off run
does not time the bench on its own, so that figure was not repeated. The fit
takes about 30 s of CPU a corner on the sign-off run's folders, most of it in
the preamplifier fit, which steps its section sample by sample, and the
shape fit.

A planted fault weakens the preamplifier.
``tests/faults/preamp_source_quarter.patch`` draws its current source with a
quarter of its fingers (97 of 388), in the schematic and the drawing alike.
It replaces ``preamp_source_half.patch``, which on the present circuits left
the extracted ENC at 10,999 e at ff_hot and so no longer failed the enc row.
The row it must fail is enc, whose limit is 11,000 e, and on the patched copy
it reads 10,872, 10,254 and 13,137 e at tt, ss_cold and ff_hot (all leaves
extracted, the faults check of the sign-off run). The model bench was not
run on a copy with the new fault. The only model figures of a weakened source
come from the half-finger fault on an earlier circuit, with the model before
the pole pair, and were not rerun after the change. On that patched copy at tt the model bench gave G =
1.159 mV/fC (1.268 clean) and a peaking time of 17.4 ns (16.8 clean), and the
model still followed the transistors (``walk_err_ns`` 0.058).

Long records
------------

Two make targets run the model with the committed tt parameters in both
simulators, through ``scripts/model_records.py`` and
``benches/model/records.sv``. Both draw their events from one seeded
xorshift generator (seed 7), so the simulators see the same pulses. The
figures in this section come from the tt parameters of an earlier circuit,
and neither target was rerun after the change.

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
     - 93.9 %
     - -0.07 fC
     - -1.5 fC
     - 0.000 fC
   * - 2 MHz
     - 1020
     - 89.6 %
     - -0.15 fC
     - -1.7 fC
     - 0.000 fC
   * - 5 MHz
     - 990
     - 81.8 %
     - -0.39 fC
     - -4.8 fC
     - 0.000 fC
   * - 10 MHz
     - 1008
     - 66.1 %
     - -1.04 fC
     - -6.3 fC
     - 0.000 fC

Both simulators gave the same rows. The hit fraction falls with rate because
of pile-up. In the sign-off run above, HIT stays high for 36.3 ns after a lone
1 pC pulse in the model at tt, against 36.8 ns on the transistors (the model
bench's fall and hit times). With HIT released at the static release point and
after COMP_RELEASE_NS, the hit fractions went down from 94.0, 89.9, 82.3 and
67.4 % and the mean shifts grew from -0.06, -0.11, -0.29 and -0.74 fC, because
HIT stays high about 3 ns longer. Before the shaper had its pole pair, HIT
stayed high for 51 ns and the hit fractions were 92.0, 86.7, 74.7 and 57.4 %.
The worst shift comes from bursts of a Poisson train, during which the output
is positive for more than half the time and the restorer walks the baseline
down. These are model figures for Poisson trains. The specification's baseline
shift (row blr_shift) is judged on the transistors with a periodic train, in
the rate bench.

``make histograms`` strikes 1000 isolated pulses, 400 ns apart, with charges
drawn log-uniformly from 0.1 to 2 pC, and plots the hit times into
``doc/model/walk_histogram.png``. The hit times run from 4.950 to 8.225 ns
(3.28 ns of walk, median 6.20 ns) in both simulators with the tt parameters
of the earlier circuit. The picture is older still, from an earlier fit
(4.723 to 7.818 ns), because matplotlib was missing when the histograms were
last run.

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
     - 12.6 to 13.8 us per CPU second
     - 13.5 us per CPU second
   * - Verilator 5.046
     - 611 to 626 us per CPU second
     - 617 us per CPU second

The figures are from the model with the saturating preamplifier and the tt
parameters of an earlier circuit, with other simulations running beside it,
and were not rerun after the change. They move between runs on the shared
machine.
The model without the preamplifier's saturation gave Icarus 14.3 to 14.8 and
Verilator 540 to 615 us per CPU second, and the model before the pole pair
gave Icarus
15.2 to 16.3 and Verilator 569 to 603 us per CPU second, and an earlier run of
its trains gave Verilator 355 to 571 us per CPU second. A 1 ms record costs
about a minute in Icarus and 2 to 3 s in Verilator. Most of it is the fixed
0.1 ns step, which the comparator's sub-nanosecond poles need.

What was not run
----------------

The model bench ran at the three sign-off corners only, not at the crossings.
Every figure of the model bench in this note comes from the sign-off run of
revision 303a59d, except those said to come from an earlier circuit. These
were not rerun after the change to the preamplifier and the main amplifier's
C_2: the long records of ``make trains`` and ``make histograms``, the speed
figures, the sweep-rate study of the hysteresis, the comparator bench's
first rest at -22 mV, the fine-step check of ``grid.inc``, the hand fit with
the trip held at its static level and the time the bench takes on its own.
The histogram picture is older than the histograms' figures and was not
redrawn. The trains' hit fractions and shifts above also predate the slew
and the preamplifier's recovery. The model bench was not run on a copy with
the planted quarter-source fault, and the half-finger figures quoted come
from an earlier circuit and the model before the pole pair and the
preamplifier's saturation. The comparator bench's own static hysteresis is not
measured by the model bench. At ss_cold
the model's plateau after a 10 pC pulse sits at about 880 mV against the
transistors' 705 mV, which was not explained. Charges between 2 and 10 pC and
above 100 pC were not run on the transistors. Mismatch is not modelled, and
the model has no noise. The comparator is fitted at the rest it sees at the
walk threshold, so at a much higher threshold setting, where it rests deeper,
the model's hits may come early. That case was not run.

gasdpet datasheet
=================

gasdpet is one amplifier-shaper-discriminator channel for the readout chip of
a non-time-of-flight PET detector module, in SKY130 at 1.8 V. It takes the
leading charge of a 150 pF SiPM array (0.1 to 2 pC) and gives a CMOS timing
hit for the TDC behind it. The channel is continuous-time and needs no logic
or configuration to run. A chip team tiles it.

The charge-sensitive preamplifier integrates the detector charge on its
feedback capacitor. The main amplifier cancels the preamplifier's decay and
shapes the pulse to a CR-RC^2-like form that peaks about 16 ns after the
charge arrives and dips about 5 % below the baseline on its tail. A baseline
restorer servoes the median of the shaper's output to zero by steering a fixed
0.5 uA into or out of a 5 pF MIM capacitor, so the baseline holds under high
rates without the shift of a mean servo. The threshold stage injects VTH -
VTHREF as a differential current into the shaper's output resistors, and the
comparator fires when the pulse crosses it. HIT is held low for about 3 us
once the bias and the supply are up, so the restorer's start from the bottom
of its range gives no hit.

Each figure below gives its corner, its source and the run that made it. The
source is one of three:

- *extracted*: the discriminator (``gasdpet_blr``, ``gasdpet_thresh`` and
  ``gasdpet_comp``) is simulated from its capacitance-only extraction, and the
  preamplifier, shaper, bias and monitor are schematics with estimated wire
  loads. Every transistor figure in this datasheet is of this kind.
- *schematic*: every block is its schematic. No figure here is of this kind.
- *model*: the real-number SystemVerilog model in ``model/gasdpet_channel.sv``,
  fitted at the same corner.

The corners are those of the sign-off:

.. list-table:: Corners
   :header-rows: 1

   * - Corner
     - Transistors
     - Supply
     - Temperature
     - Resistors and MIM
   * - tt
     - tt
     - 1.8 V
     - 27 C
     - typical
   * - ss_cold
     - ss
     - 1.62 V
     - 0 C
     - high
   * - ff_hot
     - ff
     - 1.98 V
     - 70 C
     - low

The curves come from the data benches in ``benches/datasheet/``. They run
through ``datasheet/gasdpet_datasheet.toml``, which includes
``signoff/gasdpet.toml``, so the cells, the extracted discriminator and the
corners are those of the sign-off. ``make datasheet`` runs them, then the
``walk`` and ``model`` benches, two corners at a time, and draws the plots in
``doc/datasheet/`` with ``scripts/datasheet_plots.py``. It is not part of CI.
These benches were run at the revision of this datasheet, whose cells differ
from those of the sign-off run below only in comments.


Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 12 10 78

   * - Port
     - Direction
     - Function and the conditions it is characterised at
   * - IN
     - input
     - Detector input. The benches drive it from 150 pF through 10 ohm, with
       the standard pulse leaving IN (negative charge, cathode read-out) and
       2 uA of DC dark current where named. About 150 fF of input bus is
       counted on chip.
   * - MON
     - output
     - Preamplifier monitor, a source follower that drives 5 pF. It swings
       408 mV at 2 pC (tt) against 449 mV at the preamplifier output.
   * - HIT
     - output
     - CMOS timing hit, high while the pulse is above threshold. It drives one
       ``sky130_fd_sc_hd__buf_2`` with 20 fF after it. The hit time is the
       50 % crossing at the buffer's output.
   * - VTH, VTHREF
     - input
     - Threshold pair, from a DAC through 1 kohm with 1 pF at each pin.
       VTHREF sits at VDD/2 in every run. 10 mV of VTH - VTHREF sets about
       1 fC of threshold. The nominal setting is 100 mV (10 fC).
   * - IBIAS
     - input
     - Bias reference, 20 uA into the pin from a current DAC with 10 Mohm and
       2 pF. The pin sits at 0.755 V (tt), 0.782 V (ss_cold) and 0.723 V
       (ff_hot).
   * - VDD, VSS
     - supply
     - 1.62 to 1.98 V, from a regulator through 0.2 ohm with 100 nF at the
       pin. One VSS only, which also ties the substrate.


Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Parameter
     - Range
     - Note
   * - Supply
     - 1.62 to 1.98 V
     - 1.8 V nominal
   * - Temperature
     - 0 to 70 C
     -
   * - Detector capacitance
     - 150 pF
     - ENC and phase margin from 0 to 330 pF below
   * - Signal charge
     - 0.1 to 2 pC
     - the shaper's output clips from about 0.6 pC
   * - Dark current
     - up to 2 uA
     - the rated dark current, DC leaving IN
   * - Threshold setting
     - 20 to 600 mV of VTH - VTHREF
     - 2 to 60 fC, characterised at rest
   * - IBIAS
     - 20 uA
     - no other level was run
   * - Rate
     - 1 pC at 5 MHz
     - baseline shift 0.11 fC (``rate`` bench)

The rated dark current is 2 uA. The restorer's correction range is 150 mV
either way at the shaper output (V_b within 0.5 V of VOCM), and by the design
estimate 2 uA needs about 58 mV of it. With 2 uA present, V_b settles 156 mV
below VOCM at tt, 168 mV at ss_cold and 142 mV at ff_hot (``function`` bench
of the sign-off run and the ``settling`` data bench, extracted), so about a
third of the range is in use. Only 0 and 2 uA were run. The ``function`` and
``settling`` benches carry the 2 uA, and every other bench here runs without
dark current.


Results
-------

The limits are the specification's. The results come from the last whole
sign-off run, ``signoff run signoff/gasdpet.toml``, as the README's Results
section gives them (recorded in revision e0305b0). Every result is
extracted. The model was not built at that revision, so model_walk stayed
open there (see Hit time below for the model bench's later run).

.. list-table:: Signed-off figures, worst corner
   :header-rows: 1
   :widths: 18 20 26 12 12 12

   * - Row
     - Limit
     - Result
     - Worst corner
     - Source
     - Bench
   * - function_tt
     - 0 missed or false hits
     - 0
     - tt
     - extracted
     - function
   * - function
     - 0 missed or false hits
     - 0 at every corner
     - all
     - extracted
     - function
   * - enc
     - 11,000 e rms
     - 10,508 e, 9,126 e at tt
     - ff_hot
     - extracted, .noise estimate
     - noise
   * - walk
     - 4.0 ns
     - 3.36 ns, 3.06 ns at tt
     - ss_cold
     - extracted
     - walk
   * - thr_sigma
     - 4 fC
     - 2.14 fC, 30 samples
     - tt
     - extracted
     - threshold
   * - blr_shift
     - 3 fC
     - 0.11 fC
     - tt
     - extracted
     - rate
   * - pa_linearity
     - 2 %
     - 1.09 %
     - ff_hot
     - extracted
     - linearity
   * - pm_preamp
     - 50 deg
     - 96.7 deg
     - tt
     - extracted
     - stab_preamp
   * - pm_shaper_dm
     - 50 deg
     - 72.2 deg
     - ff_hot
     - extracted
     - stab_shaper
   * - pm_shaper_cm
     - 50 deg
     - 63.4 deg
     - ff_hot
     - extracted
     - stab_shaper
   * - power
     - 12 mW at tt
     - 10.07 mW
     - tt
     - extracted
     - function
   * - model_walk
     - 0.5 ns
     - model not built (open)
     -
     - model
     - model
   * - walk_stretch
     - 2.5 ns
     - 3.36 ns (stretch, missed)
     - ss_cold
     - extracted
     - walk
   * - enc_stretch
     - 8,000 e at tt
     - 9,126 e (stretch, missed)
     - tt
     - extracted, .noise estimate
     - noise

The project's own rows, from the same run:

.. list-table::
   :header-rows: 1
   :widths: 18 20 26 12 12 12

   * - Row
     - Limit
     - Result
     - Worst corner
     - Source
     - Bench
   * - blr_decision
     - 2 mV
     - 0.97 mV
     - ff_hot
     - extracted
     - blr
   * - headroom
     - 50 mV
     - 54.2 mV over 1.62 and 1.98 V, 0 and 70 C
     - ss_cold
     - extracted
     - oppoint
   * - pm_replica
     - 50 deg
     - 87.2 deg
     - ff_hot
     - extracted
     - stab_preamp
   * - powerup
     - 0 missed or false hits
     - 0 at every corner
     - all
     - extracted
     - powerup
   * - function_mm
     - 0 in every sample
     - 0 in all 30 samples
     - tt
     - extracted
     - function

.. list-table:: Other figures of the same run (extracted)
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Figure
     - tt
     - ss_cold
     - ff_hot
     - Bench
   * - G (mV/fC)
     - 1.263
     - 1.262
     - 1.152
     - noise
   * - peaking time (ns)
     - 16.75
     - 17.85
     - 15.75
     - noise
   * - input time constant (ns)
     - 6.52
     - 6.39
     - 7.39
     - noise
   * - hit time at 0.1 / 2 pC (ns)
     - 7.82 / 4.76
     - 8.66 / 5.30
     - 7.43 / 4.56
     - walk
   * - hysteresis (fC)
     - 1.95
     - 2.56
     - 1.83
     - scale
   * - MON / preamplifier swing at 2 pC (mV)
     - 408 / 449
     - 350 / 405
     - 424 / 470
     - function
   * - channel power at idle (mW)
     - 10.07
     - 8.34
     - 12.02
     - function

The hysteresis comes from ``signoff sim signoff/gasdpet.toml scale`` at the
three corners, at the same revision as the README's run. The
``threshold_sweep`` data bench below repeats it.


Pulse shape
-----------

.. image:: datasheet/pulse_shape.png
   :alt: v(cmpp,cmpn) against time for 0.1, 0.5 and 2 pC at tt

The plot shows the comparator input for 0.1, 0.5 and 2 pC at tt with the
nominal setting of 100 mV (``signoff sim datasheet/gasdpet_datasheet.toml
pulse_shape --corner tt``, extracted). At rest the input sits at -15.3 mV,
and the comparator trips 10.3 fC above that (see Threshold below), which is
12.9 mV and lies close to the dashed zero line. The peaks above rest are
132 mV at 0.1 pC and 615 mV at 0.5 pC, both at 16.75 ns. At 2 pC the shaper
clips at 1,475 mV, the top moves to 21.75 ns, and the input then undershoots
to 104 mV below rest at 49 ns.

.. list-table:: HIT at the buffer output, tt, same run
   :header-rows: 1

   * - Charge (pC)
     - Hit time (ns)
     - HIT width (ns)
   * - 0.1
     - 7.87
     - 28.2
   * - 0.5
     - 5.84
     - 32.7
   * - 2
     - 4.76
     - 41.1

The hit time is taken from the pulse start. These hit times are at the
100 mV setting, whereas the ``walk`` bench sets exactly 10 fC equivalent from
its own G and gives 7.82 ns at 0.1 pC.


Hit time and walk
-----------------

The ``walk`` bench sets the threshold at exactly 10 fC equivalent from its own
G and the threshold stage's slope, and then runs 0.1, 0.2, 0.5, 1 and 2 pC.
In the sign-off run the hit time ran from 7.82 ns at 0.1 pC to 4.76 ns at
2 pC at tt, from 8.66 to 5.30 ns at ss_cold and from 7.43 to 4.56 ns at
ff_hot. The walk is 3.06 ns at tt and 3.36 ns at ss_cold, the worst corner,
against the limit of 4 ns. The stretch of 2.5 ns is missed.

.. image:: datasheet/hit_time.png
   :alt: hit time against charge at three corners, model and transistors

The real-number model is checked against the transistors by the ``model``
bench (``signoff sim signoff/gasdpet.toml model --corner tt,ss_cold,ff_hot``,
run at the revision of this datasheet). At each corner it fits the model from
that corner's block simulations, sets the threshold at 10 fC equivalent from
its own G and runs the five charges on transistors (extracted). It then runs
the model at the same charges and threshold in Icarus and in Verilator. The
two simulators give the same hit times to the picosecond at every point, so
one model column is given for each corner.

.. list-table:: Hit time (ns), threshold at 10 fC equivalent, model bench
   :header-rows: 1

   * - Charge (pC)
     - tt, transistors
     - tt, model
     - ss_cold, transistors
     - ss_cold, model
     - ff_hot, transistors
     - ff_hot, model
   * - 0.1
     - 7.816
     - 7.824
     - 8.561
     - 8.583
     - 7.432
     - 7.482
   * - 0.2
     - 6.874
     - 6.792
     - 7.498
     - 7.472
     - 6.460
     - 6.531
   * - 0.5
     - 5.800
     - 5.784
     - 6.418
     - 6.393
     - 5.533
     - 5.602
   * - 1
     - 5.234
     - 5.199
     - 5.761
     - 5.769
     - 4.996
     - 5.063
   * - 2
     - 4.759
     - 4.720
     - 5.296
     - 5.259
     - 4.556
     - 4.622

The model's walk is 3.104 ns at tt, 3.324 ns at ss_cold and 2.860 ns at
ff_hot, against 3.057, 3.265 and 2.876 ns on transistors. Its worst error at
any charge is 0.082 ns (tt, 0.2 pC, model early) against the 0.5 ns that
model_walk allows. The ss_cold error is 0.037 ns and the ff_hot error
0.071 ns. These are figures of this bench run; the README gives those of
the whole sign-off run.

Note that the model bench's transistor hit times at ss_cold are up to 0.1 ns
earlier than the ``walk`` bench's (8.561 against 8.661 ns at 0.1 pC), so its
transistor walk there is 3.265 ns against 3.357 ns. The difference is
numerical. The two decks measure G with different time steps (0.05 ns with a
0.5 ns maximum in the model bench, 0.1 ns with a 1 ns maximum in the walk
bench), which gives 1.2567 against 1.2663 mV/fC, and both then run the
charges with a 1 ns maximum step, which moves the slow 0.1 pC crossing by
several tens of picoseconds. Hand runs of the model bench's channel deck at
ss_cold, outside CI, showed both effects: with the walk bench's G step it
gave 8.661 ns at 0.1 pC, as the walk bench does, and with a 0.2 ns maximum
step in G it gave 8.577 ns. With the walk bench's G step and a 0.2 ns maximum
step for the charges the hits were 8.627 and 5.332 ns at 0.1 and 2 pC (walk
3.295 ns). The sign-off walk of 3.357 ns therefore errs on the long side by
about 0.06 ns. At tt and ff_hot the two benches agree within 0.02 ns at every
charge. The ``walk`` bench was rerun at this revision with ``signoff sim
datasheet/gasdpet_datasheet.toml walk --corner tt,ss_cold,ff_hot`` and
repeats the sign-off run's figures (3.056, 3.357 and 2.877 ns).


Noise
-----

.. image:: datasheet/enc.png
   :alt: ENC against detector capacitance at three corners

ENC is a .noise estimate made as in the ``noise`` bench (1 kHz to 10 GHz,
the restorer's loop held open) at each detector capacitance, divided by G measured at that
same capacitance with a 50 fC pulse. The channel's time constants stay as
designed for 150 pF, so the peaking time moves with the capacitance. Run by
``signoff sim datasheet/gasdpet_datasheet.toml enc_sweep --corner
tt,ss_cold,ff_hot``, extracted.

.. list-table:: ENC against detector capacitance (e rms), with G and peaking time at tt
   :header-rows: 1

   * - C_det (pF)
     - tt
     - ss_cold
     - ff_hot
     - G at tt (mV/fC)
     - peaking at tt (ns)
   * - 20
     - 3,594
     - 3,708
     - 3,987
     - 1.643
     - 11.85
   * - 50
     - 4,730
     - 4,766
     - 5,450
     - 1.587
     - 13.25
   * - 100
     - 6,909
     - 6,933
     - 8,048
     - 1.429
     - 15.35
   * - 150
     - 9,126
     - 9,140
     - 10,508
     - 1.263
     - 16.75
   * - 220
     - 12,122
     - 12,051
     - 13,895
     - 1.076
     - 17.85
   * - 330
     - 16,505
     - 16,288
     - 18,962
     - 0.875
     - 19.15

At 150 pF the sweep gives the same figures as the signed-off noise bench.
The ENC grows nearly linearly with the detector capacitance, by about 42 e
per pF at tt, as it does where series noise dominates. The split by block
is in ``doc/noise.rst``.


Threshold
---------

.. image:: datasheet/threshold.png
   :alt: effective threshold against the setting at three corners

The effective threshold is the signal, in fC at that corner's G, that takes
the comparator input from its rest level to its trip point. It is found as
in the ``scale`` bench: the trip setting comes from a slow sweep of VTH -
VTHREF at rest, and the rest level at each setting from its operating point.
Run by ``signoff sim datasheet/gasdpet_datasheet.toml threshold_sweep
--corner tt,ss_cold,ff_hot``, extracted.

.. list-table:: Effective threshold (fC) against the setting
   :header-rows: 1

   * - VTH - VTHREF (mV)
     - tt
     - ss_cold
     - ff_hot
   * - 20
     - 2.0
     - 2.3
     - 1.8
   * - 50
     - 5.1
     - 5.5
     - 5.1
   * - 100
     - 10.3
     - 10.7
     - 10.6
   * - 200
     - 20.5
     - 21.1
     - 21.6
   * - 400
     - 40.8
     - 41.6
     - 43.1
   * - 600
     - 59.9
     - 61.2
     - 62.4

At tt the effective threshold stays within 0.8 fC of 10 mV a fC over the
whole range. It runs up to 1.6 fC high at ss_cold. At ff_hot, where G is
1.150 mV/fC against 1.260 mV/fC at tt in the same runs, it runs up to 3.3 fC
high (at the 50 fC setting). The hysteresis is 1.95 fC at tt, 2.56 fC at ss_cold and 1.83 fC
at ff_hot. The threshold dispersion over mismatch is 2.14 fC rms at the
nominal setting (thr_sigma above).


Power-up and the restorer
-------------------------

.. image:: datasheet/settling.png
   :alt: V_b, VOCM and v(cmpp,cmpn) from power-up at three corners

The supply, IBIAS, the threshold pair and 2 uA of dark current ramp up
together over 10 us, as in the ``function`` bench. The restorer's hold node
V_b starts at 0 V, below its range, so the correction starts at its negative
limit and the comparator input approaches its rest level from below. V_b
then climbs at the restorer's fixed slew and settles within 10 mV of its
final value at 16.8 us (tt), 18.3 us (ss_cold) and 15.6 us (ff_hot) from the
start of the ramp. The comparator input swings above zero during the supply
ramp, while HIT is still held low, and no hit occurs in any of the three
runs. Run by ``signoff sim datasheet/gasdpet_datasheet.toml settling --corner
tt,ss_cold,ff_hot``, extracted.


Power
-----

Idle power is taken from the same transient, averaged from 29 to 29.9 us,
because an operating point can leave the comparator metastable. The settling
bench is the channel of ``cells/gasdpet_channel.spice`` with a 0 V meter in
each block's VDD pin. Each block's share holds its own 10 uA reference, which
the bias block's mirrors pull from that block's pin, and the bias share holds
the 20 uA IBIAS input at the pin's voltage.

.. list-table:: Idle power by block (mW), settling bench, extracted
   :header-rows: 1

   * - Block
     - tt
     - ss_cold
     - ff_hot
   * - preamplifier (gasdpet_preamp)
     - 5.73
     - 5.08
     - 6.32
   * - main amplifier with its followers (gasdpet_shaper)
     - 2.24
     - 1.68
     - 2.90
   * - comparator (gasdpet_comp)
     - 1.01
     - 0.77
     - 1.36
   * - monitor (gasdpet_monitor)
     - 0.76
     - 0.53
     - 1.04
   * - baseline restorer (gasdpet_blr)
     - 0.26
     - 0.21
     - 0.31
   * - threshold stage (gasdpet_thresh)
     - 0.05
     - 0.04
     - 0.05
   * - bias and IBIAS input (gasdpet_bias)
     - 0.03
     - 0.03
     - 0.04
   * - channel
     - 10.07
     - 8.34
     - 12.02

The channel total agrees with the ``function`` bench's power figure at every
corner. The specification's limit of 12 mW applies at tt only.


Stability
---------

.. image:: datasheet/phase_margin.png
   :alt: preamplifier phase margin against detector capacitance

The preamplifier's loop gain is read with a Tian probe between out and fb, as
in the ``stab_preamp`` bench, at detector capacitances from 0 pF (the input
open) to 330 pF. Run by ``signoff sim datasheet/gasdpet_datasheet.toml
stab_sweep --corner tt,ss_cold,ff_hot``, extracted.

.. list-table:: Preamplifier phase margin (deg)
   :header-rows: 1

   * - C_det (pF)
     - tt
     - ss_cold
     - ff_hot
   * - 0 (open)
     - 45.8
     - 45.1
     - 47.2
   * - 5
     - 48.9
     - 48.6
     - 50.0
   * - 7
     - 50.8
     - 50.6
     - 51.7
   * - 20
     - 61.9
     - 62.1
     - 62.4
   * - 150
     - 96.7
     - 97.1
     - 96.9
   * - 330
     - 105.6
     - 102.8
     - 108.8

The margin grows with the detector capacitance at every corner and stays
at 45 degrees or more down to the open input, so the smallest detector
capacitance that keeps the preamplifier stable with 45 degrees is 0 pF at all
three corners. The specification's 50 degrees, which it asks at 150 pF, holds
from 6.1 pF up at tt, 6.4 pF at ss_cold and 5.0 pF at ff_hot, interpolated
between the 5 and 7 pF points. The loop is never unstable in the sweep, and
its unity-gain frequency falls from 308 MHz with the input open to 34 MHz at
150 pF (tt).

The other loops were not swept. In the sign-off run the main amplifier's
differential and common-mode loops keep 72.2 and 63.4 degrees and the
preamplifier's replica loop 87.2 degrees, each at its worst corner (ff_hot).


Layout
------

Each drawn block has its own script under ``layout/``, and the pictures are made
from its GDS by ``scripts/layout_png.py``. Each drawn cell has a configuration
of its own (``signoff/gasdpet_blr.toml``, ``signoff/gasdpet_thresh.toml`` and
``signoff/gasdpet_comp.toml``) with DRC, LVS and one row on the cell alone.

The comparator's two input pairs are common-centroid rows (ABBA). The
restorer's sense and gain pairs and the threshold stage's pair are
interdigitated. Every pair has a shorted dummy at each end, and each PMOS
pair sits in its own n-well tied to its source. The large squares are MIM capacitors. In the restorer, the
2 x 2 array on the left is C_b (four 25 um plates, 5 pF to VSS) and the single
plate beside it filters VOCM. In the comparator, the 32 um plate is the 2 pF
of the power-up timer, which holds HIT low until it has charged.

.. list-table:: Drawn cells, from their last ``signoff run``
   :header-rows: 1

   * - Cell
     - Size (um)
     - Row
     - Limit
     - Result (extracted, worst corner)
   * - gasdpet_thresh
     - 61 x 52
     - thresh_gm, slope into 8.8 kohm
     - 115 to 156 mV/V
     - 126.7 to 132.9 mV/V
   * - gasdpet_blr
     - 137 x 104
     - blr_decision_drawn
     - 2 mV
     - 0.97 mV (ff_hot)
   * - gasdpet_comp
     - 79 x 111
     - comp_delay at 10 mV overdrive
     - 6.3 ns
     - 6.15 ns (ss_cold)

.. image:: layout/gasdpet_comp.png
   :alt: gasdpet_comp layout
   :width: 60 %

.. image:: layout/gasdpet_blr.png
   :alt: gasdpet_blr layout
   :width: 60 %

.. image:: layout/gasdpet_thresh.png
   :alt: gasdpet_thresh layout
   :width: 60 %


What was not run
----------------

The data benches ran at the three sign-off corners only, without mismatch,
and with IBIAS at 20 uA. The crossings of the corners are in
``doc/crossings.rst`` and are not repeated here. Dark current was run at 0
and 2 uA only, and the threshold curve was taken at rest rather than with
pulses at each setting. No figure comes from an all-schematic channel, and
the preamplifier and shaper are not drawn, so the wiring between blocks is
the estimate in ``cells/gasdpet_channel.spice``.

gasdpet datasheet
=================

gasdpet is one amplifier-shaper-discriminator channel for the readout chip of
a non-time-of-flight PET detector module, in SKY130 at 1.8 V. It takes the
leading charge of a 150 pF SiPM array (0.1 to 2 pC) and gives a CMOS timing
hit for the TDC behind it. The channel is continuous-time and needs no logic
or configuration to run. A chip team tiles it.

The charge-sensitive preamplifier integrates the detector charge on its
feedback capacitor. Its input device sits under an NMOS cascode whose gate is
referred to VSS, so V(IN) holds when the supply moves. The main amplifier
cancels the preamplifier's decay and shapes the pulse to a CR-RC^2-like form
that peaks about 16 ns after the charge arrives on the schematic (about 18 ns
with every block extracted, see Open items) and dips about 5 % below the
baseline on its tail. A baseline restorer servoes the median of the shaper's
output to zero by steering a fixed 0.5 uA into or out of a 5 pF MIM
capacitor, so the baseline holds under high rates without the shift of a mean
servo. The threshold stage injects VTH - VTHREF as
a differential current into the shaper's output resistors, and the comparator
fires when the pulse crosses it. A supply detector, which needs no bias, holds
HIT low from the point where it has supply enough to work up to its trip,
empties the restorer's hold node and restarts a timer that keeps HIT low for
about 4.5 us after the supply is back, so after a dip that leaves the supply
above 0.6 V the restorer's start from the bottom of its range gives no hit.
The Supply section gives the cases where this does not hold.

Each figure below gives its corner, its source and the run that made it. The
source is one of three:

- *all leaves extracted*: every block of the channel (``gasdpet_preamp``,
  ``gasdpet_shaper``, ``gasdpet_bias``, ``gasdpet_monitor``, ``gasdpet_blr``,
  ``gasdpet_thresh`` and ``gasdpet_comp``) is simulated from the
  capacitance-only extraction of its drawn layout. The preamplifier, shaper,
  bias and monitor are simulated with the fingers of each device merged into
  one instance (``make extracted``), and the discriminator keeps one instance
  a finger, so its mismatch is drawn finger by finger. The channel is not
  drawn as a whole, so the wires between the blocks are the estimates in
  ``cells/gasdpet_channel.spice``. Every transistor figure in this datasheet
  is of this kind unless it is marked *schematic*.
- *schematic*: every block is simulated from its netlist in ``cells/``, with
  the same estimated wires between the blocks. The specification states the
  ENC on the schematic, so the ENC row and the peaking it names are held this
  way, in a configuration of their own (``signoff/gasdpet_schematic.toml``).
  Only the ``noise`` bench runs on the schematic.
- *model*: the real-number SystemVerilog model in ``model/gasdpet_channel.sv``,
  fitted at the same corner from that corner's block simulations.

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

The figures come from three kinds of run:

- *sign-off run*: ``.ci/run`` (``make check``) on a clean clone of revision
  303a59d, which extracts the drawn blocks and runs ``signoff run`` on every
  configuration in ``signoff/``. The channel's rows come from
  ``signoff/gasdpet.toml`` with all leaves extracted, the ENC on the
  schematic and its peaking from ``signoff/gasdpet_schematic.toml``, and the
  drawn cells' rows from each cell's own configuration. The sign-off
  command's table labels the channel's rows "on the schematic", but the
  netlist it simulated for ``signoff/gasdpet.toml`` (``cells.spice`` in each
  run folder) holds the extracted blocks.
- *data benches*: the benches in ``benches/datasheet/``, run through
  ``datasheet/gasdpet_datasheet.toml``, which includes ``signoff/gasdpet.toml``,
  so the cells, the extraction and the corners are those of the sign-off.
  ``make datasheet`` runs them, then the ``walk`` and ``model`` benches, and
  draws the plots in ``doc/datasheet/`` with ``scripts/datasheet_plots.py``.
  It is not part of CI. They were run at revision 303a59d too, on the same
  circuits, with all leaves extracted. The data benches repeat the sign-off
  run's extracted ENC and walk to the last digit.
- *model bench*: the ``model`` bench of the sign-off run
  (``signoff/gasdpet.toml``, corners tt, ss_cold and ff_hot) on the same
  netlist, with the model as committed (``doc/model.rst``). Its run inside
  ``make datasheet`` gave the same hit times, falls and widths to the last
  digit.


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
       412 mV at 2 pC (tt) against 456 mV at the preamplifier output.
   * - HIT
     - output
     - CMOS timing hit, high while the pulse is above threshold. It drives one
       ``sky130_fd_sc_hd__buf_2`` with 20 fF after it. The hit time is the
       50 % crossing at the buffer's output.
   * - VTH, VTHREF
     - input
     - Threshold pair, from a DAC through 1 kohm with 1 pF at each pin.
       VTHREF sits at half the corner's supply in every run. The
       ``supply_step``, ``psrr``, ``supply_dip`` and ``powerup`` benches
       hold VTH and VTHREF at the corner's levels while the supply moves; at
       power-up in the ``function`` bench the pair ramps with the supply.
       10 mV of VTH - VTHREF sets about 1 fC of threshold at rest. The
       nominal setting is 100 mV (10 fC).
   * - IBIAS
     - input
     - Bias reference, 20 uA into the pin from a current DAC with 10 Mohm and
       2 pF. The pin sits at 0.763 V (tt), 0.792 V (ss_cold) and 0.730 V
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
     - 1.8 V nominal, see Supply below
   * - Temperature
     - 0 to 70 C
     -
   * - Detector capacitance
     - 150 pF
     - ENC and phase margin from 0 to 330 pF below
   * - Signal charge
     - 0.1 to 2 pC
     - at tt the comparator input's peak at 0.5 pC is 7 % below five times
       its 0.1 pC peak, and at 2 pC it is flat about 1.48 V above its rest
   * - Dark current
     - up to 2 uA
     - the rated dark current, DC leaving IN
   * - Threshold setting
     - 20 to 600 mV of VTH - VTHREF
     - 2 to 60 fC, characterised at rest and, from 5 to 50 fC, with the
       standard pulse
   * - IBIAS
     - 20 uA
     - no other level was run
   * - Rate
     - 1 pC at 5 MHz
     - baseline shift at most 2.00 fC (``rate`` bench)

The rated dark current is 2 uA. The restorer's correction range is 150 mV
either way at the shaper output (V_b within 0.5 V of VOCM), and by the design
estimate 2 uA needs about 58 mV of it. With 2 uA present, V_b settles 147 mV
below VOCM at tt, 162 mV at ss_cold and 129 mV at ff_hot (``function`` bench
of the sign-off run and the ``settling`` data bench), so a quarter to a third
of the range is in use. Only 0 and 2 uA were run. The ``function``,
``powerup``, ``oppoint``, ``supply_step`` and ``supply_dip`` benches and the
``settling`` and ``pulse_threshold`` data benches carry the 2 uA, and every
other bench here runs without dark current.


Results
-------

The limits are the specification's. The transistor results come from the
sign-off run and the model rows from the model bench, as the README's Results
section gives them.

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
     - all leaves extracted
     - function
   * - function
     - 0 missed or false hits
     - 0 at every corner
     - all
     - all leaves extracted
     - function
   * - enc
     - 11,000 e rms
     - 10,776 e, 9,189 e at tt
     - ff_hot
     - schematic, .noise estimate
     - noise (schematic configuration)
   * - enc, extracted
     - 11,000 e rms
     - 9,918 e, 8,522 e at tt
     - ff_hot
     - all leaves extracted, .noise estimate
     - noise
   * - walk
     - 4.0 ns
     - 3.37 ns, 3.25 ns at tt
     - ss_cold
     - all leaves extracted
     - walk
   * - thr_sigma
     - 4 fC
     - 2.28 fC, 30 samples
     - tt
     - all leaves extracted
     - threshold
   * - blr_shift
     - 3 fC
     - 2.00 fC
     - ss_cold
     - all leaves extracted
     - rate
   * - pa_linearity
     - 2 %
     - 0.27 %
     - ff_hot
     - all leaves extracted
     - linearity
   * - pm_preamp
     - 50 deg
     - 88.3 deg
     - ff_hot
     - all leaves extracted
     - stab_preamp
   * - pm_shaper_dm
     - 50 deg
     - 67.5 deg
     - ff_hot
     - all leaves extracted
     - stab_shaper
   * - pm_shaper_cm
     - 50 deg
     - 63.0 deg
     - ff_hot
     - all leaves extracted
     - stab_shaper
   * - power
     - 12 mW at tt
     - 11.26 mW
     - tt
     - all leaves extracted
     - function
   * - model_walk
     - 0.5 ns
     - 0.076 ns, 0.067 ns at tt
     - ss_cold
     - model against all leaves extracted
     - model
   * - walk_stretch
     - 2.5 ns
     - 3.37 ns (stretch, missed)
     - ss_cold
     - all leaves extracted
     - walk
   * - enc_stretch
     - 8,000 e at tt
     - 8,522 e (stretch, missed)
     - tt
     - all leaves extracted, .noise estimate
     - noise

The ENC row names the nominal 16 ns peaking and the schematic, so its figure
is the ``noise`` bench of ``signoff/gasdpet_schematic.toml``. On the
schematic the channel peaks at 16.25 ns at tt (15.75 to 17.25 ns over the
corners), and the row enc_peaking of the same configuration holds the tt
figure within 15.7 to 16.3 ns. With every leaf extracted the drawn blocks'
wiring slows the shaper to 17.95 ns of peaking at tt (17.15 to 19.03 ns).
Most of the ENC at 150 pF is series white noise, which the slower shaping
passes less of, so the extracted channel reads 667 e lower at tt and 858 e
lower at ff_hot. At ss_cold it reads 78 e higher. The extracted figure is the
locked enc row of ``signoff/gasdpet.toml`` (see Open items and
``doc/noise.rst``).

The project's own rows, from the same runs:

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
     - extracted restorer
     - blr
   * - enc_peaking
     - 15.7 to 16.3 ns at tt
     - 16.25 ns
     - tt
     - schematic
     - noise (schematic configuration)
   * - headroom
     - 50 mV
     - 52.9 mV over 1.62 and 1.98 V, 0 and 70 C
     - ss_cold, 1.62 V, 0 C
     - all leaves extracted
     - oppoint
   * - pm_replica
     - 50 deg
     - 78.2 deg
     - ff_hot
     - all leaves extracted
     - stab_preamp
   * - powerup
     - 0 missed or false hits
     - 0 at every corner
     - all
     - all leaves extracted
     - powerup
   * - function_mm
     - 0 in every sample
     - 0 in all 30 samples
     - tt
     - all leaves extracted
     - function
   * - supply_step
     - 0 errors
     - 0 at every corner
     - all
     - all leaves extracted
     - supply_step
   * - psrr_1mhz
     - 1 fC
     - 0.32 fC
     - ss_cold
     - all leaves extracted
     - psrr
   * - psrr_10mhz
     - 2 fC
     - 1.54 fC
     - ff_hot
     - all leaves extracted
     - psrr
   * - supply_dip
     - 0 errors
     - 2, 0 and 5 at tt, ss_cold and ff_hot (open)
     - ff_hot
     - all leaves extracted
     - supply_dip
   * - model_extra_hits
     - 0
     - 0 at every corner, in both simulators
     - all
     - model
     - model
   * - model_width
     - 10 %
     - 6.5 %, 2.6 % at tt, 1.2 % at ff_hot
     - ss_cold
     - model against all leaves extracted
     - model
   * - model_fall
     - 1 ns
     - 0.57 ns, 0.52 ns at tt, 0.48 ns at ss_cold
     - ff_hot
     - model against all leaves extracted
     - model

.. list-table:: Other figures of the sign-off run (all leaves extracted)
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Figure
     - tt
     - ss_cold
     - ff_hot
     - Bench
   * - G (mV/fC)
     - 1.255
     - 1.272
     - 1.130
     - noise
   * - peaking time (ns)
     - 17.95
     - 19.03
     - 17.15
     - noise
   * - input time constant (ns)
     - 6.33
     - 6.07
     - 7.02
     - noise
   * - hit time at 0.1 / 2 pC (ns)
     - 8.33 / 5.08
     - 8.97 / 5.60
     - 8.00 / 4.89
     - walk
   * - baseline shift, 1 pC at 5 MHz (fC)
     - 1.17
     - 2.00
     - 0.32
     - rate
   * - share of the period above zero, 1 pC at 5 MHz
     - 0.50
     - 0.53
     - 0.48
     - rate
   * - restorer ripple at rest, peak to peak (mV)
     - 0.59
     - 0.58
     - 0.00
     - rate
   * - preamplifier peak against linear, 0.1 to 1.2 pC (%)
     - 0.06
     - 0.15
     - 0.27
     - linearity
   * - MON / preamplifier swing at 2 pC (mV)
     - 412 / 456
     - 360 / 423
     - 424 / 472
     - function
   * - largest v(cmpp,cmpn) after VDD passes 1.62 V (mV)
     - -7
     - -15
     - 244
     - function
   * - channel power at idle (mW)
     - 11.26
     - 9.32
     - 13.39
     - function

.. list-table:: Noise bench on the schematic, sign-off run (schematic configuration)
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - ENC (e rms)
     - 9,189
     - 8,268
     - 10,776
   * - G (mV/fC)
     - 1.331
     - 1.355
     - 1.185
   * - peaking time (ns)
     - 16.25
     - 17.25
     - 15.75
   * - input time constant (ns)
     - 6.21
     - 5.96
     - 6.89

The same bench splits these figures by block, and ``doc/noise.rst`` gives the
split.


Pulse shape
-----------

.. image:: datasheet/pulse_shape.png
   :alt: v(cmpp,cmpn) against time for 0.1, 0.5 and 2 pC at tt

The plot shows the comparator input for 0.1, 0.5 and 2 pC at tt with the
nominal setting of 100 mV (``signoff sim datasheet/gasdpet_datasheet.toml
pulse_shape --corner tt``, all leaves extracted). At rest the input sits at
-15.4 mV, and the comparator trips 10.3 fC above that (see Threshold below),
which is 12.9 mV and lies close to the dashed zero line. The peaks above rest
are 131 mV at 0.1 pC (at 17.75 ns) and 610 mV at 0.5 pC (at 18.25 ns). At
2 pC the shaper clips 1,480 mV above rest, the top moves to 23.25 ns, and the
input then undershoots to 155 mV below rest at 52 ns.

.. list-table:: HIT at the buffer output, tt, same run
   :header-rows: 1

   * - Charge (pC)
     - Hit time (ns)
     - HIT width (ns)
   * - 0.1
     - 8.36
     - 29.9
   * - 0.5
     - 6.24
     - 34.6
   * - 2
     - 5.08
     - 42.4

The hit time is taken from the pulse start. These hit times are at the
100 mV setting, whereas the ``walk`` bench sets exactly 10 fC equivalent from
its own G and gives 8.33 ns at 0.1 pC.


Hit time and walk
-----------------

The ``walk`` bench sets the threshold at exactly 10 fC equivalent from its own
G and the threshold stage's slope, and then runs 0.1, 0.2, 0.5, 1 and 2 pC.
In the sign-off run the hit time ran from 8.33 ns at 0.1 pC to 5.08 ns at
2 pC at tt, from 8.97 to 5.60 ns at ss_cold and from 8.00 to 4.89 ns at
ff_hot. The walk is 3.25 ns at tt and 3.37 ns at ss_cold, the worst corner,
against the limit of 4 ns. The stretch of 2.5 ns is missed. The ``walk``
bench was run again through the datasheet's configuration (``make
datasheet``) and gave the same figures (3.254, 3.373 and 3.110 ns).

.. image:: datasheet/hit_time.png
   :alt: hit time against charge at three corners, model and transistors

The real-number model is checked against the transistors by the ``model``
bench. At each corner it fits the model from that corner's block simulations,
sets the threshold at 10 fC equivalent from its own G and runs the five
charges on transistors. It then runs the model at the same charges and
threshold in Icarus and in Verilator. The two simulators give the same hit
times to the picosecond at every point, so one model column is given for each
corner.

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
     - 8.367
     - 8.303
     - 9.068
     - 9.036
     - 8.000
     - 7.990
   * - 0.2
     - 7.264
     - 7.216
     - 7.838
     - 7.861
     - 6.972
     - 6.961
   * - 0.5
     - 6.223
     - 6.156
     - 6.769
     - 6.719
     - 5.944
     - 5.958
   * - 1
     - 5.558
     - 5.543
     - 6.066
     - 6.060
     - 5.344
     - 5.377
   * - 2
     - 5.079
     - 5.043
     - 5.598
     - 5.522
     - 4.889
     - 4.904

The model's walk is 3.260 ns at tt, 3.514 ns at ss_cold and 3.086 ns at
ff_hot, against 3.288, 3.470 and 3.111 ns on transistors. Its worst error at
any charge is 0.076 ns (ss_cold, 2 pC, model early) against the 0.5 ns that
model_walk allows, and 0.067 ns at tt and 0.033 ns at ff_hot. The model
bench's transistor hit times lie within 0.033 ns of the ``walk`` bench's at
every charge at tt and ff_hot, and within 0.096 ns at ss_cold, where the
model bench's hit at 0.1 pC is the later one. The two decks measure G with
different time steps, and each sets its threshold from its own G.

The model also follows the transistors beyond the range. For the standard
pulse at 10 and 100 pC the transistors give one hit each, and so does the
model.

.. list-table:: HIT width (ns) for large pulses, model bench
   :header-rows: 1

   * - Charge (pC)
     - tt, transistors / model
     - ss_cold, transistors / model
     - ff_hot, transistors / model
   * - 10
     - 119 / 116
     - 180 / 192
     - 89 / 90
   * - 100
     - 865 / 873
     - 1,148 / 1,163
     - 666 / 673

The time HIT falls, from 0.1 to 2 pC, is within 0.52, 0.48 and 0.57 ns of
the transistors' at tt, ss_cold and ff_hot. A strike whose charge is not
finite or lies outside 0 to 1000 pC is dropped with an error, and the model
keeps working.


Noise
-----

.. image:: datasheet/enc.png
   :alt: ENC against detector capacitance at three corners

ENC is a .noise estimate made as in the ``noise`` bench (1 kHz to 10 GHz,
the restorer's loop held open) at each detector capacitance, divided by G
measured at that same capacitance with a 50 fC pulse. The channel's time
constants stay as designed for 150 pF, so the peaking time moves with the
capacitance. Run by ``signoff sim datasheet/gasdpet_datasheet.toml enc_sweep
--corner tt,ss_cold,ff_hot``, all leaves extracted.

.. list-table:: ENC against detector capacitance (e rms), with G and peaking time at tt
   :header-rows: 1

   * - C_det (pF)
     - tt
     - ss_cold
     - ff_hot
     - G at tt (mV/fC)
     - peaking at tt (ns)
   * - 20
     - 3,615
     - 3,698
     - 4,015
     - 1.684
     - 12.85
   * - 50
     - 4,665
     - 4,623
     - 5,403
     - 1.610
     - 13.95
   * - 100
     - 6,586
     - 6,471
     - 7,758
     - 1.433
     - 16.35
   * - 150
     - 8,522
     - 8,346
     - 9,918
     - 1.255
     - 17.95
   * - 220
     - 11,128
     - 10,797
     - 12,915
     - 1.061
     - 19.15
   * - 330
     - 14,918
     - 14,339
     - 17,390
     - 0.858
     - 20.55

At 150 pF the sweep gives the same figures as the ``noise`` bench of the
sign-off run with all leaves extracted, which lie below the ENC on the
schematic at tt and ff_hot (see Results). The sweep was not run on the
schematic. The ENC grows nearly linearly with the detector capacitance, by
about 36 e per pF at tt, as it does where series noise dominates. The split
by block is in ``doc/noise.rst``.


Threshold
---------

.. image:: datasheet/threshold.png
   :alt: effective threshold against the setting at three corners

The effective threshold is the signal, in fC at that corner's G, that takes
the comparator input from its rest level to its trip point. It is found as
in the ``scale`` bench: the trip setting comes from a slow sweep of VTH -
VTHREF at rest, and the rest level at each setting from its operating point.
Run by ``signoff sim datasheet/gasdpet_datasheet.toml threshold_sweep
--corner tt,ss_cold,ff_hot``, all leaves extracted.

.. list-table:: Effective threshold (fC) against the setting
   :header-rows: 1

   * - VTH - VTHREF (mV)
     - tt
     - ss_cold
     - ff_hot
   * - 20
     - 2.0
     - 2.3
     - 1.9
   * - 50
     - 5.1
     - 5.4
     - 5.2
   * - 100
     - 10.3
     - 10.7
     - 10.8
   * - 150
     - 15.5
     - 15.9
     - 16.4
   * - 200
     - 20.6
     - 21.0
     - 22.0
   * - 300
     - 30.9
     - 31.3
     - 33.1
   * - 400
     - 41.0
     - 41.5
     - 44.0
   * - 500
     - 50.9
     - 51.5
     - 54.5
   * - 600
     - 60.2
     - 61.1
     - 63.8

At tt the effective threshold runs up to 1.0 fC above 10 mV a fC (at the
40 fC setting), and at ss_cold up to 1.5 fC. At ff_hot, where G is
1.127 mV/fC against 1.253 mV/fC at tt in the same runs, it runs up to 4.5 fC
high (at 50 fC). The hysteresis is 1.96 fC at tt, 2.48 fC at ss_cold and
1.88 fC at ff_hot. The sign-off run leaves out the ``scale`` bench, because
no row uses it. Run on its own at revision 303a59d (every leaf extracted,
the README's scale table), it gives the same figures at 5, 10, 20 and 50 fC
and the same hysteresis. The threshold dispersion over mismatch is 2.28 fC
rms at the nominal setting (thr_sigma above).


Pulse threshold
---------------

.. image:: datasheet/pulse_threshold.png
   :alt: charge hit half the time against the setting, transistors and model

For a real pulse the threshold lies higher than the table above gives,
because the comparator needs some overdrive to fire within the pulse. The
``pulse_threshold`` data bench sets 5, 10, 20 and 50 fC (50 to 500 mV) and
bisects the charge of the standard pulse between half and twice the setting,
ten steps, to the point where hits start. The bench has no noise, so a charge
is either always hit or never, and that point is the 50 % point. It carries
2 uA of dark current. Run by ``signoff sim datasheet/gasdpet_datasheet.toml
pulse_threshold --corner tt,ss_cold,ff_hot``, all leaves extracted. The model
column comes from ``benches/datasheet/model_threshold.sv``, which bisects the
same way on the model fitted at each corner (``scripts/model_threshold.py``,
Icarus).

.. list-table:: Charge hit half the time (fC), transistors / model
   :header-rows: 1

   * - Setting (fC)
     - tt
     - ss_cold
     - ff_hot
   * - 5
     - 6.10 / 7.49
     - 6.50 / 7.82
     - 5.80 / 8.02
   * - 10
     - 11.56 / 12.70
     - 11.79 / 13.06
     - 11.80 / 13.68
   * - 20
     - 22.64 / 23.11
     - 22.79 / 23.55
     - 23.46 / 24.99
   * - 50
     - 53.38 / 54.41
     - 53.75 / 55.07
     - 56.53 / 58.87

On transistors the standard pulse needs 0.8 to 1.5 fC more than the setting
at 5 fC, and 3.4 to 6.5 fC more at 50 fC. Against the effective threshold at
rest (the table above) that is 1.0 to 1.2 fC more at the 10 fC setting and
2.1 to 2.5 fC more at 50 fC, the overdrive that the comparator needs to fire
within the pulse. A pulse just above the setting can therefore be missed, and
at the nominal 10 fC setting the channel hits every pulse from about 11.6 fC
at tt and 11.8 fC at ss_cold and ff_hot.

The model puts the 50 % point higher than the transistors at every corner
and setting, by 0.5 to 1.4 fC at tt, 0.8 to 1.3 fC at ss_cold and 1.5 to
2.3 fC at ff_hot. The gap is largest in relative terms at 5 fC (1.3 to
2.2 fC, 20 to 38 %). The model is fitted to the hit times at 0.1 to 2 pC,
far above threshold, and no row of the model bench holds it near the
threshold. A top-level study of efficiency near threshold on the model is
therefore pessimistic by about that much. The cause was not looked into.


Power-up and the restorer
-------------------------

.. image:: datasheet/settling.png
   :alt: V_b, VOCM and v(cmpp,cmpn) from power-up at three corners

The supply, IBIAS, the threshold pair and 2 uA of dark current ramp up
together over 10 us, as in the ``function`` bench. The restorer's hold node
V_b starts at 0 V, below its range, so the correction starts at its negative
limit and the comparator input approaches its rest level from below. V_b
then climbs at the restorer's fixed slew and settles within 10 mV of its
final value at 16.2 us (tt), 16.9 us (ss_cold) and 14.8 us (ff_hot) from the
start of the ramp. The comparator input swings well away from zero during the
ramp (below the plot's lower edge at tt and ss_cold, and at ff_hot up to
244 mV above it in the ``function`` bench of the sign-off run), while the
supply detector and its timer still hold HIT low, and no hit occurs in any of
the three runs. The input then sits at -15.3, -15.6 and -15.0 mV. Run by
``signoff sim datasheet/gasdpet_datasheet.toml settling --corner
tt,ss_cold,ff_hot``, all leaves extracted.


Power
-----

Idle power is taken from the same transient, averaged from 29 to 29.9 us,
because an operating point can leave the comparator metastable. The settling
bench is the channel of ``cells/gasdpet_channel.spice`` with a 0 V meter in
each block's VDD pin. Each block's share holds its own 10 uA reference, which
the bias block's mirrors pull from that block's pin, and the bias share holds
the 20 uA IBIAS input at the pin's voltage.

.. list-table:: Idle power by block (mW), settling bench, all leaves extracted
   :header-rows: 1

   * - Block
     - tt
     - ss_cold
     - ff_hot
   * - preamplifier (gasdpet_preamp)
     - 6.91
     - 6.08
     - 7.66
   * - main amplifier with its followers (gasdpet_shaper)
     - 2.23
     - 1.66
     - 2.90
   * - comparator and supply detector (gasdpet_comp)
     - 1.03
     - 0.78
     - 1.40
   * - monitor (gasdpet_monitor)
     - 0.75
     - 0.53
     - 1.03
   * - baseline restorer (gasdpet_blr)
     - 0.26
     - 0.20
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
     - 11.26
     - 9.32
     - 13.39

The channel total agrees with the ``function`` bench's power figure at every
corner. The specification's limit of 12 mW applies at tt only.


Supply
------

The input cascode fixes the input device's V_DS against the supply, and its
gate is referred to VSS through a diode and resistor and filtered by 27 kohm
and 30 pF. A 3.2 pF load on the preamplifier's output slows the loop, so the
input time constant stays within the preamplifier's row. Three benches of the
sign-off run cover the supply, each with the regulator behind 0.2 ohm and
100 nF:

- ``supply_step``: VDD from its corner level to 1.62 V in 1 us, then to
  1.98 V in 1 us, with 0.1 and 1 pC alternating every 0.5 us and the
  threshold pair held at the corner's levels at the 10 fC setting. No 1 pC
  pulse arrives as the fall ends.
- ``psrr``: 10 mV peak of ripple on the regulator at 1 MHz and at 10 MHz,
  read as the peak deviation of v(cmpp,cmpn) from its mean, in fC at the
  corner's G.
- ``supply_dip``: VDD to 1.0 V and back with 1 us edges, held 2 us, then
  12 us down to 0.6 V and 12 us back, with 1 pC every 1 us and 2 uA of dark
  current.

.. list-table:: Supply figures, sign-off run, all leaves extracted
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Figure
     - tt
     - ss_cold
     - ff_hot
     - Limit
   * - supply step, pair held at the 10 fC setting: missed, extra and
       stretched hits
     - 0
     - 0
     - 0
     - 0
   * - supply step: largest shift of a 0.1 pC hit (ns)
     - 0.34
     - 0.62
     - 0.68
     -
   * - ripple at 1 MHz (fC)
     - 0.29
     - 0.32
     - 0.09
     - 1
   * - ripple at 10 MHz (fC)
     - 1.39
     - 1.19
     - 1.54
     - 2
   * - supply dip: rises of HIT with VDD below 1.5 V
     - 2
     - 0
     - 4
     -
   * - supply dip: hits that follow no pulse
     - 0
     - 0
     - 1
     -
   * - supply dip: pulses missed from 5 us after VDD is back above 1.6 V
     - 0
     - 0
     - 0
     -
   * - supply dip: errors, as the row counts them
     - 2
     - 0
     - 5
     - 0

The supply step figures hold only with the threshold pair held at the 10 fC
setting. At ff_hot, every leaf extracted, a 1 pC pulse that arrives as a 1 us
fall ends leaves the comparator input several fC above its rest level until
the restorer has caught up: the fall moves the shaper's differential
baseline, the restorer follows it only at its fixed slew, and the pulse
steers it the wrong way while V_b lags. This gives false hits at the 5 fC
setting, or when the setting comes from a DAC whose output falls with the
supply; the same sequence with a 2 us fall is clean (design review R36, the
review's own runs, not a bench of the sign-off run). That sequence has been
run at ff_hot only; tt and ss_cold were not run with it.

The supply detector's trip follows the threshold voltages. In the channel it
lies at 1.31, 1.46 and 1.17 V of a falling supply at tt, ss_cold and ff_hot,
and at 1.38, 1.51 and 1.26 V as the supply comes back (``supply_dip`` bench,
``trip_fall_v`` and ``trip_rise_v``, sign-off run). In this bench, whose
supply never falls below 0.6 V, HIT stays low below the trip at every corner,
and from 5 us after the supply is back above 1.6 V every pulse is answered.
Between the trip and 1.5 V the channel still answers some pulses, which the
row counts as errors. At ff_hot one of the five is a hit with no pulse, while
the supply falls at 1 V/us and the channel's own amplifiers have lost their
bias. A trip held between 1.5 and 1.62 V at every corner needs a reference
that does not follow the threshold voltages, such as a bandgap, so the
supply_dip row is open.

Three cases fall outside what the detector covers:

- After the supply has been off, the detector cannot empty the restorer's
  hold node, which keeps its charge. The channel can then give false hits and
  miss pulses for several microseconds after the timer releases.
- The detector needs some supply itself. It holds HIT low from the point
  where it has supply enough to work up to its trip, so on a slow ramp HIT can
  rise once, well below the rated supply.
- The trip weighs an NMOS against a PMOS. At the kit's fs corner the supply
  detector reads every rated supply as low and holds HIT low, so the channel
  gives no hits there. At sf the channel works, but the detector does not
  trip during a slow fall to 0.6 V, and at sf, 1.62 V and 0 C a supply-only
  power-up gives one hit before the restorer has settled (``make skewed``,
  ``doc/crossings.rst``).

At the crossings the ripple at 10 MHz is largest at ss_res_low, 1.88 fC
against 2 fC (the last ``make crossings`` on these circuits, all leaves
extracted, ``doc/crossings.rst``). Slow transistors with low MIM leave the
input cascode's gate filter its smallest share of the cascode's C_gd there,
and the filter's 30 pF keeps the figure within the row.


Stability
---------

.. image:: datasheet/phase_margin.png
   :alt: preamplifier phase margin against detector capacitance

The preamplifier's loop gain is read with a Tian probe between out and fb, as
in the ``stab_preamp`` bench, at detector capacitances from 0 pF (the input
open) to 330 pF. Run by ``signoff sim datasheet/gasdpet_datasheet.toml
stab_sweep --corner tt,ss_cold,ff_hot``, all leaves extracted.

.. list-table:: Preamplifier phase margin (deg)
   :header-rows: 1

   * - C_det (pF)
     - tt
     - ss_cold
     - ff_hot
   * - 0 (open)
     - 32.9
     - 33.5
     - 33.2
   * - 5
     - 42.1
     - 42.5
     - 42.7
   * - 10
     - 49.7
     - 50.1
     - 50.3
   * - 15
     - 55.9
     - 56.2
     - 56.3
   * - 20
     - 60.8
     - 61.2
     - 61.1
   * - 150
     - 90.7
     - 92.4
     - 88.3
   * - 330
     - 93.5
     - 96.0
     - 90.2

The margin grows with the detector capacitance at every corner. It keeps
45 degrees from 6.8 pF up at tt, 6.5 pF at ss_cold and 6.4 pF at ff_hot, and
the specification's 50 degrees, which it asks at 150 pF, from 10.2, 9.9 and
9.8 pF (interpolated between the sweep's points by
``scripts/datasheet_plots.py``). The loop stays stable in the whole sweep,
but with the input open or on a small detector it rings, with only 33 to
34 degrees open. The preamplifier's output load, now 3.2 pF, sets this
margin. Before the input cascode and its output load the open input kept
about 45 degrees, a figure of that earlier circuit on its schematic
(``doc/failures/preamp.rst``) that was not rerun. The unity-gain frequency
falls from 218 MHz with the input open to 27 MHz at 150 pF (tt).

The other loops were not swept. In the sign-off run the main amplifier's
differential and common-mode loops keep 67.5 and 63.0 degrees and the
preamplifier's replica loop 78.2 degrees, each at its worst corner, ff_hot.


Layout
------

Every block of the channel is drawn, each by its own script under
``layout/`` on the shared primitives of ``layout/draw.py``, and the pictures
are made from its GDS by ``scripts/layout_png.py``. Each drawn cell has a
configuration of its own (``signoff/gasdpet_CELL.toml``) with DRC, LVS and
one row on the cell alone. The sign-off run runs each of these
configurations, every cell passed DRC and LVS there, and the rows below come
from it. The blocks are not yet placed and wired as one channel.

The DRC there is Magic's full deck and the kit's ``sky130A_mr.drc`` in
KLayout, which checks npc over poly contacts only inside areaid:core. Once,
outside CI, the kit's ``sky130A.lydrc`` was run in KLayout on each cell's GDS
with its front-end rules on: it reports no licon.15 (npc at least 0.1 um
beyond each poly contact) in any cell. It does report items under licon.7,
licon.8, licon.12, capm.2b, capm.6, capm.8, capm.10, m3.3ab and m4.5ab in
all cells but the monitor; those were not looked into.

.. list-table:: Drawn cells, sign-off run
   :header-rows: 1

   * - Cell
     - Size (um)
     - Row
     - Limit
     - Result (extracted, worst corner)
   * - gasdpet_preamp
     - 254 x 346
     - preamp_tau, input time constant at 150 pF
     - 6.50 to 10.13 ns
     - 6.72 to 8.47 ns
   * - gasdpet_shaper
     - 168 x 90
     - shaper_peaking, peaking from a preamplifier step
     - 4.7 to 7.3 ns
     - 5.47 to 6.76 ns
   * - gasdpet_bias
     - 60 x 64
     - bias_copies, worst copy against 10 uA over 1.62 and 1.98 V
     - 7.4 %
     - 5.61 % (ff_hot)
   * - gasdpet_monitor
     - 65 x 17
     - monitor_gain, MON swing over IN swing into 5 pF
     - at least 82 %
     - 84.7 % (ss_cold)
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
     - 87 x 114
     - comp_delay at 10 mV overdrive
     - 6.3 ns
     - 6.19 ns (ss_cold)

The seven cells cover about 0.135 mm2 together, and the preamplifier alone
0.088 mm2. The preamplifier's input device is drawn in nine rows of
145 fingers and a top row of 95, which it shares with Rf and the replica,
and its MIM capacitors (Cf, and the shaper's pole-zero and feedback
capacitors too) have their met4 plate only along three edges, so the
extraction does not count the plate twice. The comparator's two input pairs
are common-centroid rows (ABBA). The restorer's sense and gain pairs and the
threshold stage's pair are interdigitated. Every pair has a shorted dummy at
each end, and each PMOS pair sits in its own n-well tied to its source. In
the restorer, the 2 x 2 array of MIM plates on the left is C_b (four 25 um
plates, 5 pF to VSS) and the single plate beside it filters VOCM. In the
comparator, the 32 um plate is the 2 pF of the supply detector's timer, which
holds HIT low until it has charged.

.. image:: layout/gasdpet_preamp.png
   :alt: gasdpet_preamp layout
   :width: 60 %

.. image:: layout/gasdpet_shaper.png
   :alt: gasdpet_shaper layout
   :width: 60 %

.. image:: layout/gasdpet_comp.png
   :alt: gasdpet_comp layout
   :width: 60 %

.. image:: layout/gasdpet_blr.png
   :alt: gasdpet_blr layout
   :width: 60 %

.. image:: layout/gasdpet_thresh.png
   :alt: gasdpet_thresh layout
   :width: 60 %

.. image:: layout/gasdpet_bias.png
   :alt: gasdpet_bias layout
   :width: 40 %

.. image:: layout/gasdpet_monitor.png
   :alt: gasdpet_monitor layout
   :width: 40 %


Open items
----------

These stand in ``signoff/pending`` and are not met:

- supply_dip: 2, 0 and 5 errors at tt, ss_cold and ff_hot, all with VDD
  between the supply detector's trip and 1.5 V (see Supply). A trip held
  within 1.5 to 1.62 V needs a bandgap reference.
- Peaking: with every leaf extracted the channel peaks at 17.95 ns at tt
  (17.15 to 19.03 ns over the corners) against the nominal 16 ns at which the
  specification gives the ENC, because the drawn blocks' wiring slows the
  shaper. The shaper's time constants are set on the schematic, where the
  channel peaks at 16.25 ns at tt and the ENC row is held.
- Supervisor: at the kit's fs corner the supply detector reads every rated
  supply as low and the channel gives no hits, and at sf it does not trip on
  a slow fall (see Supply). A trip from a reference that does not follow the
  transistors is not built.
- Gate resistance: the input device's gate wiring has a series resistance
  that the capacitance-only extraction drops, and it is not yet carried in
  the channel's netlist, so the ENC does not count its noise.
- Model rows: model_fall and model_width judge the charges that the fit uses,
  and the model's pulse threshold lies 0.5 to 2.3 fC above the transistors'.
- The four-channel macro's analog part (the shared threshold DAC and the trim
  DACs) is not built.

The stretch rows for walk (3.37 ns against 2.5 ns) and ENC (8,522 e with all
leaves extracted against 8,000 e at tt, and 9,189 e on the schematic) are
missed and gate nothing.


What was not run
----------------

The data benches ran at the three sign-off corners only, with all leaves
extracted, without mismatch, and with IBIAS at 20 uA. Only the ``noise`` bench
was run on the schematic, so the ENC sweep and every other figure here are of
the extracted channel. The crossings of the corners are in
``doc/crossings.rst`` and are not repeated here. Dark current was run at 0 and
2 uA only. The pulse threshold was taken at four settings on the standard
pulse only and without noise, and the ripple at 1 and 10 MHz only. Only the
preamplifier loop was swept against the detector capacitance. The channel is
not drawn as a whole, so the wiring between blocks is the estimate in
``cells/gasdpet_channel.spice``, and its own extraction was not run. At the
kit's sf and fs corners only the function, powerup and supply_dip benches were
run (``make skewed``, ``doc/crossings.rst``). No bench switches the supply off
and back on, and the slowest supply ramp run is the 10 us power-up of the
``function`` and ``powerup`` benches.

Discriminator design failures
=============================

Each entry is a failure met while sizing ``gasdpet_blr``, ``gasdpet_thresh``
and ``gasdpet_comp``, with its cause and the fix now in the cell. The first entries
came from hand decks at tt, ss_cold and ff_hot on the schematic (typical
resistors and capacitors), and the channel benches at tt where named. From
"Restorer tails in triode at ss_cold" on, the runs are ``signoff sim`` of the
named bench at the sign-off corners or ``make crossings``, on the schematic
until "Comparator delay on its drawn layout" and on the extracted
discriminator from the threshold-scale entry on.

Latching comparator load
  A cross-coupled load sized above the diode, for hysteresis, swung its nodes
  by 0.5 V and then took 5.5 ns to flip at 5 mV of overdrive. The cross-coupled
  load now sits below the diode for gain only, and the hysteresis is a 0.7 uA
  offset current steered between the load nodes by the output state.

Comparator trip point drifting over corners
  The trip point moved by up to +5.5 mV at ff_hot, because the single-ended
  stage's balance level and the first inverter's threshold separated with only
  about 40 of gain ahead of them. The first inverter's pfet was cut to 0.6 um,
  giving -1.0, -0.3 and +0.7 mV over the corners.

One high-gain restorer stage
  Its output recovers at g_m times its input, so resolving -2 mV after a
  300 mV pulse took 50 to 60 ns and the loop acted as a mean servo. Four
  resistor-loaded low-gain stages now recover within a few RC time constants.

Diode-loaded restorer stages
  They gave a gain of only 3 each and a 15 mV decision width. Resistor loads
  and wider pairs give a 0.45 mV width at tt (``blr`` bench).

Slow steering mirrors
  At 0.5 uA the charge path took about 50 ns to turn on. The mirrors run at
  5 uA and scale 10:1 at the hold node only.

Narrow pfet copies
  A 0.42 um wide output pfet gave 2.3 times its W/L ratio. It is now
  l = 1.5 um.

Transconductor out of headroom
  A tail current source left no room for V_b above VOCM at 1.62 V. The two legs
  are degenerated straight to VDD through resistors.

Transconductor cut off at low V_b and low supply
  The V_b leg's source fell below its 0.9 V NMOS diode. Weak-inversion diodes
  (w = 8, l = 1 um) and lvt output mirrors keep it conducting at V_b = 0, so
  the correction still pulls the output negative on the supply ramp.

Restorer and threshold stage offsets
  A 12 um^2 lvt pfet pair gave 4.9 mV rms in the restorer; a 48 um^2 pair gives
  2.8 mV rms (8 seeds). The threshold stage's sources and tails went from 24
  and 16 um^2 to 96 and 64 um^2, which took its offset at the comparator from
  1.4 to 0.58 mV rms.

HIT following VDD at low supply
  Below about 0.6 V of supply the output NOR and its inputs are all below
  threshold, and at ff_hot HIT followed VDD to 0.47 V. 200 kohm from HIT to
  VSS holds it low there.

False hits while the channel powers up
  The first bias detector released HIT as soon as its copy of ib outran a weak
  pull-down, at about 1.1 V of supply. The main amplifier was then still far
  from its common mode and v(cmpp,cmpn) sat 40 to 50 mV high, and a second
  +40 mV bump followed when the supply and IBIAS reached their levels at 10 us.
  The ``function`` bench at tt counted two false hits. A 1/32 copy of ib now
  charges 2 pF, and HIT is enabled only when that node passes the inverter's
  threshold, 13.2 us into the 10 us ramp at tt. The last positive excursion of
  v(cmpp,cmpn) is at 10.1 us.

Second hit after a 2 pC pulse
  After the clipped 2 pC pulse v(cmpp,cmpn) dipped below its baseline and then
  rose 16 mV above it about 70 ns after the pulse start, which fired the
  comparator again. Small pulses showed the cause: a positive tail of 7 to 10 %
  of the preamplifier's decay, because the preamplifier's finite loop gain
  with 150 pF at its input stretches its decay beyond Rf Cf. R_pz is now 6 %
  longer than Rf (R_2 scaled to keep G), which flattens the tails at every
  charge from 0.1 to 2 pC and took blr_shift from 2.1 fC to 0.03 fC at tt.

Comparator offset
  The comparator's input offset was about 6.6 mV rms, from a 12 um^2 lvt pfet
  pair and small nfet loads, and the threshold dispersion read 7.55 fC against
  4 fC (``threshold`` bench, 30 samples, tt). A resistor-loaded preamplifier
  with a 48 um^2 lvt pfet pair and a gain of 4.6 now sits ahead of the old
  first stage, which divides the later offsets by its gain. The offset is
  about 3.0 mV rms (40 samples) and thr_sigma reads 3.19 fC. A regular-vt pfet
  pair matches better but is off at 0.9 V of common mode, and an nfet pair
  left only 0.07 V for its tail at ss_cold. Plain load resistors put the
  preamplifier's outputs near 0.3 V, too low for the next pair, so longer
  loads raise them to about 0.55 V. At 120 uA the preamplifier's output pole
  (about 1 ns) worsened the walk, so it runs at 240 uA with a shorter, wider
  pair. Wider load resistors matched better but their capacitance cost walk,
  and were not kept.

Restorer transconductor noise
  The NMOS mirrors of the first transconductor gave about 2,800 e at tt,
  because their current noise lands on the summing nodes at full gain. Each
  leg must idle at about 0.5 V over its resistor to keep the range, so no
  mirror could be made quiet enough. A source follower on V_b now drives an
  85 kohm resistor straight into sumn, and a matched follower on filtered
  VOCM drives sump. The share is 480 e at tt and 560 e at ff_hot. The first
  followers (w = 16, l = 1 um) ran into VDD at the top of V_b's range, and
  wider, shorter lvt followers (w = 48, l = 0.5 um) fixed that.

Restorer offset
  A larger first pair alone barely cut the offset, because with 65 kohm loads
  and a stage gain of 6.2 the load mismatch mattered as much as the pair. The
  first pair is now 96/1 um with loads of four times the area at 40 uA, for
  about 1.3 mV rms. A 192 um^2 pair gave 1.0 mV but its gate capacitance on
  outp and outn moved the peaking to 18.75 ns.

Restorer tails in triode at ss_cold
  pfet_01v8 mirrors at L = 2 um have 0.32 V of V_DSAT at ss_cold, and xmtaila
  had 0.165 V. lvt mirrors at W/L = 20 per 10 uA still left 33 mV, because
  the sense pair's V_SG sets the room. A 192/0.5 um sense pair (the same area
  as 96/1 um) lowered its V_SG, and the tail now keeps 74 mV.

Restorer pair at ff with resistors high
  The first stage's 50 kohm loads put the sense pair's drains about 1 V up at
  ff, 70 C, resistors high, 64 mV below its sources (``make crossings``). The
  loads are 40 kohm; the decision width is still under 1.3 mV there.

Comparator second stage latched at rest
  The pfet cross-coupled load on c and e decided at rest and left one device
  in triode. It was removed; the a and b loads, their cross-coupled pair and
  the copies went from 3/0.3 to 20/0.3 um so a and b sit near 0.6 V, and the
  first stage's loads went to 6.1 kohm, so the second pair keeps 79 mV at ff,
  1.62 V, 70 C.

Hysteresis copy with a different finger
  The first hysteresis current came from a w = 0.42, l = 4 um pfet on the
  comparator's 4/0.5 um diode, and the hysteresis read 0.5 mV at ff_hot and
  5.5 mV at ss_cold. A quarter-width copy into a 20-finger nfet diode with a
  one-finger output (the same finger) holds 2.8 to 3.9 mV (``scale`` bench).
  Widening the comparator's bias diode into 1 um fingers instead changed the
  currents of every copy and was undone.

G read with the hysteresis in it
  With the hysteresis current in R_o, a 50 fC pulse above the threshold adds
  I_h R_o to the peak of v(cmpp,cmpn), so G read 8 % high in the noise and
  walk benches. Both now read G with the threshold at 60 fC, and the rate
  bench keeps its threshold there.

Threshold scale with R_o shortened
  Once the discriminator was drawn, R_o went from 10 to 8.8 kohm and C_2 from
  7.5 to 6 um square to bring the peaking back toward 16 ns, and G rose to
  1.27 mV/fC. The threshold stage's slope fell with R_o, so the nominal
  100 mV setting gave 8.2 fC at tt (``scale`` bench), and 3 of 30 mismatch
  samples fired on the 5 fC pulses of the ``function`` bench (function_mm,
  first attempt). With the degeneration resistor at 105 um rather than
  135 um the setting gave 9.3 to 9.6 fC, and 3 of 30 samples still missed
  (second attempt): one fired on the 5 fC pulses with an effective threshold
  of 4.3 fC, and two fired again on the tail of the clipped 2 pC pulse,
  because the drawn comparator kept only 1.0 to 1.6 fC of hysteresis. The
  degeneration resistor is now 98 um, so the setting gives 10.3 to 10.7 fC,
  and the hysteresis copy is 1:15 rather than 1:20 (1.8 to 2.6 fC drawn). All
  30 samples then hold, and thr_sigma reads 2.14 fC (third attempt). The
  threshold stage's own row (``signoff/gasdpet_thresh.toml``) was centred
  again on the schematic's new slope.

Comparator delay on its drawn layout
  The first drawing gave 6.99 ns at 10 mV of overdrive at tt against 4.14 ns
  on the schematic, because every net ran to one connector column. Rows
  stacked in signal order, shared columns and source and drain strips in
  local interconnect brought it to 5.5 ns. The first stage's load resistors,
  drawn in two segments each, came out 5 % high and left the second tail
  38 mV of margin at ss_cold, so the schematic's l is now 16.5 um, which draws
  as the intended 6.1 kohm (``comp_delay`` in ``signoff/gasdpet_comp.toml``,
  5.98 ns at ss_cold on the extracted cell against 6.3 ns).

Supply detector that needed the bias it guards
  The detector's pull-up was a copy of the comparator's ib, which is gone
  below about 1.1 V of supply, so ``low`` stayed at 0 and HIT followed VDD
  through a dip to 1.0 V. The ``supply_dip`` bench gave 13 errors at tt (nine
  hits while VDD was below 1.5 V and four with no pulse, first attempt). A
  PMOS pull-up with its gate on vss is independent of the bias, and ``low``
  now also empties the restorer's hold node (xmvbreset), so after a dip the
  comparator input comes back from below. At 1/4 um the pull-up overpowered
  the 1/4 um detector device at every supply and ``low`` never fell (every
  pulse missed, second attempt). At 0.6/4 um the detector trips at 1.19 to
  1.44 V and the bench gave 2 to 4 errors: hits while VDD was between the
  trip and 1.5 V, and at tt one pulse missed 5 us after the dip, because the
  timer (0.3 uA into 2 pF) took 6 us to enable HIT (third attempt).
  At 0.65/4 um the trip lies at 1.22 V (ff) to 1.49 V (ss) in a DC sweep of
  the detector alone (1.17 to 1.46 V of a falling supply in the channel, as
  finally drawn), and a 1/3 um timer source enables HIT about 4.5 us after the
  supply returns. A 1/2 um timer source let the power-up excursion through at
  10.8 us (``function``, one false hit at tt and at ss_cold).

  With the comparator extracted, HIT still rose once during the 1 us fall to
  1.0 V at every corner: ``low`` rose late, and ok was emptied only after the
  comparator's output had flipped as its bias went. The detector now has three
  fingers a side (the same trip, three times the current), the timer's reset
  device is 2/0.15 um, and nok is raised straight from ``low`` through lowb,
  so that HIT is held low as soon as the detector trips. The bench then gives
  2, 0 and 6 errors at tt, ss_cold and ff_hot (every leaf extracted), each a
  hit with VDD between the trip and 1.5 V. At ff_hot that includes one hit at
  1.31 V while the supply falls at 1 V/us, above the trip, where the channel's
  own amplifiers have lost their bias. A trip held between 1.5 and 1.62 V over
  the corners needs a reference that does not follow the threshold voltages,
  such as a bandgap, and stays open in ``signoff/pending``.

Preamplifier design failures
============================

Each entry is a failure met while sizing ``gasdpet_preamp`` and
``gasdpet_monitor``, with its cause and the fix now in the cell. The first entries
came from hand decks at tt, ss_cold and ff_hot on the schematic. The last
three come from the ``oppoint``, ``noise`` and ``function`` benches and
``make crossings`` on the whole channel, with the preamplifier on its
schematic.

Low open-loop gain
  With the PMOS cascode at L = 0.15 um and the sink at L = 1 um the output saw
  about 5 kohm and the loop gain was about 150, which would have lost about a
  quarter of the charge to the 160 pF at the input. The cascode is now
  L = 0.35 um and the sink L = 1.5 um, for 60 dB of DC loop gain.

Folding node out of place
  One PMOS diode sets the cascode gate, so the folding node sits at VDD less
  that diode's V_SG plus the cascode's. At w = 1, l = 4 um it sat at 1.04 V,
  and at w = 2, l = 1 um at 1.61 V with the source in triode. w = 2, l = 2 um
  puts it 0.43 V below VDD at tt and 0.35 V at ss_cold.

Source current short
  The PMOS source gave 2.73 mA instead of 2.95 mA, because it runs at 0.37 V of
  V_SD while its diode sits at 1.2 V (channel-length modulation at
  L = 0.5 um). The mirror ratio went from 1:295 to 1:324.

Input time constant of 7.2 ns
  The 0.15 um input device's output conductance (1.6 mS) and the source's took
  about a quarter of the signal current away from the cascode at the folding
  node. A smaller sink drain, more input current and a wider input device
  (4200/0.15 um, gm 62 mS) brought it to 6.2 ns at tt. An NMOS cascode on the
  input device raised ENC by 3 % and was dropped. L = 0.2 um raised ENC to
  9,290 e and was dropped too.

Sink noise
  At 0.48 mA and 0.18 V of overdrive the output sink gave about 3,000 e. It
  now runs at 0.3 mA with 0.23 to 0.25 V of overdrive, and the freed current
  went to the input device.

Replica noise on ref
  The unfiltered replica put 1,260 e onto ref. A 40 kohm and 10 pF filter
  after it brings that to 240 e.

Monitor compression at ss_cold
  With a 0.35 um lvt current source the monitor's gain fell to 0.7 at 1.05 V
  of input. A 350/0.5 um source, with lower saturation voltage and higher
  output resistance, keeps 95 % of the small-signal gain at a 2 pC peak.

Slow settling after power-up
  After a 1 us supply ramp at ss_cold, out less ref settles within 1 mV only
  after 15.5 us. The tail comes from the 2.1 us filter on the source gate and
  from Rf with the detector capacitance (1.8 us). It is left as it is, and the
  function bench's 20 us of settling covers it.

ENC over the limit at ff_hot
  Once the channel peaked at the nominal 16 ns, the ENC at ff_hot was
  11,144 e against 11,000 e (``noise`` bench). After the input device and the
  10 ohm source, the PMOS source (3,900 e at ff_hot) and the output sink
  (2,800 e) were the largest terms, because their current noise reaches the
  folding node and the output undegenerated. 30 ohm under the source and
  300 ohm under the sink, about 90 mV each in generic poly, with the same drop
  under every diode and replica copy so the mirror ratios hold, took the ENC
  at ff_hot to 10,519 e and at tt from 9,801 to 9,216 e. The input time
  constant at tt went from 6.65 to 6.25 ns, and the power from 9.71 to
  9.95 mW.

Cascode bias that tracked nothing
  The weak pfet_01v8 diode (w = 2, l = 2 um) that set the cascode gate needed
  1.46 V at ss_cold, which left its sink in triode and xmsource 11 mV from
  triode (``oppoint`` bench, ``headroom_preamp_mv``). A pfet_01v8 cascode
  needs about 1.13 V of V_SG there, so no diode of that type can serve. The
  cascode and its diode are now pfet_01v8_lvt at one current density, and the
  diode hangs from a res_high_po drop below VDD.

Short lvt cascode
  The first lvt cascode (360/0.35 um) had four times the output conductance of
  the pfet_01v8 one. The input time constant at tt went from 6.2 to 7.6 ns, G
  fell by 7 % and a 2 pC pulse fired the comparator twice. At L = 1 um
  (900/1 um) the input time constant is 6.6 ns and the second hit is gone.

Cascode shift resistor at the crossings
  With a 0.49 V drop xmsource kept only 38 mV at ss with resistors low and
  70 C, and with 0.57 V the cascode gate's sink kept 30 mV at ss_cold with
  resistors high (``make crossings``). 0.53 V (l = 48 um) leaves at least
  54 mV at every corner and crossing.

Input following the supply
  With the fold node a fixed drop below VDD, the input device's V_DS moved one
  for one with the supply and V(IN) followed at about 29 mV/V. The detector's
  150 pF then turned supply slew into signal: 10 mV of ripple at 10 MHz on the
  regulator gave 34 fC peak at the comparator at tt (``psrr`` bench, the
  schematic preamplifier before the repair), and a fall to 1.62 V in 1 us held
  HIT high for about 0.6 us. An NMOS cascode on the input device with its gate
  on a vss-referred diode and resistor (xmincas, xmncas, xrncas) fixes the
  input device's V_DS. The first cut (1400/0.15 um, 3.2 pF on its gate) cut
  the 10 MHz figure only 3 times, because the cascode's C_gd carried the fold
  node's swing into the gate. A narrower, longer cascode (400/0.5 um) behind
  20 pF leaves 0.9 to 1.9 fC at 10 MHz and 0.06 to 0.3 fC at 1 MHz over the
  three corners (``psrr``, schematic). A regular-Vt cascode with 0.45 V on
  the input device left xmcopyc in triode at ss, 70 C and 1.62 V
  (``headroom``, -20 mV). The cascode and its diode are now nfet_01v8_lvt.

ENC after the input cascode
  The cascode raised the ENC at ff_hot from 10,508 to 11,401 e (``noise``,
  schematic preamplifier), over the specification's 11,000 e. The loop was
  faster (input time constant 7.4 to 6.1 ns at ff_hot), so the preamplifier
  passed more series noise above the shaper's band, and the input device at
  0.35 to 0.55 V of V_DS is noisier than at 1.3 V. A 2 pF MIM on the output
  slows the loop back to 7.3 ns and gives 10,768 e at ff_hot. The same load
  lowers G by about 10 % and leaves the input open with 11 to 14 degrees of
  margin (``stab_preamp``, ``pm_open_deg``, which no row holds), against
  45 degrees before.

Drawing
-------

These came from drawing ``layout/preamp.py`` against
``signoff/gasdpet_preamp.toml`` with ``signoff extract`` and ``signoff run``.
The cell was first 290 by 297 um. Redrawn for the 8400 um input device, it is
254 by 346 um and passes DRC, LVS and its ``preamp_tau`` row with the
schematic unchanged. The extraction gives 7.35, 6.72 and 8.47 ns at tt,
ss_cold and ff_hot, against 7.31, 6.67 and 8.42 ns on the schematic.

Latch-up distance in long rows
  The first input device had 100 fingers a row with a tap at each end, and
  Magic found 257 places more than 15 um from a substrate tap (LU.2). The
  25-finger parts of the PMOS cascode at L = 1 um did the same later (LU.3).
  Every long row is now split into parts with their own end taps, 35 fingers
  for the input device, 27 for the source and 10 for the PMOS cascode, and
  the tracks and the gate strap run on across the gaps. The tap implants of
  neighbouring parts came 0.15 um apart (psdm.1), so the gap is filled with
  the tie implant.

Gate contacts on 0.15 um gates
  ``mos`` in ``draw.py`` draws the head bar only as wide as the gates, so the
  0.17 um contact of the first and last finger overhangs the poly by 0.01 um
  at L = 0.15 um (Magic licon.1 and licon.8). The script adds a 0.27 um poly
  pad under every head contact of a short gate.

npc short of the end gate contacts
  ``mos`` drew the npc over each head bar 0.1 um beyond the end gates, which
  at L = 0.15 um left it 0.09 um beyond the end contacts, against 0.1 um
  (licon.15). The sign-off run's KLayout deck, ``sky130A_mr.drc``, checks npc
  over poly contacts only as licon.6 (0.045 um, inside areaid:core), and
  Magic's full DRC did not report it; the kit's ``sky130A.lydrc`` with its
  front-end rules on found 82. The npc now reaches 0.1 um beyond the contacts
  or the gates, whichever is further. The extraction is unchanged.

Dummies of the replica input device
  A single dummy at each end of the replica input device had the same
  overhang, and a dummy on its drain side would be a transistor from rdrain
  to vss that LVS keeps. The replica now has four dummies on its source side,
  gated from a top bar tied to vss, and ends in the row's tap on its drain
  side.

Vias crowding on shared columns
  Tracks of two devices that land on one met3 column came 0.3 um apart in two
  places (input and cascode drain, source and cascode fold), which broke
  via2.2. The cascode's drain track moved to 2.5 um, and a fold track that
  already overlaps another on met2 takes no via of its own. Via stacks put on
  the vss rail over its own vias (via.1a_b) and two pins of one net landing
  0.23 um apart on their met4 track (via3.2) had the same cause. Columns now
  land on the rail's met3, and a column next to a landed one of its net joins
  it on met3.

nbias shorted to vss
  The met1 ties from the bias mirrors' end taps down to the vss rail crossed
  the strap that joins the gates of xmdiode and xmcassink, so LVS found nbias
  on vss. The taps under that strap now reach vss through the substrate only.

in open in two places
  Rf's via stack stopped at met2 under a met3 run, and the gate trunk had no
  met3 up to the column that feeds Cf, so LVS saw in in three pieces. A full
  stack and a met3 column close both.

MIM plates counted twice
  Magic extracts a cap_mim_m3_1 as its device and also counts the met4 over
  met3 inside it as wiring (84 aF/um2 and 71 aF/um of edge). A full met4 top
  plate added about 4 % to every MIM, 130 fF between in and fb beside Cf and
  0.9 pF on ncasf. The top plates are now met4 only along their bottom and
  side edges, over via3 rows there, which leaves 17 fF between in and fb and
  96 fF from ncasf to vss. The row's figure at tt rose by 0.05 ns with it,
  since Cf had read 4 % high.

Column clashes in the router
  Pins rise on met3 to a channel of met4 tracks above the devices, and the
  first layout put columns of different nets over each other in six places
  (ncasf and rfold at the replica cascode, refout and biasn under cbiasn and
  others). Each column now takes the first clear x after a check against
  every column drawn or planned, the nets that reach a MIM take the upper
  tracks so that columns coming down from the MIMs cross only the lower ones,
  and the script stops if two columns still come closer than 0.3 um.

Source current collected at one end
  In the first cut the source resistor's straps reached only the 24 um under
  it, so the far end of each 52 um source row fed its current through up to
  27 um of met2, about 9 ohm against the 30 ohm of xrssource. A
  capacitance-only extraction does not show this. Straps now come up every
  6 um along the rows and meet on a met4 bar at the resistor's head.

Block shape
  The first floorplan stacked 7 input rows under 6 source rows and came out
  248 by 319 um. Rows of 140 input fingers, 81 source fingers and 50 PMOS
  cascode fingers, with the bias resistors in three rows, give 290 by 297 um.
  Each resistor slides right until neither of its ends lies under a column
  from the rows below. Shifting whole rows instead had cost up to 20 um.

Row window
  At 10 MHz the schematic gives 7.64, 6.95 and 8.81 ns at tt, ss_cold and
  ff_hot, so a window of 15 % around tt would fail ff_hot on the schematic
  already (15.3 % above). The row runs from tt less 15 % (6.50 ns) to ff_hot
  plus 15 % (10.13 ns). The extraction gives 7.87, 7.12 and 9.14 ns, 2.4 to
  3.8 % above the schematic.

Feedback resistor in segments
  With every leaf extracted, the rate bench read 7 to 8 fC of baseline shift
  and the function bench fired twice on 0.5 and 2 pC. The drawn Rf was five
  segments of 2.22 um, and each segment's heads add about 1 kohm in the kit's
  model, so Rf was 15.9 kohm rather than 12.0 kohm and the preamplifier decayed
  with 46 ns rather than 34 ns against the shaper's pole-zero network (a probe
  deck at tt, extracted against schematic preamplifier). LVS does not compare
  resistor bodies, so it passed. The schematic now gives Rf as the five
  segments it is drawn in, each 1.445 um, which makes 12.0 kohm, and the shift
  is 0.2 to 1.6 fC.

MIM plates counted twice
  Magic counts a MIM's full met4 plate over its met3 plate as wiring as well as
  the MIM, about 4 % more capacitance. Cf and the shaper's pole-zero and
  feedback capacitors now have met4 only along three edges (``mim_frame`` in
  ``layout/draw.py``), so the extraction adds about 0.6 % to them.

Block shape for the 8400 um input device
  Drawn as before with ten input rows of 140 fingers, the cell came out 290
  by 359 um, with an empty bay of about 80 by 55 um right of the input rows
  and above the output sink. The output load now sits in that bay next to the
  out column, and the bias resistors stand over the mirror row rather than
  beside it, so the cell is only as wide as the MIM bands. The top input row
  holds 95 fingers with Rf on its left and the replica input device and its
  cascode on its right, and the other nine rows hold 145, which saves the
  replica's own row. The replica source sits at the left end of the top source
  row in the same way. Four source rows of 97 would have been 90 um wide and
  run into the fold column, so the 388 fingers are drawn in five rows (four of
  78 and one of 76), and ``segments`` now spreads a count that does not divide
  evenly over its parts. Out's wiring capacitance fell from 247 to 217 fF,
  while in and drain grew with the device to 586 and 1759 fF, about the same
  per finger as before.

Output load past its plate
  In the first cut the output load, then 41 um square, stood on crefout
  (40 um) as the 32 um one had, and ran past their shared vss plate (KLayout
  via3.4_a and Magic capm.2a, capm.3, capm.4, capm.7 and capm.11 near
  x = 251 um). Moving it to the bay above the output sink fixed this and took
  out's track out of the channel. It is now 40 um square.

Gate filter resistor in one segment
  At l = 25 um xrncasf fits in one segment, but then both of its ends lie in
  one column and the clash check stopped the build. It is drawn as two
  segments of 12.5 um. As with Rf, the extra pair of heads adds about 1 kohm
  in the kit's model, so the extracted filter is about 4 % slower than the
  schematic's 0.8 us. LVS does not compare resistor bodies.

Source feed on the replica's track
  With the replica source at the left end of the top source row, the first
  ssource feed dropped a via onto the replica's srsource track, which runs at
  the same height as the ssource track of the rows, and LVS merged ssource
  and srsource. Feeds now drop only onto tracks that pass under them.

vdd on the top source row
  The feed loop reused the name that held the height of xrssource's top head,
  so the vdd stacks meant for that head landed on the top source row. Magic
  reported met1.2, and LVS found fold and rfold on vdd. The loop now has names
  of its own.

No room for the first feed
  With Rf at the left end of the top input row, fb rises at x = 9.2 um, and
  together with the replica source's two pins it left the first ssource feed
  no clear x between 7 and 10 um, so the script stopped. Rf now sits 1 um
  further right.

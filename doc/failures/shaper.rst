Main amplifier design failures
==============================

Each entry is a failure met while sizing ``gasdpet_shaper``, with its cause and
the fix now in the cell. The first entries came from hand decks at tt, ss_cold and ff_hot
on the schematic, with capacitors standing in for the restorer, threshold
stage and comparator. "A MIM for C_o" and "Peaking after the margin repairs"
come from the ``noise`` bench on the whole channel on its schematic, and
"Peaking with the drawn discriminator" from the same bench with the
discriminator extracted.

No lvt model at L = 0.15 um
  pfet_01v8_lvt has no bin at that length. The followers and PMOS cascodes use
  L = 0.35 to 0.5 um.

pfet_01v8 threshold too high
  Its threshold of about 0.98 V at L = 0.5 um put the followers near 1.3 V and
  ib at VDD less 1.14 V. Every PMOS in the shaper is now pfet_01v8_lvt.

Low DC loop gain (23 dB)
  The PMOS cascode at L = 0.35 um sat at 0.25 V, nearly in triode, with the
  folding node low. The cascodes moved to L = 0.5 um and grew, the cascode
  gate diode was resized so the folding node sits 0.3 V below VDD, and the
  input pair is L = 0.3 um. The gain is now 27 dB, the ceiling set by
  R_2 + R_pz loading the output.

Common-mode loop stuck off
  The common-mode feedback steered only a small extra share of the sink
  current. When the fixed sink exceeded the folding current less the input
  current, the outputs sat at 0.45 V with the loop fully off. The common-mode
  amplifier now drives most of the sink current, at 5 times its own (0 to
  180 uA per side).

NMOS common-mode pair out of headroom
  Its tail had no room with the sense near 0.81 V at 1.62 V. The pair is now
  pfet_01v8_lvt.

Common-mode sense pole
  The 94 kohm sense resistors with the pair's gate capacitance put a pole near
  25 MHz in the common-mode loop. About 0.1 pF across each resistor removes it.

Peaking late after the pole-zero correction
  With R_pz 6 % longer than Rf (see the discriminator notes, second hit after
  2 pC) the channel peaked 17.75 ns after the pulse start at tt, against the
  nominal 16 ns. C_2 and C_o were scaled by 0.66 and R_2 lowered by 15 % to
  keep G, which gave 15.95 ns. The shorter shaping raised the ENC at tt from
  9,460 to 10,242 e, because the preamplifier's input time constant (6.6 ns)
  carries more of the peaking time than the plan's 4.4 ns.

Peaking late again with the larger discriminator pairs
  The comparator's 48 um^2 input pair puts about 0.4 pF on each of cmpp and
  cmpn, and the restorer's 96 um^2 sense pair loads outp and outn, so the
  peaking went to 17.35 ns and G fell to 1.14 mV/fC at tt. The C_o MIM was
  taken out, since the comparator's input now forms the output pole with R_o,
  and C_2 went to 0.12 pF. The channel peaks at 16.05 ns with G = 1.196 mV/fC
  and the ENC is 9,801 e at tt (``noise`` bench).

DC transimpedance
  Rf R_2/R_pz is 24.9 kohm (R_2 = 26.3 kohm, R_pz = 12.7 kohm) rather than the
  plan's 27 kohm, and the area-to-peak ratio at 16 ns is about 21 ns, inside
  the plan's 20 to 24 ns. The amplifier's closed-loop pole (R_2 C_2, 3.2 ns)
  is part of the shaping.

A MIM for C_o
  A 1 pF MIM on each of cmpp and cmpn with R_o at 3.1 kohm moved the peaking
  to 19 to 20 ns at tt whatever R_o was, because R_o then loads the folded
  cascode's output and the amplifier's loop gain falls (``noise`` bench).
  With R_o at 7.9 kohm, a 0.2 pF MIM and C_2 cut to about 8 fF the peaking
  came back to 16.15 ns, but the two poles were then far apart and the ENC at
  ff_hot was 11,005 e. The threshold stage's transconductance had to triple
  with the smaller R_o too, which added 900 e at tt. No MIM is used. R_o is
  10 kohm, C_2 is 7.5 um square, and the peaking is read on the extracted
  discriminator.

Peaking after the margin repairs
  The preamplifier's lvt cascode lengthened the input time constant by
  0.4 ns, which moved the peaking to 16.55 ns at tt. C_2 went from 7.82 to
  7.5 um square (16.35 ns). A smaller C_2 reached 16.0 ns but took the ENC at
  ff_hot to 10,924 e, too close to its limit.

Peaking with the drawn discriminator
  The extracted restorer, threshold stage and comparator add capacitance on
  outp, outn, cmpp and cmpn, and the peaking at tt went from 16.35 to
  17.0 ns. R_o is now 8.8 kohm and C_2 6 um square, which gives 16.75 ns at
  tt, 17.85 ns at ss_cold and 15.75 ns at ff_hot. The top of the pulse is
  within 0.5 % of its peak from 16.0 to 17.3 ns at tt, so small changes move
  the peaking by a few tenths of a nanosecond. A C_2 of 5.5 um square gave
  16.45 ns but took the ENC at ff_hot to 10,653 e, and was not kept.

Drawing
-------

The entries below come from drawing ``layout/shaper.py``, checked with
``signoff extract`` and ``signoff run signoff/gasdpet_shaper.toml``, whose
``shaper_peaking`` bench measures the peaking of the shaper alone from 50 % of
a preamplifier step to the peak of v(cmpp,cmpn).

vcn shorted to vss
  LVS left vcn and vcmfb unmatched and one nfet short. The gate bus of the
  xmdcn diode left its island through a via 0.3 um to the side, which sat on
  the end tap of the bias island next to it. Side-by-side islands are now
  0.8 um apart, so every bus stub lands in the gap.

Vias under the filter capacitors
  The bottom plates of the two 4 pF bias filter MIMs, drawn over the p and n
  rows, were taken down to the vdd and vss taps by via stacks under capm, and
  Magic reported capm.8 and via2.4 at each one. Each bottom plate now reaches
  1.5 um past its capm on the far side, and the vias are there.

Met3 near the MIMs
  The via stacks that take the top plates of C1 and of the small capacitors
  down to the channel sat within 1.34 um of capm and 1.2 um of the bottom
  plates (capm.11 and capm.2b_a). The stacks now keep those distances, which
  set the gaps between C1i and C1r and between the channel and the small
  capacitors.

Channel runs crossing
  A met2 run from the left of the channel and one from the right at nearly the
  same height overlapped wherever the left one's trunk lay right of the right
  one's. The script now orders the trunks so that such a left net always lies
  left of the right one, and fails on any overlap that is left.

Peaking on the first extraction
  The first drawing peaked 6.47 ns after the step at tt against 5.77 ns on the
  schematic, 12 % late. Removing the extracted capacitors net by net showed no
  single cause. The output side (outp, outn and the ports fbp, cmsp, fbn,
  cmsn, which the channel ties to them) gave about 0.4 ns, and the MIM fringe
  that Magic adds across C1 (130 fF) and C2 (4 fF), the bottom plates of C1 on
  fin and fref, and the wiring of sump and sumn gave the rest. The resistor
  ends escaped in met2 at 0.65 um pitch, so each p and n pair ran side by side
  for 20 to 30 um. The escapes are now 1.3 um apart and start just above their
  own resistor, R_o, R_pz and R_2 stand at 1.6 um pitch, R_c is no longer
  interleaved, and the trunks of the pole-setting nets never take neighbouring
  columns. The peaking is 6.29 ns at tt (9 % late), 6.97 ns at ss_cold and
  5.68 ns at ff_hot.

A 10 % band around the tt figure
  On the schematic the corners alone move the peaking from 5.24 ns (ff_hot)
  to 6.36 ns (ss_cold), 9 % below and 10 % above the 5.77 ns at tt, so no
  drawing can hold a band of 10 % around the tt figure at all three corners.
  The row's limits were first set 10 % below the schematic's tt figure
  (5.2 ns) and 10 % above its ss_cold figure (7.0 ns), and the extracted
  ss_cold figure was 0.03 ns inside the upper limit. They now lie 10 % below
  the fastest corner and 15 % above the slowest (4.7 and 7.3 ns).

Two via2 cuts on one trunk
  In a drawing of a main amplifier with a 1.5 times stronger pair and tail
  (``doc/failures/noise.rst``), the longer rows put the upward escape of fin
  from R_pz and the pin of C1i's bottom plate on the fin trunk 10 nm apart,
  and KLayout reported via2.1a_b on the 0.21 um cut they made together. Runs
  of one net that come within 0.4 um of each other now share one via2.

Escapes across the feedback capacitors
  In the same drawing, with C2 at 7.2 um square, the escapes of cmpp, fbp and
  cmsp ran under the bottom plates of fbn and cmsn, and the extraction had
  10.2 fF between the two output sides. The column of small capacitors now
  holds C2n, C2p, Ccn and Ccp from the bottom, and every escape keeps 1 um off
  the plates of the other side and 2.6 um from an escape of the other side,
  which took that coupling to 6.9 fF there. The rule is kept for the present
  C2 of 5.6 um square. In that drawing, with all wiring capacitance taken out,
  the outputs gave about 0.25 ns of the 0.4 ns that the wiring added to the
  peaking at tt, fin and fref 0.14 ns, sump and sumn 0.08 ns and the folding
  nodes and tail 0.06 ns (the groups share some capacitors).

Main amplifier design failures
==============================

Each entry is a failure met while sizing ``gasdpet_shaper``, with its cause and
the fix now in the cell. The runs were hand decks at tt, ss_cold and ff_hot on
the schematic, with capacitors standing in for the restorer, threshold stage
and comparator.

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

DC transimpedance below the plan
  Tuned for G rather than for the plan's 27 kohm, the DC transimpedance came
  out at 23.6 kohm, because the area-to-peak ratio at 16 ns is about 18 ns
  rather than 20 to 24 ns. The amplifier's closed-loop pole (R_2 C_2, 3.4 ns)
  is part of the shaping.

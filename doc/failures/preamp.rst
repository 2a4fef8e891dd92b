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

Bias and monitor drawing failures
=================================

Each entry is a failure met while drawing ``gasdpet_bias`` and
``gasdpet_monitor``, with its cause and the fix now in the layout scripts.
The runs are ``signoff extract`` and ``signoff run`` of
``signoff/gasdpet_bias.toml`` and ``signoff/gasdpet_monitor.toml``, and
``signoff sim`` of their benches at tt, ss_cold and ff_hot.

VOCM via stack too close to the filter's bottom plate
  The first drawing dropped VOCM onto the MIM's top plate through a via stack
  1.0 um above the plate, so its met3 landing sat 0.75 um from the met3
  bottom plate. KLayout flagged capm.2b_a (1.2 um) and Magic capm.11
  (1.34 um). The stack now sits 2.0 um above the plate, as the restorer's
  VOCM stack does.

Implant spacing at the follower's well tap
  The follower's well has a long tap along its bottom for latch-up, and its
  nsdm came 0.35 um from the nsdm of the row's end taps, against 0.38 um
  (nsdm.1). The row now stands 0.1 um higher.

Bias copies at low drain voltage
  The schematic's note expects 0.8 to 1.2 V on the copies' drains, but only
  the lvt diodes of the shaper, restorer and monitor sit about 0.55 V below
  VDD. The preamplifier's degenerated diode sits 1.29 V below VDD, the
  threshold stage's 1.37 V and the comparator's 1.14 V (tt, 10 uA), so at
  1.62 V the copy into the threshold stage has only 0.25 V and gives
  9.46 uA. The ``bias_currents`` bench holds each output at its own block's
  diode voltage and reads a worst deviation of 5.3 to 5.6 % on the schematic
  and the extraction alike, so the drawing adds nothing. The row's limit
  (7.4 %) follows the schematic. A longer copy or a cascode would take the
  error back toward 1 %, but that is a change of the schematic and is left
  to the bias design.

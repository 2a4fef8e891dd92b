Design review
=============

The plan was reviewed before any circuit was drawn, by reviewers who saw only
the requirements and the plan. Each finding below was worked as a concrete case,
the plan was fixed, and no limit was eased. The last column names the bench or
run that covers the finding. Benches run at tt, ss_cold and ff_hot in
``signoff run`` unless the row is typical only. The README gives the figures
of the latest run. R13 to R19 come from a second review, of the first channel
on transistors, which ran its benches at crossings that CI does not cover. The figures in the failing cases are the review's own
calculations on the plan, not simulation results. R20 to R26 come from a
third review, of the configuration register, by a reviewer who saw the
requirements, the register and its document. Its cases are its own
simulations of the RTL and the routed netlist and its own timing runs on the
routed layout. R27 to R31 come from a fourth review, of the signed-off
channel, whose cases are its own hand decks and held-out runs of the channel's
configuration at tt, ss_cold and ff_hot, and its own model testbench. R32,
R33 and R35 come from a fifth review, of the channel with every leaf drawn,
whose cases are its own runs of the extracted channel and of the kit's skewed
corners. R34 of that review, on the model's rows, stands in
``signoff/pending``. R36 comes from a sixth review, of the documents, whose
case is its own run of the extracted channel at ff_hot.

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 30 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A plain differential pair steering I_b swings over about 67 mV, so near
       the baseline the restorer acts as a mean servo. At 1 pC and 5 MHz the
       baseline settles at 14.7 fC (tt) and 23 fC (ss_cold).
     - blocks blr_shift
     - A sense amplifier with a gain of at least 30 ahead of the steering
       switch, so the whole swing happens within 2 mV.
     - ``blr`` bench (``decision_mv``, the project's row blr_decision, at
       most 2 mV) and the ``rate`` bench (blr_shift)
   * - R2
     - With 1 uA into 5 pF, 30 mV/us and 150 mV of range the hold node must
       swing 1.0 V either side of VOCM, beyond the rails at 1.62 V.
     - block not buildable
     - I_b/C_b = 100 mV/us (0.5 uA into 5 pF) and G_mb R_2 = 0.3, so V_b stays
       within 0.5 V of VOCM.
     - ``rate`` bench at every corner, ``function`` bench settling
       (``vb_settle_us``, ``vb_offset_mv``)
   * - R3
     - An input-impedance bound of 15 ohm needs 110 to 145 mS and 12.6 to
       15 mW for the channel.
     - blocks power if followed
     - Bound dropped. The input time constant is budgeted at about 6 ns and
       the shaper's time constants are set against the measured rise.
     - ``noise`` bench (``peaking_ns``, ``tau_in_ns``)
   * - R4
     - C_b needs about 4.5 us (5 us at ss_cold) to reach VOCM, while the first
       sequence started earlier, giving a false hit at rest or a missed
       0.1 pC hit.
     - blocks function_tt
     - A low V_b drives the comparator input negative, V_b starts below its
       range, the sequence starts after 20 us, false hits count from t = 0.
     - ``function`` bench at every corner (``settle_hits``, ``errors``)
   * - R5
     - C_b split between the rails starts V_b at zero correction. The shaper
       offset (8.5 mV rms) then meets a 7 to 8 mV threshold and about one
       channel in five fires at power-up, every channel with over 0.5 uA of
       dark current.
     - blocks function
     - C_b is referred to VSS alone, so the correction starts at its negative
       limit, and the comparator output is held low while its bias is not
       valid.
     - ``function`` bench with 2 uA of dark current from the supply ramp,
       false hits counted from t = 0, ``vb_settle_us`` printed
   * - R6
     - Pole-zero cancellation fixes the pulse area, so with 16 ns peaking G
       was at most 0.84 to 1.01 mV/fC and the dispersion sum reached 3.6 to
       4.3 fC. 5 uA of dark current was 122 fC, beyond the restorer's range.
     - blocks thr_sigma
     - Rf R_2/R_pz of about 27 kohm for G = 1.2 mV/fC, sense pair and
       comparator at 2.0 mV rms each, rated dark current 2 uA.
     - ``noise`` bench (``g_mv_fc``), ``threshold`` bench (thr_sigma),
       ``function`` bench with 2 uA
   * - R7
     - A clipping shaper stops holding its summing node, the preamplifier's
       load falls from about 1.5 pF to 0.9 pF mid-pulse and the peak rises by
       2.1 to 3.1 % above 0.6 pC.
     - blocks pa_linearity
     - A PMOS source follower in the shaper drives each pole-zero network, so
       the preamplifier sees about 0.5 pF whether the shaper clips or not.
     - ``linearity`` bench with the real shaper and monitor as loads,
       0.1 to 1.2 pC
   * - R8
     - The monitor's pfet_01v8_lvt with its well at VDD follows only to
       0.87 V at ss_cold, so MON flattens near 0.9 pC.
     - minor
     - The follower sits in its own n-well tied to its source, near weak
       inversion.
     - ``function`` bench (``mon_swing_2pc_mv`` against ``out_swing_2pc_mv``)
   * - R9
     - A 10 uA diode mirrored 1:280 into the preamplifier's source puts
       5.0 nV/rtHz at the input device, about 44,000 e.
     - blocks enc
     - Every bias gate of a large preamplifier or shaper device is RC
       filtered (about 2 us, res_high_po with MIM).
     - ``noise`` bench (enc, and the block shares ``noise_BLOCK_e`` of
       ``scripts/noise_shares.py``); ``doc/noise.rst``
   * - R10
     - The budget left out the input device's flicker noise, its C_gd Miller
       capacitance and the shaper's resistors.
     - degrades margin
     - Budget carries them (7,500 e at tt, 8,700 e at ff_hot) and C_1 is at
       least Cf.
     - ``noise`` bench at every corner, enc_stretch printed at tt
   * - R11
     - With the input open the preamplifier keeps only 25 to 35 degrees.
     - minor, outside the specification
     - No row. Reaching 50 degrees open costs walk margin at ss_cold.
     - ``stab_preamp`` bench prints ``pm_open_deg``; the datasheet gives
       the smallest detector capacitance that keeps 45 and 50 degrees, from
       its ``stab_sweep`` data bench
   * - R12
     - Power-up start point, found again in the budget review.
     - blocks function
     - Fixed as R5.
     - as R5
   * - R13
     - The preamplifier's cascode bias came from a weak pfet_01v8 diode that
       needed 1.46 V at ss_cold, so its sink sat in triode and xmsource was
       left 11 mV from triode.
     - margin
     - The cascode and its bias diode are pfet_01v8_lvt at one current
       density, and the diode hangs from a res_high_po drop below VDD, so the
       folding node sits a fixed drop below VDD. The cascode is L = 1 um,
       because a short lvt cascode lengthened the input time constant.
     - ``oppoint`` bench, project row ``headroom`` (at least 50 mV at every
       corner, 1.62 and 1.98 V, 0 and 70 C); xmsource keeps 150 mV at
       ss_cold
   * - R14
     - The restorer's sense tail (pfet_01v8, L = 2 um) was in triode at
       ss_cold and the two injection sources differed with supply.
     - margin
     - Every mirror of the restorer is pfet_01v8_lvt at L = 1 um near weak
       inversion, and the sense pair is 192/0.5 um (the same area) for a lower
       V_SG. The first-stage loads are 40 kohm rather than 50 kohm, which the
       crossings run showed was needed at ff with resistors high.
     - ``oppoint`` (``headroom_blr_mv``), ``blr`` and ``rate`` at every
       corner, ``make crossings``
   * - R15
     - The comparator's second pair was 0.13 V into triode at ff, 1.62 V,
       70 C, with nfet diode loads at 0.82 V.
     - margin
     - Loads and copies are 20/0.3 um, the first stage's load resistors are
       6.1 kohm so pp and pn sit higher, and the pfet cross-coupled load of
       the second stage, which latched at rest, is gone.
     - ``oppoint`` (``headroom_comp_mv``), ``walk`` at every corner
   * - R16
     - The shaper's common-mode sinks kept 14 mV at ff, 1.62 V.
     - margin
     - The cascode gate diode is l = 4 um (vcn about 50 mV higher), the
       vbnf mirrors run at a lower density, and the common-mode pair is three
       times wider to leave room for its tail.
     - ``oppoint`` (``headroom_shaper_mv``), ``stab_shaper``
   * - R17
     - C_o was the comparator's gate capacitance, so extraction and process
       move the peaking.
     - moves at extraction
     - Not taken as proposed. A MIM that dominates C_o needs R_o near 3 kohm,
       which loads the shaper (the peaking went to 19 to 20 ns), and a 0.2 pF
       MIM with C_2 cut took the ENC at ff_hot to 11,005 e. The peaking is
       measured on the extracted discriminator instead, and R_o and C_2 were
       retuned there (16.75 ns at tt, see ``doc/failures/shaper.rst``).
     - ``noise`` bench (``peaking_ns``, ``g_mv_fc``) with the drawn cells
       extracted, at every corner
   * - R18
     - The hysteresis came from the comparator's own stages and spread from
       2.1 to 3.5 mV over corners.
     - threshold scale
     - A 1:60 copy of IBIAS is steered out of cmpp or cmpn by the output
       state, so the hysteresis is 2 I_h R_o and follows R_o only. On the
       ``scale`` bench the spread went from 1.4 to 3.6 fC (first comparator,
       schematic) to 1.8 to 2.6 fC (drawn comparator, extracted).
     - ``scale`` bench at every corner (``hysteresis_fc``, ``thr_5fc_fc`` to
       ``thr_50fc_fc``); the datasheet's effective threshold against its
       setting, from its ``threshold_sweep`` data bench
   * - R19
     - During power-up v(cmpp,cmpn) swings positive and only the bias timer
       keeps HIT low; the timer was never re-armed.
     - margin
     - The excursion comes from ref lagging out through its 0.4 us filter,
       and is left. A supply detector (VDD below 1.1 to 1.26 V) now empties the
       timer capacitor, so a dip of the supply starts the timer again.
     - ``function`` (``excursion_mv`` after VDD passes 1.62 V) and the
       project row ``powerup`` (supply ramping alone with the bias, threshold
       and dark current present), every corner
   * - R20
     - A write reaches its channel whenever CSN rises, one channel a frame.
       Unmasking a channel 31.6 ns after a 0.5 pC pulse gave a hit on the
       write's clock edge, and trim 0 applied 8.2 ns into a 22 fC pulse at
       trim 31 gave a hit that the pulse alone did not.
     - margin
     - Documented: trims and masks change with acquisition stopped or the
       channels masked. Shadow registers with a common load strobe go with
       the macro's trim DACs, which are not built.
     - ``doc/logic.rst`` (Timing)
   * - R21
     - Nothing resets the register at power-up. Without an ``rst_n`` pulse
       the routed netlist's masks and trims stayed unknown after 1000
       clocks, so a chip that never writes the register does not work as
       four plain channels.
     - margin
     - Documented: the chip's power-on reset must drive ``rst_n``.
     - ``logic`` bench reset test (``reset_unknowns``) once reset is given;
       ``doc/logic.rst`` (Register map)
   * - R22
     - At 1.60 V the cold ss library is slower than the hot one, so the slow
       corner at 100 C missed the worst case: 4.205 ns of setup and
       0.179 ns of removal slack at -40 C against 5.067 and 0.314 ns.
     - margin
     - The slow corner is now ``sky130_fd_sc_hd__ss_n40C_1v60``.
     - ``flow`` bench (``setup_slack_ns``, ``hold_slack_ns``)
   * - R23
     - MISO is always driven (low when deselected), so it cannot share a
       tristate MISO line.
     - minor
     - Documented: macros share MISO through an OR gate, each with its own
       chip select.
     - ``doc/logic.rst`` (Ports)
   * - R24
     - Frames under one chip select are all dropped, with no flag.
     - minor
     - Documented: CSN must rise after every 16 bits. A write also returns
       the word it replaces, so a master can check every write.
     - ``logic`` bench (frames of 15 and 17 bits are dropped)
   * - R25
     - The document's set-up of "3 bytes" a macro is four 16-bit frames,
       and its bench threshold of 10 fC is 20 fC in the bench.
     - minor
     - Corrected in ``doc/logic.rst``.
     - ``doc/logic.rst``
   * - R26
     - With SCK half periods of 2 to 3 clocks, writes are stored correctly
       but readback is wrong (72 of 200 reads at 2.83 clocks).
     - minor
     - None needed: the documented minimum half period is 5 clocks, where
       every read was right. Readback has no parity.
     - ``logic`` bench at a 5.13-clock half period; ``doc/logic.rst``
       (Timing)
   * - R27
     - A supply fall from 1.8 to 1.62 V in 1 us, inside the rated range,
       held HIT high 0.4 to 1 us and lost a pulse at ff_hot. V(IN) followed
       VDD at about 29 mV/V, and 10 mV of ripple at 10 MHz gave 36 fC peak
       at the comparator.
     - blocks use on a board
     - An NMOS cascode on the input device, its gate referred to vss and held
       by 30 pF, fixes the input device's V_DS against the supply. A 3.2 pF
       load on the output keeps the input time constant within its row. The
       ripple at 10 MHz is 1.19 to 1.54 fC at the corners and 1.88 fC at the
       ss_res_low crossing.
     - ``supply_step`` and ``psrr`` rows at every corner
       (``doc/failures/preamp.rst``)
   * - R28
     - The supply detector's pull-up was a copy of the comparator's bias,
       which is gone at a low supply, so HIT followed VDD through a dip to
       1.0 V and a slow fall to 0.6 V.
     - blocks use on a board
     - The pull-up is a PMOS with its gate on vss, ``low`` raises nok
       directly and empties the timer and the restorer's hold node, and the
       timer source is shorter. The trip still follows the threshold voltages
       (1.17 to 1.46 V in the channel), so HIT answers some pulses between the trip and
       1.5 V (2, 0 and 6 at tt, ss_cold and ff_hot). That part is open.
     - ``supply_dip`` row at every corner, listed in ``signoff/pending``
       (``doc/failures/discriminator.rst``)
   * - R29
     - One strike with a NaN charge left the model's state NaN for good, with
       no message, and a negative charge gave a late hit.
     - blocks the model's use
     - The strike handler rejects a charge that is not finite or outside 0
       to 1000 pC with ``$error`` and drops it.
     - A model test in ``make test``, in Icarus and Verilator
   * - R30
     - The model gave two short hits for 100 pC where the transistors give
       one of 0.66 to 1.17 us, and its HIT fell up to 5 ns off at 0.1 to
       2 pC.
     - blocks rate studies on the model
     - The model's large-signal recovery is fitted at 10 and 100 pC as well.
     - ``model`` bench: ``model_extra_hits``, ``model_width`` and
       ``model_fall`` rows
   * - R31
     - For a real pulse the threshold sits about 10 % above the slow-ramp
       scale: at the 15 fC setting 16.5 fC was missed at every corner.
     - minor
     - The datasheet gives the standard pulse's 50 % point against the
       setting, on transistors and on the model.
     - ``pulse_threshold`` data bench (``make datasheet``)
   * - R32
     - ENC taken at longer peaking than specified; on the schematic, as
       specified, it read 11,535 e at ff_hot.
     - blocks enc
     - Wider, busier preamplifier input, C_2 5.6 um: 10,776 e at 16.25 ns.
     - ``signoff/gasdpet_schematic.toml`` (enc, enc_peaking)
   * - R33
     - The input device's gate wiring resistance is not in the netlist.
     - degrades enc
     - Not done yet.
     - open, ``signoff/pending``
   * - R35
     - At fs the detector reads every supply as low: no hits. Documents also
       overstated the return from power-off and a slow ramp.
     - blocks use at fs
     - Statements narrowed; supervisor not built.
     - ``make skewed``, ``signoff/pending``
   * - R36
     - At ff_hot a 1 pC pulse as a 1 us supply fall ends gave false hits at
       5 fC, or with a supply-following DAC.
     - misleads documents
     - Documents narrowed to the pair held at 10 fC.
     - ``supply_step``; datasheet, Supply

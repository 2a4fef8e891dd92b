Design review
=============

The plan was reviewed before any circuit was drawn, by reviewers who saw only
the requirements and the plan. Each finding below was worked as a concrete case,
the plan was fixed, and no limit was eased. The last column names the bench or
run that covers the finding. Benches run at tt, ss_cold and ff_hot in
``signoff run`` unless the row is typical only. The README gives the figures
of the latest run. The figures in the failing cases are the review's own
calculations on the plan, not simulation results.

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
     - ``stab_preamp`` bench prints ``pm_open_deg``
   * - R12
     - Power-up start point, found again in the budget review.
     - blocks function
     - Fixed as R5.
     - as R5

Bench failures
==============

Each entry is a fault met in the benches themselves, with its cause and fix.

Negative values joined into one
  The rate bench first collected its five baselines with ngspice's
  ``compose ... values``, which reads ``-0.0140 -0.0140`` as a subtraction and
  returns one value. The shift came out as 58.6 mV instead of 2.5 mV at tt.
  Every bench now fills its vectors element by element (``let v[i] = ...``).

A settling measure that voids the run
  With the restorer's polarity swapped, V_b never settles, the ``vb_settle``
  measure found nothing and the whole function run was discarded, which hid
  the four counted errors. The measure now starts from a sentinel of -1 and is
  listed in the bench's ``may_fail``, so ``errors`` is still judged and
  ``vb_settle_us`` reads -1e6 when V_b never settles.

Threshold sweep too short
  Two of the 30 mismatch samples were already above threshold at the start of
  a 300 mV to -100 mV sweep of VTH - VTHREF, so they found no trip point. The
  sweep now runs from 600 mV to -400 mV.

Peaking time on a coarse grid
  With a 0.5 ns time step the noise bench gave the peaking time in 0.25 ns
  steps. Its transient now runs with a 0.1 ns step.

Bench bias source counted as the channel's
  The bench's IBIAS source was also named xbias, so its 10 Mohm resistor was
  counted with the channel's bias block in the noise split. It is xbiassource
  now, and the split groups only instances inside xchannel.

Device names cut by ngspice
  ``show m`` cuts every device and model name to about 20 characters, so the
  operating-point script cannot match the comparator's logic by full name.
  It matches the cut name as a prefix and fails when a prefix fits both a
  logic device and an analog one.

Measures in an earlier plot
  After ``op`` the threshold-scale bench could not read vectors made in the
  transient before it, because each analysis opens a plot of its own. Values
  that later steps need are kept as strings (``set name = "$&vector"``).

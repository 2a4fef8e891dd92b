Configuration logic failures
============================

Each entry is a failure met while writing ``gasdpet_config``, its testbench
and the flow bench, with its cause and the fix. The runs are ``signoff sim
signoff/gasdpet.toml logic`` (Icarus 13.0 and Verilator 5.046, on the channel
model) and ``signoff sim signoff/gasdpet.toml flow`` unless named.

Unpacked arrays in Icarus
  Icarus rejected the first testbench with "sorry" errors for an unpacked
  and then a packed array parameter (the list of trim codes) and for
  unpacked arrays as task arguments. The trim codes now come from a function
  with a case, and the charges and thresholds of a search live in arrays of
  the testbench module.

Trim step judged on the charge threshold alone
  The first trim check held the charge threshold to 0.5 fC a step within
  10 % and 0.05 fC. With the channel model as it stood then, code 0 moved
  the threshold by 9.045 fC instead of 8 fC and code 31 by 8.08 fC instead
  of 7.5 fC, because the comparator sees a lower peak than the shaper output
  and so needs more charge than the static threshold. Every trimmed
  threshold is now also compared with the threshold at trim 16 with the
  setting moved by the same steps, which must agree within 0.02 fC. With
  the model in this revision the charge step is within 1.2 % of 0.5 fC at
  every code, so the 10 % check on the step is kept as well.

Reference thresholds left unset
  In the first version of the comparison, each channel skipped its reference
  search at one code, because the rotation of codes over the channels put
  that code in the configuration the loop started after. Three checks failed
  against a reference of 0 fC. The reference searches now run for every
  configuration.

Short and long frames that proved nothing
  A copy of the register without the 16-bit length check passed the whole
  bench. Once shifted, the dropped frames of 15 and 17 bits landed on
  addresses 64 and above or had the write bit clear, so even that register
  ignored them. The frames are now built so that their last 16 bits, with
  the last bit of the frame before, form a valid write. The same copy now
  gives 20 failures (10 in each simulator).

Include path read as a source file
  ``-I model`` with a space is fine for Icarus, but Verilator took ``model``
  as a source file and then found no include file. Both compilers now get
  ``-Imodel``.

Two scripts named figures.py
  The unit tests of both benches' ``figures.py`` imported them by name, so
  the second test received the first module and 8 tests failed. Each test
  now loads its script by path under its own module name.

Unit tests without their inputs
  Both test files named log and report cases that were not in
  ``tests/cases``, so 7 tests failed in ``python3 tests/run_tests.py``. The
  cases are now cut from the logs of the runs above, with the counts edited
  where a test needs a failure.

Verilator's assertion lines not counted
  Verilator prints an ``$error`` as ``[time] %Error: ...``, which the log
  reader's pattern, anchored on ``%Error`` at the start of the line, did not
  match. Verilator also stops the run there, so no result line followed and
  the bench failed anyway, but a count of zero error lines was wrong. The
  pattern now takes the time stamp in front.

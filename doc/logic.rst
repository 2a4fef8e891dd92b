Configuration register
======================

The four-channel macro keeps a 5-bit threshold trim and a mask bit for each
channel in ``gasdpet_config`` (``rtl/gasdpet_config.sv``). The trim code is
offset binary: 16 leaves the threshold alone and each step away from it moves
the channel's threshold by 0.5 fC, so 0 lowers it by 8 fC and 31 raises it by
7.5 fC. A set mask bit holds the channel's hit low.

The register is written and read over SPI (mode 0, MSB first). We sample the
serial lines on the macro's system clock instead of clocking the register from
SCK, so the whole block is one clock domain and the chip's own clock tree and
timing constraints cover it. The price is an SCK rate of at most a tenth of
the system clock. At the 100 MHz that the flow closes at, that is 10 MHz,
which is plenty for the four 16-bit frames that set up a macro (6.4 us of
SCK at that rate).

The single channel has no trim DAC, so the register drives nothing in the
channel's ngspice benches. It acts on the channel model here, and will drive
the trim DACs of the four-channel macro, which is further work.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - ``clk``
     - input
     - system clock, up to 100 MHz
   * - ``rst_n``
     - input
     - reset, active low, asynchronous assertion, released on ``clk``
   * - ``spi_sck``
     - input
     - serial clock, idle low
   * - ``spi_csn``
     - input
     - chip select, active low
   * - ``spi_mosi``
     - input
     - serial data in, sampled on the rising edge of SCK
   * - ``spi_miso``
     - output
     - serial data out, changes after the falling edge of SCK, 0 when idle
   * - ``trim[c]`` (``trim[5c+4:5c]`` once flattened)
     - output
     - trim code of channel c, to its trim DAC
   * - ``mask[c]``
     - output
     - mask bit of channel c

``CHANNELS`` is a parameter (default 4). ``spi_miso`` is driven low whenever
it carries no data rather than floated, so it can never go onto a shared
tristate MISO line. Several macros on one SPI bus, each with its own chip
select, share the master's MISO line through an OR gate.

Register map
------------

Each channel has one 6-bit register at the address of its number.

.. list-table::
   :header-rows: 1

   * - Address
     - Bits 7:6
     - Bit 5
     - Bits 4:0
     - Reset value
   * - 0 to 3 (channel 0 to 3)
     - reserved, read as 0
     - mask
     - trim code
     - 0x10 (unmasked, trim 16)
   * - 4 to 127
     - none: writes are dropped, reads return 0x00
     -
     -
     -

After reset every channel is unmasked and untrimmed. The macro then behaves
like four plain channels, and a chip that never writes the register still
works, as the single channel does without any logic. Note that this needs
``rst_n`` to be asserted at power-up: the flip-flops come up in any state,
and without a reset the masks and trims are random. The chip's power-on
reset must drive ``rst_n``.

Protocol
--------

A frame is exactly 16 bits, framed by CSN low.

.. list-table::
   :header-rows: 1

   * - Bit
     - MOSI
     - MISO
   * - 15
     - 1 to write, 0 to read
     - 0
   * - 14:8
     - address
     - 0
   * - 7:0
     - data to write (ignored in a read)
     - the addressed register before this frame

A write takes effect when CSN rises, and only if exactly 16 rising edges of
SCK were seen. A frame with fewer or more bits changes nothing, and nothing
flags it. A master that keeps CSN low across several words therefore loses
all of them, so CSN must rise after every 16 bits. Because the
data byte of every frame returns the old contents, a write also reads back
the word it replaces. For example, the frame 0x8125 writes mask 1 and trim 5
into channel 1 and returns 0x10 on MISO if the channel was still at its
reset value. The read frame 0x0100 then returns 0x25.

Timing
------

The serial lines pass two-flop synchronisers before their edges are found,
so the master must hold every phase long enough for them:

.. list-table::
   :header-rows: 1

   * - Interval
     - Minimum
   * - SCK high, SCK low
     - 5 clock periods (50 ns at 100 MHz)
   * - CSN falling to the first rising edge of SCK
     - 5 clock periods
   * - the last falling edge of SCK to CSN rising
     - 5 clock periods
   * - CSN high between frames
     - 5 clock periods

MISO changes 2 to 3 clock periods after a falling edge of SCK, so a full
half period of SCK leaves the master at least 2 clock periods for its pads
and set-up. The trim and mask outputs change on a rising edge of ``clk``,
every bit of a channel on the same edge, 2 to 3 clock periods after CSN
rises.

A write reaches its channel at whatever moment CSN rises, one channel a
frame, and the bits of one channel reach the outputs a fraction of a
nanosecond apart, so a changing code briefly passes through other codes. Unmasking a channel in the middle of a pulse that is above
its threshold gives a hit on the clock edge of the write, and a trim
lowered during a pulse can make a hit that the pulse alone would not. The
trims and masks should therefore be changed with acquisition stopped, or
with the channels masked while their trims change. Shadow registers with a
common load strobe belong with the macro's trim DACs, which are further
work.

Reset
-----

``rst_n`` clears every register at once, with or without a running clock. It
is released through a two-flop synchroniser, whose output is the
asynchronous reset of every other flop, so they all leave reset on the same
clock edge. The flow times that release as recovery and removal checks. The
synchronisers of the serial lines reset to the idle bus (SCK low, CSN high),
so no edge is seen as reset ends.

Logic bench
-----------

``benches/logic/run.sh`` (the ``logic`` bench, ``make logic``) runs the
testbench ``rtl/tb/gasdpet_config_tb.sv`` in Icarus and in Verilator. The
testbench drives the register over SPI at the 10:1 clock ratio of the limit
above, with an SCK half period of 51.3 ns against a 10 ns clock so that the
edges drift across every clock phase. Each channel output drives its own
instance of the channel model (``model/gasdpet_channel.sv``). The threshold
setting is computed from the model's gain, threshold slope and rest offset
in ``gasdpet_channel_params.svh`` for 20 fC equivalent, so the bench follows
a refit of the parameters. At 20 fC the lowest code still leaves 12 fC, well
above the comparator's hysteresis of about 2 fC, so HIT falls after every
pulse at every code. ``benches/logic/figures.py`` reads both logs and
prints the figures. A missing simulator, a failed compile, a run that stops
early, a missing result line or an error line from either simulator makes
the bench fail.

The testbench checks:

* readback and the parallel outputs after reset, with a walking one and a
  walking zero through all six bits (a different bit in each channel) and
  with fixed-seed words, every write frame also checking the word it
  replaces;
* that addresses 4, 45, 86 and 127 read as zero and ignore writes;
* that frames of 15 and 17 bits are dropped. Their bits are chosen so that
  a register which took the last 16 bits would see a valid write;
* that a mask bit silences its own channel and no other, by striking all
  four channels with 0.5 pC for every mask pattern (none, each one alone,
  all);
* that every trim code in {16, 17, 15, 20, 9, 31, 0} moves its channel's
  threshold by its steps of 0.5 fC. The codes are rotated over the channels
  so that each channel sees each code.

The threshold is found by bisection on the strike charge from 0 to 40 fC in
14 steps (0.0024 fC), in all four channels at once. Each trim code is held
to two checks against the same channel:

* Its charge threshold must equal, within 0.02 fC, the threshold at trim 16
  with the threshold setting moved by the same number of 0.5 fC steps. This
  catches a code that is off by one at any code.
* Its charge threshold, less the one at trim 16, divided by the code's steps
  must be 0.5 fC within 10 %. The charge threshold moves slightly more than
  the static one, because the comparator's own poles lower the peak it sees
  (1.1 % in the model with its current parameters). The 10 % leaves room for
  a slower comparator after a refit, and still fails a code off by one up to
  7 steps away from 16.

The reset test opens the run in Icarus. It counts every output bit (trim,
mask, MISO and the four models' hits) that is X or Z in reset with the clock
stopped, in reset with the clock running and after release, and again
through a second reset after other values were written.

Results of the ``logic`` bench in ``.ci/run`` on a clean clone of revision
303a59d (Icarus 13.0, Verilator 5.046), on the channel model with the tt
parameters of that revision:

.. list-table::
   :header-rows: 1

   * - Figure
     - Icarus
     - Verilator
   * - checks
     - 384
     - 384
   * - failures (row logic_bench, at most 0)
     - 0
     - 0
   * - unknown outputs through reset (row logic_reset, at most 0)
     - 0
     - not run (two-state)
   * - charge threshold at trim 16 (fC, model)
     - 20.594
     - 20.594
   * - charge threshold step from trim 16 to 17 (fC, model)
     - 0.505
     - 0.505
   * - step over 16 codes, trim 16 to 0 (fC per step, model)
     - 0.505
     - 0.505

The four channels' thresholds agree within 0.005 fC, two steps of the
search. The run takes about 1 minute
50 seconds on one core, nearly all of it in Icarus, because the four models
step every 0.1 ns through the whole SPI traffic (Verilator needs 2 seconds).

Planted fault and other faulty copies
-------------------------------------

The planted fault ``tests/faults/config_reset_loop.patch`` stops the reset
loop one channel short. On a patched copy of the tree the bench gave
``reset_unknowns = 21`` and ``failures = 12`` (6 in each simulator), so it
fails both rows. The signoff configuration lists it against
``spec:logic_reset``.

Four other faulty copies of the register were run through the bench with
``benches/logic/run.sh`` and are not kept:

.. list-table::
   :header-rows: 1

   * - Fault in the copy
     - Failures, both simulators
   * - no check of the 16-bit frame length
     - 20
   * - readback with the mask bit moved to the bottom
     - 312
   * - mask written into the neighbouring channel
     - 142
   * - lowest trim bit dropped on write
     - 224

None of them gave an unknown output through reset. Besides readback, the mask
copy failed 8 of the mask checks in each simulator, and the trim copy 12 of
the step checks and 18 of the comparisons with the moved setting.

Flow
----

``flow/run.sh`` (the ``flow`` bench, ``make flow``) runs the stock OpenROAD
flow of ``$FLOW_HOME`` on the register for sky130hd, from synthesis (Yosys
with its slang front end) to the routed and filled layout, in the bench's run
folder under ``build/``. ``flow/config.mk`` holds the flow settings and
``flow/gasdpet_config.sdc`` the constraints: a 10 ns clock, 0.2 ns of setup and
0.05 ns of hold uncertainty, and a derate of 5 % on cells and nets (0.95
early, 1.05 late). Inputs and outputs carry 2 ns of delay against the clock.
Hold is not checked from the inputs, because every one of them meets a
synchroniser first.

The flow repairs timing at two corners, with 0.2 ns of setup and 0.1 ns of
hold margin:

.. list-table::
   :header-rows: 1

   * - Corner
     - Liberty
   * - slow
     - ``sky130_fd_sc_hd__ss_n40C_1v60``
   * - fast
     - ``sky130_fd_sc_hd__ff_n40C_1v95``

No library is characterised at the channel's 1.62 V and 1.98 V ends, so we
take the nearest ones outside the range. At 1.60 V the cells are slower cold
than hot (temperature inversion), so the slow corner is the -40 C library.
On the layout routed for the hot library it gave 4.205 ns of setup slack
against 5.067 ns at 100 C, and 0.179 ns against 0.314 ns of removal slack.
The fast library stops at 1.95 V, which is 30 mV short of the top of the
supply range. We accept that because its -40 C is well below the 0 C limit.

After the flow, ``flow/timing.tcl`` reads the final database and OpenRCX's
parasitics into a fresh OpenROAD session with both corners, the committed SDC
and propagated clocks, and writes the slack of every path group (recovery and
removal count as setup and hold). It also runs the antenna check and counts
the logic cells and their area, without taps and fill. ``flow/figures.py``
takes the worst of both corners and adds the detailed router's violations
(its report must agree with the count in its log) to the antenna
violations. A missing report, a missing corner or an unreadable line makes it
exit non-zero. The parasitics come from the platform's single OpenRCX rule
set and are the same at both corners.

Results of ``signoff sim signoff/gasdpet.toml flow`` (OpenROAD 26Q2), from
the routed layout:

.. list-table::
   :header-rows: 1

   * - Figure
     - slow
     - fast
   * - worst setup slack (ns), row flow_setup at least 0
     - 4.350
     - 7.039
   * - worst hold slack (ns), row flow_hold at least 0
     - 0.150
     - 0.087

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - clock period
     - 10 ns
   * - routing and antenna violations (row flow_violations, at most 0)
     - 0
   * - logic cells (63 flip-flops), without taps and fill
     - 219
   * - their area
     - 3,234 um\ :sup:`2`
   * - die
     - 7,825 um\ :sup:`2`
   * - core
     - 7,253 um\ :sup:`2`, 47 % of it placed with taps

The tightest hold check is the removal of the synchronised reset at the
fast corner (0.087 ns), with the tightest clocked hold at 0.141 ns. The
worst setup slack is in the clock group at the slow corner; the recovery of
the reset has 7.373 ns there. The whole bench takes about 1 minute
30 seconds on 2 threads.

What was not run
----------------

* The whole ``signoff run`` of the configuration, which also plants the
  fault through signoff itself. The fault was planted by hand in a copy, as
  above.
* A simulation of the flow's gate-level netlist. The testbench runs on the
  RTL only.
* A DRC and LVS of the register's GDS by signoff. The configuration is of
  kind models, which judges the figures above, and the flow's own router
  and antenna checks are the only layout checks.
* Timing at a typical corner, and parasitics per corner.
* The register together with the channel in ngspice, since the single
  channel has no trim DAC for it to drive.

The failures met on the way are in ``doc/failures/logic.rst``.

# gasdpet

gasdpet is one amplifier-shaper-discriminator channel for the readout chip of a
non-time-of-flight PET detector module, in SKY130 at 1.8 V (1.62 to 1.98 V, 0 to
70 C). It takes the leading charge of a 150 pF SiPM array (0.1 to 2 pC) and turns
it into a CMOS timing hit for the TDC behind it. A chip team tiles the channel.
It is continuous-time throughout and needs no logic to run.

```
 detector (bench)          preamplifier          main amplifier (shaper)                     discriminator
 i(t) || 150p --10R-- IN -[CSA, Rf||Cf]-+- out -[PMOS followers | R_pz||C_1 | FD folded cascode | R_o C_o]- cmpp/cmpn -[comparator]- HIT -> buf_2
                                        |  ref -----------^                 ^ sump/sumn   outp/outn |        ^
                                        +-[monitor]- MON (5p)               +------ restorer <------+        +-- threshold stage <- VTH, VTHREF
 IBIAS -[bias]- 10 uA to each block, VOCM = VDD/2
```

The preamplifier integrates the detector charge on Cf. The shaper buffers its
output and a replica reference with two source followers, cancels the Rf Cf
decay in its pole-zero network and forms a pulse that peaks about 16 ns
after the charge arrives and dips about 5 % below the baseline on its tail. The baseline restorer watches the sign of the shaper's
differential output and steers a fixed 0.5 uA into or out of a 5 pF MIM
capacitor, whose voltage sets a small correction current into the shaper's
summing nodes. It servoes the median of the waveform rather than its mean, after
the restorer of the ASD for the Thin Gap Chambers of ATLAS (Sasaki et al.,
section II). The threshold stage injects VTH - VTHREF as a differential current
into the shaper's output resistors, and the comparator fires when the pulse
crosses it. The comparator's hysteresis is a small copy of IBIAS that it
steers into the same resistors by its output state.

Every leaf of the channel is drawn, each block by its own short script under
`layout/` on the drawing primitives of `layout/draw.py`, and every channel
bench simulates the blocks from their capacitance-only extraction. The
preamplifier, shaper, bias and monitor are simulated with the fingers of each
device merged into one instance (`scripts/merge_fingers.py`), which runs
several times faster. The discriminator keeps one instance a finger, so its
mismatch is drawn finger by finger as the threshold dispersion row assumes.
The wire loads between blocks are still estimates, because the channel is not
yet drawn as a whole. The ENC, which the specification states on the
schematic, is also held with every block on its schematic, in a configuration
of its own (`signoff/gasdpet_schematic.toml`).

The preamplifier's input device sits under an NMOS cascode whose gate is
referred to VSS, so V(IN) holds when the supply moves, and a supply detector
that needs no bias holds HIT low, empties the bias timer and the restorer's
hold node when the supply dips below its trip.

For top-level simulations the channel has a real-number SystemVerilog model,
`model/gasdpet_channel.sv`, which runs unchanged in Icarus and Verilator. The
`model` bench fits its parameters from block simulations at each corner and
holds its hit times to the transistors' ([doc/model.rst](doc/model.rst)). The
four-channel macro's configuration register, `rtl/gasdpet_config.sv`, keeps a
5-bit threshold trim and a mask bit for each channel, written and read back
over SPI. It is checked around four channel models and taken through the
kit's stock OpenROAD flow ([doc/logic.rst](doc/logic.rst)). The macro's analog
part, with its shared threshold DAC and the trim DACs, is not built. The
channel as a chip team reads it is in [doc/datasheet.rst](doc/datasheet.rst).

## Results

All figures come from `.ci/run` (`make check`, which runs `signoff run` on
every configuration in signoff/) on a clean clone of revision 303a59d with an
empty HOME; later revisions change documents, comments (in the cells and in the
context lines of a fault patch), the pending list, the `make skewed` target,
which is outside CI, and the npc over the preamplifier's end gate contacts,
which leaves its extraction unchanged. Every leaf of the channel is simulated
from its extracted layout, and only the wire loads between blocks are
estimates, except in the rows marked schematic, where every block is simulated
from its schematic (`signoff/gasdpet_schematic.toml`). The model rows compare the real-number
model with the extracted transistors, and the logic rows come from the
register's RTL and its routed layout. The corners are tt (1.8 V, 27 C), ss_cold
(ss, 1.62 V, 0 C, resistors and MIM high) and ff_hot (ff, 1.98 V, 70 C,
resistors and MIM low). The worst corner is given.

| Row | Limit | Result | Worst corner | Bench |
|---|---|---|---|---|
| function_tt | 0 missed or false hits | 0 | tt | function |
| function | 0 missed or false hits | 0 at every corner | all | function |
| enc, on the schematic | 11,000 e rms | 10,776 e; 9,189 e at tt | ff_hot | noise (schematic) |
| enc | 11,000 e rms | 9,918 e; 8,522 e at tt | ff_hot | noise |
| walk | 4.0 ns | 3.37 ns; 3.25 ns at tt | ss_cold | walk |
| thr_sigma | 4 fC | 2.28 fC, 30 samples | tt | threshold |
| blr_shift | 3 fC | 2.00 fC | ss_cold | rate |
| pa_linearity | 2 % | 0.27 % | ff_hot | linearity |
| pm_preamp | 50 deg | 88.3 deg | ff_hot | stab_preamp |
| pm_shaper_dm | 50 deg | 67.5 deg | ff_hot | stab_shaper |
| pm_shaper_cm | 50 deg | 63.0 deg | ff_hot | stab_shaper |
| power | 12 mW at tt | 11.26 mW | tt | function |
| model_walk | 0.5 ns | 0.076 ns; 0.067 ns at tt, 0.033 ns at ff_hot | ss_cold | model |
| logic_bench | 0 failures | 0 in 384 checks, each in Icarus and Verilator | once | logic |
| logic_reset | 0 unknown outputs | 0 | once, Icarus | logic |
| flow_violations | 0 | 0 routing DRC and antenna violations | once | flow |
| flow_setup | 0 ns | 4.35 ns; 7.04 ns at fast | slow, 5 % derate | flow |
| flow_hold | 0 ns | 0.087 ns; 0.150 ns at slow | fast, 5 % derate | flow |
| walk_stretch | 2.5 ns | 3.37 ns (stretch, missed) | ss_cold | walk |
| enc_stretch | 8,000 e at tt | 8,522 e (stretch, missed) | tt | noise |

The ENC row names the nominal 16 ns peaking and the schematic. On the
schematic the channel peaks at 16.25 ns at tt (15.75 to 17.25 ns over the
corners), and the row `enc_peaking` of the same configuration holds the tt
figure within 15.7 to 16.3 ns. With every leaf extracted the drawn blocks'
wiring slows the shaper, so the channel peaks at 17.95 ns at tt (17.15 to
19.03 ns) and the locked row, which runs on the extracted blocks, reads about
900 e lower at ff_hot ([doc/noise.rst](doc/noise.rst), `signoff/pending`).

The project's own rows, in the same run:

| Row | Limit | Result | Worst corner | Bench |
|---|---|---|---|---|
| blr_decision | 2 mV | 0.97 mV | ff_hot | blr |
| enc_peaking | 15.7 to 16.3 ns at tt | 16.25 ns, on the schematic | tt | noise (schematic) |
| headroom | 50 mV | 52.9 mV over 1.62 and 1.98 V, 0 and 70 C | ss_cold, 1.62 V, 0 C | oppoint |
| pm_replica | 50 deg | 78.2 deg | ff_hot | stab_preamp |
| powerup | 0 missed or false hits | 0 at every corner | all | powerup |
| function_mm | 0 in every sample | 0 in all 30 samples | tt | function |
| supply_step | 0 errors | 0 at every corner | all | supply_step |
| psrr_1mhz | 1 fC | 0.32 fC | ss_cold | psrr |
| psrr_10mhz | 2 fC | 1.54 fC | ff_hot | psrr |
| supply_dip | 0 errors | 2, 0 and 5 at tt, ss_cold and ff_hot (open) | ff_hot | supply_dip |
| model_extra_hits | 0 | 0 at every corner, in both simulators | all | model |
| model_width | 10 % | 6.5 %; 2.6 % at tt, 1.2 % at ff_hot | ss_cold | model |
| model_fall | 1 ns | 0.57 ns; 0.52 ns at tt, 0.48 ns at ss_cold | ff_hot | model |

The supply_dip errors are all hits with VDD between the supply detector's trip
and 1.5 V; the row is open in `signoff/pending`. Every drawn cell has a
configuration of its own, each with one row on the cell alone, DRC and LVS,
from their last `signoff run`:

| Cell | Size (um) | Row | Limit | Result (extracted, worst corner) |
|---|---|---|---|---|
| gasdpet_preamp | 254 x 346 | preamp_tau, input time constant at 150 pF | 6.50 to 10.13 ns | 6.72 to 8.47 ns |
| gasdpet_shaper | 168 x 90 | shaper_peaking, peaking from a preamplifier step | 4.7 to 7.3 ns | 5.47 to 6.76 ns |
| gasdpet_bias | 60 x 64 | bias_copies, worst copy against 10 uA over 1.62 and 1.98 V | 7.4 % | 5.61 % (ff_hot) |
| gasdpet_monitor | 65 x 17 | monitor_gain, MON swing over IN swing into 5 pF | at least 82 % | 84.7 % (ss_cold) |
| gasdpet_thresh | 61 x 52 | thresh_gm, slope into 8.8 kohm | 115 to 156 mV/V | 126.7 to 132.9 mV/V |
| gasdpet_blr | 137 x 104 | blr_decision_drawn | 2 mV | 0.97 mV (ff_hot) |
| gasdpet_comp | 87 x 114 | comp_delay at 10 mV overdrive | 6.3 ns | 6.19 ns (ss_cold) |

Other figures of the same run:

| Figure | tt | ss_cold | ff_hot | Bench |
|---|---|---|---|---|
| G (mV/fC) | 1.255 | 1.272 | 1.130 | noise |
| peaking time (ns) | 17.95 | 19.03 | 17.15 | noise |
| input time constant (ns) | 6.33 | 6.07 | 7.02 | noise |
| hit time at 0.1 / 2 pC (ns) | 8.33 / 5.08 | 8.97 / 5.60 | 8.00 / 4.89 | walk |
| restorer settled after power-up (us from the ramp start) | 16.2 | 16.9 | 14.8 | function |
| V_b less VOCM, settled (mV) | -147 | -162 | -129 | function |
| largest v(cmpp,cmpn) after VDD passes 1.62 V (mV) | -7 | -15 | 244 | function |
| the same with only the supply ramping (mV) | 42 | -15 | -15 | powerup |
| share of the period above zero, 1 pC at 5 MHz | 0.50 | 0.53 | 0.48 | rate |
| restorer ripple at rest, peak to peak (mV) | 0.59 | 0.58 | 0.00 | rate |
| MON / preamplifier swing at 2 pC (mV) | 412 / 456 | 360 / 423 | 424 / 472 | function |
| preamplifier margin, input open (deg) | 32.9 | 33.6 | 33.2 | stab_preamp |
| shift of a 0.1 pC hit through the supply steps (ns) | 0.34 | 0.62 | 0.68 | supply_step |
| channel power at idle (mW) | 11.26 | 9.32 | 13.39 | function |

The model bench refits the model at each corner and runs it in Icarus and
Verilator, which give the same hit times at every point:

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| walk from 0.1 to 2 pC, transistors / model (ns) | 3.288 / 3.260 | 3.470 / 3.514 | 3.111 / 3.086 |
| worst hit-time error of the model (ns) | 0.067 | 0.076 | 0.033 |
| worst error of the time HIT falls, 0.1 to 2 pC (ns) | 0.52 | 0.48 | 0.57 |
| HIT's width at 10 pC, transistors / model (ns) | 119 / 116 | 180 / 192 | 89 / 90 |
| HIT's width at 100 pC, transistors / model (ns) | 865 / 873 | 1,148 / 1,163 | 666 / 673 |
| static hysteresis at the comparator input (mV) | 2.49 | 3.23 | 2.20 |

The model drops a strike whose charge is not finite or lies outside 0 to
1000 pC with an error and keeps working (a test in `make test`, in both
simulators). The register, in the same run, closes at a 10 ns clock with 219
cells (3,234 um2) on a die of 7,825 um2.

The threshold scale and the hysteresis come from the `scale` bench, which no
row uses, run with `signoff sim signoff/gasdpet.toml scale` at the three
corners at the same revision (every leaf extracted):

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| effective threshold at 5 / 10 / 20 / 50 fC settings (fC) | 5.1 / 10.3 / 20.6 / 50.9 | 5.4 / 10.7 / 21.0 / 51.5 | 5.2 / 10.8 / 22.0 / 54.5 |
| hysteresis (fC) | 1.96 | 2.48 | 1.88 |

A setting of x fC is 10x mV of VTH - VTHREF. The effective threshold is the
signal, in fC at that corner's G, that takes the comparator's input at rest
to its trip point. For the standard pulse the threshold lies higher, because
the comparator's finite speed needs some overdrive: the charge hit half the
time is 6.1, 11.6, 22.6 and 53.4 fC at the 5, 10, 20 and 50 fC settings at tt
with 2 uA of dark current (`pulse_threshold` data bench; doc/datasheet.rst
gives every corner and the model, which sits 0.5 to 2.3 fC higher).

The rows still open, with their reasons, are listed in
[signoff/pending](signoff/pending). Design notes are in [doc/](doc/): the design
review and its coverage in [doc/design_review.rst](doc/design_review.rst), the
noise split by block in [doc/noise.rst](doc/noise.rst), the crossings of the
corners in [doc/crossings.rst](doc/crossings.rst), the failures met while
sizing and drawing each block in [doc/failures/](doc/failures/), and pictures
of the drawn cells in [doc/layout/](doc/layout/).

## Ports

| Port | Direction | Function |
|---|---|---|
| IN | input | detector, through the array's source resistance |
| MON | output | preamplifier monitor, drives 5 pF |
| HIT | output | CMOS timing hit, drives one sky130_fd_sc_hd__buf_2 |
| VTH, VTHREF | input | threshold, about 10 mV of VTH - VTHREF per fC |
| IBIAS | input | 20 uA into the pin |
| VDD, VSS | supply | 1.62 to 1.98 V |

A supply detector, which needs no bias, holds HIT low from the point where it
has supply enough to work up to its trip, empties the restorer's hold node and
restarts a timer that keeps HIT low for about 4.5 us after the supply is back,
so after a dip that leaves the supply above 0.6 V the restorer's start from
the bottom of its range produces no hit. After the supply has been off, the
hold node keeps its charge, and the channel can give false hits and miss
pulses for several microseconds after the timer releases. On a slow ramp HIT
can rise once, well below the rated supply. The detector weighs an NMOS
against a PMOS, and at the kit's fs corner it reads every rated supply as low
and holds HIT low, so the channel gives no hits there. At sf the channel works
but the detector does not trip during a slow fall to 0.6 V (`make skewed`,
doc/crossings.rst). The trip follows the threshold voltages: in the channel it
lies at 1.31, 1.46 and 1.17 V of a falling supply at tt, ss_cold and ff_hot,
and 0.05 to 0.09 V higher on the way back up (`supply_dip` bench). In the
`supply_dip` bench (a dip to 1.0 V held 2 us, and a fall to 0.6 V and back
over 12 us each, with 1 pC every 1 us), HIT stays low below the trip and
answers every pulse from 5 us after the supply is back above 1.6 V, at the
three sign-off corners. With VDD between the trip and 1.5 V it still answers
some pulses, and at ff_hot it gives one hit with no pulse at 1.39 V during the
1 V/us fall (read from the bench's waveforms, run on its own), which counts
both as a hit below 1.5 V and as a hit with no pulse: the row reads 2, 0 and 5
errors at tt, ss_cold and ff_hot. With the threshold pair held at the 10 fC
setting, a step of the supply across its rated range in 1 us moves a 0.1 pC
hit by at most 0.68 ns and gives no false hit (`supply_step`). At ff_hot a
1 pC pulse that arrives as a 1 us fall ends leaves the comparator input
several fC above its rest level until the restorer has caught up, which gives
false hits at the 5 fC setting, or when the setting comes from a DAC whose
output falls with the supply (design review R36; that sequence has been run at
ff_hot only). 10 mV of ripple at the regulator
reaches the comparator as at most 0.32 fC at 1 MHz and 1.54 fC at 10 MHz
(`psrr`). 10 mV of VTH - VTHREF moves the threshold by about
1.0 fC (see the scale table above).

## Files

| Path | Contents |
|---|---|
| cells/ | one SPICE subcircuit a block, and `gasdpet_channel.spice`, which joins them |
| layout/ | one script a drawn block (`preamp.py`, `shaper.py`, `bias.py`, `monitor.py`, `blr.py`, `thresh.py`, `comp.py`) on the shared primitives of `draw.py`, each writing build/gds/CELL.gds |
| model/ | the channel's real-number SystemVerilog model and its tt parameters |
| rtl/ | the four-channel configuration register and its testbench |
| flow/ | the register's settings, constraints and script for the stock OpenROAD flow |
| benches/ | ngspice decks, one a row family, with the detector model and bench sources; the model bench, the logic bench and the datasheet's data benches |
| scripts/ | post scripts of the benches (noise split, operating-point headroom), the model's fit and long records, and the generators of the layout pictures and the datasheet's plots |
| signoff/ | the sign-off configurations (the channel, the channel on its schematics, and one for each drawn cell), the locked limits and the pending list |
| crossings/ | a configuration that adds the crossing corners and the kit's skewed corners, for `make crossings` and `make skewed` |
| datasheet/ | a configuration of the datasheet's data benches, for `make datasheet` |
| tests/ | known-answer decks and unit tests for the bench parts, and the planted faults |
| doc/ | datasheet, model, configuration logic, design review, noise split, crossings, design failures and layout pictures |

## Running it

The project needs `signoff`, the sign-off command installed on this machine,
ngspice with the SKY130 PDK under `PDK_ROOT`, a Python with the klayout
module (`PYTHON_EXE`) to draw the blocks, Icarus Verilog and
Verilator for the model and the register, and OpenROAD with
OpenROAD-flow-scripts under `FLOW_HOME` (`/opt/orfs/flow` by default) for the
register's flow. The plots of `make datasheet` and `make histograms`, and
the unit test that draws one of them, need matplotlib (3.11.2 from PyPI,
which `.ci/run` installs when it is missing). Only a last line of SIGNOFF PASS
from `signoff run` is signed off; SIGNOFF OPEN means that everything that failed
is on the pending list.

Run the channel's main bench at one corner:

    make function CORNER=tt

Run the tests and the whole sign-off, as CI does:

    make check

Every bench has its own target (`make walk CORNER=ss_cold`, `make noise`,
`make threshold`, `make scale`, `make rate`, `make linearity`, `make oppoint`,
`make powerup`, `make stab_preamp`, `make stab_shaper`, `make blr`,
`make supply_step`, `make supply_dip`, `make psrr`, `make model`), which
prints every figure the bench makes. `make logic` and
`make flow` run the register's testbench and its flow, which have no corner.
`make layout` draws every block, and `make extracted` also extracts the four
large ones and merges their fingers for the channel benches, as `make signoff`
does first.

A few targets run once, outside CI, and record their results in doc/:
`make crossings` runs the benches at the crossing corners and `make skewed`
the function, powerup and supply_dip benches at the kit's sf and fs corners
([doc/crossings.rst](doc/crossings.rst)), `make trains` runs seeded Poisson
trains of 1 pC pulses at 1, 2, 5 and 10 MHz on the model and prints the
baseline shift and the fraction of pulses hit, `make histograms` draws the
model's hit-time histogram over a seeded charge spectrum
([doc/model.rst](doc/model.rst)), and `make datasheet` runs the datasheet's
data benches and draws its plots ([doc/datasheet.rst](doc/datasheet.rst)). `.ci/run` installs what is missing, runs `make check` and prints the
pending list.

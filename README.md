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
yet drawn as a whole.

The preamplifier's input device sits under an NMOS cascode whose gate is
referred to VSS, so V(IN) holds when the supply moves, and a supply detector
that needs no bias holds HIT low, empties the bias timer and the restorer's
hold node whenever the supply falls below its trip.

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

All figures come from `signoff run signoff/gasdpet.toml` in CI on revision
ac765a0 (later revisions change only documents), with the discriminator as its
extracted layout and the other blocks as schematics. The model rows compare the
real-number model with those transistors, and the logic rows come from the
register's RTL and its routed layout. The corners are tt (1.8 V, 27 C), ss_cold
(ss, 1.62 V, 0 C, resistors and MIM high) and ff_hot (ff, 1.98 V, 70 C,
resistors and MIM low). The worst corner is given.

| Row | Limit | Result | Worst corner | Bench |
|---|---|---|---|---|
| function_tt | 0 missed or false hits | 0 | tt | function |
| function | 0 missed or false hits | 0 at every corner | all | function |
| enc | 11,000 e rms | 10,508 e; 9,126 e at tt | ff_hot | noise |
| walk | 4.0 ns | 3.36 ns; 3.06 ns at tt | ss_cold | walk |
| thr_sigma | 4 fC | 2.14 fC, 30 samples | tt | threshold |
| blr_shift | 3 fC | 0.11 fC | tt | rate |
| pa_linearity | 2 % | 1.09 % | ff_hot | linearity |
| pm_preamp | 50 deg | 96.7 deg | tt | stab_preamp |
| pm_shaper_dm | 50 deg | 72.2 deg | ff_hot | stab_shaper |
| pm_shaper_cm | 50 deg | 63.4 deg | ff_hot | stab_shaper |
| power | 12 mW at tt | 10.07 mW | tt | function |
| model_walk | 0.5 ns | 0.082 ns; 0.037 ns at ss_cold, 0.071 ns at ff_hot | tt | model |
| logic_bench | 0 failures | 0 in 384 checks, each in Icarus and Verilator | once | logic |
| logic_reset | 0 unknown outputs | 0 | once, Icarus | logic |
| flow_violations | 0 | 0 routing DRC and antenna violations | once | flow |
| flow_setup | 0 ns | 4.35 ns; 7.04 ns at fast | slow, 5 % derate | flow |
| flow_hold | 0 ns | 0.087 ns; 0.150 ns at slow | fast, 5 % derate | flow |
| walk_stretch | 2.5 ns | 3.36 ns (stretch, missed) | ss_cold | walk |
| enc_stretch | 8,000 e at tt | 9,126 e (stretch, missed) | tt | noise |

The project's own rows, in the same run:

| Row | Limit | Result | Worst corner | Bench |
|---|---|---|---|---|
| blr_decision | 2 mV | 0.97 mV | ff_hot | blr |
| headroom | 50 mV | 54.2 mV over 1.62 and 1.98 V, 0 and 70 C | ss_cold, 1.62 V, 0 C | oppoint |
| pm_replica | 50 deg | 87.2 deg | ff_hot | stab_preamp |
| powerup | 0 missed or false hits | 0 at every corner | all | powerup |
| function_mm | 0 in every sample | 0 in all 30 samples | tt | function |

The drawn cells have configurations of their own, each with one row on the
cell alone, DRC and LVS, from their last `signoff run`:

| Cell | Size (um) | Row | Limit | Result (extracted, worst corner) |
|---|---|---|---|---|
| gasdpet_thresh | 61 x 52 | thresh_gm, slope into 8.8 kohm | 115 to 156 mV/V | 126.7 to 132.9 mV/V |
| gasdpet_blr | 137 x 104 | blr_decision_drawn | 2 mV | 0.97 mV (ff_hot) |
| gasdpet_comp | 79 x 111 | comp_delay at 10 mV overdrive | 6.3 ns | 6.15 ns (ss_cold) |

Other figures of the same run:

| Figure | tt | ss_cold | ff_hot | Bench |
|---|---|---|---|---|
| G (mV/fC) | 1.263 | 1.262 | 1.152 | noise |
| peaking time (ns) | 16.75 | 17.85 | 15.75 | noise |
| input time constant (ns) | 6.52 | 6.39 | 7.39 | noise |
| hit time at 0.1 / 2 pC (ns) | 7.82 / 4.76 | 8.66 / 5.30 | 7.43 / 4.56 | walk |
| restorer settled after power-up (us from the ramp start) | 16.8 | 18.3 | 15.6 | function |
| V_b less VOCM, settled (mV) | -156 | -168 | -142 | function |
| largest v(cmpp,cmpn) after VDD passes 1.62 V (mV) | 55 | -15 | 213 | function |
| the same with only the supply ramping (mV) | 117 | -15 | 43 | powerup |
| share of the period above zero, 1 pC at 5 MHz | 0.51 | 0.52 | 0.26 | rate |
| restorer ripple at rest, peak to peak (mV) | 0.57 | 0.56 | 0.00 | rate |
| MON / preamplifier swing at 2 pC (mV) | 408 / 449 | 350 / 405 | 424 / 470 | function |
| preamplifier margin, input open (deg) | 45.8 | 45.1 | 47.2 | stab_preamp |
| channel power at idle (mW) | 10.07 | 8.34 | 12.02 | function |

The model bench of the same run refits the model at each corner and runs it
in Icarus and Verilator, which give the same hit times at every point:

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| walk from 0.1 to 2 pC, transistors / model (ns) | 3.057 / 3.104 | 3.265 / 3.324 | 2.876 / 2.860 |
| worst hit-time error of the model (ns) | 0.082 | 0.037 | 0.071 |
| worst error of the time HIT falls (ns) | 1.41 | 4.98 | 1.44 |
| static hysteresis at the comparator input (mV) | 2.52 | 3.25 | 2.18 |

The model bench's transistor runs use their own channel deck. Their hit times
lie within 0.02 ns of the walk bench's at tt and ff_hot, and up to 0.1 ns
earlier at ss_cold (see the datasheet). The register, in the same run, closes
at a 10 ns clock with 219 cells (3,234 um2) on a die of 7,825 um2.

The threshold scale and the hysteresis come from the `scale` bench, which no
row uses, run with `signoff sim signoff/gasdpet.toml scale` at the three
corners at the same revision (extracted discriminator):

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| effective threshold at 5 / 10 / 20 / 50 fC settings (fC) | 5.1 / 10.3 / 20.5 / 50.6 | 5.5 / 10.7 / 21.1 / 51.6 | 5.1 / 10.6 / 21.6 / 53.3 |
| hysteresis (fC) | 1.95 | 2.56 | 1.83 |

A setting of x fC is 10x mV of VTH - VTHREF. The effective threshold is the
signal, in fC at that corner's G, that takes the comparator's input at rest
to its trip point.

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

HIT is held low for about 3 us after the bias has fully arrived and the
supply has passed about 1.2 V, so the restorer's start from the bottom of its
range never produces a hit. A dip of the supply below about 1.2 V starts that
wait again. 10 mV of VTH - VTHREF moves the threshold by about 1.0 fC (see
the scale table above).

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
| signoff/ | the sign-off configurations (the channel, and one for each drawn cell), the locked limits and the pending list |
| crossings/ | a configuration that adds the crossing corners, for `make crossings` |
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
`make crossings` runs the benches at the crossing corners
([doc/crossings.rst](doc/crossings.rst)), `make trains` runs seeded Poisson
trains of 1 pC pulses at 1, 2, 5 and 10 MHz on the model and prints the
baseline shift and the fraction of pulses hit, `make histograms` draws the
model's hit-time histogram over a seeded charge spectrum
([doc/model.rst](doc/model.rst)), and `make datasheet` runs the datasheet's
data benches and draws its plots ([doc/datasheet.rst](doc/datasheet.rst)). `.ci/run` installs what is missing, runs `make check` and prints the
pending list.

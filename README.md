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
decay in its pole-zero network and forms a unipolar pulse that peaks about 16 ns
after the charge arrives. The baseline restorer watches the sign of the shaper's
differential output and steers a fixed 0.5 uA into or out of a 5 pF MIM
capacitor, whose voltage sets a small correction current into the shaper's
summing nodes. It servoes the median of the waveform rather than its mean, after
the restorer of the ASD for the Thin Gap Chambers of ATLAS (Sasaki et al.,
section II). The threshold stage injects VTH - VTHREF as a differential current
into the shaper's output resistors, and the comparator fires when the pulse
crosses it.

## Results

All figures come from `signoff run signoff/gasdpet.toml` on the schematic
(transistors with estimated wire loads, no layout yet) at the revision that
carries this README. The corners are tt
(1.8 V, 27 C), ss_cold (ss, 1.62 V, 0 C, resistors and MIM high) and ff_hot
(ff, 1.98 V, 70 C, resistors and MIM low). The worst corner is given.

| Row | Limit | Result | Worst corner | Bench |
|---|---|---|---|---|
| function_tt | 0 missed or false hits | 0 | tt | function |
| function | 0 missed or false hits | 0 at every corner | all | function |
| enc | 11,000 e rms | 10,519 e; 9,216 e at tt | ff_hot | noise |
| walk | 4.0 ns | 2.94 ns; 2.79 ns at tt | ss_cold | walk |
| thr_sigma | 4 fC | 2.73 fC, 30 samples | tt | threshold |
| blr_shift | 3 fC | 0.10 fC | ss_cold | rate |
| pa_linearity | 2 % | 1.00 % | ff_hot | linearity |
| pm_preamp | 50 deg | 100.7 deg | ss_cold | stab_preamp |
| pm_shaper_dm | 50 deg | 82.3 deg | ff_hot | stab_shaper |
| pm_shaper_cm | 50 deg | 67.2 deg | ff_hot | stab_shaper |
| power | 12 mW at tt | 9.95 mW | tt | function |
| blr_decision (own row) | 2 mV | 1.01 mV | ff_hot | blr |
| model_walk | 0.5 ns | model not built (open) | | |
| walk_stretch | 2.5 ns | 2.94 ns (stretch, missed) | ss_cold | walk |
| enc_stretch | 8,000 e at tt | 9,216 e (stretch, missed) | tt | noise |

walk and thr_sigma are asked for with the discriminator extracted. It is not
drawn yet, so both run on its schematic here and stay open on the pending list.

Other figures of the same run:

| Figure | tt | ss_cold | ff_hot | Bench |
|---|---|---|---|---|
| G (mV/fC) | 1.218 | 1.167 | 1.143 | noise |
| peaking time (ns) | 15.95 | 17.45 | 14.95 | noise |
| input time constant (ns) | 6.25 | 6.75 | 6.83 | noise |
| hit time at 0.1 / 2 pC (ns) | 6.81 / 4.02 | 7.47 / 4.53 | 6.50 / 3.79 | walk |
| restorer settled after power-up (us from the ramp start) | 17.2 | 17.4 | 16.3 | function |
| V_b less VOCM, settled (mV) | -152 | -163 | -139 | function |
| share of the period above zero, 1 pC at 5 MHz | 0.51 | 0.52 | 0.32 | rate |
| MON / preamplifier swing at 2 pC (mV) | 410 / 452 | 355 / 411 | 428 / 475 | function |
| preamplifier margin, input open (deg) | 56.7 | 54.7 | 60.3 | stab_preamp |
| channel power at idle (mW) | 9.95 | 8.20 | 11.87 | function |

The rows still open, with their reasons, are listed in
[signoff/pending](signoff/pending). Design notes are in [doc/](doc/): the design
review and its coverage in [doc/design_review.rst](doc/design_review.rst), the
noise split by block in [doc/noise.rst](doc/noise.rst), and the failures met
while sizing each block in [doc/failures/](doc/failures/).

## Ports

| Port | Direction | Function |
|---|---|---|
| IN | input | detector, through the array's source resistance |
| MON | output | preamplifier monitor, drives 5 pF |
| HIT | output | CMOS timing hit, drives one sky130_fd_sc_hd__buf_2 |
| VTH, VTHREF | input | threshold, 10 mV of VTH - VTHREF per fC at G = 1.2 mV/fC |
| IBIAS | input | 20 uA into the pin |
| VDD, VSS | supply | 1.62 to 1.98 V |

HIT is held low for about 3 us after the bias has fully arrived, so the
restorer's start from the bottom of its range never produces a hit.

## Files

| Path | Contents |
|---|---|
| cells/ | one SPICE subcircuit a block, and `gasdpet_channel.spice`, which joins them |
| benches/ | ngspice decks, one a row family, with the detector model and bench sources |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| tests/ | known-answer decks for the bench parts, and the planted faults |
| doc/ | design review, noise split and design failures |

## Running it

The project needs `signoff`, the sign-off command installed on this machine, and
ngspice with the SKY130 PDK under `PDK_ROOT`. Only a last line of SIGNOFF PASS
from `signoff run` is signed off; SIGNOFF OPEN means that everything that failed
is on the pending list.

Run the channel's main bench at one corner:

    make function CORNER=tt

Run the tests and the whole sign-off, as CI does:

    make check

Every bench has its own target (`make walk CORNER=ss_cold`, `make noise`,
`make threshold`, `make rate`, `make linearity`, `make stab_preamp`,
`make stab_shaper`, `make blr`), which prints every figure the bench makes.
`.ci/run` installs what is missing, runs `make check` and prints the pending
list.

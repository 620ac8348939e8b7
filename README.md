# FRISK

FRISK is the single-sideband upconverter in the feedback path of an offset radar PLL on
IHP SG13G2. The divided VCO arrives as a quadrature LO between 8.5 and 11 GHz, and a
0.95 to 1.45 GHz quadrature chirp arrives on two 50 ohm IF pads. Each IF phase is
amplified, commutated by its LO phase in a passive sg13_lv switch quad, and the two quad
outputs are summed and hard-limited, so the phase-frequency detector sees the lower
sideband, f_LO - f_IF, as a CML square wave. The I/Q gain ratio is trimmed by a 4-bit
switched-rppd array on the I amplifier's load (GTRIM), and the I/Q phase by a 4-bit
switched cap_cmim array on the Q LO buffer (PTRIM). The limiter strips the amplitude part
of a residual image, so its output image sits about 6 dB below that of the summing node.

Every block is a hand-written SPICE subcircuit in `cells/`, built on the kit's devices.
Nothing is drawn yet.

## 1. Block diagram

The signal path is shown below. Both amplifiers and both LO buffers carry the same trim
array, and the untrimmed side holds its array at code 8 with the half-LSB cell off, so
the two paths see equal parasitics and I/Q balance falls between codes 7 and 8.

```
 IFI -- if_pad -- if_amp -- gain_trim (GTRIM) --+
                                                +-- mixer -- sum -- limiter -- OUTP/OUTN
 IFQ -- if_pad -- if_amp -- gain_trim (8) ------+     |
 LOIP/LOIN -- lo_buffer -- phase_trim (8) ------------+
 LOQP/LOQN -- lo_buffer -- phase_trim (PTRIM) --------+
 IBIAS -- bias -- every sink and bias node
```

## 2. Results

Every figure below comes from the schematic, on transistors with the kit's devices,
estimated wire loads and the estimated pad capacitance. None comes from a layout, because
nothing is drawn, and none from a model, because the model is not written yet. Unless a
line says otherwise, the figures come from the CI run (`make check`) of commit 1e27d1f on
an 8-core machine, whose verdict was `SIGNOFF OPEN`.

The table below gives each locked row with the worst value over its corners, temperatures
and samples.

| Row | Limit | Result | Worst at | Status |
|---|---|---|---|---|
| function_tt | at least 30 dB | 46.5 dB | tt | met |
| function_corners | at least 30 dB | 44.6 dB | slow_cold | met |
| power | at most 150 mW | 110.3 mW | tt | met |
| gain_trim_range | at least 1 dB | 1.063 dB | slow_cold | met |
| phase_trim_range | at least 4 deg | 4.31 deg | fast_hot | met |
| gain_trim_step | at most 0.2 dB | 0.180 dB | tt | met |
| phase_trim_step | at most 0.8 deg | 0.781 deg | tt | met |
| if_s11 | at most -10 dB | -24.6 dB | slow_cold | met |
| limiter_rise | at most 20 ps | 14.7 ps | slow_cold, 125 C | met |
| hbt_vce | at most 1.5 V | 1.309 V | slow_cold, 2.625 V, -40 C | met |
| rejection_untrimmed | printed only | 33.5 dB | slow_cold, sample 4 | stretch |
| rejection_trimmed | at least 30 dB | not measured | | pending: no trim procedure yet |
| lo_leakage | at most -30 dBc | not measured | | pending: no trim procedure yet |
| model_agreement | at most 2 dB | not measured | | pending: no model yet |
| model_band | at least 30 dB | not measured | | pending: no model yet |

The planted fault, the Q LO pins swapped in the top cell, was caught in the same run: the
function bench read -43.1 dB of rejection at tt, the upper sideband being passed.

The project adds three rows of its own, on budgets of its design review, which the same
run met.

| Row | Limit | Result | Worst at |
|---|---|---|---|
| lv_terminal | at most 1.5 V between any two sg13_lv terminals | 1.180 V | fast_hot |
| hbt_forward_vbc | at most 0.3 V forward base-collector bias | 0.257 V | slow_cold |
| hbt_vce_budget | at most 1.35 V collector-emitter at 2.625 V | 1.309 V | slow_cold, -40 C |

Until the trim procedure exists, the sideband bench prints each mismatch sample at the
default code (GTRIM = PTRIM = 8). Over 6 samples at each of the three corners the same run
gave the figures below.

| Figure at the default code | tt | slow_cold | fast_hot |
|---|---|---|---|
| Rejection at the trim point (untrimmed_db), worst sample | 34.1 dB | 33.5 dB | 36.1 dB |
| Rejection, worst of both band points, worst sample | 34.6 dB | 31.7 dB | 39.4 dB |
| LO tone, worst of both band points, worst sample | -43.1 dBc | -44.3 dBc | -40.3 dBc |

The function bench also prints the level at the summing node, which the design review
budgets at 130 to 190 mV peak differential. It reads 124 mV at tt, 101 mV at slow_cold and
103 mV at fast_hot, below that budget. The limiter still limits hard, and the wanted
tone at the output is 400 to 439 mV peak differential.

The trim curves below come from the trim bench at tt of the same run, read at net sum with
one path driven. `frisk/plots.py` draws them from that run's folder.

![Gain and phase trim at tt](doc/trim_tt.png)

## 3. Use

`make` runs the function bench at tt and prints its figures. `make check` runs the
project's tests, then `signoff run` on every configuration in `signoff/`, then prints
`signoff/pending`. CI runs `.ci/run`, which installs the Python packages and runs
`make check`.

```
make
make check
```

## 4. Tools

The project needs the tools below. All but the Python packages come with the machine.

| Tool | Use |
|---|---|
| ngspice 45 | every simulation, one thread a run |
| IHP SG13G2 kit 0.3.0 under `$PDK_ROOT` | device models and corner libraries |
| `signoff` | the project's sign-off: runs the benches at each corner and sample and holds every figure to the locked limits |
| Python 3.11 with numpy, scipy, matplotlib and pytest | the bench commands, the spectrum measurement and the tests |
| GNU make | the two commands above |

The last line of `signoff run` is its verdict. Only `SIGNOFF PASS` is signed off.
`SIGNOFF OPEN` means that everything that failed stands in `signoff/pending`, which lists
each row not yet met and each part of the specification not yet built. `SIGNOFF FAIL`
fails CI.

## 5. Run time

One 9 ns run of the whole macro at tt with no mismatch took 92 s on one thread. That was
the function bench's deck of commit 1e27d1f, lengthened to 9 ns and run by hand with ngspice
on an idle 8-core machine. The plan allowed 80 s for 10 ns, so a whole-macro run is about
15 percent slower than budgeted, mostly because every gain unit is its own rppd instance.

The CI run of commit 1e27d1f took 1417 s (23.6 minutes) from the start of `make check` on
8 cores. signoff ran 45 bench runs: 3 function, 18 sideband (6 samples at 3 corners, 3
decks each), 3 trim (two ngspice sessions each), 9 vce, 9 edge and 3 s11. The planted
fault added one function run at tt. The time goes mostly to the trim bench at tt, which
steps 16 gain and 16 phase codes in two sessions side by side and took 13.4 minutes,
starting 9.6 minutes into the run, and to the 18 sideband runs, which took about 3 minutes
each.

## 6. Files

The repository is laid out as below.

| Path | Contents |
|---|---|
| `cells/` | one subcircuit a block, and the top cell `frisk` with its wire-load estimates |
| `benches/` | stimulus and detector load shared by the whole-macro benches, and the s11 and edge decks |
| `frisk/` | bench commands (function, sideband, trim, vce), the deck template and the spectrum measurement |
| `signoff/` | the locked limits, the configuration and the pending list |
| `tests/` | tests of the measurement and of the deck template, case decks and planted faults |
| `doc/` | the design review table, the design notes and the trim curves |

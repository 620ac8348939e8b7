# FRISK

FRISK is the single-sideband upconverter in the feedback path of an offset radar PLL on
IHP SG13G2. The divided VCO arrives as a quadrature LO between 8.5 and 11 GHz, and a
0.95 to 1.45 GHz quadrature chirp arrives on two 50 ohm IF pads. Each IF phase passes a
resistive input attenuator and is amplified, commutated by its LO phase in a passive sg13_lv
switch quad, and the two quad outputs are summed and hard-limited, so the phase-frequency
detector sees the lower sideband, f_LO - f_IF, as a CML square wave. The I/Q gain ratio is
trimmed by a 4-bit switched-rppd array on the I attenuator's node (GTRIM), and the I/Q
phase by a 4-bit switched cap_cmim array on the bases of the Q LO buffer's input followers
(PTRIM). Both arrays sit where the node's source and load are nearly real, so a gain code
moves no phase and a phase code no gain. The limiter strips the amplitude part of a
residual image, so its output image sits about 5 dB below that of the summing node.

Every block is a hand-written SPICE subcircuit in `cells/`, built on the kit's devices.
The mixer and both trim arrays are drawn by one klayout.db script in `layout/`, and every
whole-macro figure below comes from their extracted layouts with the other blocks on the
schematic.

## 1. Block diagram

The signal path is shown below. Both IF paths carry the same gain array and both LO
buffers the same phase array. The Q gain array holds code 7 with its half cell on and the
I array's half cell is on, so I/Q gain balance falls at GTRIM 7, where both sides reach
equally in dB. The I phase array holds code 8 with its half cell off, so I/Q phase balance
falls between PTRIM 7 and 8.

```
 IFI -- if_pad -- attenuator, gain_trim (GTRIM) -- if_amp --+
                                                            +-- mixer -- sum -- limiter -- OUTP/OUTN
 IFQ -- if_pad -- attenuator, gain_trim (7, half) - if_amp -+     |
 LOIP/LOIN -- lo_buffer, phase_trim (8) on follower bases --------+
 LOQP/LOQN -- lo_buffer, phase_trim (PTRIM) on follower bases ----+
 IBIAS -- bias -- every sink, the channel bias and the replica gate bias
```

A trim bit at VDD closes its switches. GTRIM shunts more of the I attenuator as it rises,
so the I gain falls by about 0.17 dB a code. PTRIM adds capacitance on the Q follower
bases as it rises, so the Q LO lags by about 0.7 degree a code at tt.

## 2. Ports

The macro's ports are listed below. Limits and conditions are those of the specification.

| Port | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 2.5 V within 5 percent, -40 to 125 C |
| IFI, IFQ | input | IF pads, -10 dBm available from 50 ohm, 0.5 to 1.5 GHz; S11 depends a little on GTRIM |
| LOIP, LOIN, LOQP, LOQN | input | Quadrature LO, AC-coupled on chip. The benches drive 0.6 Vpp differential squares with 20 ps 20-80% edges from 50 ohm per side, and the PTRIM step assumes that driver |
| GTRIM[3:0], PTRIM[3:0] | input | Static trim code, CMOS levels of VDD and VSS, MSB first |
| IBIAS | input | 100 uA sunk by the macro, zero temperature coefficient, within 10 percent |
| OUTP, OUTN | output | Limiter output from emitter followers into two npn13G2 detector input pairs and 30 fF of wire per side |

The outputs are follower levels, one Vbe below the last stage's collector supply when high.
The benches' detector holds its collectors one Vbe below VDD with a diode-connected
npn13G2 above each pair's loads and takes about 100 uA of tail reference. The table below
gives the levels that the function bench read at the trim point, as the 95th and 5th
percentiles of OUTP and OUTN over its window (the CI run of commit 3b35dfc, extracted core).

| Corner | High level | Low level | Difference |
|---|---|---|---|
| tt: 2.5 V, 27 C | 1.627 V | 1.256 V | 0.371 V |
| slow_cold: ss, 2.375 V, -40 C | 1.440 V | 1.045 V | 0.395 V |
| fast_hot: ff, 2.625 V, 125 C | 1.843 V | 1.496 V | 0.347 V |

The levels move with the supply and with Vbe, so a detector that takes OUTP and OUTN
DC-coupled must work with its inputs anywhere from 1.0 to 1.9 V.

## 3. Results

Every figure of the macro below comes from the whole macro on transistors, with the mixer
and both trim arrays extracted from their layouts (capacitance only) and the IF pads and
amplifiers, LO buffers, limiter and bias on the schematic. The routes between blocks carry
wire-load estimates, and the pads an estimated pad capacitance. No figure comes from a
model, because the model is not written yet. Unless a line says otherwise, the figures
come from the CI run (`make check`) of commit 3b35dfc on a clean clone on an 8-core
machine, whose verdict for the macro was `SIGNOFF OPEN`.

The table below gives each locked row with the worst value over its corners, temperatures
and samples.

| Row | Limit | Result | Worst at | Status |
|---|---|---|---|---|
| function_tt | at least 30 dB | 47.8 dB | tt | met |
| function_corners | at least 30 dB | 46.7 dB | fast_hot | met |
| power | at most 150 mW | 132.3 mW | tt | met |
| gain_trim_range | at least 1 dB | 1.150 dB | fast_hot | met |
| phase_trim_range | at least 4 deg | 4.05 deg | fast_hot | met |
| gain_trim_step | at most 0.2 dB | 0.190 dB | tt | met |
| phase_trim_step | at most 0.8 deg | 0.784 deg | tt | met |
| if_s11 | at most -10 dB | -14.8 dB | slow_cold | met |
| limiter_rise | at most 20 ps | 14.7 ps | slow_cold, 125 C | met |
| hbt_vce | at most 1.5 V | 1.302 V | slow_cold, 2.625 V, -40 C | met |
| rejection_untrimmed | printed only | 37.5 dB | fast_hot, sample 2 | stretch |
| rejection_trimmed | at least 30 dB | not measured | | pending: no trim procedure yet |
| lo_leakage | at most -30 dBc | not measured | | pending: no trim procedure yet |
| model_agreement | at most 2 dB | not measured | | pending: no model yet |
| model_band | at least 30 dB | not measured | | pending: no model yet |

The trim ranges are the shortest reach over the code square: the gain reach at phase codes
0, 8 and 15, and the phase reach at gain codes 0, 8 and 15. The phase reach at fast_hot
meets the locked 4 degrees but not the 4.1 degrees that architecture section 5 budgets,
and the largest phase step at tt meets the locked 0.8 degree but not the budgeted 0.78
(design note 6.9). The planted fault, the Q LO pins swapped in the top cell, moved the
function rows in the same run.

The project adds rows of its own, on budgets of its design review, which the same run
met.

| Row | Limit | Result | Worst at |
|---|---|---|---|
| lv_terminal | at most 1.5 V between any two sg13_lv terminals | 1.323 V | slow_cold |
| hbt_forward_vbc | at most 0.3 V forward base-collector bias | 0.265 V | slow_cold |
| hbt_vce_budget | at most 1.35 V collector-emitter at 2.625 V | 1.302 V | slow_cold, -40 C |
| gain_cross | at most 0.04 degree of I phase per gain code | 0.032 deg | slow_cold |
| phase_cross | at most 0.02 dB of Q gain per phase code | 0.014 dB | slow_cold |

Each drawn cell also has a configuration of its own, which checks its DRC and LVS, extracts
it and runs its block bench on the extracted netlist at the three corners. In the same
run all three ended `SIGNOFF PASS`.

| Cell | Area | Block rows |
|---|---|---|
| mixer | 8057 um2 | I/Q conversion-gain imbalance of the quads, each driven alone, at most 0.005 dB (limit 0.05); phase imbalance at most 0.034 deg (limit 0.3) |
| gain_trim | 1942 um2 | mean attenuation step over codes 0 to 15 at 1.2 GHz, 0.188 to 0.196 dB over the corners (limits 0.17 to 0.22) |
| phase_trim | 2896 um2 | mean delay step over codes 0 to 15 at 9.6 GHz, 0.550 to 0.788 deg over the corners (limits 0.5 to 0.95) |

Until the trim procedure exists, the sideband bench prints each mismatch sample at the
default code (GTRIM = PTRIM = 8). Over 6 samples at each of the three corners the same run
gave the figures below.

| Figure at the default code | tt | slow_cold | fast_hot |
|---|---|---|---|
| Rejection at the trim point (untrimmed_db), worst sample | 38.1 dB | 38.2 dB | 37.5 dB |
| Rejection, worst of both band points, worst sample | 38.1 dB | 37.6 dB | 38.3 dB |
| LO tone, worst of both band points, worst sample | -41.1 dBc | -39.5 dBc | -41.4 dBc |

The function bench also prints the level at the summing node, which the design review
budgets at 130 to 190 mV peak differential. It reads 105 mV at tt, 115 mV at slow_cold and
85 mV at fast_hot, below that budget. The limiter still limits hard, and the wanted tone at
the output is 400 to 439 mV peak differential.

Two sweeps outside CI add to these figures: `make mismatch` (doc/mismatch.rst) and
`make corners` at the crossed corners (doc/corners.rst). Three crossed-corner misses stand
in `signoff/pending`.

The trim curves below come from the trim bench at tt of the same run, read at net sum with
one path driven. `frisk/plots.py` draws them from that run's folder.

![Gain and phase trim at tt](doc/trim_tt.png)

## 4. Use

`make` runs the function bench at tt and prints its figures. `make layout` draws the mixer
and both trim arrays into `build/gds`. `make check` runs the project's tests, draws the
layouts, runs `signoff run` on every configuration in `signoff/` and prints
`signoff/pending`. CI runs `.ci/run`, which installs the Python packages and runs
`make check`.

```
make
make layout
make check
```

Two design sweeps run outside CI and write their records into `doc/`. `make mismatch` runs
20 fixed-seed samples at each corner and 20 more at tt for each block alone, and writes
doc/mismatch.rst. `make corners` runs the function, trim, vce, edge and s11 benches at the
crossed corners and writes doc/corners.rst.

## 5. Tools

The project needs the tools below. All but the Python packages come with the machine.

| Tool | Use |
|---|---|
| ngspice 45 | every simulation, one thread a run |
| IHP SG13G2 kit 0.3.0 under `$PDK_ROOT` | device models, corner libraries, PCells and the DRC and LVS decks |
| KLayout's Python module | the layout script, from `$PYTHON_EXE` where it has one, else from PyPI |
| `signoff` | the project's sign-off: runs the benches at each corner and sample, checks DRC and LVS of the drawn cells, extracts them, and holds every figure to the locked limits |
| Python 3.11 with numpy, scipy, matplotlib and pytest | the bench commands, the spectrum measurement and the tests |
| GNU make | the commands above |

The last line of `signoff run` is its verdict. Only `SIGNOFF PASS` is signed off.
`SIGNOFF OPEN` means that everything that failed stands in `signoff/pending`, which lists
each row not yet met and each part of the specification not yet built. `SIGNOFF FAIL`
fails CI.

## 6. Run time

the CI run of commit 3b35dfcTIME

## 7. Files

The repository is laid out as below.

| Path | Contents |
|---|---|
| `cells/` | one subcircuit a block, and the top cell `frisk` with its wire-load estimates |
| `layout/` | the klayout.db script that draws the mixer and both trim arrays, and its picture script |
| `benches/` | stimulus and detector load shared by the whole-macro benches, the s11 and edge decks, and the block benches of the drawn cells |
| `frisk/` | bench commands (function, sideband, trim, vce, mismatch, mixer block), the deck template, the spectrum measurement and the sweep records |
| `signoff/` | the locked limits, the macro's configuration, one configuration a drawn cell, and the pending list |
| `sweeps/` | the configurations of the mismatch and crossed-corner sweeps |
| `tests/` | tests of the measurements and of the deck template, case decks and planted faults |
| `doc/` | the design review table, the design notes, the sweep records, the trim curves and the layout pictures |

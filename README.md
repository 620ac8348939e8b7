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
schematic. A Verilog-A model in `model/`, fitted to block measurements of each sample, and
a Python production-trim procedure that runs on it complete the macro. The datasheet is
doc/datasheet.rst.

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
amplifiers, LO buffers, limiter and bias on the schematic, unless it is marked as the
model's. The routes between blocks carry wire-load estimates, and the pads an estimated
pad capacitance. The figures come from the CI run (`make check`) of commit a22243f on a clean
clone on an 8-core machine, whose verdict for the macro was `SIGNOFF PASS`.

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
| rejection_trimmed | at least 30 dB | 44.5 dB | fast_hot, sample 6 | met |
| lo_leakage | at most -30 dBc | -39.4 dBc | slow_cold, sample 3 | met |
| model_agreement | at most 2 dB | 1.51 dB | fast_hot, sample 1 | met |
| model_band | at least 30 dB (model) | 50.6 dB | slow_cold, sample 4 | met |
| rejection_untrimmed | printed only | 37.5 dB | fast_hot, sample 2 | stretch |

The trim ranges are the shortest reach over the code square: the gain reach at phase codes
0, 8 and 15, and the phase reach at gain codes 0, 8 and 15. The phase reach at fast_hot
meets the locked 4 degrees but not the 4.1 degrees that architecture section 5 budgets,
and the largest phase step at tt meets the locked 0.8 degree but not the budgeted 0.78
(design note 6.9).

The sideband rows follow production for each of 6 mismatch samples at each corner. The
bench measures the blocks of the sample inside its whole-macro deck, fits the model to
them, checks the model against three codes with a known source error (Q IF 2 dB low and
10 degrees late), runs the trim procedure on the model at the trim point, and simulates the
chosen code on transistors at both band points at the corner's temperature and supply.
The model is then swept over the band with the same code. The table below gives the worst
sample at each corner.

| Figure, worst sample | tt | slow_cold | fast_hot |
|---|---|---|---|
| Rejection at the trim point, default code (untrimmed_db) | 38.1 dB | 38.2 dB | 37.5 dB |
| Rejection after trim, worst of both band points | 44.6 dB | 46.3 dB | 44.5 dB |
| LO tone after trim, worst of both band points | -41.0 dBc | -39.4 dBc | -41.3 dBc |
| Model against transistors at the agreement codes | 0.91 dB | 0.52 dB | 1.51 dB |
| Model over the band after trim (model) | 51.5 dB | 50.6 dB | 51.4 dB |
| Chosen GTRIM, PTRIM over the samples | 6 to 8, 6 to 10 | 6 to 9, 6 to 10 | 6 to 8, 6 to 10 |

The model's band sweep runs LO from 8.5 to 11 GHz in 0.5 GHz steps against IF at 0.95, 1.2
and 1.45 GHz, each point in a coherent 20 ns record. A sweep of 11 LO by 6 IF points on
one sample found the same worst point, at LO 8.5 GHz and IF 1.45 GHz, within 0.01 dB
(design note 11.6). After trim the model and the extracted core both stand 44 dB or more
down at the band points, but they differ there by -8.4 to +19.0 dB over the 36 band points
of the run. At that depth limiter products and the LO tone's intermodulation, which the
model carries only roughly, set the unwanted tone. The model is held to the transistors
where the I/Q error dominates, at 15 to 30 dB (model_agreement).

The project adds rows of its own, on budgets of its design review and on the model fitted
without mismatch at each process corner, which the same run met.

| Row | Limit | Result | Worst at |
|---|---|---|---|
| lv_terminal | at most 1.5 V between any two sg13_lv terminals | 1.323 V | slow_cold |
| hbt_forward_vbc | at most 0.3 V forward base-collector bias | 0.265 V | slow_cold |
| hbt_vce_budget | at most 1.35 V collector-emitter at 2.625 V | 1.302 V | slow_cold, -40 C |
| gain_cross | at most 0.04 degree of I phase per gain code | 0.032 deg | slow_cold |
| phase_cross | at most 0.02 dB of Q gain per phase code | 0.014 dB | slow_cold |
| model_gain_dnl | at most 0.5 LSB (model) | 0.110 LSB | fast_hot |
| model_phase_dnl | at most 0.5 LSB (model) | 0.164 LSB | slow_cold |
| model_gain_reach | at least 1 dB (model) | 1.093 dB | slow_cold |
| model_phase_reach | at least 4 deg (model) | 4.38 deg | fast_hot |
| model_rejection | at least 30 dB at the trim point, default code (model) | 46.9 dB | slow_cold |

Two planted circuit faults ran in the same run. The Q LO pins swapped in the top cell moved
function_tt to -43.3 dB. One gain unit strapped to the wrong bit in the drawn gain array
moved the model's gain DNL (model_gain_dnl) to 2.17 LSB.

Each drawn cell also has a configuration of its own, which checks its DRC and LVS, extracts
it and runs its block bench on the extracted netlist at the three corners. In the same
run all three ended `SIGNOFF PASS`, and the planted open gain unit failed LVS.

| Cell | Area | Block rows |
|---|---|---|
| mixer | 8057 um2 | I/Q conversion-gain imbalance of the quads, each driven alone, at most 0.005 dB (limit 0.05); phase imbalance at most 0.034 deg (limit 0.3) |
| gain_trim | 1942 um2 | mean attenuation step over codes 0 to 15 at 1.2 GHz, 0.188 to 0.196 dB over the corners (limits 0.17 to 0.22) |
| phase_trim | 2896 um2 | mean delay step over codes 0 to 15 at 9.6 GHz, 0.550 to 0.788 deg over the corners (limits 0.5 to 0.95) |

The function bench also prints the level at the summing node, which the design review
budgets at 130 to 190 mV peak differential. It reads 105 mV at tt, 115 mV at slow_cold and
85 mV at fast_hot, below that budget. The limiter still limits hard.

Two sweeps outside CI add to these figures: `make mismatch` (doc/mismatch.rst) and
`make corners` at the crossed corners (doc/corners.rst). Three crossed-corner misses stand
in `signoff/pending`.

The trim curves below come from the trim bench at tt of the same run, read at net sum with
one path driven. `make plots` draws them and the datasheet's figures from that run's
folder.

![Gain and phase trim at tt](doc/trim_tt.png)

## 4. Use

`make` runs the function bench at tt and prints its figures. `make model` compiles the
Verilog-A model into `build/model/frisk.osdi`, and `make layout` draws the mixer and both
trim arrays into `build/gds`. `make check` does both, runs the project's tests, runs
`signoff run` on every configuration in `signoff/` and prints `signoff/pending`. CI runs
`.ci/run`, which installs the Python packages and runs `make check`. `make plots` then
draws the datasheet's figures from the macro's run folder.

```
make
make model layout
make check
make plots
```

The production-trim procedure runs with any tester that can read the unwanted sideband's
power for a list of code sets. The tester is called as `COMMAND CODES_FILE LOG_FILE` for
each pass and writes one line `GTRIM PTRIM POWER_DBM` for each code set. The datasheet's
section 6 gives the passes and the failures. On the model, the tester is
`python3 -m frisk.tester PARAMETERS_JSON`, with the parameters that the sideband bench
writes for each sample.

```
python3 -m frisk.procedure --tester "python3 -m frisk.tester model_trim_point.json" --work trim --out code.txt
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
| OpenVAF | compiles the Verilog-A model for ngspice's OSDI interface |
| IHP SG13G2 kit 0.3.0 under `$PDK_ROOT` | device models, corner libraries, PCells and the DRC and LVS decks |
| KLayout's Python module | the layout script, from `$PYTHON_EXE` where it has one, else from PyPI |
| `signoff` | the project's sign-off: runs the benches at each corner and sample, checks DRC and LVS of the drawn cells, extracts them, and holds every figure to the locked limits |
| Python 3.11 with numpy, scipy, matplotlib and pytest | the bench commands, the model fit, the trim procedure, the spectrum measurement, the plots and the tests |
| GNU make | the commands above |

The last line of `signoff run` is its verdict. Only `SIGNOFF PASS` is signed off.
`SIGNOFF OPEN` means that everything that failed stands in `signoff/pending`, which lists
each row not yet met and each part of the specification not yet built. `SIGNOFF FAIL`
fails CI.

## 6. Run time

The CI run of commit a22243f (`.ci/run` on a clean clone with an empty HOME, 8 cores)
took 67.7 minutes and 503 CPU-minutes, of which the macro's spec rows took 62.2 minutes,
its two planted faults 4.2 minutes and the tests 0.8 minutes. This is over the
specification's aim of 30 minutes, and ci_run_time stands in `signoff/pending`. The CI run of
commit 0d8a6ce, whose decks are the same text, gave every figure identically in 56.5 minutes
and 418 CPU-minutes, so the time moves with the machine's load by about a fifth.

The sideband bench dominates. Each of its 18 samples runs the decks below, the first six
to eight side by side, and took 16 to 28 minutes of wall time in that run. Its model runs,
about fifty of 5 to 30 ns each, took about a minute of each sample.

| Deck | Simulated time | Runs a sample |
|---|---|---|
| both paths at code 8, read at the output and the sum | 5.7 ns | 1 |
| I alone at GTRIM 8, 0 and 15, read at the sum | 9.5 ns | 1 |
| Q alone at PTRIM 8, 0, 1, 2, 4 and 15, read at the sum | 15.0 ns | 1 |
| IF paths by .ac with the LO held, all 16 gain codes | 34 .ac solves, seconds | 1 |
| LO alone at 8.5 and 11 GHz, read at the gates | 2.1 ns each | 2, or 4 away from tt |
| agreement at three codes with the source error | 9.5 ns | 1 |
| chosen code at both band points | 10.0 ns each | 2 |

Three attempts to cut this time are recorded in design notes 11.1 to 11.3 (a 2 ps step, the
I path taken as the sum less Q alone, and the gain law from .ac alone). Each moved a figure
beyond what the measurement allows, so none was kept.

## 7. Files

The repository is laid out as below.

| Path | Contents |
|---|---|
| `cells/` | one subcircuit a block, and the top cell `frisk` with its wire-load estimates |
| `layout/` | the klayout.db script that draws the mixer and both trim arrays, and its picture script |
| `model/` | the Verilog-A behavioural model |
| `benches/` | stimulus and detector load shared by the whole-macro benches, the s11 and edge decks, and the block benches of the drawn cells |
| `frisk/` | bench commands (function, sideband, model, trim, vce, mismatch, mixer block), the block measurements and the model fit, the trim procedure and its model tester, the deck template, the spectrum measurement, the plots and the sweep records |
| `signoff/` | the locked limits, the macro's configuration, one configuration a drawn cell, and the pending list |
| `sweeps/` | the configurations of the mismatch and crossed-corner sweeps |
| `tests/` | tests of the measurements, the fit, the model, the procedure and the deck template, case decks and planted faults |
| `doc/` | the datasheet, the design review table, the design notes, the sweep records, the figures and the layout pictures |

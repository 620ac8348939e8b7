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
percentiles of OUTP and OUTN over its window (the CI run of commit ae8314c, extracted core).

| Corner | High level | Low level | Difference |
|---|---|---|---|
| tt: 2.5 V, 27 C | 1.626 V | 1.256 V | 0.370 V |
| slow_cold: ss, 2.375 V, -40 C | 1.440 V | 1.045 V | 0.395 V |
| fast_hot: ff, 2.625 V, 125 C | 1.843 V | 1.496 V | 0.347 V |

The levels move with the supply and with Vbe, so a detector that takes OUTP and OUTN
DC-coupled must work with its inputs anywhere from 1.0 to 1.9 V.

## 3. Results

Every figure of the macro below comes from the whole macro on transistors, with the mixer
and both trim arrays extracted from their layouts (capacitance only) and the IF pads and
amplifiers, LO buffers, limiter and bias on the schematic, unless it is marked as the
model's. The routes between blocks carry wire-load estimates, and the pads an estimated
pad capacitance. The figures come from the CI run (`.ci/run`, which runs `make check`) of
commit ae8314c on a clean clone with an empty HOME on an 8-core machine, whose verdict
for the macro was `SIGNOFF PASS`.

The table below gives each locked row with the worst value over its corners, temperatures
and samples.

| Row | Limit | Result | Worst at | Status |
|---|---|---|---|---|
| function_tt | at least 30 dB | 47.5 dB | tt | met |
| function_corners | at least 30 dB | 46.2 dB | slow_cold | met |
| power | at most 150 mW | 132.3 mW | tt | met |
| gain_trim_range | at least 1 dB | 1.157 dB | fast_hot | met |
| phase_trim_range | at least 4 deg | 4.07 deg | fast_hot | met |
| gain_trim_step | at most 0.2 dB | 0.191 dB | tt | met |
| phase_trim_step | at most 0.8 deg | 0.783 deg | tt | met |
| if_s11 | at most -10 dB | -14.8 dB | slow_cold | met |
| limiter_rise | at most 20 ps | 14.7 ps | slow_cold, 125 C | met |
| hbt_vce | at most 1.5 V | 1.301 V | slow_cold, 2.625 V, -40 C | met |
| rejection_trimmed | at least 30 dB | 43.8 dB | slow_cold, sample 3 | met |
| lo_leakage | at most -30 dBc | -39.8 dBc | slow_cold, sample 3 | met |
| model_agreement | at most 2 dB | 1.32 dB | fast_hot, sample 2 | met |
| model_band | at least 30 dB (model) | 48.9 dB | fast_hot, sample 2 | met |
| rejection_untrimmed | printed only | 36.7 dB | fast_hot, sample 2 | stretch |

The output rejection at the trim point carries a time-step error of up to about 0.8 dB.
With a 0.5 ps step in place of 1 ps the function bench read 47.05 dB at tt against 47.84
dB, 47.26 against 47.10 dB at slow_cold and 46.72 against 46.67 dB at fast_hot, while net
sum moved by at most 0.004 dB (circuit of commit 1df1b04, benches of commit 714e1d1,
design note 5.5). The trimmed band points were found converged to 0.03 dB by the design
review's runs, so the benches keep 1 ps.

The trim ranges are the shortest reach over the code square: the gain reach at phase codes
0, 8 and 15, and the phase reach at gain codes 0, 8 and 15. The phase reach at fast_hot
meets the locked 4 degrees but not the 4.1 degrees that architecture section 5 budgets
(design note 6.9).

The sideband rows follow production for each of 6 mismatch samples at each corner. The
bench measures the blocks of the sample inside its whole-macro deck, fits the model to
them, runs three codes with a known source error (Q IF 2 dB low and 10 degrees late) on
transistors, fits the model's limiter width to the transistors' compression from net sum
to the output at those codes, compares the model's output rejection with the transistors'
there, runs the trim procedure on the model at the trim point, and simulates the chosen
code on transistors at both band points at the corner's temperature and supply. The
model is then swept over the band with the same code. The table below gives the worst
sample at each corner.

| Figure, worst sample | tt | slow_cold | fast_hot |
|---|---|---|---|
| Rejection at the trim point, default code (untrimmed_db) | 37.1 dB | 37.6 dB | 36.7 dB |
| Rejection after trim, worst of both band points | 44.1 dB | 43.8 dB | 44.0 dB |
| LO tone after trim, worst of both band points | -41.4 dBc | -39.8 dBc | -42.0 dBc |
| Model against transistors at the agreement codes, width fitted to the compression | 0.99 dB | 1.00 dB | 1.32 dB |
| The same with the model's default width, before any fit | 1.43 dB | 0.92 dB | 1.82 dB |
| Model over the band after trim (model) | 52.1 dB | 52.8 dB | 48.9 dB |
| Chosen GTRIM, PTRIM over the samples | 6 to 9, 6 to 10 | 6 to 9, 6 to 10 | 6 to 8, 6 to 10 |

model_agreement compares the model's output rejection with the transistors' with nothing
of the model fitted to it. Judged that way, the earlier model's image at net sum was too
large under the source error, and the CI run of commit 9593827 missed the row at 2 of 18
samples (2.21 dB). The model now compresses a change of IF drive with the slope of its
gain law, and its sum pole is fitted to the tilt between the two sidebands of each path
alone, which the transistors read as 1.2 dB against the fixed pole's 0.58 dB (design note
11.10).

The band runs also read net sum. After trim the transistors' image there stands 38.1 to
59.7 dB down at the 36 band points, and the model's I/Q part 44.2 to 64.0 dB down, more than
3 dB under the transistors' image at 30 points. The output figure after trim is therefore
set mostly by the limiter's load on the sum and by limiter and LO products, which the model
does not carry (design note 11.11). The model bounds the I/Q part over the band, and it
is held to the transistors where the I/Q error dominates, at 15 to 30 dB (model_agreement).

The project adds rows of its own, on budgets of its design review and on the model fitted
without mismatch at each process corner, which the same run met.

| Row | Limit | Result | Worst at |
|---|---|---|---|
| lv_terminal | at most 1.5 V between any two sg13_lv terminals, function bench | 1.323 V | slow_cold |
| lv_terminal_high_supply | at most 1.5 V between any two sg13_lv terminals at 2.625 V | 1.384 V | slow_cold, -40 C |
| hbt_forward_vbc | at most 0.3 V forward base-collector bias | 0.265 V | slow_cold |
| hbt_vce_budget | at most 1.35 V collector-emitter at 2.625 V | 1.301 V | slow_cold, -40 C |
| gain_cross | at most 0.04 degree of I phase per gain code | 0.033 deg | slow_cold |
| phase_cross | at most 0.02 dB of Q gain per phase code | 0.014 dB | slow_cold |
| model_gain_dnl | at most 0.5 LSB (model) | 0.110 LSB | fast_hot |
| model_phase_dnl | at most 0.5 LSB (model) | 0.155 LSB | slow_cold |
| model_gain_reach | at least 1 dB (model) | 1.093 dB | slow_cold |
| model_phase_reach | at least 4 deg (model) | 4.40 deg | fast_hot |
| model_rejection | at least 30 dB at the trim point, default code (model) | 46.4 dB | fast_hot |

Two planted circuit faults ran in the same run. The Q LO pins swapped in the top cell moved
function_tt to -43.1 dB. One gain unit strapped to the wrong bit in the drawn gain array
moved the model's gain DNL (model_gain_dnl) to 2.16 to 2.18 LSB.

Each drawn cell also has a configuration of its own, which checks its DRC and LVS, extracts
it and runs its block bench on the extracted netlist at the three corners. In the same
run all three ended `SIGNOFF PASS`, and the planted open gain unit failed LVS.

| Cell | Area | Block rows |
|---|---|---|
| mixer | 7693 um2 | I/Q conversion-gain imbalance of the quads, each driven alone, at most 0.0014 dB (limit 0.05); phase imbalance at most 0.013 deg (limit 0.3) |
| gain_trim | 1942 um2 | mean attenuation step over codes 0 to 15 at 1.2 GHz, 0.188 to 0.196 dB over the corners (limits 0.17 to 0.22) |
| phase_trim | 2896 um2 | mean delay step over codes 0 to 15 at 9.6 GHz on a follower base driven through lo_buffer's input network, 0.587 to 0.837 deg over the corners (limits 0.5 to 0.95) |

The function bench also prints the level at the summing node, which the design review
budgets at 130 to 190 mV peak differential. It reads 104 mV at tt, 114 mV at slow_cold and
84 mV at fast_hot, below that budget. The limiter still limits hard.

Two sweeps outside CI add to these figures: `make mismatch` (doc/mismatch.rst) and
`make corners` at the crossed corners (doc/corners.rst). Both records come from earlier
circuits and were not rerun here. Three crossed-corner misses stand in `signoff/pending`.

The trim curves below come from the trim bench at tt of the CI run of commit ae8314c, read
at net sum with one path driven. `make plots` draws them and the datasheet's figures from
that run's folder.

![Gain and phase trim at tt](doc/trim_tt.png)

## 4. Use

`make` runs the function bench at tt and prints its figures. `make model` compiles the
Verilog-A model into `build/model/frisk.osdi`, and `make layout` draws the mixer and both
trim arrays into `build/gds`. `make check` does both, runs the project's tests, runs
`signoff run` on every configuration in `signoff/`, prints `signoff/pending`, and prints
the ngspice CPU time of each bench and fault of the macro's run (`make runtime`), summed
from the CPU time that every deck's log ends with. CI runs `.ci/run`, which installs the
Python packages, runs `make check` and prints the CPU time of the whole run. `make plots`
then draws the datasheet's figures from the macro's run folder.

Every ngspice run of the benches waits for one of as many slots as the machine has cores
(a lock file each in `/tmp/frisk-ngspice-slots`, or in `$FRISK_SLOTS`), so the samples
that signoff runs side by side and the decks that each bench runs side by side never
start more simulations than there are cores.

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

The CI run of commit ae8314c (`.ci/run` on a clean clone with an empty HOME, 8 cores) took
67.7 minutes and 494 CPU-minutes. The CI run of commit a22243f took 67.7 minutes and 503
CPU-minutes, and that of commit 9593827, whose decks are those of ae8314c with an earlier
model, 64.7 minutes and 476 CPU-minutes, so a run moves by about 4 percent from one to the
next. All are over the specification's aim of 30 minutes and the plan's budget of 200
CPU-minutes, and ci_run_time stands in `signoff/pending`. The table below gives the
ngspice CPU time of each bench and fault of the macro in the run of ae8314c, as
`make runtime` summed it from the run's deck logs. The rest, about 17 CPU-minutes, went to
the tests, the drawn cells' configurations and signoff's own decks.

| Bench or fault | Decks | CPU-minutes |
|---|---|---|
| sideband, 18 samples | 654 | 353.7 |
| trim, 3 corners | 9 | 46.3 |
| model, 3 corners | 36 | 27.3 |
| fault gain_bit_swap (model bench at 3 corners) | 36 | 24.1 |
| vce, 9 conditions | 9 | 18.2 |
| function, 3 corners | 3 | 5.5 |
| fault lo_q_polarity (function at tt) | 1 | 1.4 |
| all ngspice runs | 748 | 476.5 |

Every transient runs on KLU, each deck saves only the nets it reads, and no more ngspice
runs are started at once than the machine has cores. One sideband sample (tt sample 1)
took 14.7 CPU-minutes on one idle core with the benches and circuit of commit 9593827,
against 23.7 CPU-minutes with those of commit 1df1b04 on another idle core of the same
machine at the same time. With eight simulations on eight cores the same sample's decks took 18.8
CPU-minutes in the CI run, so the shared memory and caches of a full machine take back
part of the gain, and the sideband bench still simulates about 61 to 65 ns of the whole
macro a sample. Three further attempts to cut it are recorded in design notes 11.7 to 11.9:
one transient for the trim-point runs moved the single-path figures by up to 0.14 degree,
a looser relative tolerance saved 4 percent, and one switch node a bit in the phase
arrays, which removes 96 of the macro's 244 MOS devices, missed the phase step and reach
rows. With notes 11.1 to 11.3, no lever found so far brings the run inside its budget
without moving a figure beyond its tolerance, so the budget waits for a phase array with
fewer devices, which the rework of the LO path must design for.

## 7. Files

The repository is laid out as below.

| Path | Contents |
|---|---|
| `cells/` | one subcircuit a block, and the top cell `frisk` with its wire-load estimates |
| `layout/` | the klayout.db script that draws the mixer and both trim arrays, and its picture script |
| `model/` | the Verilog-A behavioural model |
| `benches/` | stimulus and detector load shared by the whole-macro benches, the s11 and edge decks, and the block benches of the drawn cells |
| `frisk/` | bench commands (function, sideband, model, trim, vce, mismatch, mixer block), the block measurements and the model fit, the trim procedure and its model tester, the deck template and its core slots, the spectrum measurement, the plots, the sweep records and the CPU-time table |
| `signoff/` | the locked limits, the macro's configuration, one configuration a drawn cell, and the pending list |
| `sweeps/` | the configurations of the mismatch and crossed-corner sweeps |
| `tests/` | tests of the measurements, the fit, the model, the procedure and the deck template, case decks and planted faults |
| `doc/` | the datasheet, the design review table, the design notes, the sweep records, the figures and the layout pictures |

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
moves the wanted tone's phase little and a phase code its gain little. The I/Q error that
the image sees moves more (design notes 12.2 and 12.3), and the procedure's second and
third passes, which search each code at the other's choice, take it up. The limiter
strips the amplitude part of a residual image, so its output image sits about 5 dB below
that of the summing node.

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
percentiles of OUTP and OUTN over its window (the CI run of commit f573478, extracted core).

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
commit f573478 on a clean clone with an empty HOME on an 8-core machine, whose verdict
for the macro and for every drawn cell was `SIGNOFF PASS`. The CI run of commit d66150c,
whose code differs only by a refactor, read every figure equal and ended the same way. The
trim rows, read on the image tone since commit 346041b, and the model's trim rows come from
the CI run of commit 6f4f4f8 on the same circuit, which read every other figure equal. Its
verdict for the macro was `SIGNOFF OPEN`, with phase_trim_step and gain_range_slow_hot in
`signoff/pending`, and `SIGNOFF PASS` for every drawn cell. The sideband rows and the
model's rows come from the CI run of commit 26e93a5, whose model changed (design note 14);
it read every other row of the tables below equal and ended the same way. The CI run of
commit 33df44c, which changed documents only, read every row equal to it and ended the
same way.

The table below gives each locked row with the worst value over its corners, temperatures
and samples.

| Row | Limit | Result | Worst at | Status |
|---|---|---|---|---|
| function_tt | at least 30 dB | 47.3 dB | tt | met |
| function_corners | at least 30 dB | 46.2 dB | fast_hot | met |
| power | at most 150 mW | 132.6 mW | tt | met |
| gain_trim_range | at least 1 dB | 1.161 dB | fast_hot | met |
| phase_trim_range | at least 4 deg | 4.26 deg | fast_hot | met |
| gain_trim_step | at most 0.2 dB | 0.195 dB | tt | met |
| phase_trim_step | at most 0.8 deg | 0.833 deg | tt | missed, pending |
| if_s11 | at most -10 dB | -14.8 dB | slow_cold | met |
| limiter_rise | at most 20 ps | 14.7 ps | slow_cold, 125 C | met |
| hbt_vce | at most 1.5 V | 1.301 V | slow_cold, 2.625 V, -40 C | met |
| rejection_trimmed | at least 30 dB | 45.8 dB | slow_cold, sample 2 | met |
| lo_leakage | at most -30 dBc | -40.3 dBc | slow_cold, sample 3 | met |
| model_agreement | at most 2 dB | 1.38 dB | fast_hot, sample 6 | met |
| model_band | at least 30 dB (model) | 49.9 dB | fast_hot, sample 6 | met |
| rejection_untrimmed | printed only | 37.1 dB | fast_hot, sample 2 | stretch |

The output rejection at the trim point carries a time-step error of up to about 0.8 dB.
With a 0.5 ps step in place of 1 ps the function bench read 47.05 dB at tt against 47.84
dB, 47.26 against 47.10 dB at slow_cold and 46.72 against 46.67 dB at fast_hot, while net
sum moved by at most 0.004 dB (circuit of commit 1df1b04, benches of commit 714e1d1,
design note 5.5). The trimmed band points were found converged to 0.03 dB by the design
review's runs, so the benches keep 1 ps.

The trim rows are read on the image tone of each path alone at net sum, so that gain,
phase, reach and step are those of the I/Q error that the image sees. Each path's session
is divided by a reference session of its own path, which holds both codes at the default,
to remove the drift of the macro as it warms (design notes 13.1 and 13.2). The trim ranges
are the shortest reach over the code square: the gain reach at phase codes 0, 8 and 15,
and the phase reach at gain codes 0, 8 and 15. Two rows of the project's own read both
reaches at ss with every passive and the HBT at wcs, 125 C and 2.375 V, where the phase
code moves the Q gain most. On the image tone the largest phase step at tt and the gain
reach at that crossing miss their limits and stand in `signoff/pending`. The attempts to
mend the phase array are recorded in design note 13.3, and none was kept.

The sideband rows follow production for each of 6 mismatch samples at each corner. Inside
the sample's whole-macro deck the bench reads the trim laws by .ac at the attenuator node
and at the Q follower bases, and runs both paths at the trim point, first at code 8/8 and
then at gain codes 0 and 15 and phase codes 0 and 15, with one window of I alone. The image
over the wanted tone at net sum, divided by that of I alone, gives the I/Q error that the
image sees at each code, which sets the model's error at code 8 and the full-drive scale
and cross terms of both laws. A deck of the limiter alone gives the model's limiter its
width and poles, and the sum's third-harmonic band in the stepped run gives the model's
second sum pole. The trim procedure then runs on the model, complete, at the trim point.
One transistor run reads the chosen code at the trim point, then turns on a known source
error (Q IF 2 dB low and 10 degrees late) and steps through three agreement codes, where
the same model's output rejection is compared with the transistors'. The chosen code is also
simulated at both band points at the corner's temperature and supply. The band points
read the mixer gates, from which the model's LO shape is refitted before it is swept over
the band with the same code. The table below gives the worst sample at each corner.

| Figure, worst sample | tt | slow_cold | fast_hot |
|---|---|---|---|
| Rejection at the trim point, default code (untrimmed_db) | 38.6 dB | 39.2 dB | 37.1 dB |
| Rejection at the trim point, chosen code (trim_point_db) | 46.6 dB | 47.1 dB | 46.1 dB |
| Rejection after trim, worst of both band points | 47.9 dB | 45.8 dB | 48.5 dB |
| LO tone after trim, worst of both band points | -41.8 dBc | -40.3 dBc | -42.4 dBc |
| Model against transistors at the agreement codes (model_agreement) | 1.08 dB | 0.83 dB | 1.38 dB |
| Model over the band after trim (model) | 50.9 dB | 51.7 dB | 49.9 dB |
| Chosen GTRIM/PTRIM of samples 1 to 6 | 8/8, 6/8, 8/8, 7/6, 8/8, 7/7 | 8/8, 6/8, 8/8, 7/6, 8/7, 7/6 | 8/8, 6/8, 8/8, 6/6, 8/8, 7/7 |

The fit matches the I/Q error that the image sees with both paths running. The earlier fit
matched the error of the two wanted tones, each path alone, carried twice its IF phase
difference into the image, and cost balanced samples up to 23 dB at the trim point (design
notes 12.1 and 12.6). model_agreement compares the output rejection of the model that the
procedure ran on, every parameter fixed before the agreement run, with the transistors',
at agreement codes drawn from gain and phase codes 0, 4, 12 and 15, which the
characterisation never visits (design note 12.5), and the own row model_agreement_fixed
states that condition. The limiter limits hard, and it also turns the quads'
third-harmonic band at net sum into image; the model's quads switch on a nearly sinusoidal
LO so that a phase code moves that band three times as far as the fundamental, as the
transistors' do (design note 14).

The band runs also read net sum and the mixer gates. After trim the transistors' image at
the sum stands 40.7 to 72.0 dB down at the 36 band points and the model's 43.9 to 58.9 dB
down, within 3 dB of each other at 22 points, more than 3 dB deeper in the model at 5 and
shallower at 9. At the output the model's rejection stands 11.2 dB under to 18.4 dB over
the transistors'. After trim the output figure is set partly by the limiter's load on the sum
and by products that the model does not carry; it carries the limiter's conversion of the
quads' third-harmonic band (design notes 11.11 and 14.2). The model's LO shape is refitted
from the gates before its band sweep, 5.82 to 6.13 ps against a 6 ps default. In the CI
run of commit 45f9c17 the band figure with the default shape stood -1.8 to +2.6 dB away
wherever it was under 60 dB, and at the worst sample of each corner by at most 0.6 dB.

The project adds rows of its own, on budgets of its design review and on the model fitted
without mismatch at each process corner. The same runs met all of them but
gain_range_slow_hot, which stands in `signoff/pending`.

| Row | Limit | Result | Worst at |
|---|---|---|---|
| lv_terminal | at most 1.5 V between any two sg13_lv terminals, function bench | 1.328 V | slow_cold |
| lv_terminal_high_supply | at most 1.5 V between any two sg13_lv terminals at 2.625 V | 1.392 V | slow_cold, -40 C |
| hbt_forward_vbc | at most 0.3 V forward base-collector bias | 0.268 V | slow_cold |
| hbt_vce_budget | at most 1.35 V collector-emitter at 2.625 V | 1.301 V | slow_cold, -40 C |
| gain_cross | at most 0.04 degree of I phase per gain code, wanted tone | 0.036 deg | slow_cold |
| phase_cross | at most 0.02 dB of Q gain per phase code, wanted tone | 0.008 dB | fast_hot |
| gain_range_slow_hot | at least 1 dB of gain reach at ss, wcs, 125 C, 2.375 V | 0.971 dB, missed | slow_cold, 125 C |
| phase_range_slow_hot | at least 4 deg of phase reach at ss, wcs, 125 C, 2.375 V | 4.37 deg | slow_cold, 125 C |
| trim_point_rejection | at least 45 dB with the chosen code at the trim point, each sample | 46.1 dB | fast_hot, sample 2 |
| model_gain_dnl | at most 0.5 LSB, gain_law bench (model) | 0.135 LSB | fast_hot |
| model_phase_dnl | at most 0.5 LSB (model) | 0.100 LSB | slow_cold |
| model_gain_reach | at least 1 dB (model) | 1.060 dB | slow_cold |
| model_phase_reach | at least 4 deg (model) | 4.83 deg | fast_hot |
| model_rejection | at least 30 dB at the trim point, default code (model) | 46.5 dB | tt |
| model_agreement_fixed | at most 2 dB, the model fixed before the agreement run | 1.38 dB | fast_hot, sample 6 |

The model's trim rows come from a model fitted to the I/Q error that the image sees with
both paths running. There the phase code moves the Q gain by 0.027 dB a code at slow_cold
against 0.006 dB with Q alone, because both quads drive net sum and what is left of the
trim node's amplitude change reaches the quads. With the LO follower at two fingers and the
CML pair at six, the gain reach over the code square with both paths reads 1.027 dB on the
transistors at slow_cold without mismatch, against 0.938 dB before, and 1.060 dB in the
model (design notes 12.3 and 12.9). The pair's larger size raised the largest phase step
at tt, then read on the wanted tone, from 0.783 to 0.791 degree.

Two planted circuit faults ran in the same run. The Q LO pins swapped in the top cell moved
function_tt to -42.8 dB. One gain unit strapped to the wrong bit in the drawn gain array
moved the model's gain DNL on the gain_law bench (model_gain_dnl) to 2.20 to 2.21 LSB.

Each drawn cell also has a configuration of its own, which checks its DRC and LVS, extracts
it and runs its block bench on the extracted netlist at the three corners. In the same
run all three ended `SIGNOFF PASS`, and the planted open gain unit failed LVS.

| Cell | Area | Block rows |
|---|---|---|
| mixer | 7693 um2 | I/Q conversion-gain imbalance of the quads, each driven alone, at most 0.0014 dB (limit 0.05); phase imbalance at most 0.013 deg (limit 0.3) |
| gain_trim | 1942 um2 | mean attenuation step over codes 0 to 15 at 1.2 GHz, 0.188 to 0.196 dB over the corners (limits 0.17 to 0.22) |
| phase_trim | 2896 um2 | mean delay step over codes 0 to 15 at 9.6 GHz on a follower base driven through lo_buffer's input network and loaded by its follower, 0.583 to 0.831 deg over the corners (limits 0.5 to 0.95) |

The function bench also prints the level at the summing node, which the design review
budgets at 130 to 190 mV peak differential. It reads 105 mV at tt, 116 mV at slow_cold and
86 mV at fast_hot, below that budget. The limiter still limits hard.

Two sweeps outside CI add to these figures: `make mismatch` (doc/mismatch.rst) and
`make corners` at the crossed corners (doc/corners.rst). The crossed-corner record was
rerun on the circuit of this run (commit 0a17705's cells) with the trim rows read on the
wanted tone, and three crossings that miss gain_cross stand in `signoff/pending`. At the
slow, hot crossing, the trim bench of gain_range_slow_hot on the extracted arrays reads
phase_cross at 0.022 dB (CI run of commit 26e93a5), against 0.018 dB on the schematic
and the row's 0.02 dB, and that miss stands in `signoff/pending` as well. The mismatch
record comes from an earlier circuit, read on the wanted tone, and was not rerun.

The trim curves below come from the trim bench at tt of the CI run of commit 6f4f4f8, read
on the image tone of each path alone at net sum. `make plots` draws them and the
datasheet's figures from a run's folder; the datasheet's model figures come from the CI run
of commit 26e93a5.

![Gain and phase trim at tt](doc/trim_tt.png)

## 4. Use

`make` runs the function bench at tt and prints its figures. `make model` compiles the
Verilog-A model into `build/model/frisk.osdi`, and `make layout` draws the mixer and both
trim arrays into `build/gds`. `make check` does both, runs the project's tests, runs
`signoff run` on every configuration in `signoff/`, prints `signoff/pending`, and prints
the ngspice CPU time of each bench and fault of the macro's run in CPU-minutes and in F
(`make runtime`), summed from the CPU time that every deck's log ends with. CI runs
`.ci/run`, which installs the Python packages, runs `make check`, and prints the CPU time
of the whole run from bash's `times` and the same table with that total added
(`make runtime CI_TIMES="..."`). `make plots` then draws the datasheet's figures from the
macro's run folder.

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

CPU time is counted in F, the ngspice CPU time of the function bench's deck at tt in the
same run, because machines differ by a factor of two and more. The last CI run, of
commit 33df44c (`.ci/run` on a clean clone with an empty HOME, 8 cores), took 23.3 minutes
and 159.4 CPU-minutes by bash's `times`, with F = 33.7 s, or 284 F. That commit changed
documents only; the run of commit 26e93a5 before it took 22.7 minutes and 156.3
CPU-minutes, or 286 F with F = 32.7 s. The table below gives the ngspice CPU time of each
bench and fault of the macro in the run of commit 33df44c, as `make runtime` summed it
from the run's deck logs. The rest, 8.3 CPU-minutes or 14.8 F, went to the
tests, the drawn cells' configurations, signoff's own decks and the benches' Python, and
to the model decks that a bench reruns under one name, whose logs keep only their last
run.

| Bench or fault | Decks | CPU-minutes | F |
|---|---|---|---|
| sideband, 18 samples | 594 | 108.5 | 193.2 |
| trim, 3 corners and slow_cold at 125 C | 16 | 21.8 | 38.9 |
| model, 3 corners | 33 | 7.1 | 12.6 |
| vce, 9 conditions | 9 | 5.5 | 9.8 |
| gain_law, 3 corners | 9 | 3.2 | 5.6 |
| fault gain_bit_swap (gain_law bench at 3 corners) | 9 | 2.9 | 5.1 |
| function, 3 corners | 3 | 1.7 | 3.0 |
| fault lo_q_polarity (function at tt) | 1 | 0.5 | 1.0 |
| all ngspice runs | 674 | 151.1 | 269.2 |
| whole CI run | | 159.4 | 284.0 |

Each sideband sample simulates 50 ns of the whole macro (the stepped run 13 ns, I alone
4.8 ns, the chosen code and the agreement codes in one run 12.2 ns, both band points 20 ns)
and 12.3 ns of the limiter alone, besides its .ac and model decks, 10.7 F a sample on
average in this run. The model runs at a 0.25 ps step since commit 26e93a5 (design note
14.3). Run one after another on the same machine, the sideband bench's 18 samples took
98.9 CPU-minutes before that change and 110.1 after it, 11 percent more, or about 20 F at
this run's F. The trim bench runs four sessions a condition, a stepped one and a reference
for each path (design note 13.2). The CI run of commit 6f4f4f8, before the model's change,
took 58.9 minutes and 427.6 CPU-minutes with F = 103.0 s, or 249 F, on a machine that ran
the same trim, vce and function decks at 3.0 to 3.2 times the CPU time of the run of
commit 26e93a5, and that of commit d66150c 339 F with F = 35.8 s. F is one deck's reading
under load, and on an idle machine the same deck took 38.9 to 67.3 s from one run to the
next (design note 12.8), so a run's count in F moves with its F. The total of 284 F is over the plan's 245 F for this step, and
ci_run_time stands in `signoff/pending`.

## 7. Files

The repository is laid out as below.

| Path | Contents |
|---|---|
| `cells/` | one subcircuit a block, and the top cell `frisk` with its wire-load estimates |
| `layout/` | the klayout.db script that draws the mixer and both trim arrays, and its picture script |
| `model/` | the Verilog-A behavioural model |
| `benches/` | stimulus and detector load shared by the whole-macro benches, the s11 and edge decks, and the block benches of the drawn cells |
| `frisk/` | bench commands (function, sideband, model, gain_law, trim, vce, mismatch, mixer block), the block measurements and the model fit, the trim procedure and its model tester, the deck template and its core slots, the spectrum measurement, the plots, the sweep records and the CPU-time table |
| `signoff/` | the locked limits, the macro's configuration, one configuration a drawn cell, and the pending list |
| `sweeps/` | the configurations of the mismatch and crossed-corner sweeps |
| `tests/` | tests of the measurements, the split of the image, the fit, the model, the procedure, the deck template and the CPU-time table, case decks and planted faults |
| `doc/` | the datasheet, the design review table, the design notes, the sweep records, the figures and the layout pictures |

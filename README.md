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

RESULTS_HERE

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

## 5. Files

The repository is laid out as below.

| Path | Contents |
|---|---|
| `cells/` | one subcircuit a block, and the top cell `frisk` with its wire-load estimates |
| `benches/` | stimulus and detector load shared by the whole-macro benches, and the s11 and edge decks |
| `frisk/` | bench commands (function, sideband, trim, vce), the deck template and the spectrum measurement |
| `signoff/` | the locked limits, the configuration and the pending list |
| `tests/` | tests of the measurement and of the deck template, case decks and planted faults |
| `doc/` | the design review table and the design notes |

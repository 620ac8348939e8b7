===================================
FRISK single-sideband upconverter
===================================

1. Description and features
===========================

FRISK is the single-sideband upconverter in the feedback path of an offset radar PLL on IHP
SG13G2. It shifts the divided VCO, a quadrature LO from 8.5 to 11 GHz, by a quadrature IF
chirp from 0.95 to 1.45 GHz and hands the lower sideband, f_LO - f_IF, to the
phase-frequency detector as a CML square wave. Each IF phase passes a resistive attenuator
and an npn13G2 amplifier and is commutated by its LO phase in a passive sg13_lv switch
quad. The two quad outputs are summed and hard-limited. Any I/Q gain or phase error leaves
an image at f_LO + f_IF that a wide PLL passes on as a spur. Both errors are therefore
trimmed in production. The limiter strips the amplitude part of a residual image and delivers a fixed
swing whatever the chirp level.

The macro has the following features:

* Lower sideband output, f_LO - f_IF, with the Q inputs lagging the I inputs by 90 degrees.
* LO from 8.5 to 11 GHz and IF from 0.95 to 1.45 GHz.
* 4-bit I/Q gain trim (GTRIM) by a switched rppd array on the I attenuator node.
* 4-bit I/Q phase trim (PTRIM) by a switched cap_cmim array on the Q LO follower bases.
* Gain and phase trims placed on nodes whose source and load are nearly real, so that a
  gain code moves the wanted tone's phase little and a phase code its gain little. The
  I/Q error that the image sees moves more, and the production procedure takes it up
  (sections 5 and 6).
* Three-stage npn13G2 CML limiter with emitter-follower outputs.
* Single 2.5 V supply and a 100 uA bias current from the chip's reference.
* A Python production-trim procedure and a Verilog-A behavioural model for ngspice.

Swapping the sign of the IF Q phase selects the upper sideband. That mode has not been
simulated.

2. Block diagram
================

The signal path is drawn below. Both IF paths carry the same gain array and both LO buffers
the same phase array, which gives the two paths equal parasitics. The Q gain array is tied to
code 7 with its half cell on, and the I phase array to code 8 with its half cell off.

::

   IFI --> if_pad --> if_amp, gain_trim (GTRIM) --> I quad --+
                                                      ^      |
   LOIP, LOIN --> lo_buffer, phase_trim (8) ----------+      |
                                                             +--> sum --> limiter --> OUTP, OUTN
   LOQP, LOQN --> lo_buffer, phase_trim (PTRIM) ------+      |
                                                      v      |
   IFQ --> if_pad --> if_amp, gain_trim (7) ------> Q quad --+

   IBIAS --> bias --> tail sinks, channel bias, replica gate bias

Each gain array shunts the node between the amplifier's series input rppd and its input
coupling, and each phase array hangs on the bases of its LO buffer's input followers. Each
quad is AC-coupled on both sides, with its channels biased low and its gates biased one
switch Vgs above the channels by a replica of one switch finger. The quads are summed
through rppd onto net sum, which also serves as the reading point of the single-path
measurements. The limiter is three npn13G2 CML stages, each AC-coupled from the previous
follower and biased from its own rppd divider, followed by emitter followers.

3. Pins
=======

The macro has 19 pins, listed below in the order of the subcircuit frisk and of the
behavioural model.

.. list-table::
   :header-rows: 1
   :widths: 5 14 12 32 37

   * - No.
     - Pin
     - Direction
     - Level
     - Function
   * - 1
     - IFI
     - input
     - -10 dBm available from 50 ohm, terminated to VSS on chip
     - I phase of the IF chirp, 0.95 to 1.45 GHz
   * - 2
     - IFQ
     - input
     - as IFI
     - Q phase of the IF chirp, 90 degrees behind IFI for the lower sideband
   * - 3, 4
     - LOIP, LOIN
     - input
     - 0.6 Vpp differential square with 20 ps 20 to 80 percent edges, 50 ohm a side,
       AC-coupled on chip
     - I phase of the LO, 8.5 to 11 GHz
   * - 5, 6
     - LOQP, LOQN
     - input
     - as LOIP and LOIN
     - Q phase of the LO, 90 degrees behind the I phase
   * - 7 to 10
     - GTRIM3, GTRIM2, GTRIM1, GTRIM0
     - input
     - static, VDD or VSS
     - Gain trim code, MSB first. A bit at VDD shunts its units onto the I attenuator
       node and lowers the I gain.
   * - 11 to 14
     - PTRIM3, PTRIM2, PTRIM1, PTRIM0
     - input
     - static, VDD or VSS
     - Phase trim code, MSB first. A bit at VDD switches its caps onto the Q follower
       bases and delays the Q LO.
   * - 15
     - IBIAS
     - input
     - 100 uA sunk by the macro, within 10 percent, zero temperature coefficient
     - Bias reference for the tail sinks and bias voltages
   * - 16, 17
     - OUTP, OUTN
     - output
     - emitter-follower levels, given in the table below
     - Limiter output into two npn13G2 detector input pairs and 30 fF of wire a side
   * - 18
     - VDD
     - supply
     - 2.5 V within 5 percent
     - Supply
   * - 19
     - VSS
     - supply
     - 0 V
     - Ground

The high output level sits one follower Vbe below the last stage's collector supply and
moves with the supply and with Vbe. The detector is expected to hold its collectors one Vbe
below VDD, as the benches' detector does with a diode-connected npn13G2 above each pair's
loads. The table below gives the levels that the function bench read at the trim point and
the default code, as the 95th and 5th percentiles of OUTP and OUTN over its window, in the
CI run of commit f573478 on the extracted core.

.. list-table::
   :header-rows: 1

   * - Corner
     - High level
     - Low level
     - Difference
   * - tt, 2.5 V, 27 C
     - 1.626 V
     - 1.256 V
     - 0.370 V
   * - slow_cold, 2.375 V, -40 C
     - 1.440 V
     - 1.045 V
     - 0.395 V
   * - fast_hot, 2.625 V, 125 C
     - 1.843 V
     - 1.496 V
     - 0.347 V

A detector that takes OUTP and OUTN DC-coupled must accept inputs over the whole span of
these levels.

4. Operating conditions
=======================

The macro is specified over the conditions below.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Parameter
     - Condition
   * - Supply, VDD to VSS
     - 2.375 to 2.625 V
   * - Temperature
     - -40 to 125 C
   * - Bias current into IBIAS
     - 90 to 110 uA
   * - IF frequency
     - 0.95 to 1.45 GHz for the chirp, 0.5 to 1.5 GHz for the input match
   * - IF drive
     - -10 dBm available from 50 ohm on each pad, IFQ 90 degrees behind IFI
   * - LO frequency
     - 8.5 to 11 GHz
   * - LO drive
     - 0.6 Vpp differential squares with 20 ps 20 to 80 percent edges from 50 ohm a side,
       LOQP and LOQN a quarter period behind LOIP and LOIN
   * - Trim pins
     - static CMOS levels at VDD or VSS
   * - Output load
     - two npn13G2 detector input pairs with 30 fF of wire a side

The phase step of PTRIM depends on the LO source impedance, and the steps given in this
datasheet assume the 50 ohm driver above.

The rows of section 5 refer to the test points below. The IF sources start from zero on a
1 ns raised-cosine envelope and each window opens 3 ns after that ramp.

.. list-table::
   :header-rows: 1

   * - Test point
     - LO
     - IF
     - Temperature and supply
     - Window
   * - Trim point
     - 9.6 GHz
     - 1.2 GHz
     - 27 C, 2.5 V, or the corner's where a row says so
     - 2/f_IF, coherent, rectangular
   * - Low band point
     - 8.5 GHz
     - 1.45 GHz
     - the corner's
     - 6 ns, Blackman-Harris
   * - High band point
     - 11 GHz
     - 0.95 GHz
     - the corner's
     - 6 ns, Blackman-Harris

The three locked corners are listed below.

.. list-table::
   :header-rows: 1

   * - Corner
     - MOS
     - Resistors, capacitors, HBT
     - Supply
     - Temperature
   * - tt
     - tt
     - typical
     - 2.5 V
     - 27 C
   * - slow_cold
     - ss
     - wcs
     - 2.375 V
     - -40 C
   * - fast_hot
     - ff
     - bcs
     - 2.625 V
     - 125 C

5. Electrical characteristics
=============================

Every figure of the macro comes from ngspice through ``signoff run``. In the source column,
extracted means the whole macro on transistors with the mixer and both trim arrays
extracted from their layouts (capacitance only) and the other blocks on the schematic with
estimated wire loads. Model means the Verilog-A model of section 7, and schematic means
that no drawn cell takes part. The worst figure is taken over every corner, temperature,
supply and mismatch sample that the row names. The table below gives the rows of the
specification.

.. list-table::
   :header-rows: 1
   :widths: 13 19 26 10 8 12 12

   * - Row
     - Parameter
     - Conditions
     - Limit
     - Worst
     - Source
     - Run
   * - function_tt
     - Unwanted-sideband rejection at the output, no mismatch
     - trim point at tt, default code
     - at least 30 dB
     - 47.3 dB
     - extracted
     - CI f573478
   * - function_corners
     - Unwanted-sideband rejection at the output, no mismatch
     - trim point frequencies at each corner's temperature and supply, default code
     - at least 30 dB
     - 46.2 dB
     - extracted
     - CI f573478
   * - rejection_trimmed
     - Unwanted-sideband rejection at the output after trim
     - code chosen on the sample's model, worst of both band points at each corner's
       temperature and supply, 6 mismatch samples a corner
     - at least 30 dB
     - 45.8 dB
     - extracted
     - CI 26e93a5
   * - lo_leakage
     - LO tone against the wanted tone at the output after trim
     - as rejection_trimmed
     - at most -30 dBc
     - -40.3 dBc
     - extracted
     - CI 26e93a5
   * - rejection_untrimmed
     - Unwanted-sideband rejection at the output before trim
     - default code, trim point, 6 mismatch samples a corner
     - printed only
     - 37.1 dB
     - extracted
     - CI 26e93a5
   * - model_agreement
     - Largest rejection difference between model and transistors
     - Q IF 2 dB low and 10 degrees late, three codes where the transistors give 15 to
       30 dB, trim point, 6 mismatch samples a corner
     - at most 2 dB
     - 1.38 dB
     - model against extracted
     - CI 26e93a5
   * - model_band
     - Worst rejection of the model over the band
     - chosen code, LO 8.5 to 11 GHz in 0.5 GHz steps, IF 0.95, 1.2 and 1.45 GHz, each
       point in a coherent 20 ns record, each corner's temperature and supply, 6 mismatch
       samples a corner
     - at least 30 dB
     - 49.9 dB
     - model
     - CI 26e93a5
   * - gain_trim_range
     - Gain trim reach on each side of I/Q balance
     - shortest over PTRIM 0, 8 and 15, image tone of each path alone at net sum, each
       corner
     - at least 1 dB
     - 1.161 dB
     - extracted
     - CI 6f4f4f8
   * - phase_trim_range
     - Phase trim reach on each side of quadrature
     - shortest over GTRIM 0, 8 and 15, image tone of each path alone at net sum, each
       corner
     - at least 4 deg
     - 4.26 deg
     - extracted
     - CI 6f4f4f8
   * - gain_trim_step
     - Largest gain change between adjacent codes
     - PTRIM 8, image tone of each path alone at net sum, tt
     - at most 0.2 dB
     - 0.195 dB
     - extracted
     - CI 6f4f4f8
   * - phase_trim_step
     - Largest phase change between adjacent codes
     - GTRIM 8, image tone of each path alone at net sum, tt
     - at most 0.8 deg
     - 0.833 deg (pending)
     - extracted
     - CI 6f4f4f8
   * - if_s11
     - IF input reflection
     - worst over GTRIM 0 to 15 from 0.5 to 1.5 GHz, each corner
     - at most -10 dB
     - -14.8 dB
     - schematic pad and amplifier, extracted gain array
     - CI f573478
   * - limiter_rise
     - Differential 20 to 80 percent rise time at the output
     - 10.05 GHz drive through 500 ohm a side, detector load, each corner at -40, 27 and
       125 C
     - at most 20 ps
     - 14.7 ps
     - schematic with wire loads
     - CI f573478
   * - hbt_vce
     - Largest npn13G2 collector-emitter voltage
     - high band point, each corner at 2.625 V and -40, 27 and 125 C
     - at most 1.5 V
     - 1.301 V
     - extracted
     - CI f573478
   * - power
     - Supply power
     - LO and IF running, trim point, tt
     - at most 150 mW
     - 132.6 mW
     - extracted
     - CI f573478

The project adds rows for the budgets of its design under the limits above and for the
model fitted without mismatch. They are listed below.

.. list-table::
   :header-rows: 1
   :widths: 13 19 26 10 8 12 12

   * - Row
     - Parameter
     - Conditions
     - Limit
     - Worst
     - Source
     - Run
   * - lv_terminal
     - Largest voltage between two terminals of any sg13_lv device
     - function bench, each corner
     - at most 1.5 V
     - 1.328 V
     - extracted
     - CI f573478
   * - lv_terminal_high_supply
     - Largest voltage between two terminals of any sg13_lv device
     - vce bench, high band point, each corner at 2.625 V and -40, 27 and 125 C
     - at most 1.5 V
     - 1.392 V
     - extracted
     - CI f573478
   * - hbt_forward_vbc
     - Largest npn13G2 forward base-collector bias
     - function bench at slow_cold
     - at most 0.3 V
     - 0.268 V
     - extracted
     - CI f573478
   * - hbt_vce_budget
     - Largest npn13G2 collector-emitter voltage
     - high band point at 2.625 V and -40 C, each corner
     - at most 1.35 V
     - 1.301 V
     - extracted
     - CI f573478
   * - gain_cross
     - I phase moved by one gain code
     - larger slope over GTRIM 0 to 8 and 8 to 15, read on the wanted tone of I
       alone at net sum, not on the image, each corner
     - at most 0.04 deg
     - 0.036 deg
     - extracted
     - CI 6f4f4f8
   * - phase_cross
     - Q gain moved by one phase code
     - larger slope over PTRIM 0 to 8 and 8 to 15, read on the wanted tone of Q
       alone at net sum, not on the image, each corner
     - at most 0.02 dB
     - 0.008 dB
     - extracted
     - CI 6f4f4f8
   * - gain_range_slow_hot
     - Gain trim reach on each side of I/Q balance
     - as gain_trim_range, at ss with passives and HBT at wcs, 125 C and 2.375 V
     - at least 1 dB
     - 0.971 dB (pending)
     - extracted
     - CI 6f4f4f8
   * - phase_range_slow_hot
     - Phase trim reach on each side of quadrature
     - as phase_trim_range, at ss with passives and HBT at wcs, 125 C and 2.375 V
     - at least 4 deg
     - 4.37 deg
     - extracted
     - CI 6f4f4f8
   * - trim_point_rejection
     - Unwanted-sideband rejection at the output with the chosen code
     - trim point at 27 C and 2.5 V, both paths, code chosen on the sample's model, 6 mismatch
       samples a corner
     - at least 45 dB
     - 46.1 dB
     - extracted
     - CI 26e93a5
   * - model_agreement_fixed
     - Largest rejection difference between model and transistors
     - as model_agreement, the model that the procedure ran on, every parameter fixed
       before the agreement run
     - at most 2 dB
     - 1.38 dB
     - model against extracted
     - CI 26e93a5
   * - model_gain_dnl
     - Largest departure of a gain step from the mean step
     - the model's gain law from .ac at the attenuator node and a gain-stepped run with both
       paths (gain_law bench), each process corner
     - at most 0.5 LSB
     - 0.135 LSB
     - model
     - CI 26e93a5
   * - model_phase_dnl
     - Largest departure of a phase step from the mean step
     - model fitted at the trim point, each process corner
     - at most 0.5 LSB
     - 0.100 LSB
     - model
     - CI 26e93a5
   * - model_gain_reach
     - Gain trim reach on each side of balance over the code square
     - model fitted at the trim point, each process corner
     - at least 1 dB
     - 1.060 dB
     - model
     - CI 26e93a5
   * - model_phase_reach
     - Phase trim reach on each side of quadrature over the code square
     - model fitted at the trim point, each process corner
     - at least 4 deg
     - 4.83 deg
     - model
     - CI 26e93a5
   * - model_rejection
     - Unwanted-sideband rejection at the output
     - model fitted at the trim point, default code, each process corner
     - at least 30 dB
     - 46.5 dB
     - model
     - CI 26e93a5

gain_cross and phase_cross are read on the wanted tone, f_LO - f_IF, of one path alone.
The trim nulls the image, f_LO + f_IF, and the cross terms that the image sees are larger.
Read with the same slopes on the image tone of the same path alone, a gain code turns the I
phase by up to 0.125 degree at tt, 0.176 degree at slow_cold and 0.060 degree at fast_hot,
and a phase code moves the Q gain by up to 0.013, 0.015 and 0.014 dB (trim bench,
extracted arrays, CI run of commit 26e93a5). Over the whole code, I's image turned by 1.16
and -0.86 degrees at gain codes 0 and 15 while its wanted tone turned by -0.09 and +0.16
degree (FRISK design notes, section 12.2, stepped decks of the model bench before the LO
buffer of section 12.9). The procedure of section 6 takes these terms up, because it
searches the phase code at the chosen gain code and then the gain code again at the
chosen phase.

The model's rows describe a model fitted to the I/Q error that the image sees with both
paths running. There the phase code moves the Q gain by 0.027 dB a code at slow_cold in the
model, against 0.006 dB read with Q alone (phase_cross), because both quads drive net sum,
the Q LO's timing reaches the I path as well, and what is left of the trim node's
amplitude change reaches the quads. The gain reach over the code square with both paths
is 1.060 dB in the model at slow_cold and 1.027 dB on the transistors without mismatch
(FRISK design notes, sections 12.3 and 12.9).

The figure below gives the output spectrum at the trim point and the default code at tt. It
was drawn by ``make plots`` from the function bench of the CI run of commit f573478 on the extracted
core.

.. image:: spectrum_tt.png
   :alt: Output spectrum at the trim point, tt, extracted core

The rejection of the model over the band with each sample's chosen code is shown below,
with the transistor results at both band points. It was drawn by ``make plots`` from the
sideband bench of the CI run of commit 26e93a5. The lines come from the model and the crosses from the
extracted core.

.. image:: band_model.png
   :alt: Model rejection over the band per corner, with the extracted band points

After trim, the extracted core stands 45.8 dB or more down at every band point, and the
model's rejection stands 11.2 dB under to 18.4 dB over the extracted core's there over the
36 band points of the CI run of commit 26e93a5. The band runs also read net sum. There the
transistors' image stands 40.7 to 72.0 dB down and the model's 43.9 to 58.9 dB down, within
3 dB of each other at 22 of the points, more than 3 dB deeper in the model at 5 and
shallower at 9. After trim the unwanted tone is set partly by the limiter's load on the sum
and by products that the model does not carry; the model carries the limiter's conversion
of the quads' third-harmonic band. The model is held to the transistors where the
I/Q error dominates, at 15 to 30 dB (model_agreement), and its band figure bounds the I/Q
part over the band with the chosen code rather than predicting the transistors' figure
beyond about 45 dB. Read at the trim point with the chosen code, both paths running, the
extracted core stands 46.1 dB or more down at every sample (trim_point_rejection).

The output rejection at the trim point carries a time-step error of up to about 0.8 dB.
With a 0.5 ps step in place of 1 ps the function bench read 47.05 dB at tt against 47.84
dB, 47.26 against 47.10 dB at slow_cold and 46.72 against 46.67 dB at fast_hot, while the
rejection at net sum moved by at most 0.004 dB (circuit of commit 1df1b04, benches of
commit 714e1d1). The trimmed band points are converged to 0.03 dB at 1 ps.

Mismatch
--------

The I/Q error at the default code spreads from sample to sample. ``make mismatch`` ran 20
fixed-seed samples at each corner and 20 more at tt for each block's mismatch alone, on
the schematic with an earlier circuit (doc/mismatch.rst, cells digest e236c83b9ab3). The
table below gives the spread at the default code, read at net sum with each path driven
alone.

.. list-table::
   :header-rows: 1
   :widths: 16 28 28 28

   * - Corner
     - Gain mean, sigma
     - Phase mean, sigma
     - lo_buffer alone, phase sigma
   * - tt
     - -0.214 dB, 0.164 dB
     - +0.39 deg, 1.17 deg
     - 1.18 deg
   * - slow_cold
     - -0.208 dB, 0.180 dB
     - +0.43 deg, 1.42 deg
     - not run
   * - fast_hot
     - -0.219 dB, 0.155 dB
     - +0.35 deg, 0.94 deg
     - not run

Almost all of the phase spread comes from lo_buffer's npn13G2 pair and followers. The kit's
npn13G2 mismatch model draws a 10 percent emitter-area sigma (qarea = agauss(1, 0.1)) for
every instance whatever its size, where its MOS, MIM and resistor models scale with area.
The LO pair's share of the phase spread is therefore an upper bound. The trim reach is
dimensioned for it, so at the mean plus 4 sigma what the reach over the code square leaves
uncorrected still gives at least 40 dB at net sum, and no device is split into parallel
instances only to lower the modelled spread.

6. Trim codes and production procedure
======================================

Both codes are 4-bit binary, MSB first on pins GTRIM3 and PTRIM3, and a bit is set when its
pin is at VDD. Raising GTRIM shunts more of the I attenuator node and lowers the I gain.
Raising PTRIM adds capacitance on the Q follower bases and delays the Q LO. The fixed
codes and half-LSB cells of section 2 place I/Q gain balance at GTRIM 7, where both sides
reach equally in dB, and I/Q phase balance between PTRIM 7 and 8. The default code is 8 on
both arrays. At tt the mean step is 0.174 dB a gain code and 0.754 degree a
phase code, read on the image tone of each path alone at net sum on the extracted core in
the CI run of commit 6f4f4f8.

The figure below gives the trim curves at tt, read on the image tone of each path alone at
net sum on the extracted core. It was drawn by ``python3 -m frisk.plots trim`` from the trim bench
of the CI run of commit f573478.

.. image:: trim_tt.png
   :alt: Gain and phase trim curves at tt, extracted core

The procedure reads the unwanted-sideband power at the output and searches the codes in
three passes:

1. GTRIM 0 to 15 at PTRIM 8.
2. PTRIM 0 to 15 at the GTRIM of pass 1.
3. The GTRIM of pass 1 and its two neighbours within 0 to 15, at the PTRIM of pass 2.

Each pass keeps the code set of lowest power, the first measured among equal powers. The
third pass is needed because a phase code can move the Q gain by up to one gain LSB within
the cross-term budget. A part is trimmed with at most 35 power readings. The code is chosen
at the trim point (27 C, 2.5 V, LO 9.6 GHz, IF 1.2 GHz) and then held across temperature,
supply and band.

The procedure is run as follows.

::

   python3 -m frisk.procedure --tester CMD --work DIR --out FILE

For each pass it writes the code sets to ``DIR/passN.codes``, one ``GTRIM PTRIM`` pair a
line, deletes any earlier ``DIR/passN.log`` and runs ``CMD DIR/passN.codes DIR/passN.log``.
The tester's output goes to ``DIR/passN.out``. The tester must write one line for each
code set asked, in the same order, in the form below.

::

   # GTRIM PTRIM POWER_DBM
   GTRIM PTRIM POWER_DBM

Each line holds the two codes as integers and the unwanted-sideband power in dBm as a
finite decimal number, separated by blanks. Blank lines and lines that begin with ``#`` are
skipped. When all three passes have been read, the chosen code is written to FILE as two lines,
``gtrim = G`` and ``ptrim = P``, and the same two lines are printed.

A pass fails when its log is missing, unreadable or not text, when a line has other than
three fields, when a code is not an integer or differs from the code set asked at that
line, when a power is not a finite number, and when the log holds fewer or more lines than
the code sets asked. A tester that exits with a non-zero status or is killed fails the pass
as well. The procedure then prints the reason, with the log's path and line where the log
is at fault, exits with status 1 and writes no code. FILE keeps whatever it held.

On the model, ``python3 -m frisk.tester PARAMETERS_JSON`` serves as CMD, with the fitted
parameters of one sample as a JSON object of names and values. The sideband bench uses the
same tester on the model fitted to each mismatch sample and then simulates the chosen code
on the extracted core at both band points.

7. Behavioural model
====================

The Verilog-A model frisk is compiled by ``make model`` with OpenVAF for ngspice's OSDI
interface. Its 19 pins are those of section 3 in the same order, and VSS is the reference
of every branch.

At its ports the model loads each IF pin with rin and cin to VSS, each LO pin with clo,
IBIAS with rbias and each trim pin with rtrim, and it draws a fixed idd from VDD. Each trim
pin is read as a soft logic level around half the supply, with a width of vsoft.

Each IF path removes its DC with a first-order high-pass of time constant tau_h and then
passes a cubic, a first-order low-pass and a first-order all-pass. The cubic compresses a
change of the IF drive as the amplifier does, with kdrive chosen so that the fundamental
grows as the drive to the power gexp at the rated pin amplitude adrive, where its gain is
one. The I path's gain is gain_i times
a shunt law of the gain bits. Its small-signal gain change in dB is 20 log10 of (1 + wg3)
over (1 + the conductances wg0 to wg3 of the bits that are set), which is zero at code 8.
At full drive the change is gexp times that figure plus gcurve times its square. Each gain
bit that differs from code 8 moves the time constant of the I all-pass by its xg0 to xg3.
The Q path's gain is gain_q times a gain in dB of xp0 to xp3 for each phase bit that
differs from code 8.

Each LO path limits its differential input with a tanh of width vlo, passes four poles of
tau_lo, a trim all-pass and a fixed all-pass. The four poles leave the LO nearly
sinusoidal where it is trimmed, as the follower bases are, so that the all-passes move it
as a delay would. The trim all-pass of the I path is held at code 8, and that of the Q
path has a time constant of tau_t plus wp0 to wp3 for each phase bit that is set. The Q
LO is then turned ahead by theta_q degrees by adding a share of the I LO.

Each quad switches where its LO crosses zero, a tanh of width vsw on the LO, so the
switching carries the third harmonic of a square wave, and a delay or an advance of the
LO moves each harmonic of the switching by its own multiple of it. The mixer multiplies
each IF path by its quad's switching, scales the sum by gmix, adds the LO feedthrough
leak_i and leak_q, and passes two poles, tau_s and tau_s2, to the summing node. The
limiter passes an input pole of tau_li, a tanh of width vlim and an output pole of tau_o.
Because it limits hard, it also turns the quads' third-harmonic band at 3 f_LO - f_IF into
image, through the second harmonic of the wanted tone in its gain. Each output is a source
of resistance rout whose high level is vdrop below VDD and whose single-ended swing is
vse.

The parameters and their defaults in the source are listed below. The defaults are starting
values of the fit and describe no particular sample.

.. list-table::
   :header-rows: 1
   :widths: 16 22 8 34 20

   * - Parameter
     - Default
     - Unit
     - Meaning
     - Set by
   * - rin, cin
     - 50, 100e-15
     - ohm, F
     - IF pin load
     - fixed
   * - clo
     - 50e-15
     - F
     - LO pin capacitance
     - fixed
   * - rbias
     - 8e3
     - ohm
     - IBIAS pin resistance
     - fixed
   * - idd
     - 53e-3
     - A
     - supply current
     - fixed
   * - rtrim, vsoft
     - 1e9, 50e-3
     - ohm, V
     - trim pin load and threshold width
     - fixed
   * - tau_h
     - 0.8e-9
     - s
     - IF coupling high-pass
     - fixed
   * - tau_p_i, tau_a_i
     - 30e-12, 20e-12
     - s
     - I IF pole and all-pass
     - fixed
   * - tau_p_q, tau_a_q
     - 30e-12, 20e-12
     - s
     - Q IF pole and all-pass
     - IF shape
   * - gain_i
     - 1
     - V/V
     - I IF gain
     - offsets at code 8
   * - gain_q
     - 1
     - V/V
     - Q IF gain
     - held at 1
   * - kdrive, adrive
     - 0, 0.1
     - 1/V^2, V
     - IF drive compression, a cubic with unit gain at the rated pin amplitude
     - gexp
   * - wg0 to wg3
     - 0.0205, 0.041, 0.082, 0.164
     - 1
     - shunt conductance of each gain bit over the rest of the node
     - gain law
   * - gexp, gcurve
     - 1, 0
     - 1, 1/dB
     - large-signal loss per small-signal dB, and its change per dB
     - gain law
   * - xg0 to xg3
     - 0
     - s
     - I delay of each gain bit
     - gain law
   * - vlo
     - 50e-3
     - V
     - LO limiter width
     - fixed
   * - tau_lo
     - 20e-12
     - s
     - LO poles, four a path
     - fixed
   * - tau_l_i
     - 6e-12
     - s
     - I LO all-pass
     - fixed
   * - tau_l_q
     - 6e-12
     - s
     - Q LO all-pass
     - LO shape from the LO-only runs (model bench) or the band points' gates (sideband bench)
   * - tau_t
     - 6e-12
     - s
     - phase trim all-pass at code 0
     - phase law
   * - wp0 to wp3
     - 0.128e-12, 0.256e-12, 0.512e-12, 1.024e-12
     - s
     - delay of each phase bit
     - phase law
   * - xp0 to xp3
     - 0
     - dB
     - Q gain of each phase bit
     - phase law
   * - theta_q
     - 0
     - degree
     - Q LO advance
     - offsets at code 8
   * - vsw
     - 50e-3
     - 1
     - quad switching width on the LO
     - fixed
   * - gmix
     - 1
     - 1/V
     - conversion gain
     - wanted tone at net sum
   * - leak_i, leak_q
     - 0, 0
     - V
     - I and Q LO feedthrough
     - leak_i from the LO tone at net sum, leak_q fixed
   * - tau_s, tau_s2
     - 11e-12, 11e-12
     - s
     - poles between the quads and the limiter input
     - tilt between I's sidebands alone at code 8, and the third-harmonic band at net sum
   * - tau_li
     - 6e-12
     - s
     - limiter input pole
     - limiter alone
   * - vlim
     - 5e-3
     - V
     - limiter width
     - limiter alone
   * - tau_o
     - 4.3e-12
     - s
     - limiter output pole
     - limiter alone
   * - rout, vdrop, vse
     - 50, 0.87, 0.37
     - ohm, V, V
     - output resistance, high level below VDD and single-ended swing
     - fixed

The model of a sample is fitted from block measurements inside that sample's whole-macro
deck, with the extracted core and the same kit instances in the same order. The kit draws
each instance's mismatch in netlist order from one stream, so a deck of one block alone
would draw other mismatch. Every deck of the sample prints the DC offsets of both
amplifiers and both LO buffers at 27 C, and the fit fails when two decks disagree. The
limiter's own deck is the one exception, and it draws mismatch of its own. The
measurements are the following:

* Both paths at the trim point, first at code 8/8 for two IF periods and then at codes
  0/8, 15/8, 8/0 and 8/15, each after 1 ns of settling, in one transient read at the output,
  at net sum and at the mixer gates. The first window gives the untrimmed rejection, the
  wanted and LO tones and the gates' quadrature at 9.6 GHz.
* I alone at code 8 for one IF period, read at net sum, for I's image over its wanted
  tone, which is the rotation and the tilt of everything from the source to the sum.
* ``.ac`` with the LO held: the attenuator node over all 16 gain codes at 1.2 GHz and both
  IF paths from 0.95 to 1.45 GHz at code 8, at the trim point's temperature and supply and
  at the corner's, and the Q follower bases over all 16 phase codes at 8.5, 9.6 and 11 GHz
  at the trim point's.
* On the model bench only, the LO alone at 8.5 and 11 GHz, read at the mixer gates. The
  sideband bench reads the gates in its band-point runs instead.
* The limiter alone with its bias cell and detector load at the trim point's temperature
  and supply, each input driven about the quads' channel bias through 175 ohm, the source
  resistance of net sum. ``.ac`` gives its small-signal gain at f_LO - f_IF. One transient
  then holds the wanted tone at about 100 mV peak differential, alone, then with the image
  15, 20, 25 and 30 dB under it, then with a tone at 3 f_LO - f_IF 20 and 30 dB under it,
  one IF period a window.

With both paths running, the image over the wanted tone at net sum is R (1 - s) / (1 + s),
where R is I's own ratio and s is Q over I as the image cancels it. Dividing by the
I-alone ratio therefore leaves the I/Q error that the image sees at each stepped code,
which is the one that the trim must null. The gain bits come from the ``.ac`` law at the
attenuator node, and gexp and gcurve scale it to that error's change at gain codes 0 and
15, which also gives the I delay per bit. The phase bits and tau_t are fitted to the
``.ac`` law at the follower bases over every code and the three frequencies, scaled and
bent to the error's change at phase codes 0 and 15, which also gives xp0 to xp3. The IF
shape sets the Q pole and all-pass from the ``.ac`` ratio of the paths over the band. The
LO shape starts at its default. gain_i and theta_q then give the I/Q error at code 8,
gmix and leak_i the wanted and LO tones at net sum. tau_s and tau_s2 give the tilt
between I's sidebands alone and what the sum keeps of the quads' third-harmonic band,
3 f_LO + f_IF against the wanted tone in the stepped run's first window; where even two
equal poles keep too much, they are made equal and the miss is printed as
fit_third_miss_db. The fit reads the model's phase at each phase code and LO frequency
where its quads switch, from the model's own LO equations over one LO period. The
limiter's width is pi/4 of its limited wanted tone over its small-signal gain, and its
input and output poles are fitted to its gain in rejection with the image 15 to 30 dB
down and to the image that the third-band tone becomes; the largest miss is printed as
limiter_miss_db. The model is run through the same code steps with both paths and its
own I alone, its error is split in the same way, and the two offsets are corrected up to
three times. The fit fails unless the model lands within 0.01 dB and 0.05 degree of the
I/Q error at code 8. How far the laws miss at the stepped codes, in units of 3 percent of
each figure (0.03 dB or 0.1 degree where that is larger), is printed as fit_law_miss and
stops nothing, and the all-pass's largest miss against its .ac targets is printed as
fit_phase_law_miss_deg.

The model is complete before any transistor run after the characterisation. It draws the
agreement codes, and the procedure trims it. One transistor run then reads the chosen code at the trim point for two IF periods,
in the same window as the stepped run's default code, turns on the known source error
over 1 ns with the first agreement code, and after 1 ns more reads the three agreement
codes. These are drawn from gain and phase codes 0, 4, 12 and 15 so that none is a code
of the stepped run, and their image stands 15 to 30 dB down. model_agreement compares
that model's output rejection at those codes with the transistors', with nothing of the
model fitted to them. The bench also prints the model's own rejection at 8/8 beside the
transistors' untrimmed figure. The band-point runs read the mixer gates, and the model's
LO shape and its quadrature at 9.6 GHz are refitted from them against the gates of the
stepped run. The model is then moved to the corner's temperature and supply by the
``.ac`` laws and swept over the band.

The model's trim curves at each process corner are shown below, with the trim bench's I/Q
error at code 8 on the extracted core as markers. The figure was drawn by ``make plots``
from the model and trim benches of the CI run of commit 26e93a5.

.. image:: trim_corners.png
   :alt: Model trim curves per process corner, with extracted markers at code 8

To use the model in a PLL testbench, ngspice must load the compiled model from a
``.spiceinit`` in the folder where it runs.

::

   osdi /path/to/frisk/build/model/frisk.osdi

The testbench then gives a model card for the module frisk and an N instance with the 19
pins in the order of section 3. The card below holds the defaults of the source, and the
parameters of a fitted sample take their place.

::

   .model frisk_sample frisk
   + gain_i=1 gain_q=1 theta_q=0 gmix=1 vlim=5m
   NFRISK IFI IFQ LOIP LOIN LOQP LOQN GTRIM3 GTRIM2 GTRIM1 GTRIM0
   + PTRIM3 PTRIM2 PTRIM1 PTRIM0 IBIAS OUTP OUTN VDD VSS frisk_sample

The sideband bench writes the fitted parameters of each sample beside its runs, as
``model_trim_point.json`` for the trim point and ``model_corner.json`` for the corner's
temperature and supply, one name and value per parameter. The model has no temperature
term and no noise, and a parameter set holds only at the temperature and supply it was
fitted at.

8. Layout
=========

The mixer and both trim arrays are drawn by one klayout.db script from the kit's PCells,
each as a cell with its ports labelled on metal and every size on the 5 nm grid. The other
blocks have not been drawn. The drawn cells and their areas are listed below.

.. list-table::
   :header-rows: 1
   :widths: 15 15 70

   * - Cell
     - Area
     - Drawing
   * - mixer
     - 7693 um2
     - Two quads, each switch split into two halves in the row A B C D D C B A so that
       each switch's centroid is the quad's centre. The Q half mirrors the I half, and the
       four summing resistors meet at a compact node in the middle. The four large squares
       are the 1.7 pF IF coupling capacitors.
   * - gain_trim
     - 1942 um2
     - One row of units, each a switch with its rppd beside it and its cap above, bits 1
       to 3 spread about the centre, the half unit beside bit 0 and a dummy at each end.
   * - phase_trim
     - 2896 um2
     - Rows of units, each a switch and a keeper under its cap, with the bits centred on
       bit 0 and the half unit and a dummy toward the outer end. Every other unit is
       flipped so that no two switch nodes face each other, and a VSS Metal3 lid covers
       the select lines.

The areas come from the CI run of commit f573478. The pictures below show the mixer, the gain array and
the phase array in that order. They were drawn by ``make layout-png`` from the layouts of
commit 9593827, whose mixer has the 1.7 pF input capacitors. The gain and phase arrays
are unchanged since commit e6d5b53.

.. image:: layout_mixer.png
   :alt: Mixer layout

.. image:: layout_gain_trim.png
   :alt: Gain trim array layout

.. image:: layout_phase_trim.png
   :alt: Phase trim array layout

Each drawn cell also has a configuration, which checks its DRC and LVS, extracts it
and runs its block bench on the extracted netlist at the three corners. The block rows are
listed below.

.. list-table::
   :header-rows: 1
   :widths: 14 36 14 18 18

   * - Cell
     - Block row
     - Limit
     - Over the corners
     - Run
   * - mixer
     - I/Q conversion-gain imbalance of the quads, each driven alone, read at net sum
     - at most 0.05 dB
     - 0.0014 dB
     - CI f573478
   * - mixer
     - I/Q phase imbalance of the quads, each driven alone, read at net sum
     - at most 0.3 deg
     - 0.013 deg
     - CI f573478
   * - gain_trim
     - Mean attenuation step on its attenuator node at 1.2 GHz, codes 0 to 15
     - 0.17 to 0.22 dB
     - 0.188 to 0.196 dB
     - CI f573478
   * - phase_trim
     - Mean delay step on a follower base at 9.6 GHz, codes 0 to 15, driven through
       lo_buffer's input network and loaded by its two-finger npn13G2 follower
     - 0.5 to 0.95 deg
     - 0.583 to 0.831 deg
     - CI f573478

9. Verification summary
=======================

CI runs ``make check`` on every landing. It runs the project's tests, draws the layouts and
runs ``signoff run`` on the macro's configuration and on one configuration for each drawn
cell. The macro's benches are listed below.

.. list-table::
   :header-rows: 1
   :widths: 12 34 18 36

   * - Bench
     - Circuit and conditions
     - Runs
     - Rows
   * - function
     - whole macro at the trim point and the default code, extracted core
     - 3 corners
     - function_tt, function_corners, power, lv_terminal, hbt_forward_vbc
   * - sideband
     - whole macro, extracted core, one mismatch sample, the limiter alone, model fit,
       trim, the trim point and both band points with the chosen code, and the model over
       the band
     - 6 samples at each of 3 corners
     - rejection_trimmed, rejection_untrimmed, lo_leakage, model_agreement, model_band,
       trim_point_rejection, model_agreement_fixed
   * - model
     - model fitted at the trim point without mismatch
     - 3 process corners
     - model_phase_dnl, model_gain_reach, model_phase_reach, model_rejection
   * - gain_law
     - the model's gain law from ``.ac`` at the attenuator node and a gain-stepped transient
       with both paths, without mismatch
     - 3 process corners
     - model_gain_dnl
   * - trim
     - whole macro, one path driven at a time, both tones read at net sum, a reference
       session for each path, extracted core
     - all 16 codes at tt, codes 0, 8 and 15 at the other corners and at slow_cold at
       125 C
     - gain_trim_range, phase_trim_range, gain_trim_step, phase_trim_step, gain_cross,
       phase_cross, gain_range_slow_hot, phase_range_slow_hot
   * - vce
     - whole macro at the high band point, extracted core
     - each corner at 2.625 V and -40, 27 and 125 C
     - hbt_vce, hbt_vce_budget, lv_terminal_high_supply
   * - s11
     - pad, amplifier and extracted gain array, GTRIM 0 to 15
     - 3 corners
     - if_s11
   * - edge
     - limiter from a 10.05 GHz source into the detector load, schematic
     - 3 corners at 3 temperatures
     - limiter_rise

The mismatch samples use fixed seeds. Two sweeps run outside CI and keep their records.
``make mismatch`` runs 20 samples at each corner and 20 more at tt for each block's
mismatch alone. ``make corners`` runs the function, trim, vce, edge and s11 benches at seven
crossed corners (fast and hot at low supply, slow and hot, fast and cold, MOS against
passives both ways, and IBIAS at 90 and 110 uA).
The crossed-corner record, rerun with the LO buffer of design note 12.9 and with the trim
rows then read on the wanted tone, lists one row
missed at three crossings on the schematic: gain_cross with MOS ff against passives at wcs
(0.085 degree), at slow_hot (0.043 degree) and with IBIAS at 110 uA (0.0404 degree),
against 0.04. They are explained in the FRISK design notes, sections 8.3 and 12.9, and
stand in the project's pending list. The gain reach and phase_cross at slow_hot, missed in
the earlier record, are met on the schematic (1.035 dB and 0.018 dB). On the extracted
arrays, the trim bench of the own row gain_range_slow_hot reads them at 0.971 dB and
0.022 dB at the same crossing (CI run of commit 26e93a5), and both misses stand in the
pending list.

Three planted faults check that the verification catches a designer's slip. Each is a patch
that signoff applies to a copy of the project, and the named check must fail on that copy.
They are listed below.

.. list-table::
   :header-rows: 1
   :widths: 24 46 14 16

   * - Patch
     - Slip
     - Configuration
     - Caught by
   * - tests/faults/lo_q_polarity.patch
     - The Q LO pins reach the Q buffer swapped in the top cell, so the macro passes the
       upper sideband.
     - macro
     - function_tt
   * - tests/faults/gain_unit_open.patch
     - The Metal1 bar of the bit 0 gain unit stops short of the switch drain and leaves it
       open. The layout stays free of rule violations.
     - gain_trim
     - LVS of gain_trim
   * - tests/faults/gain_bit_swap.patch
     - A bit 1 unit of the drawn gain array is strapped to the bit 2 line. Bit 1 then
       switches one unit and bit 2 five, and the gain steps go out of order.
     - macro
     - model_gain_dnl, on the gain_law bench

In the CI run of commit f573478 the first fault moved function_tt to -42.8 dB, the second
failed LVS of gain_trim, and the third moved model_gain_dnl on the gain_law bench to 2.20 to
2.21 LSB at the three corners.

The project's tests cover the tone measurement with known answers, the deck template and
its fingerprints, the split of the image into the I/Q error with known rotations of both signs,
the agreement codes, missing and garbled gate and ``.ac`` records, the model fit with known
laws and shapes, the CPU-time table, the trim procedure against a synthetic tester and on the model with known
gain and phase errors of both signs, an unreadable power log, the model's sideband and
supply behaviour, the fit's reading of the model's own phase law and third-harmonic band
against the compiled model, the limiter and sum-pole fits with known answers, the
stimulus's source error held or turned on at its time, and the plot script that draws the figures of this datasheet.

The CI run of commit f573478 took 30.3 minutes on 8 cores and 212.3 CPU-minutes, 290 times
the CPU time of the function bench's deck at tt in the same run, against the aim of 30
minutes and the plan's 245 of those units for this step. Its verdict was SIGNOFF PASS for
the macro and for every configuration of a drawn cell. The CI run of commit 6f4f4f8, with
the trim rows read on the image tone and the same circuit, took 58.9 minutes and 427.6
CPU-minutes, or 249 of those units, on a machine that ran the same decks about twice as
slowly. Its verdict was SIGNOFF OPEN for the macro, with phase_trim_step (0.833 degree
against 0.8) and gain_range_slow_hot (0.971 dB against 1 dB) in the pending list, and
SIGNOFF PASS for every drawn cell. The FRISK design notes, section 13, record the attempts
to mend the phase array. The CI run of commit 26e93a5, with the model of design notes
section 14, took 22.7 minutes and 156.3 CPU-minutes, or 286 of those units, and ended the
same way, with model_agreement at 1.38 dB at worst. The CI run of commit 33df44c, which
changed documents only, read every row equal to it, took 23.3 minutes and 159.4
CPU-minutes, or 284 of those units, and ended the same way.

The upper-sideband mode and the additive noise floor have not been simulated, and the
limiter, LO buffers, IF pads and amplifiers have not been drawn.

=====================
FRISK design review
=====================

1. Findings
===========

The plan of FRISK was reviewed before design work by reading the specification, the
locked limits and the plan, and working concrete cases through it. Each finding below
carries its failing case, a severity, the fix or the reason for none, and the test or run
that covers it. Severity is high where the finding would sign off a broken product or
fail a row for the bench's sake, and medium where it costs margin or time.

The table below holds findings R1 to R10 of that review.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Cover
   * - R1
     - With IFI alone, GTRIM 0 to 15 moves the I tone at the summing node by about 2.3 dB
       but the output tone by 0.1 to 0.2 dB, because the limiter keeps zero crossings.
       The gain trim rows and a model fitted at the output would see no gain slope.
     - high
     - Every single-path amplitude and phase is read differentially at net sum with the
       limiter in place as the load.
     - The trim bench reads ``xdut.sump`` and ``xdut.sumn`` with one path driven. The
       spectrum test ``test_step_of_0p15_db`` resolves a 0.15 dB step.
   * - R2
     - With full detune on both arrays a centred sample reaches only 27 to 29 dB at the
       output, so codes with 15 to 30 dB of rejection are rare and all lie near the edge
       of the code square.
     - medium
     - The agreement runs add a known source error at the trim point (Q IF 2 dB low and
       10 degrees late). The stimulus carries ``qgain`` and ``qlag`` for it.
     - Not built yet. The model, its agreement runs and the test of the code chooser are
       listed in signoff/pending.
   * - R3
     - A Q source that starts at its peak leaves a step on the pad coupling, and its
       decaying offset is commutated into an LO tone of -31 to -23 dBc, which would fail
       the LO leakage row on the bench rather than the circuit.
     - high
     - IF sources rise over 1 ns on a raised cosine, Q being I delayed by a quarter
       period. LO trapezoids start at mid level. IF coupling time constants are at most
       1 ns, windows open 3 ns after the ramp, and the spectrum script fails when the LO
       tone moves by more than 1 dB between the halves of a window. The check judges
       only an LO tone above -40 dBc, 10 dB under the limit, and refits the LO alone in
       each half with the other mixing products held, because some stand 150 MHz from
       the LO. The trim-point record holds two coherent periods so that each half is
       coherent.
     - ``test_decaying_offset_fails`` and ``test_steady_lo_passes``. The function and
       sideband benches apply the check to every record and print ``settle_db``.
   * - R4
     - A deck that keeps the corner header trims at -40 C, and a deck that adds, drops or
       reorders one kit instance draws another sample, so a code found on one sample is
       checked on another.
     - high
     - Every deck of a sample comes from one template and the sample's header, with only
       the ``.temp`` and ``.param vdd`` lines replaced. Each deck prints a fingerprint,
       the differential DC offsets of both amplifiers and both LO buffers at 27 C, 2.5 V
       and code 8, and the bench fails when two decks of a sample disagree by more than
       10 uV.
     - ``test_decks_at_both_temperature_ends_agree`` and ``test_an_added_instance_is_caught``
       run the macro's operating point on a mismatch sample. The sideband bench compares
       its three decks, and the trim bench compares the fingerprints of its two sessions
       before and after their runs.
   * - R5
     - The first run list came to 310 to 680 CPU-minutes, 39 to 85 minutes on 8 cores.
     - medium
     - 6 ns Blackman-Harris windows at the band points, untrimmed and agreement runs at
       the trim point, the full code sweep at tt only, a short vce run and 6 mismatch
       samples in CI.
     - The README records the time of one whole-macro run, the count of runs and the
       time of the whole CI, each with its run.
   * - R6
     - A degeneration gain trim reaches only 0.89 to 0.94 dB at fast_hot on its short
       side, and the phase step from code 0 to 1 is 0.78 to 0.82 degrees.
     - high
     - The gain trim switches rppd conductance on the amplifier load with sg13_hv pmos.
       The phase trim switches whole cap_cmim cells on the LO nodes.
     - The four trim rows, range at every corner and step at tt.
   * - R7
     - A DC-coupled summing node holds both quads at about 1.2 V, so an sg13_lv switch
       needs its gate near 2.2 V.
     - high
     - Net sum is AC-coupled into the limiter by 0.42 pF of cap_cmim, the limiter has its
       own base bias and the quad channels sit near 0.4 V on an rppd divider.
     - The function bench prints ``lv_terminal_max_v`` at every corner, and the
       function_corners row.
   * - R8
     - A cascoded LO buffer with 0.8 Vpp per side does not fit 2.375 V at -40 C, and its
       devices saturate by about 0.4 V.
     - high
     - 0.5 Vpp per side, no cascode, base bias a fixed 0.36 V below VDD.
     - The function bench prints ``hbt_vbc_forward_max_v`` at slow_cold, and the hbt_vce
       row.
   * - R9
     - An undegenerated stage with 9 dB of gain at 10 GHz has its pole near 5.6 GHz and
       a 25 ps edge.
     - medium
     - The last stage carries about 0.37 V of I times R with R times C near 3.5 ps, and
       its follower runs at 2.5 mA for the wire and detector bases.
     - The limiter_rise row at three temperatures on every corner. The edge bench prints
       ``swing_mv``.
   * - R10
     - The phase half cell at 1.2 fF is smaller than the smallest cap_cmim.
     - medium
     - Units are whole cap_cmim cells and the half cell is a series pair of bit-0 cells
       with its switch between them.
     - The phase trim rows. LVS of phase_trim waits for its layout, listed in
       signoff/pending.

2. Second reading of the plan
=============================

Two further cases were raised by reading the plan and the specification. Each was
checked by the shortest simulation that could show it. The table below gives the result.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Case
     - Severity
     - Result and fix
     - Cover
   * - S1
     - Stepping codes with ``alterparam`` reloads the circuit, and the reload would draw
       the mismatch again, so a trim session would mix several samples.
     - none
     - Does not hold for ngspice 45 with the header's ``.option seed``. A reload after
       ``alterparam`` gave the same offset to 0.01 uV as before it. The benches still
       step the trim pins with ``alter`` on their sources, which reloads nothing, and
       print a fingerprint at a fixed code and supply for every deck.
     - ``test_reload_keeps_the_draw`` runs the case deck in tests/cases. The trim bench
       fails when its opening and closing fingerprints differ.
   * - S2
     - Three directly coupled limiter stages with emitter followers put about 1.9 V across
       the off transistor at 2.625 V and -40 C.
     - high
     - Holds for the plan. Every limiter stage is AC-coupled from the previous follower
       by cap_cmim and biased from its own rppd divider, so each common emitter stays
       within 1.35 V of VDD.
     - The project's own row hbt_vce_budget, and the hbt_vce row.

3. Review of the first circuit
==============================

The first circuit was read as netlists, decks and waveforms, and its CI run was repeated on
a clean clone. The table below holds findings F1 to F9 and what became of them. Figures
named extracted come from ``signoff sim signoff/frisk.toml trim`` on the drawn mixer and
arrays, and the CI run of commit 3b35dfc gave the same values; the others come from the
schematic.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 34 22

   * - Id
     - Failing case
     - Severity
     - Fix or reason for none
     - Cover
   * - F1
     - The gain code moved the I phase by 0.47 degree a code at tt and the phase code the
       Q gain by 0.076 dB a code, so the reach over the code square was 0.55 dB and 1.33
       degrees at tt.
     - high
     - The gain trim now shunts a 0 V node between the pad and the amplifier's input
       coupling, where source and load are nearly real. The phase trim hangs on the bases
       of new LO input followers, ahead of the limiting pair. The quads' gate bias follows
       a replica switch, so their AM-PM stays small when cold (design notes 6.1 to 6.6).
       On the extracted core the cross terms are 0.011, 0.032 and 0.028 degree a gain
       code and 0.011, 0.014 and 0.013 dB a phase code at tt, slow_cold and fast_hot.
     - gain_trim_range and phase_trim_range over the code square, and the own rows
       gain_cross (0.04 degree) and phase_cross (0.02 dB) at every corner.
   * - F2
     - The phase steps shrank 1.4 times across the codes, leaving the largest step at
       0.781 degree.
     - medium
     - Partly fixed. The array node's omega R C is lower, and the steps shrink 1.25 times
       on the extracted core. The budget of 1.1 is missed after three recorded attempts
       (design note 6.9). The largest step at tt is 0.784 degree.
     - The trim bench at tt prints phase_step_ratio beside phase_trim_step.
   * - F3
     - The output levels of OUTP and OUTN were never stated, so a detector designed for
       collector levels would fail on the chip.
     - medium
     - The function bench prints out_high_v and out_low_v at each corner, and the README's
       port table gives them with the detector bias the benches assume.
     - The function bench at every corner.
   * - F4
     - A model fitted only at the trim point repeats that point across the band.
     - high
     - Fixed. The model takes each path's gain and phase against IF frequency from .ac of
       the IF paths with the LO held, and against LO frequency from LO-only runs read at
       the mixer gates at 8.5 and 11 GHz, both inside the sample's whole-macro deck at the
       trim point and at the corner's temperature and supply. The model's band sweep with
       the chosen code gave at worst 50.6 dB in the CI run of commit a22243f. Its rejection
       at the band points stands beside the transistors' in the sideband bench's figures,
       and differs from it by -8.4 to +19.0 dB at those depths (44 dB or more), where
       limiter products and not the I/Q error set the unwanted tone.
     - model_band and model_agreement at every corner and sample.
   * - F5
     - The mixer gate bias (4.3 k into 0.73 pF, 3.1 ns) was the slowest node, and the LO
       tone at the high band point at slow_cold moved by up to 4.6 dB between window halves.
     - medium
     - The gate bias is 1.7 k into 0.39 pF (0.65 ns), and no LO-path coupling is slower
       than 0.9 ns. The LO tone at the high band point at slow_cold now moves by 0.4 to 0.5
       dB between halves at about -41 dBc (sideband bench, two samples, schematic). The
       windows still open at 4 ns, 3 ns after the IF ramp, because the IF couplings are
       near 1 ns and need three time constants.
     - The sideband bench prints low_settle_db and high_settle_db, and the spectrum
       measurement fails above 1 dB.
   * - F6
     - Graded cap_cmim and rppd sizes lay off the 5 nm grid, and an off-grid cap_cmim
       fails the DRC deck.
     - medium
     - Every size in cells/ is on the 5 nm grid, MOS fingers under 0.3 um on 10 nm.
     - ``test_every_size_on_the_grid`` for every cell, and DRC of the drawn cells.
   * - F7
     - The cover of S2 named a row limiter_vce_budget that does not exist.
     - low
     - The cover now names hbt_vce_budget.
     - This table.
   * - F8
     - Six samples gave no sigma to design the reach to.
     - high
     - ``make mismatch`` runs 20 samples at each corner and 20 more at tt for each block
       alone, and writes doc/mismatch.rst. The largest contributor is lo_buffer, in phase.
     - doc/mismatch.rst, with the cells digest of its run.
   * - F9
     - Extraction turns an rppd's body into a floating node, so the extracted gain array
       could look better than silicon.
     - medium
     - Compared. The gain units are 0.5 by 3.25 um, and the gain array's LSB in its block
       bench is 0.188 to 0.196 dB on both the schematic and the extracted layout, so no
       difference was seen and no 'tool:' row is listed.
     - The gain_array_lsb row of signoff/gain_trim.toml, run on both views.

4. Review of the revised plan
=============================

The revised plan was read against the specification, the limits and the first circuit's
figures. The table below holds findings G1 to G9. G3, G4 and G7 concern the model and the
trim procedure.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 34 22

   * - Id
     - Failing case
     - Severity
     - Fix or reason for none
     - Cover
   * - G1
     - With the model as planned the sideband bench alone would take 184 CPU-minutes.
     - high
     - The trim bench steps its codes inside one transient per path, each code settling
       1 ns before its window, with a reference session that divides out the common
       thermal drift (design note 7.1). The sideband bench steps the single-path and
       agreement codes the same way, takes the frequency data from .ac and short LO-only
       runs, and runs its decks side by side. It still simulates about 66 ns a sample, and
       the CI run of commit a22243f took 67.7 minutes and 503 CPU-minutes against the aim of
       30 minutes. Three attempts to cut it are recorded in design notes 11.1 to 11.3. Not
       met.
     - The CI time and CPU-minutes in the README, ci_run_time in signoff/pending.
   * - G2
     - A shunt gain array cannot have equal steps, and the first budget did not add up.
     - medium
     - The gain steps grow 1.26 times across the codes on the extracted core, within the
       budget of 1.35. Balance falls at GTRIM 7, where both sides reach 1.27 dB.
     - The trim bench at tt, gain_step_ratio and gain_trim_step.
   * - G3
     - One pass of gain then phase can land two codes off.
     - medium
     - Fixed. The procedure steps the gain codes at phase code 8, then the phase codes,
       then the gain codes next to its choice once more.
     - test_procedure.py, whose case with both cross terms at their limits lands one code
       off where a single pass lands two off, and test_procedure_model.py, ten cases of
       known errors of both signs with and without cross terms on the model.
   * - G4
     - Block decks draw other mismatch than the whole macro.
     - high
     - Fixed. Every block measurement of the model is made inside the sample's
       whole-macro deck with the extracted core, by .ac with the LO held, by runs of one
       path alone read at net sum, and by LO-only runs read at the mixer gates. Every deck
       of a sample prints its fingerprint, and the bench fails when two disagree.
     - The sideband bench's fingerprint comparison over its characterisation, agreement
       and band decks.
   * - G5
     - Follower-coupled limiter stages would put 2 Vbe across the off device.
     - none
     - None needed. Every stage is AC-coupled from the previous follower. Worst Vce is
       1.30 V at 2.625 V and -40 C.
     - hbt_vce and hbt_vce_budget.
   * - G6
     - The mean plus 4 sigma of the mismatch can lie beyond a 4-bit array's reach.
     - high
     - The rule bounds the residual. doc/mismatch.rst gives, at each corner, what the
       square reach leaves of the mean plus 4 sigma and the rejection that leaves at net
       sum, before the limiter's improvement.
     - ``make mismatch``.
   * - G7
     - The limiter's compression would be fitted from a run with no image.
     - medium
     - Fixed. The limiter's width in the model is fitted to the three agreement runs,
       whose image stands 15 to 30 dB down. The same three runs give model_error_db, so the
       figure is the residual of a one-parameter fit and no independent check of the
       compression.
     - model_agreement, at worst 1.51 dB in the CI run of commit a22243f.
   * - G8
     - Step ratio and spread are budgeted at corners where the bench does not measure them.
     - medium
     - The trim bench prints the step ratios at tt and the mean steps (gain_lsb_db,
       phase_lsb_deg) at every corner. The phase spread, 0.84 of tt's at fast_hot on the
       extracted core, misses its budget of 0.88 (design note 6.9).
     - The trim bench at every corner.
   * - G9
     - Read from the plan, the settling check seemed blind to a drifting LO tone.
     - none
     - None needed. Each half refits the LO tone alone with the other tones held.
     - ``test_decaying_offset_fails``.

5. Crossed corners
==================

The locked corners cross process, supply and temperature in one direction only. The sweep
of ``make corners`` ran the function, trim, vce, edge and s11 benches once at each crossing
below, on the schematic, and its record is doc/corners.rst. The locked corners stay as they
are.

.. list-table::
   :header-rows: 1
   :widths: 24 40 36

   * - Crossing
     - What failed
     - Where it stands
   * - ff, bcs, 125 C, 2.375 V
     - nothing; phase reach 4.27 degrees, the lowest of the sweep
     -
   * - ss, wcs, 125 C, 2.375 V
     - gain reach over the code square 0.94 dB, and 0.028 dB of Q gain per phase code;
       after the LO buffer of design note 12.9, 1.035 dB and 0.018 dB, both met, and
       0.043 degree of I phase per gain code, which read 0.040 before and was not listed
     - design notes 8.2 and 12.9, one row in signoff/pending
   * - ff, bcs, -40 C, 2.625 V
     - nothing
     -
   * - mos ss, res and cap bcs, 27 C
     - nothing
     -
   * - mos ff, res and cap wcs, 27 C
     - 0.083 degree of I phase per gain code, 0.085 after design note 12.9
     - design note 8.3, one row in signoff/pending
   * - IBIAS 90 and 110 uA, tt
     - nothing; after design note 12.9, 0.0404 degree of I phase per gain code at 110 uA
     - design note 12.9, one row in signoff/pending

The step rows are read at tt alone, so the sweep prints them as not measured at every
crossing.

6. Review of the built design
=============================

The built design was read as netlists, decks, logs and waveforms, and its CI was repeated
on a clean clone with an empty HOME. The table below holds findings B1 to B8 and what
became of them. Figures come from the CI run of commit ae8314c on the extracted mixer and
trim arrays unless a line names another run.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 34 22

   * - Id
     - Failing case
     - Severity
     - Fix or reason for none
     - Cover
   * - B1
     - model_agreement was the residual of a limiter width fitted to the three output
       rejections it judged, so a model whose image is 1.6 dB too large read near zero.
     - high
     - The agreement run also reads net sum, the width is fitted to the transistors'
       compression from sum to output, and the output rejections are compared with nothing
       fitted to them. The error with the default width is printed too. The honest figure
       first missed 2 dB (2.21 dB in the CI run of commit 9593827). The model now
       compresses a change of IF drive and fits its sum pole to the tilt between the
       sidebands of each path alone, two of four recorded attempts (design note 11.10),
       and the row reads 0.50 to 1.32 dB.
     - model_agreement. The tests ``test_an_image_too_large_at_every_code_is_not_fitted_away``
       (a 1.6 dB larger image reads 1.6 dB) and ``test_an_image_beyond_the_row_fails_it``
       (2.5 dB fails the 2 dB row).
   * - B2
     - The CI run took 67.7 minutes and 503 CPU-minutes on 8 cores, with up to 48 ngspice
       runs at once, every sideband deck on Sparse and saving every vector.
     - high
     - Partly fixed. Every transient runs on KLU, each deck saves only what it reads, and
       every ngspice run waits for one of as many slots as there are cores. One sample
       took 14.7 CPU-minutes on an idle core against 23.7 before, but the run took 67.7
       minutes and 494 CPU-minutes. Three attempts to cut it further are recorded (design
       notes 11.7 to 11.9), and ci_run_time stands in signoff/pending.
     - README section 6, with the CPU time of each bench and fault from ``make runtime``.
   * - B3
     - The output rejection at tt carries about 0.8 dB of time-step error at 1 ps.
     - medium
     - No change of step. The output tolerance of a bench change is 1 dB, and the README,
       the datasheet and design note 5.5 give the error with the runs at 0.5 ps (47.05 dB
       at tt against 47.84 dB, net sum within 0.004 dB).
     - Function bench at 0.5 ps at tt, slow_cold and fast_hot, circuit of commit 1df1b04
       and benches of commit 714e1d1.
   * - B4
     - With both passives at wcs and the source counted, the LO input, the LO pair's
       bases, the mixer inputs and limiter stages 2 and 3 reached 1.09 to 1.23 ns.
     - medium
     - Partly fixed. The LO pair's and mixer's coupling caps went to 1.63 and 1.7 pF and
       limiter stages 2 and 3 to 2.7 and 2.02 k of base bias, each now at most 1.00 ns
       (design note 4.7). The LO input stays at 1.22 ns, because it sets the phase trim
       node, and stands in signoff/pending as lo_input_coupling.
     - Function bench at slow_cold with the window at 4 ns and 6 ns: 46.22 against 46.35
       dB and -40.54 against -40.91 dBc (working tree of design note 4.7).
   * - B5
     - lv_terminal read the function bench, which runs at 2.625 V only when hot, so the
       largest sg13_lv stress at 2.625 V and -40 C was seen by no row.
     - medium
     - The vce bench returns lv_terminal_max_v, and the own row lv_terminal_high_supply
       holds it at 2.625 V and -40, 27 and 125 C. It reads 1.384 V at slow_cold and -40 C.
     - lv_terminal_high_supply (1.5 V).
   * - B6
     - The phase array's block bench biased the node with 400 ohm and an ideal 10 fF,
       where lo_buffer has 600 ohm and a real follower.
     - low
     - The bench drives the array through lo_buffer's input network, written out device
       for device, and loads it with an npn13G2 follower and its sink (design note 5.4).
       phase_array_lsb reads 0.718 degree at tt against about 0.70 from the trim bench.
     - phase_array_lsb in the phase_trim configuration.
   * - B7
     - The kit's npn13G2 mismatch model draws a 10 percent area sigma whatever the size,
       so the LO pair's share of the phase spread is overstated.
     - low
     - The datasheet's mismatch section states the model and its effect. The reach stays
       dimensioned for it, and no device is split only to lower the figure (design note
       8.1).
     - Datasheet section 5, Mismatch.
   * - B8
     - After trim the model and the extracted core differed by -8 to +19 dB at the band
       points, and whether the I/Q part or limiter and LO products set the figure was not
       shown.
     - medium
     - The band runs read net sum too, and the bench prints the model's rejection there
       beside the transistors'. At 30 of 36 points the model's I/Q part lies more than 3
       dB under the transistors' image at the sum, so after trim the output is set mostly
       by the limiter's load on the sum and by limiter and LO products (design note 11.11).
     - The sideband bench's low_sum_rejection_db, high_sum_rejection_db and their
       ``model_`` counterparts.

The plan beyond the specification was reviewed in the same way. The table below holds
findings P1 to P5. P2 to P5 concern the LO path, the upper-sideband mode, the noise floor
and the background trim, and stand as planned, none of them built yet.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 34 22

   * - Id
     - Failing case
     - Severity
     - Fix or reason for none
     - Cover
   * - P1
     - 200 CPU-minutes cannot hold the sideband bench at 21 to 28 s of CPU per simulated
       ns, nor drawn LO buffers and limiter with sinks of 40 to 100 fingers.
     - high
     - Partly fixed with B2. One transient for the trim-point runs was tried and rejected
       (design note 11.7), and a phase array with one switch node a bit, 96 fewer MOS,
       missed the phase rows (design note 11.9). The upper-sideband band points are
       planned as a make target, and each drawn block is to be timed on one sample.
     - README section 6 and ci_run_time in signoff/pending.
   * - P2
     - A reach of 4.4 degrees with a largest step of 0.76 degree cannot be met together.
     - high
     - As planned: at least 4.2 degrees of reach, at most 0.77 degree of step and 0.017 dB
       of cross term, and no LO termination. Not built yet.
     - The trim bench on the extracted LO path, when drawn.
   * - P3
     - Lower-sideband runs cannot show an error in the model's split between LO and IF
       phase, which moves the upper-sideband code.
     - high
     - As planned: three upper-sideband agreement codes in the agreement transient, with
       an own row. Not built yet.
     - That row, when built.
   * - P4
     - The LO cannot be held for .noise, because every gate is AC-coupled.
     - medium
     - As planned: an estimate from block .noise densities with the commutation and
       folding factors, checked by a seeded-noise transient. Not built yet.
     - The noise row and its measurement tests, when built.
   * - P5
     - Each background-trim trial moves the 155 GHz carrier by 5.6 degrees.
     - medium
     - As planned: trials only in a discarded chirp, codes moved only between frames.
       Not built yet.
     - A row on the carrier phase step per code, when built.

7. Review of the sign-off cost plan and of the first cost build
================================================================

The plan's cut of the sideband bench was read against the code and the per-deck CPU times
of a clean-clone repeat of the CI run of commit ae8314c, and the build after the first
cost issue was tried on mismatch draws that the project's seeds never gave. The table
below holds findings C1 to C5, H1 and H2 and what became of them, T1, from the trim rows
read on the image tone, M1, on the model's agreement, and D1, on the documents' cross
terms. Figures come from the CI run of commit 45f9c17 unless a line names another run.
The build found one more fault, which no reader had named. With both
paths running the trims are less orthogonal than the single-path trim rows show, and the
gain reach over the code square falls under 1 dB at slow_cold (design note 12.3). The LO
follower at two fingers and the CML pair at six pass less of the trim node's amplitude
change to the quads, and the CI run of commit f573478 reads model_gain_reach at 1.060 dB
and the transistors 1.027 dB there (design note 12.9).

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 34 22

   * - Id
     - Failing case
     - Severity
     - Fix or reason for none
     - Cover
   * - C1
     - The budget was in the CI run's machine rate and the estimate in the repeat's,
       1.73 times faster, and the estimate left out .ac, the model's decks and fallbacks.
     - medium
     - Every CPU figure is a ratio to F, the ngspice CPU time of the function bench's tt
       deck in the same run. ``make runtime`` prints each bench and fault in CPU-minutes
       and in F, and .ci/run adds the whole run's CPU time from bash's ``times``.
     - README section 6, 280 F in the CI run of commit 45f9c17, 290 F in that of
       commit f573478 and 339 F in that of d66150c with fewer CPU-minutes, against 245 F,
       with ci_run_time pending (design notes 12.7 and 12.8). ``tests/test_runtime.py`` (F found, none or
       two function logs fail, a fault's copy is not F, a garbled ``times`` line fails).
   * - C2
     - A fault bench of the stepped run and .ac costs minutes at every corner, and the
       model bench lost its LO shape with the LO-only runs.
     - medium
     - The planted gain fault now targets the gain_law bench, which runs only the .ac
       gain law and a gain-stepped transient with both paths (about 1.6 F a corner) and
       takes I's rotation from the gain steps. The model bench keeps its two LO-only runs.
     - model_gain_dnl on the gain_law bench, 0.124 to 0.136 LSB over the corners and 2.19
       to 2.21 LSB with the fault. The gain_law bench and its fault took 5.0 and 5.8 F
       (6.5 and 7.0 F, 0.126 to 0.137 LSB and 2.20 to 2.21 LSB in the run of f573478).
   * - C3
     - Splitting the both-path image without each path's own rotation puts the
       model's 70 to 100 degree error in R into the gain and phase split.
     - high
     - Each sample keeps one I-alone window at the default code, whose image over wanted
       tone divides the stepped run's image before the split. That window and the I
       path's ratio inside the both-path run differ by 3.7 to 6.6 degrees, which moves
       the cross terms but not the image's null (design note 12.2).
     - ``test_the_split_reads_back_gain_and_phase_steps`` (rotations of both signs) and
       ``test_a_rotation_wrong_by_five_degrees_breaks_the_cross_term_budget``.
       model_agreement reads 0.28 to 1.29 dB, and 0.51 to 1.27 dB in the run of
       f573478.
   * - C4
     - Agreement candidates shared code sets with the stepped run, where the model would
       be judged on what it was fitted to.
     - medium
     - Agreement codes are drawn from gain and phase codes 0, 4, 12 and 15 only.
     - ``test_no_agreement_candidate_is_a_code_set_of_the_stepped_run``.
   * - C5
     - The LO gates were to be read in the band points, after the fit that needs them.
     - medium
     - The fit starts from the default LO shape. The band-point runs also read the
       mixer gates, and the LO shape and the quadrature at 9.6 GHz are refitted from them
       before the model's band sweep, against the gates read in the stepped run at the
       trim point. The band figure with the default shape, printed beside it in the CI
       run of commit 45f9c17, moved by -1.8 to +2.6 dB where under 60 dB, and that sweep
       was then dropped for its run time (design note 12.8).
     - model_band_db, lo_shape_ps and lo_shift_deg of the sideband bench, and
       ``test_lo_at_corner_moves_the_quadrature_by_the_gates``.
   * - H1
     - The first slow_cold draw of seed 104729 stopped the fit on a law point 1.05 times
       its allowance, so none of its rows got a figure.
     - high
     - The laws come from .ac on the sample's own netlist, and a law point outside its
       allowance is printed as fit_law_miss instead of stopping the sample.
     - ``signoff sim signoff/frisk.toml sideband --corner slow_cold --samples 2 --seed
       104729`` ran both draws with every row measured, on the working tree of commit
       a323cf1 (rejection after trim 47.9 and 54.8 dB, model_agreement 0.56 and 0.68 dB,
       fit_law_miss 2.24 and 2.35) and again on that of commit 0a17705, with the LO
       buffer of design note 12.9 (52.9 and 48.8 dB, 0.61 and 0.73 dB, 1.96 and 2.24).
   * - H2
     - The first tt draw of seed 104729 read 48.9 dB at the default code, yet the
       procedure on its model chose 8/5 and the band points fell to 42.1 and 41.6 dB.
     - high
     - The old model fitted the wanted tones' error and carried twice its IF phase
       difference into the image (design note 12.1). The I/Q error at code 8 is now read
       from the both-path image with I's rotation, the model's own rejection at 8/8 is
       printed beside the transistors', and the transistors are read at the trim point
       with the chosen code under the own row trim_point_rejection (45 dB).
     - The same draw chose 8/7 and read 49.5 dB at the trim point and 49.4 and 53.8 dB
       at the band points (``signoff sim ... --corner tt --samples 2 --seed 104729``,
       commit a323cf1). With the LO buffer of design note 12.9 (commit 0a17705) it chooses
       7/8 and reads 61.2 dB at the trim point and 69.9 and 61.7 dB at the band points.
       trim_point_rejection reads 46.1 dB or more at every CI sample of commit 45f9c17,
       where the earlier fit's codes read 43.6 dB at worst (design note 12.6).
   * - T1
     - The image tone read a 0.833 degree phase step at tt and 0.971 dB gain reach slow
       and hot.
     - medium
     - Image-tone bench, a reference per path. Lossy keepers tried, left out.
     - Both rows pending, design note 13.
   * - M1
     - model_agreement fitted the limiter width to the runs it judged.
     - medium
     - Judged on the procedure's model. The quads now switch, the sum has two poles, the
       limiter comes from its own deck.
     - Own row, design note 14.
   * - D1
     - README: a gain code moves no phase. The image sees 0.125 degree a code at tt
       (CI 26e93a5).
     - low
     - README and datasheet name the tone of each cross term.
     - Image figures given; slow, hot phase_cross pending.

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
     - The project's own row limiter_vce_budget, and the hbt_vce row.

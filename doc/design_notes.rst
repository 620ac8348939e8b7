====================
FRISK design notes
====================

Each note records a design failure met while building FRISK, with its cause and the fix
that went in. Figures come from schematic simulations with ``signoff sim`` at the corner
named, unless a note says otherwise.

1. IF path
==========

1.1 Open gain units still loaded the collector
----------------------------------------------

The first gain trim used long rppd units, 66 um for the half cell, with the pmos switch
carrying about a tenth of each unit's resistance. An open unit still hung its rppd
capacitance on the collector, so the half cell was worth 0.03 dB instead of 0.08 dB and the
reach fell to 1.0 dB. The switch now carries about half of each unit's resistance, which
keeps every rppd at 19.4 um.

1.2 Follower Vce when cold
--------------------------

With the follower collectors at VDD, follower Vce reached about 1.7 V at -40 C (load drop,
Vbe and swing). A shared 180 ohm rppd from VDD to both follower collectors now drops 0.5 V.
The signal currents of the two followers cancel in it.

1.3 Input transistor Vce at slow_cold
-------------------------------------

With the reference base 0.79 V below VDD the input transistor reached 1.39 V of Vce at
slow_cold with 2.625 V. The base bias was raised to 0.7 V below VDD, which gives 1.29 V of
Vce and 0.22 V of forward base-collector bias.

1.4 Gain step at typical
------------------------

The largest gain step at tt is 0.181 dB (code 14 to 15) against a budget of 0.18 dB and a
limit of 0.2 dB. A shunt trim lowers the load conductance as the code rises, so the step
grows toward code 15. Grading the units gained only about 0.02 dB. The short side of the
reach is slow_cold at 1.056 dB, not fast_hot as budgeted, because the pmos on-resistance
rises at ss and low temperature. These figures come from the block bench of pad, amplifier
and trim (``.ac`` at 1.2 GHz, confirmed by one transient at code 8). The gain trim also
moves the IF phase by about 0.2 degrees a code, which the phase trim must absorb.

2. Limiter
==========

2.1 Too little gain per stage
-----------------------------

At 20 mV peak differential drive the first cut gave only 450 mVpp out. The npn13G2 emitter
resistance at Nx=2 and the Miller load on the 400 ohm summing node left 2.3 dB per stage.
The pairs are now Nx=4 and Nx=8, with cross-coupled cap_cmim matched to the full
base-collector capacitance, and the input loss went from 0.48 to 0.64.

2.2 Forward base-collector bias in stage 2
------------------------------------------

Stage 2 reached 0.34 V of forward base-collector bias at slow_cold. That bias is half the
incoming swing plus the stage's own I times R, less the drop from VDD to its base, and the
Vce budget caps that drop. The swings were cut to 0.40 V and 0.38 V and stage 2 is biased
at 0.835 of VDD.

2.3 Directly coupled stages
---------------------------

Three directly coupled stages with followers put about 1.9 V across the off transistor at
2.625 V and -40 C. Every stage is now AC-coupled by cap_cmim from the previous follower and
biased from its own rppd divider, so each common emitter stays within 1.35 V of VDD. The
pair's Vce peaks as the bases cross, not on the flat tops, so every common emitter was
sized from that crossing value.

2.4 Hard limiting at 125 C
--------------------------

At 125 C a 20 mV peak differential drive does not limit hard, about 2 dB short of the
saturated swing. Hard limiting starts near 40 mV at 125 C. The summing node carries at
least 68 mV at fast_hot in the function bench, so the design keeps this margin for now.

3. Benches
==========

3.1 Detector load
-----------------

A detector with its loads straight from VDD put 1.9 V across its off device at 2.625 V and
-40 C, and a shared rppd saturated it at 125 C (0.52 V forward base-collector bias). A
diode-connected npn13G2 above each pair's loads now tracks the bases.

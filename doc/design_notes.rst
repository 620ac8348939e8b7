====================
FRISK design notes
====================

Each note records a design failure met while building FRISK, with its cause and the fix
that went in. Figures come from schematic simulations with ``signoff sim`` at the corner
named, unless a note says otherwise. Notes 1.1, 1.4, 2.3, 2.4 and 4.1 to 4.5 describe the
first circuit's trims, which section 6 replaced. They stay as its record.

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

1.4 Gain step and reach in the block bench
------------------------------------------

In the block bench of pad, amplifier and trim (``.ac`` at 1.2 GHz, confirmed by one
transient at code 8) the largest gain step at tt was 0.181 dB (code 14 to 15) against a
budget of 0.18 dB. A shunt trim lowers the load conductance as the code rises, so the step
grows toward code 15, and grading the units gained only about 0.02 dB. The short side of
the reach was slow_cold at 1.056 dB, not fast_hot as budgeted, because the pmos
on-resistance rises at ss and low temperature. The gain trim also moves the IF phase by
about 0.2 degrees a code. The whole macro reads different slopes at net sum (note 4.1).

2. LO path and mixer
====================

2.1 Tail sink sized by the wrong ratio
--------------------------------------

The LO buffer's 5 mA sink was first drawn w=50u with ng=10, which carries only 0.5 mA,
because every 100 uA takes 10 um of the unit device. It is now w=500u with ng=100.

2.2 Tail capacitor starved the pair
-----------------------------------

A capacitor on the LO buffer's tail, added to flatten the Vce peak at the crossings,
starved the current and then overshot it. The swing rose to 0.66 V and the forward
base-collector bias to 0.40 V. It was removed. The base now sits a fixed 0.36 V below VDD
and the input coupling was made smaller, so that about 0.1 V of the 0.15 V per side
reaches the base.

2.3 Capacitor-only node in the half cell
----------------------------------------

The phase half cell was first two cap_cmim cells in series with the switch to VSS below
them, which left a node with only capacitors on it and a singular operating point. The
switch now sits between the two cells.

2.4 Switch loss of the phase units
----------------------------------

With 1 um switches the phase LSB came out at 0.41 degrees, and bit 3 about 0.1 LSB large.
Each unit now has 2 um of switch, bit 0 uses ng=2 so that every unit has the same drain
area, and the cells are graded from bit 0 to bit 3.

2.5 Both switches on through the crossings when hot
---------------------------------------------------

With 0.68 V between the gate bias VG and the channel bias VCH, both switches of a pair
conducted through the LO crossings at fast_hot, and the wanted tone at the summing node
fell to 72 mV. The gap is now about 0.52 V, which gives 118 mV in the mixer bench.

2.6 Series resistor in the reference diode
------------------------------------------

An rppd between the drain and gate of the reference diode let the transient operating
point settle on a meaningless solution (NB near -1e16 V). The diode is now tied straight
to NB and the resistor sits between the IBIAS pin and NB.

3. Limiter
==========

3.1 Too little gain per stage
-----------------------------

At 20 mV peak differential drive the first cut gave only 450 mVpp out. The npn13G2 emitter
resistance at Nx=2 and the Miller load on the 400 ohm summing node left 2.3 dB per stage.
The pairs are now Nx=4 and Nx=8, with cross-coupled cap_cmim matched to the full
base-collector capacitance, and the input loss went from 0.48 to 0.64.

3.2 Forward base-collector bias in stage 2
------------------------------------------

Stage 2 reached 0.34 V of forward base-collector bias at slow_cold. That bias is half the
incoming swing plus the stage's own I times R, less the drop from VDD to its base, and the
Vce budget caps that drop. The swings were cut to 0.40 V and 0.38 V and stage 2 is biased
at 0.835 of VDD.

3.3 Directly coupled stages
---------------------------

Three directly coupled stages with followers put about 1.9 V across the off transistor at
2.625 V and -40 C. Every stage is now AC-coupled by cap_cmim from the previous follower and
biased from its own rppd divider, so each common emitter stays within 1.35 V of VDD. The
pair's Vce peaks as the bases cross, not on the flat tops, so every common emitter was
sized from that crossing value.

3.4 Hard limiting at 125 C
--------------------------

At 125 C a 20 mV peak differential drive does not limit hard, about 2 dB short of the
saturated swing. Hard limiting starts near 40 mV at 125 C. The summing node carries at
least 102 mV in the function bench at every corner, so the design keeps this margin for
now.

4. Whole macro
==============

4.1 Trim slopes at net sum differ from the block benches
--------------------------------------------------------

Read at net sum in the whole macro, the gain LSB came out at 0.126 dB at tt and 0.133 dB at
fast_hot, against 0.160 and 0.167 dB in the block bench of pad, amplifier and trim. The
mixer compresses the slope that the sum sees. The gain reach missed 1 dB at every corner
(0.84 dB at tt, 0.80 dB at slow_cold, 0.93 dB at fast_hot). Every gain unit was made 1.3
times larger, which gave 1.02 dB at slow_cold and 1.17 dB at fast_hot. After the units
were split one by one (note 4.5) slow_cold fell to 1.011 dB, and the units were made a
further 1.06 times larger.

The phase LSB at net sum came out at 0.74 degrees at tt against 0.66 degrees in the LO
bench, and the largest step (code 0 to 1) at 0.88 degrees against the 0.8 degree limit.
Every phase cell was scaled to 0.89 of its area, which left 0.804 degrees, and then to 0.86
of its area, which gave 0.781 degrees. That meets the limit but not the budget of 0.70 to
0.76 degrees. The phase steps shrink from code 0 to code 15 by a factor of about 1.4,
because the LO node's phase follows the arctangent of omega R C, so the first step sets
the limit and the last steps set the reach.

4.2 The phase half cell is half a unit again
--------------------------------------------

The LO bench had made the phase half cell about 0.9 LSB to even the reach on both sides.
That moves I/Q balance away from the midpoint of codes 7 and 8 that the conventions fix,
so the half cell is again a series pair of two bit-0 cells. The whole macro keeps 4.31
degrees of reach at fast_hot on its short side.

4.3 Phase trim moves the Q amplitude
------------------------------------

Each phase LSB lowers the Q path's wanted tone at net sum by about 0.09 dB at tt, 1.4 dB
from code 0 to code 15, because the added capacitance slows the gate edges and the
switches conduct less. The gain trim has to absorb this, and the model must carry the
cross term. It is not fixed in this cut.

4.4 Systematic I/Q gain offset at slow_cold
-------------------------------------------

At code 8 the I path is 0.18 dB above the Q path at slow_cold and 0.14 dB at tt. The gain
half cell accounts for about 0.08 dB and the phase half cell, through note 4.3, for about
0.05 dB. The rest, up to 0.05 dB at slow_cold, is not yet traced. The offset eats into the
low side of the gain reach, which is the short side at every corner.

4.5 Gain units one by one slowed the whole macro
------------------------------------------------

The gain trim first drew each bit as one wide rppd a side. Those were split into unit
resistors, each its own instance, so that each unit takes its own mismatch draw. That added
44 rppd instances and lengthened the trim bench at tt from about 17 to about 25 minutes,
near the 30 minutes a run may take. The trim bench now runs its I sweep and its Q sweep
side by side, each in its own ngspice on the same netlist and header. One 9 ns run of the
whole macro at tt now takes 92 s on an idle machine, against the plan's 80 s for 10 ns.

4.6 Summing node below its level budget
---------------------------------------

The plan puts 130 to 190 mV peak differential of wanted tone on net sum. The function
bench of the CI run of commit 1e27d1f reads 124 mV at tt, 101 mV at slow_cold and 103 mV
at fast_hot (schematic). The mixer's input
impedance is about 380 ohm differential, so the followers lose about 15 percent into it,
and the switches carry about 200 ohm each. The limiter needs about 40 mV at 125 C to limit
hard, so the output is unaffected, but the margin is smaller than planned.

4.7 Coupling time constants at wcs
----------------------------------

With rppd and cap_cmim at wcs and the source resistance counted, four couplings were
slower than the plan's 1 ns (design review B4): the mixer inputs at 1.14 ns, the LO pair's
bases at 1.23 ns, and limiter stages 2 and 3 at 1.09 and 1.17 ns. Each source is the real
part of its node's impedance at 1 MHz in the whole macro at slow_cold: 43 ohm at the IF
followers, 64 ohm at the LO followers, whose bases see the 650 ohm input bias, 47 ohm at
the limiter followers, and 377 ohm at net sum with one LO phase held. The mixer and LO
pair caps went to 1.7 and 1.63 pF. In the limiter the caps set the drive into the bases
at the LO, so the base resistors of stages 2 and 3 went to 2.7 and 2.02 k instead. Each
of the four is now at most 1.00 ns. The LO input, 1.22 ns with the 50 ohm driver, carries
the phase trim and is left for its rework.

The function bench at slow_cold then read 46.2 dB of rejection and -40.5 dBc of LO tone
with the windows at 4 ns, against 47.1 dB and -40.2 dBc before the change, and 46.3 dB and
-40.9 dBc with the windows at 6 ns (working tree of this note, extracted mixer). The CI
run of commit 9593827 gave the same 46.22 dB and -40.54 dBc, against 47.10 dB and -40.23
dBc in the CI run of commit a22243f. The rejection at net sum fell from 42.51 to 42.22 dB,
more than a bench change may move a figure at the sum. The couplings' phase at the IF and
LO moved with them, and the output stays within 1 dB of the earlier run.

5. Benches
==========

5.1 Detector load
-----------------

A detector with its loads straight from VDD put 1.9 V across its off device at 2.625 V and
-40 C, and a shared rppd saturated it at 125 C (0.52 V forward base-collector bias). A
diode-connected npn13G2 above each pair's loads now tracks the bases.

5.2 Settling check misread close mixing products
------------------------------------------------

The first settling check fitted f_LO + n f_IF (n from -4 to 4) in each 3 ns half of a
band-point window. In the CI run of commit 45cb2a2 (schematic) it failed three of six
mismatch samples at fast_hot at the low band point, with the LO tone moving by 3 to 6 dB
between the halves at about -42 dBc. The limiter's products 2 f_LO - 6 f_IF (8.3 GHz) and 3 f_LO - 11 f_IF (9.55 GHz) stand 0.2 and
1.05 GHz from the LO at -46 to -50 dBc, inside a 3 ns window's main lobe, and they leaked
into the LO estimate by a different amount in each half. The fit now holds every product
m f_LO + n f_IF (m up to 3, n up to 14) within 3 GHz of the LO, and each half refits the LO
tone alone with all other tones held at their whole-window values. Samples were
interpolated linearly before, and are now interpolated with a cubic spline.

5.3 LO tone still moving at slow_cold
-------------------------------------

With the check of note 5.2 applied again to the records of that run, the LO tone at the
high band point at slow_cold still moves by up to 4.6 dB between the halves of the window, at -50 to -59 dBc. That is below the -40 dBc
floor under which the check does not judge, so it passes, but it points at a slow node on
the LO side, such as the 3 ns gate bias of the mixer switches. It is not traced yet.

5.4 The phase array's block bench modelled an old node
------------------------------------------------------

The block bench of phase_trim biased the trim node with an rppd of l=1.27u (about 400 ohm)
and stood an ideal 10 fF in for the follower's base, while lo_buffer has used 600 ohm
(l=2.05u) since its input network changed. Its mean step read 0.674, 0.788 and 0.550 degree
at tt, slow_cold and fast_hot, about 6 percent under what the drawn array sees. The bench
now drives the array through lo_buffer's input network, written out device for device
because a row of an analog configuration may hold drawn cells only, and loads it with an
npn13G2 follower and its 2 mA sink. It reads 0.718, 0.837 and 0.587 degree
(``signoff run signoff/phase_trim.toml``, commit eb33707 with the array of note 9.2),
beside a mean phase step of about 0.70 degree that the trim bench reads at tt.

5.5 The output rejection at the trim point depends on the time step
-------------------------------------------------------------------

The function bench with a largest step of 0.5 ps in place of 1 ps read 47.05 dB of output
rejection at tt against 47.84 dB, 47.26 dB at slow_cold against 47.10 dB, and 46.72 dB at
fast_hot against 46.67 dB, while the rejection at net sum moved by at most 0.004 dB
(``signoff sim signoff/frisk.toml function`` on the benches of commit 714e1d1 and the
circuit of commit 1df1b04, KLU). A tone 47 dB down at the limiter's fast edges carries
up to about 0.8 dB of time-step error at 1 ps, so a bench change that moves an output
figure by less than 1 dB is within that error, and a larger move is rerun at 0.5 ps before
it is trusted. The design review's own runs found the trimmed band points converged
(44.62 against 44.65 dB at the high band point of tt sample 3, and 44.48 against 44.49 dB
for fast_hot sample 6), so every bench keeps its 1 ps step.

6. Orthogonal trims
===================

6.1 The gain code moved the I phase
-----------------------------------

The first gain trim switched rppd conductance across the amplifier loads, under a fixed
load capacitance whose pole sat near twice the IF. In the CI run of commit 4a4b662 the gain
code moved the I phase by 0.47 degrees a code at tt and 0.60 at slow_cold (schematic), and
the gain reach over the code square fell to 0.55 dB at tt. Any shunt across that node moves
the pole, and keeping the cross term under 0.04 degrees a code would need the pole above
30 GHz, under 11 fF on a 440 ohm load.

6.2 A degeneration trim lost its reach when hot
-----------------------------------------------

Shunt units across the amplifier's emitters moved the I phase by only 0.02 degrees a code
in a block bench of pad, amplifier and trim. The range at fast_hot fell to 0.77 of tt's,
because re grows a third at 125 C and the hv nmos switches sit at the emitter level, 0.7 to
1.2 V over the corners, where their on-resistance doubles at fast_hot. The steps also shrank
1.6 to 1.8 times across the codes. With a largest step of 0.19 dB at tt the reach at
fast_hot came to 0.84 dB, so the approach was dropped.

6.3 An attenuator behind the followers saw the mixer's reactive input
---------------------------------------------------------------------

A series rppd and a shunt array after the amplifier's followers moved the I phase by 0.17
degrees a code. The followers feed the quads through 2 pF into about 180 ohm, so the load of
that divider is reactive at the IF and any change of its shunt conductance turns its phase.

6.4 Input attenuator
--------------------

The gain trim now shunts node T between a 33 ohm series rppd from the pad and the
amplifier's 0.5 pF input coupling. T sits at 0 V, so the hv nmos switches see the full
VDD at the gate and carry about a fifth of each 2.3 k unit. The source of the divider (the
pad's 28 ohm and the 33 ohm) and its load are both nearly real. What phase slope remains,
from the amplifier's capacitive input and the pad capacitance, is cancelled by a cap_cmim
across each unit, sized on the whole macro. The range holds to 0.96 of tt's at fast_hot, and
the steps grow 1.25 times across the codes, the linear gain ratio of the range. The Q array
holds code 7 with its half cell on and the I array's half cell is on, so I/Q balance falls
at GTRIM 7, where both sides reach 1.27 dB. The pad's termination was raised to 68 ohm,
because the attenuator hangs about 250 ohm on the pad. S11 now depends on the code, so the
s11 bench steps all 16 codes, and it stays at -14.9 dB or better (slow_cold, schematic).

6.5 The quads turned IF amplitude into phase
--------------------------------------------

Read at net sum, the input attenuator still moved the I phase by 0.1 degrees a code at tt.
Driving I alone at three IF levels showed the cause in the quads themselves, not in the
attenuator or the limiter. Their output phase moved by 0.6 degrees per dB of IF level at
tt and 1.0 degree per dB at slow_cold, because the switches' gate bias sat a fixed 0.52 V
above the channels, close to the threshold when cold, so the IF swing on the sources
shifted the switching instants. Wider switches did not help. Two changes fixed it. The IF
amplifier's degeneration went from 70 to 110 ohm, which lowers the IF swing at the quads by
3.3 dB. The gate bias now comes from a replica of one switch finger, so VG sits one switch
Vgs above VCH at every corner and the crossings overlap equally, cold or hot.

6.6 The phase trim moved the Q amplitude
----------------------------------------

The first phase array sat on the LO buffer's collectors, where omega R C is about 0.8 and
the amplitude falls with the phase (0.076 dB a code at tt, 0.16 at slow_cold), and the
switches then conduct less. The array now hangs on the bases of new input followers in the
LO buffer. Their source is the 50 ohm driver and a 37 ohm series rppd, nearly real, and the
followers hide the switching pair's large input capacitance from the array. The pair
limits what amplitude change is left. Each follower draws 2 mA, which took the power at tt
from 110 to 132 mW.

6.7 A series coupling cap bent the phase steps
----------------------------------------------

With 0.6 pF between the driver and the follower base, the steps shrank 1.2 times across
the codes even in a linear model, because the series reactance changes the divider's phase
sensitivity as the array's capacitance grows. The coupling is now 1.5 pF, and the follower
base is biased by 600 ohm straight from VDD, 0.9 ns with the coupling.

6.8 Floating switch nodes settled over nanoseconds
--------------------------------------------------

With the trim codes stepped inside one transient, the Q phase after the carry from code 7
to 8 overshot by 0.15 degrees and settled with a time constant of about 3 ns. An open
switch left its node between the cap_cmim and the switch drain floating, at whatever the
gate's charge put it, and its junction capacitance followed as it drifted back. In silicon
it would drift back through leakage over milliseconds. A long, always-on hv nmos keeper now
holds each switch node at VSS, and the carry settles within the 1 ns each code is given.
The keeper's own gate capacitance first cost a fifth of the LSB at 2 um of length, and it
is now 1 um long (about 13 k).

6.9 Phase step ratio and spread over the corners
------------------------------------------------

The plan budgets the phase array's largest over smallest step at 1.1 at tt and the mean
step at the weakest corner at 0.88 of tt's. Three attempts were recorded on the schematic
with the trim bench (step ratio at tt, then fast_hot mean step over tt's):

* 4 um switches and a 2 um keeper: 1.245 and 0.81.
* the 37 ohm series rppd removed, so the 50 ohm driver alone sets the node: 1.41 and 0.81.
* a 1 um keeper and 4 um switches, 1.5 pF and 600 ohm at the input: 1.21 and 0.83.

The ratio comes from the arctangent of the node's omega R C and from the switches' loss in
series with the caps, and the spread from cap_cmim and rppd moving 10 percent each way and
the switch junctions. Neither budget is met. The largest step at tt (0.777 degrees) and the
reach at fast_hot (4.26 degrees) both hold, because the cross terms came out far below their
budgets.

7. Trim bench
=============

7.1 The macro's gain drifts through a long session
--------------------------------------------------

With both codes held at 8 for 30 ns, the wanted tone at net sum fell by 0.045 dB, the same in
the I and the Q session, while its phase moved by 0.02 degree. The npn13G2 model carries
self-heating with a thermal time constant near 5 ns, and the switching dissipation differs
from the operating point's. Stepping 16 codes in one session would put that drift into the
gain slope, so a third session holds both codes at 8, and every window is divided by its
window at the same time. Against one separate run per code at tt, the stepped bench then
agreed within 0.003 dB on the I path and 0.04 degree on the Q path, after the keepers of
note 6.8.

7.2 The cross terms are read over half ranges
---------------------------------------------

At the carry from code 7 to 8 the I phase still steps 0.03 to 0.04 degree off its trend,
which a largest single step would report as a cross term of twice its real size. The
cross terms are therefore the larger slope over codes 0 to 8 and 8 to 15, as the corners
with three codes read them anyway.

8. Mismatch and crossed corners
===============================

8.1 The LO buffer sets the phase spread
---------------------------------------

make mismatch (doc/mismatch.rst) gives an I/Q phase sigma of 0.94 to 1.42 degrees at the
default code, almost all of it from lo_buffer alone (1.18 degrees at tt), and a gain sigma
of 0.16 to 0.18 dB, shared by lo_buffer, if_amp and mixer. The npn13G2 mismatch model draws
a 10 percent area sigma whatever the device size, so the LO pair's offset moves its
crossings. At the mean plus 4 sigma the phase error exceeds the reach at slow_cold and
fast_hot by up to 0.6 degree, and what is left still gives at least 40 dB at net sum, so
the rule of the plan holds and no matching change was made. The kit's npn13G2 mismatch
model draws qarea = agauss(1, 0.1) for every instance whatever its emitter area, where the
MOS, MIM and resistor models scale with area, so the LO pair's share is an upper bound.
No device is split into parallel instances only to lower that figure, because the split
would lower the model's spread and not the silicon's.

8.2 The Q gain follows the phase code at slow_hot
-------------------------------------------------

make corners (doc/corners.rst) meets every row at the crossed corners except three. At ss
with every passive and the HBT at wcs, 125 C and 2.375 V, the Q gain falls by 0.028 dB a
phase code, and the gain reach over the code square drops to 0.94 dB. The phase array's
switches are weakest there, so the follower bases lose more amplitude as the code rises,
and the hot LO pair no longer limits all of it away (0.69 dB at the mixer gates over the
codes, against 0.29 dB at tt, in a block bench of LO buffer, phase array and quads). Two
attempts were recorded. A 600 ohm base bias and 2 pF into the pair, for more drive, moved
the cross term from 0.032 to 0.031 dB a code and the reach from 0.89 to 0.91 dB, and 4 um
switches in place of 2.5 um moved them to 0.028 dB a code and 0.94 dB. Both rows stand in
signoff/pending.

8.3 The gain trim's phase compensation tracks the passives
----------------------------------------------------------

With mos ff against res and cap wcs, the I phase rises by 0.083 degree a gain code. The unit
caps of note 6.4 and the unit resistors both move up with the passives, so each unit's
phase lead grows by a fifth, while the amplifier's capacitive input, which the leads cancel,
follows the HBT and MOS corners. It stands in signoff/pending.

9. Layout
=========

9.1 A long, shielded sum bus cost 3 dB
--------------------------------------

The first drawn mixer ran SUMP and SUMN along the cell between a VSS shield and VCH, 51.7
and 51.2 fF. On the extracted core the wanted tone at net sum fell from 111 to 80 mV at tt.
The four summing resistors now meet at a compact node in the middle of the cell, 1.2 fF a
side, and the Q half is the I half mirrored, so both quads reach it alike. The extracted
function bench reads 105 mV at tt.

9.2 Neighbouring switch nodes weighted the phase bits unequally
---------------------------------------------------------------

In the first drawn phase array, bottom plates 0.63 um apart coupled about 0.3 fF, so a unit's
weight depended on whether its neighbours were switched. On the extracted core every step
where bit 1 turns on was 0.08 degree too large and the carry into bit 3 too small, and the
largest step at tt rose to 0.85 degree. Each unit is now one drawing, every other unit is
flipped so that a plate has empty field beside it, every gate strap crosses the same select
lines, and a VSS Metal3 lid covers the lines. The array's largest step in its block bench
came back to 1.10 times its mean (1.08 on the schematic).

9.3 Extraction moved the gain trim's phase compensation
-------------------------------------------------------

The unit caps of note 6.4 were sized on the schematic. On the extracted array the I phase
fell by 0.04 degree a gain code at tt and 0.055 at fast_hot, from the units' wiring to
VSS. The caps went from 3 to 3.35 um a side, sized on the extracted array, and the unit
pitch from 4.8 to 5.6 um to keep the TopMetal1 and Metal5 spacing.

10. Tests
=========

10.1 The planted LO polarity fault went stale
---------------------------------------------

The CI run of commit 52514dc failed in the faults check, because the patch that swaps the Q
LO pins still carried the top cell's context lines from before section 6 renamed the
follower-base nets, and patch rejected it. A separate ``signoff run`` of that commit gave
every other row the figures of the design notes. The patch now carries the present context. With it applied to
a copy, ``signoff sim signoff/frisk.toml function --corner tt`` read -43.3 dB of rejection,
so the function rows catch the fault again.

11. Behavioural model and trim
==============================

11.1 A 2 ps time step moved the output rejection
-------------------------------------------------

A 2 ps largest time step in place of 1 ps was tried on the function bench at the three
corners (``signoff sim signoff/frisk.toml function --corner tt,slow_cold,fast_hot``, working
tree of this section). The rejection at the output read 51.32, 45.55 and 46.13 dB against
47.84, 47.10 and 46.67 dB at 1 ps in the CI run of commit 3b35dfc, while the rejection at
net sum stayed within 0.02 dB and the LO tone within 0.4 dB. A tone 47 dB down at the
limiter's fast edges depends on the step, and the rule of 0.2 dB fails, so every bench
keeps 1 ps. The run at tt took 54 s against 69 s, so the step saved little time anyway.

11.2 The sum less Q alone missed the I phase by half a degree
-------------------------------------------------------------

The first characterisation took the I phasor at code 8 as the both-path phasor at net sum
less the Q-alone one, which would have saved the I-alone run. At tt without mismatch it
gave -0.153 dB and 0.963 degrees of I/Q error (``signoff sim`` of a characterisation bench
at tt, this section's working tree, extracted core) against -0.169 dB and 0.474 degrees
from the trim bench (CI run of commit 3b35dfc, extracted core). The quads and the limiter's input load the sum
differently with one path than with two at full swing. The I path is now driven alone at
codes 8, 0 and 15.

11.3 The .ac gain law overstated the step at full drive
--------------------------------------------------------

By .ac at the amplifier output, GTRIM 0 to 15 moves the I path by 2.94 dB at tt (the run
of section 11.2), while the trim bench reads 2.55 dB at net sum with the -10 dBm drive
(CI run of commit 3b35dfc). Both are on the extracted core. The amplifier compresses a
little, more at the higher gains. The model keeps the conductances that .ac gives for
each bit, and its law in dB takes a slope and a bend fitted to the I path alone at codes
0 and 15 (0.87 and a small bend at tt).

11.4 A law additive in dB gave a 0.31 dB gain step
--------------------------------------------------

The first model added a dB weight per gain bit and a delay per phase bit. Fitted at tt
without mismatch (``signoff sim`` of the model bench at tt, this section's working tree,
model fitted to the extracted core) it gave a largest gain step of 0.305 dB (code 7 to 8), a gain step ratio of 2.0
and a gain DNL of 0.79 LSB, and a phase step ratio of 1.62, against 0.190 dB, 1.26 and
1.25 from the trim bench (CI run of commit 3b35dfc). The shunt units add conductance on the attenuator node, not dB,
and the phase steps shrink because each unit adds to one RC product. The gain bits are
now conductances, and the phase trim is an all-pass whose time constant at code 0 is
fitted with the four bits from Q alone at codes 0, 1, 2, 4 and 15 (17.7 ps at tt). The
model bench at tt then reads, on the same transistor runs, a largest gain step of 0.189 dB, ratio 1.22 and DNL 0.11 LSB,
and a largest phase step of 0.784 degrees, ratio 1.25 and DNL 0.13 LSB.

11.5 Run time of the sideband bench
-----------------------------------

Each sample of the sideband bench simulates about 66 ns of the whole macro: the both-path
run (5.7 ns), I alone (9.5 ns), Q alone (15 ns), four or two LO-only runs (2.5 ns each),
the agreement run (9.5 ns) and both band points (10 ns each), besides seconds of .ac and
of the model. Sections 11.1 to 11.3 record three attempts to cut it, each rejected by what
it did to a figure. The CI time stays over its aim of 30 minutes, and the README gives it.

11.6 Limiter products beside the image in the band sweep
--------------------------------------------------------

The first band sweep of the model read each grid point in a 6 ns Blackman-Harris window,
as the transistor band points are read. A sweep of 11 LO by 6 IF points (LO in 0.25 GHz
and IF in 0.1 GHz steps) of the model of tt sample 2, fitted up to its limiter width,
which kept its default, dipped to 44.8 dB at LO 8.75 GHz and IF 1.45 GHz and to 49.9 dB
at 8.5 and 1.05 GHz, between neighbours near 53 dB (sideband bench, this section's working
tree). There the limiter products 2 f_LO - 5 f_IF and 2 f_LO - 7 f_IF stand 50 and 100 MHz
from the unwanted tone, and a 6 ns window cannot hold them apart. Every grid frequency is
now a multiple of 50 MHz and each point is read in a coherent 20 ns record. The same fine
sweep then falls smoothly from 59.5 dB at 11 GHz and 0.95 GHz to 51.7 dB at 8.5 GHz and
1.45 GHz, and the grid of the bench, LO in 0.5 GHz steps by IF at 0.95, 1.2 and 1.45 GHz,
finds the same worst to 0.01 dB.

11.7 One transient for the trim-point runs moved the single-path figures
--------------------------------------------------------------------------

The both-path, I-alone and Q-alone runs of a sample were put into one transient, so that
their 4 ns start would be paid once. Both paths ran at the default code for two records,
then the Q source ramped off over 1 ns and the I code stepped through 8, 0 and 15, then the
I source ramped off, the Q source back on, and the Q code stepped through 8, 0, 1, 2, 4 and
15. Against the separate decks of the same sample (tt sample 1, same netlist and seed,
baseline run of commit 1df1b04 beside a one-off script on this section's working tree,
extracted core), with 2 ns after Q went off and 3 ns after it came back, the I phase at
code 0 against code 8 moved by 0.144 degree and at code 15 by 0.085 degree, the I gain at
code 15 by 0.039 dB, and the Q phase by up to 0.071 degree. With 1 ns and 2 ns the I phase
moved by 1.0 to 1.1 degrees. The tolerances are 0.02 dB and 0.05 degree. When one path
stops, its amplifier's dissipation and its couplings' charge change, and the other path's
phase at the sum follows for several nanoseconds, so the settling that the switch needs is
as long as the start it was meant to save. The trim-point runs stay three decks. The
saving would have been 3 to 5 ns of the sample's 61 to 65 ns.

11.8 A looser relative tolerance saved nothing
-----------------------------------------------

The function bench at tt with reltol 1e-3 in place of 1e-4, both on KLU
(``signoff sim`` on this section's working tree, extracted core), took 92.6 s of ngspice CPU
time against 96.1 s, and its figures moved by 0.011 dB at the output and 0.003 dB at the
sum. The time step stays near the 1 ps cap and the breakpoints of the LO sources' corners
whatever the tolerance, so the tolerance stays at 1e-4, which the SG13G2 MOS models need
to avoid stopping on a too-small step.

11.9 One switch node a bit in the phase array missed the phase rows
-------------------------------------------------------------------

Every MOS finger of an extracted array is a device of the whole-macro transient, and the
two phase arrays hold 140 of the macro's 244 MOS, 72 of them keepers. On a 1.5 ns cut of
one extracted sideband deck on KLU, removing the arrays' keepers saved 19 percent of the CPU
time and removing every MOS of the arrays 29 percent (one-off decks beside each other on
a loaded machine, working tree of note 11.7). A trial array gave the units of bits 1 to 3
one switch node a bit and side, with one single-finger switch and one keeper (w=0.35u
l=1u). Bit 0 and the half cell kept their own units and the dummies only their caps, so
the extracted array went from 70 MOS to 22. Per side the merged nodes carried 4.73, 9.01 and
15.11 fF of wiring (bits 1, 2 and 3) against 3.12, 6.23 and 12.46 fF for the separate units.
Each keeper's gate capacitance weighs on its node (note 6.8), so with one keeper for eight
units bit 3 came out strong, and its switch was widened to 40 um to bring it back.

The trim bench on this array (``signoff sim signoff/frisk.toml trim``, extracted core, trial
working tree) read a largest phase step of 0.825 degree at tt, over the 0.8 limit, and a
phase reach of 3.98 degrees at fast_hot, under the 4 degree limit. The array at code 0
holds less capacitance than before, so bit 0's own step grew, and bit 1's node still
carries the most wiring a unit. The macro keeps the array of note 9.2, and the device
count is left to the rework of the LO path, whose phase trim needs margin first.

11.10 The model's image at the sum was too large under the source error
-----------------------------------------------------------------------

With the limiter width fitted to the transistors' compression from net sum to the output,
and nothing fitted to the output rejections, the model missed the transistors by 2.20 and
2.56 dB at tt samples 1 and 2 and by 2.80 dB at fast_hot samples 1 and 2 (``signoff sim
signoff/frisk.toml sideband`` with two samples at each corner, extracted core, working
tree of note 11.7). The error before any fit, with the model's default width of 10 mV, was
0.88 to 1.62 dB. At every agreement code the model's rejection at the sum was lower than
the transistors', by 0.7 to 2.6 dB, most where the image is smallest. Four attempts were
made, each judged by refitting the model to the saved block measurements of those samples
and comparing it at their agreement codes.

1. The IF paths compress a change of drive. With Q alone, 2 dB less drive moved the Q
   tone at net sum by 1.80 dB and 0.48 degree (tt sample 1), where the model took the full
   2 dB. The gain law already measures that slope, 0.88 at tt, from the I path's code
   steps, so the model now passes each IF input through a cubic whose fundamental grows
   with that slope at the rated drive, and has unit gain there. The error fell to 1.41
   and 1.92 dB at tt and to 2.58 and 2.44 dB at fast_hot. This change is kept, and the CI
   run of commit 9593827 read 0.52 to 2.21 dB over its 18 samples with it.
2. A compressing sum node would explain an image that shrinks when both paths run. The
   wanted tone with both paths equalled the sum of the single-path tones within 0.03 dB at
   all four samples, so the sum node does not compress, and no such term was added.
3. With the limiter replaced by a linear load of its input coupling, its bias resistor
   and 30 fF, both paths with the source error at code 8 read 19.36 dB at the sum against
   19.34 dB with the limiter in place (tt sample 1, one-off decks on its netlist). The
   limiter moves the single-path tones a little but not the both-path figure, so it is not
   the main cause.
4. One path alone gives both sidebands equally at the quads, so the ratio of its wanted
   tone to its image at the sum is the tilt of everything between the quads and the sum.
   The transistors read 1.2 dB there with the limiter or the linear load alike, while the
   model's fixed 10 ps sum pole gave 0.58 dB. Its image with both paths was therefore
   about 0.6 dB too large at any code. The fit now sets the sum pole from the tilt read in
   the single-path runs at code 8, 18 to 24 ps over the samples. Refitted to the saved
   measurements of the 18 samples of the CI run of commit 9593827 and compared at their
   agreement codes, the model then missed by 0.50 to 1.21 dB. This change is kept.

The CI run of commit ae8314c, with both changes, read model_agreement at 0.50 to 1.32 dB
over the 18 samples, worst at fast_hot sample 2, with the model's own choice of agreement
codes. Before any fit of the limiter width the model read 0.67 to 1.82 dB.

11.11 What sets the output after trim, and what moved against the CI run of a22243f
------------------------------------------------------------------------------------

The band runs now read net sum too, and the sideband bench prints the model's rejection
there beside the transistors'. In the CI run of commit ae8314c the transistors' image at
the sum after trim stands 38.1 to 59.7 dB down at the 36 band points, while the model's,
which holds only the I/Q part, stands 44.2 to 64.0 dB down. At 30 of the points the
model's I/Q part lies more than 3 dB under the transistors' image, at 4 within 3 dB, and at
2 more than 3 dB above it. After trim the output figure is therefore set mostly by what the
model does not carry, namely the limiter's load on the sum (note 11.10) and the products
of the limiter and the LO. The limiter then gains 1.4 to 6.9 dB from sum to output. The
model's band figure bounds the I/Q part over the band and does not predict the
transistors' figure beyond about 45 dB.

The same run moved some figures against the CI run of commit a22243f by more than a bench
change may (architecture section 5), each for a change of circuit or model.
model_agreement, now with nothing fitted to it, read 1.32 dB against 1.51 dB (note 11.10).
model_band fell from 50.6 to 48.91 dB (fast_hot sample 2), model_rejection from 46.9 to
46.4 dB, and the largest chosen GTRIM at tt rose from 8 to 9, because the model gained its
drive compression and its fitted sum pole, and its limiter width is now fitted to the
sum-to-output compression, 16.9 to 37.3 mV over the samples. With the couplings of note 4.7 the function bench fell
by 0.37, 0.88 and 0.21 dB at the output and by 0.29 to 0.31 dB at the sum at tt, slow_cold
and fast_hot, against the same bench on the earlier circuit. Every other figure stayed
within the tolerances at net sum and within 1 dB at the output. The per-sample figures of
the a22243f run were not kept, so the comparison is of each row's worst value at each
corner.

12. Trim fitted at full drive
=============================

The sideband bench now takes each sample's trim laws from .ac at the array nodes and
their full-drive scale, the cross terms and the I/Q error at code 8 from one transient
with both paths running. The notes below record what that change found.

12.1 The model's image at the default code did not follow from its own fit
---------------------------------------------------------------------------

The earlier fit made the model reproduce the I/Q error of the two wanted tones, each
path driven alone, and the procedure then trimmed the model's image with both paths
running. For fast_hot sample 3 the procedure's log put the model's unwanted tone at code
8/8 13.9 dB above its level at 8/10, while the wanted-tone error was only -0.01 dB and
-0.33 degree. The earlier bench was rerun on fast_hot samples 1 to 3 (``signoff sim
signoff/frisk.toml sideband --corner fast_hot --samples 3`` on commit 205ed75) and the
fitted models were read with one-off scripts.

One path's wanted tone carries its LO phase less its IF phase, while its image carries
the sum of both. The fit matched only the shape of the IF ratio across the band, taken
relative to 1.2 GHz, and its two first-order sections have no phase offset of their own,
so the model's IF phase difference at 1.2 GHz sat 0.27 to 0.51 degree away from the .ac
reading. The Q LO advance then took up that difference so that the wanted tones still
matched, which moved the image null by twice the model's IF phase difference. For sample
3 the model's IF ratio stood at +0.364 degree, so its image saw -0.331 - 2 x 0.364 =
-1.059 degree at code 8/8, which the runs confirmed to 0.002 degree, and code 8/10 left
+0.17 degree. That predicts 15.2 dB between the two codes at the sum, 15.0 dB was read
there and 13.9 dB at the output. The transistors' own image error at 8/8 was +0.03
degree, so the code chosen on the model cost them 24 dB at the trim point. In samples 1
and 2 the same relation held, with model image errors of +0.60 and -0.28 degree against
the transistors' +0.23 and -0.99 degree. The .ac reading itself was not the transistors'
effective IF split either, which stood 0.16 to 0.31 degree under it, so matching the
.ac centre value would not have cured it.

The fix is to fit the error that the image sees. The stepped transient reads the image
over the wanted tone at net sum with both paths running, and dividing it by the image
over the wanted tone of I alone leaves the I/Q ratio that the image cancels (note 12.2).
The model's offsets at code 8 are corrected until its own image, split the same way,
matches. The sideband bench prints the model's output rejection at code 8/8 beside the
transistors' untrimmed figure (model_untrimmed_db), and reads the transistors at the trim
point with the chosen code (trim_point_db), which the own row trim_point_rejection holds
at 45 dB or more.

12.2 The I path's image over wanted tone depends on what else runs
------------------------------------------------------------------

The split divides by I's image over wanted tone from the I-alone window. The same ratio
can also be read inside the both-path run from the change that the gain steps make at
the sum, because a gain code moves only the I path. Without mismatch the two readings
differ by 3.7 degrees at tt and 6.6 degrees at slow_cold, and the ratio of Q read from the
phase steps differs again, by 5 to 6 degrees between codes 0 and 15 (model bench decks,
``signoff sim signoff/frisk.toml model`` at each corner on this section's working tree).
Run alone with its code stepped, I's image also turns by 1.16 and -0.86 degrees at gain
codes 0 and 15 while its wanted tone turns by -0.09 and +0.16 degree, so the ratio
follows the drive level, which the limiter's input loads nonlinearly (note 11.10).

Such a rotation turns the error vector of every code by the same angle, so the image's
null, where the split reads exactly 1, does not move with it, and the code-8 error moved
by 0.17 degree and 0.01 dB between the two readings at tt sample 2. The cross terms
read at codes 0 and 15 do move with it, by about 0.02 degree of I phase per gain code for
each degree of rotation. The bench keeps the I-alone window that the plan gives for the
rotation, and the model's cross terms are the ones that the image sees with that window.

12.3 The trims are less orthogonal with both paths running
----------------------------------------------------------

With both paths running, the phase code moves the Q gain that the image sees by 0.036 dB
a code at slow_cold, 0.026 at tt and 0.017 at fast_hot (the model bench's model_phase_cross_db,
CI run of commit 45f9c17), against 0.014 dB or less read with Q alone by the trim bench. A one-off run at slow_cold without mismatch stepped each path
alone through the codes at the trim point (decks built by ``characterise.stepped_deck``
on the model bench's netlist, this section's working tree). With I alone, the Q phase
code moved I's wanted tone at the sum by +0.49 and -0.48 degree at codes 0 and 15 and its
image by -0.10 and +0.06 dB. With Q alone, codes 0 and 15 moved Q's image by 0.4 degree
and up to 0.07 dB more than its wanted tone. Both quads drive the same sum node, and a
passive quad couples its two sidebands through the impedances that it translates, so the
Q LO's timing reaches the I path and each sideband differently. The single-path trim rows
cannot see it, because they step the phase code with Q alone and the gain code with I
alone.

The same netlist stepped through the corners of the code square with both paths
(8/8, 0/0, 15/0, 0/15 and 15/15) read I/Q gain errors of +1.021 and -1.492 dB at phase
code 0 and +1.487 and -0.938 dB at phase code 15, so the gain reach over the square with
both paths is 0.938 dB at slow_cold against 1.228 dB at phase code 8. In the frame that
makes the cross terms smallest it reads 0.957 dB. Re-centring the gain code cannot help,
because the two short sides add up to 1.96 dB. The model now carries these cross terms,
and model_gain_reach reads 0.972 dB at slow_cold (model bench, CI run of commit 45f9c17),
under its 1 dB. The row stands in signoff/pending. The locked gain_trim_range,
read with one path driven, is met. The cure belongs to the rework of the phase trim,
whose cross term must be budgeted with both paths running.

12.4 An all-pass does not follow the trim node across the band
---------------------------------------------------------------

The phase law comes from .ac at the Q follower bases over every code at 8.5, 9.6 and 11
GHz, scaled to the full-drive steps at codes 0 and 15. The trim node is an RC node whose
phase step is omega R dC / (1 + x^2), while the model's trim is an all-pass, whose steps
shrink differently with frequency. Fitted to 9.6 GHz alone, the all-pass missed the
band's ends by up to 0.53 degree at codes 0 and 15 (tt sample 2 of the first runs on this
section's working tree). Fitted to all three frequencies at once it misses by at most
0.19 degree over every code and frequency and by 0.07 degree over codes 5 to 11, which
the bench prints as fit_phase_law_miss_deg. The fit uses all three.

12.5 The single-path gain runs did not bring the agreement back
---------------------------------------------------------------

Judged with nothing fitted to it, model_agreement read worse with the full-drive laws than
with the earlier fit at 11 of the 18 CI samples, although its worst figure fell from 1.32 to
1.29 dB. The plan's answer was to bring the single-path gain runs back at codes 0 and 15.
That was tried offline. The earlier bench was rerun on all 18 samples (``signoff sim
signoff/frisk.toml sideband --corner tt,slow_cold,fast_hot`` on commit 205ed75, the same
draws), and each sample's model was refitted from this section's measurements with the
gain law's scale, bend and I phase per bit taken from the earlier run's I alone at codes
0 and 15 instead, then judged at the sample's own agreement codes with its transistor
results (one-off script over the saved records of ``signoff sim`` at each corner on this
section's working tree). The refit reproduced the bench's own figure to 0.001 dB where
nothing was changed. The table below gives model_agreement in dB for the earlier fit, for
the full-drive laws, and for the full-drive laws with the single-path gain runs.

.. list-table::
   :header-rows: 1
   :widths: 20 12 22 22 24

   * - Corner
     - Sample
     - Earlier fit
     - Full-drive laws
     - Single-path gain runs
   * - tt
     - 1
     - 0.90
     - 0.83
     - 1.12
   * - tt
     - 2
     - 0.99
     - 0.70
     - 0.54
   * - tt
     - 3
     - 0.78
     - 0.80
     - 1.06
   * - tt
     - 4
     - 0.69
     - 0.88
     - 1.06
   * - tt
     - 5
     - 0.76
     - 0.86
     - 1.15
   * - tt
     - 6
     - 0.63
     - 0.93
     - 1.16
   * - slow_cold
     - 1
     - 0.90
     - 0.61
     - 0.90
   * - slow_cold
     - 2
     - 1.00
     - 0.41
     - 0.60
   * - slow_cold
     - 3
     - 0.67
     - 0.69
     - 0.96
   * - slow_cold
     - 4
     - 0.50
     - 0.75
     - 0.95
   * - slow_cold
     - 5
     - 0.65
     - 0.76
     - 1.06
   * - slow_cold
     - 6
     - 0.75
     - 0.28
     - 0.12
   * - fast_hot
     - 1
     - 0.78
     - 1.01
     - 1.17
   * - fast_hot
     - 2
     - 1.32
     - 1.25
     - 1.50
   * - fast_hot
     - 3
     - 1.08
     - 1.04
     - 1.17
   * - fast_hot
     - 4
     - 0.78
     - 1.17
     - 1.33
   * - fast_hot
     - 5
     - 1.01
     - 1.09
     - 1.25
   * - fast_hot
     - 6
     - 0.74
     - 1.29
     - 1.42

The single-path gain runs made the agreement worse at 16 of the 18 samples and its worst
figure 1.50 dB, so they were not brought back. Taking the Q gain per phase code from Q
alone instead raised model_gain_reach at slow_cold to 1.072 dB and worsened the agreement
at every fast_hot sample, to 1.32 to 1.58 dB, and the earlier fit's better figures at some
samples come in part from its phase law, which Q alone fitted at code 4, where agreement
codes are judged.

12.6 Chosen codes before and after
----------------------------------

The table below gives each CI sample's chosen code with the earlier fit and with the
full-drive fit, the transistors' output rejection at the trim point (27 C, 2.5 V, LO 9.6
GHz, IF 1.2 GHz, both paths) with each code, and the worst band point after trim. The
earlier codes and their band points come from the earlier bench rerun on commit 205ed75
(note 12.5), and their trim-point figures from one transistor deck a sample on that run's
netlists, whose fingerprints matched the sample's to 0.001 uV. The later ones come from
``signoff sim signoff/frisk.toml sideband`` at each corner on this section's working tree.
All figures are from the extracted core, in dB.

.. list-table::
   :header-rows: 1
   :widths: 12 8 10 10 12 10 12 13 13

   * - Corner
     - Sample
     - At 8/8
     - Earlier code
     - Trim point
     - New code
     - Trim point
     - Earlier band
     - New band
   * - tt
     - 1
     - 59.9
     - 8/7
     - 47.7
     - 8/8
     - 59.9
     - 47.5
     - 53.0
   * - tt
     - 2
     - 37.1
     - 6/9
     - 46.8
     - 6/9
     - 46.8
     - 48.8
     - 48.8
   * - tt
     - 3
     - 53.1
     - 9/10
     - 45.5
     - 8/8
     - 53.1
     - 44.1
     - 52.5
   * - tt
     - 4
     - 40.8
     - 7/6
     - 54.1
     - 7/6
     - 54.1
     - 50.9
     - 50.9
   * - tt
     - 5
     - 49.9
     - 8/7
     - 54.4
     - 8/7
     - 54.4
     - 54.2
     - 54.2
   * - tt
     - 6
     - 45.6
     - 7/8
     - 49.5
     - 7/6
     - 50.0
     - 49.1
     - 48.6
   * - slow_cold
     - 1
     - 56.0
     - 8/7
     - 46.5
     - 8/8
     - 56.0
     - 46.0
     - 53.5
   * - slow_cold
     - 2
     - 37.6
     - 6/9
     - 48.2
     - 6/9
     - 48.2
     - 47.0
     - 47.0
   * - slow_cold
     - 3
     - 50.1
     - 9/10
     - 47.0
     - 9/9
     - 56.3
     - 43.8
     - 51.3
   * - slow_cold
     - 4
     - 40.5
     - 7/6
     - 50.9
     - 8/6
     - 46.1
     - 50.7
     - 45.6
   * - slow_cold
     - 5
     - 49.2
     - 8/7
     - 52.2
     - 8/7
     - 52.2
     - 57.4
     - 57.4
   * - slow_cold
     - 6
     - 45.8
     - 7/8
     - 50.9
     - 7/7
     - 61.4
     - 49.8
     - 62.2
   * - fast_hot
     - 1
     - 50.1
     - 7/8
     - 52.7
     - 8/8
     - 50.1
     - 53.7
     - 50.6
   * - fast_hot
     - 2
     - 36.7
     - 6/9
     - 47.9
     - 5/9
     - 51.0
     - 49.1
     - 52.5
   * - fast_hot
     - 3
     - 66.3
     - 8/10
     - 43.6
     - 8/8
     - 66.4
     - 44.3
     - 57.8
   * - fast_hot
     - 4
     - 39.8
     - 7/6
     - 51.0
     - 6/5
     - 51.1
     - 48.8
     - 55.4
   * - fast_hot
     - 5
     - 48.4
     - 8/7
     - 51.0
     - 8/7
     - 51.0
     - 51.1
     - 51.1
   * - fast_hot
     - 6
     - 43.4
     - 7/9
     - 43.6
     - 7/6
     - 48.9
     - 44.0
     - 49.9

The earlier fit cost five balanced samples 3 to 23 dB at the trim point, and the new one
keeps four of them at 8/8 and slow_cold sample 3 at 9/9. The worst trim-point figure
rises from 43.6 to 46.1 dB and the worst band point after trim from 43.8 to 45.6 dB.
slow_cold sample 4 moved from 7/6 to 8/6 and lost 4.8 dB at the trim point and 5.2 dB at
the band points, fast_hot sample 1 moved from 7/8 to 8/8 and lost 2.5 and 3.1 dB, and
tt sample 6 lost 0.6 dB at the band points. Every one of them still meets the own row of
45 dB at the trim point.

12.7 Run time in F
------------------

The plan gave each sideband sample about 10 F, its 53 ns of whole-macro transient at the
function deck's own rate. The CI run of commit a323cf1 took 297 F and that of commit
45f9c17, with the same benches and equal figures, 280 F, the sideband bench 206 and 196 F,
11.4 and 10.9 F a sample. Their F was 44.1 and 52.5 s. F is itself one deck under load. On
an idle machine after the first run, the function deck took 34.6 s and the trim-point
deck of tt sample 2, the same deck with mismatch and its chosen code, 35.2 s, while the
six trim-point decks of tt took 44 to 60 s in that run, with eight simulations on eight
cores. Every deck thus takes 1.3 to 1.7 times its idle time, and a run's total in F moves
by as much as F's own share of that spread.

One further cut was tried. The decks that read only ratios of tones (I alone, the
agreement codes, the gain_law bench) were started 1 ns earlier, since what is left of the
couplings' start moves both tones alike. On tt sample 2, slow_cold sample 5 and fast_hot
sample 2 of the first run (one-off decks on their netlists), I's rotation moved by 0.042
to 0.054 degree and the agreement runs' rejection at the sum by up to 0.025 dB, at or over
the tolerances of 0.05 degree and 0.02 dB, for about 4 percent of the sideband's time, so
the starts stay at 4 ns. With the attempts of notes 11.1 to 11.3 and 11.7 to 11.9, the run
stays over its budget, and ci_run_time stands in the pending list.

12.8 The chosen code and the agreement codes in one run
--------------------------------------------------------

The trim-point read with the chosen code paid a 4 ns start of its own for two IF periods.
It now opens the agreement run. The chosen code is read in the same window as the stepped
run's default code, then the known source error turns on over 1 ns together with the first
agreement code, and the agreement codes follow 1 ns later, each after 1 ns of settling as
before. The run is 12.2 ns against 14.2 ns for the two decks. The stimulus holds the
source error from the start when its switch time terr is negative, as every other deck
has it. Substituted values in its B source are bracketed, because ngspice reads
``1 + -0.5*x`` there as ``1 + 0.5*x`` (found by a one-off deck, and the stimulus test
fails without the brackets).

On tt sample 1 and fast_hot sample 2 of the CI run of commit 45f9c17 (one-off decks on
their netlists, this section's working tree), the chosen code read the same rejection
as its own deck to every printed digit at the output and the sum. The agreement codes
moved by at most 0.017 dB at the sum and 0.046 dB at the output. With the agreement codes
straight after the 1 ns turn-on the first of them moved by 0.07 dB at the sum, over the
tolerance, so the extra nanosecond stays.

The chosen code must then be known before the agreement run, whose compression set the
limiter width that the procedure ran with. The procedure now runs on the model with the
width fitted to the compression of the stepped run's four code steps, the only output
reading of the characterisation. Refitted so from the saved records of all 18 CI samples
of commit 45f9c17 (one-off script), the procedure chose the same code at every sample,
while the default width of 10 mV would have moved tt sample 4 from 7/6 to 7/5. The judged
model keeps the width fitted to the agreement codes' own compression. Judged with the
stepped run's width instead, model_agreement would have read up to 2.81 dB (fast_hot
sample 2), because the model's one limiter width does not hold from 25 dB of image down
to 15 dB. The bench prints both widths (trim_vlim_mv, vlim_mv).

The band sweep with the default LO shape was dropped. Its figure was printed only, and its
effect on the band figure is recorded in the README from the CI run of commit 45f9c17.
The bench keeps the refitted shape's figures lo_shape_ps and lo_shift_deg.

In the CI run of commit f573478 a sample simulates 50 ns against 52 ns, and the sideband
bench took 145.4 CPU-minutes against 171.1 in that of commit 45f9c17. In F it took 198.4
against 195.5, because F itself fell from 52.5 to 44.0 s. The function deck ran at 7.7 s a
simulated nanosecond while the model bench's stepped deck of tt ran at 8.9 s beside it, so
F read the machine lighter loaded than the decks it divides. Run one after another on the
otherwise idle machine after that run, the function deck of tt took 38.9 to 57.9 s with
this LO buffer (five runs) and 39.7 to 67.3 s with the earlier one (three runs). One
reading of F can thus be off by about a quarter either way, and the two buffers' cost
could not be told apart. The CI run of commit d66150c, with the same decks and every
figure equal, took 202.1 CPU-minutes and, with F = 35.8 s, 339 F. The chosen codes moved at
5 of the 18 samples, because the LO buffer of note 12.9 changed in the same run, and
trim_point_rejection reads 46.6 dB at worst against 46.1 dB.

12.9 The LO follower and pair pass less of the trim node's amplitude
--------------------------------------------------------------------

Note 12.3 left the gain reach over the code square with both paths at 0.938 dB on the
transistors at slow_cold without mismatch (27 C, 2.5 V), and model_gain_reach at 0.972
dB, under the row's 1 dB. One-off decks on the model bench's slow_cold netlist (working
tree of note 12.8) took the phase code's effect apart. With codes 8/8 held, an ideal delay
of the Q LO pins equal to the Q phase that codes 0 and 15 give moved the Q gain that the
image sees by +0.092 and -0.070 dB, against +0.257 and -0.254 dB for the codes themselves.
A change of the Q LO pins' amplitude equal to the trim node's own at codes 0 and 15
(+0.62 and -0.58 dB) moved it by +0.175 and -0.186 dB. Delay and amplitude together give
the codes' figure within 0.01 dB, so about two thirds of the cross term is the trim node's
amplitude and one third the LO timing through the shared sum node. The follower passed the
amplitude change slightly enlarged, because with one finger and a 2 mA sink it swings from
1.3 to 3.1 mA into high injection. The CML pair passed about 0.4 dB a dB, its current
taking 22 ps to switch, and the quads turned 0.72 dB of gate amplitude into each dB of Q
gain.

Three sizes were tried on the same decks, with the tail, loads and couplings unchanged.

.. list-table::
   :header-rows: 1
   :widths: 30 16 18 18 18

   * - Follower and pair fingers
     - Gain reach, square
     - Q gain a phase code
     - Phase a code, against the first row
     - Largest phase step, tt
   * - 1 and 4 (before)
     - 0.938 dB
     - 0.034 dB
     - 0.805 degree
     - 0.783 degree
   * - 2 and 4
     - 0.987 dB
     - 0.029 dB
     - -0.15 percent
     - not run
   * - 2 and 8
     - 1.039 dB
     - 0.023 dB
     - +3.19 percent
     - not run
   * - 2 and 5
     - 1.013 dB
     - 0.026 dB
     - +1.08 percent
     - not run
   * - 2 and 6 (kept)
     - 1.027 dB
     - 0.025 dB
     - +1.97 percent
     - 0.791 degree
   * - 2 and 7
     - 1.035 dB
     - 0.024 dB
     - +2.65 percent
     - not run

A pair that limits harder passes less amplitude, but it also turns what it passes into
phase in the direction of the trim, so the phase step grows with it. Two fingers for the
follower cost no phase. The pair keeps six fingers, the largest count whose phase step
stays under 2 percent above the earlier one. On the trim bench's own sessions on the tt and
fast_hot netlists without mismatch, the largest phase step at tt reads 0.791 degree
against the locked 0.8, the phase reach at fast_hot 4.078 degrees against 4 (4.074 before)
and the largest gain step at tt 0.193 dB against 0.2 (0.191 before). The supply current
rises by 0.17 mA. The phase step keeps only 0.01 degree of margin, which the rework of the
phase trim must restore.

On the macro's benches (``signoff sim`` on commit 0a17705) model_gain_reach reads 1.060 dB
at slow_cold and the model's Q gain per phase code 0.027 dB, against 0.972 and 0.036 dB.
The trim bench at slow_cold reads 0.036 degree of I phase per gain code against 0.033.
``make corners`` was rerun on the same tree (doc/corners.rst). At slow_hot the gain reach
over the code square now reads 1.035 dB and the Q gain per phase code 0.018 dB, both met,
against 0.943 and 0.028 dB. The I phase per gain code rose at the slow crossings, to 0.043
degree at slow_hot and 0.0404 with IBIAS at 110 uA, against the own row's 0.04, and to
0.085 at mos ff with res and cap wcs. The trim bench with the earlier LO buffer (one-off
run of ``sweeps/corners.toml`` on a copy of the same tree) read 0.0401 and 0.0396 degree at
the first two, so slow_hot already missed and the earlier record, which printed only the
worst crossing, did not list it. All three stand in the pending list for the rework of the
gain array's compensation.

The trim budgets of the plan add up only together, so the change was read against the whole
table. The figures below are the worst over the locked corners in the CI runs of commits
45f9c17 and f573478 on the extracted arrays, and those of ``make corners`` where named.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Budget
     - Plan
     - Before
     - After
   * - Gain reach over the code square, both paths, slow_cold without mismatch
     - at least 1.03 dB
     - 0.938 dB
     - 1.027 dB
   * - Gain reach, one path driven (gain_trim_range)
     - at least 1.03 dB
     - 1.157 dB
     - 1.194 dB
   * - Phase reach over the code square (phase_trim_range, fast_hot)
     - at least 4.1 degrees
     - 4.074 degrees
     - 4.078 degrees
   * - Largest gain step at tt
     - at most 0.19 dB
     - 0.191 dB
     - 0.193 dB
   * - Largest phase step at tt
     - at most 0.78 degree
     - 0.783 degree
     - 0.791 degree
   * - I phase per gain code, locked corners (make corners)
     - at most 0.04 degree
     - 0.033 (0.083) degree
     - 0.036 (0.085) degree
   * - Q gain per phase code, Q alone, locked corners (make corners)
     - at most 0.02 dB
     - 0.014 (0.028) dB
     - 0.008 (0.018) dB
   * - Largest over smallest step at tt, gain and phase
     - 1.35 and 1.1
     - 1.260 and 1.253
     - 1.267 and 1.266
   * - Mean phase step at fast_hot over tt
     - at least 0.88
     - 0.836
     - 0.834

The phase array's block bench copies lo_buffer's follower by hand, and it kept one finger
after the change, so its row judged the array on a trim node that the macro no longer
has. The first CI start on the new buffer was stopped for it, and the bench's follower
now has two fingers as well (commit f573478).

Every row that met its budget still does, and the reaches gained. The two largest steps,
the phase step ratio and the fast_hot phase step, which already missed their budgets while
meeting the locked limits, lost a little more. The mismatch record was not rerun.

13. Trim read on the image tone
===============================

The locked limits read the trim rows on the unwanted sideband of each path alone at net
sum, so that gain, phase, reach and step are those of the I/Q error that the image sees.
The notes below record what the change of reading found.

13.1 The trim bench read the wanted tone
----------------------------------------

The trim bench took each path's wanted tone (f_LO - f_IF) at net sum. A phase code also
turns Q's two sidebands apart, because the trim node's amplitude moves with the code and
the quads turn gate amplitude into IF-side phase, and the wanted tone then under-reads the
step that the image sees. On the extracted tt netlist the first phase step read 0.790
degree on the wanted tone and 0.855 degree on the image (``signoff sim signoff/frisk.toml
trim --corner tt`` with the image reading and the single reference session of note 13.2). The bench now
fits both tones in every window and takes the I/Q error as minus I's image over Q's,
given as I against Q like the wanted-tone ratio before it. The cross terms keep their
definition on the wanted tone of each path alone, and the bench prints them on the image
tone as well. The model bench reads its own trim figures the same way.

Two rows of the project's own, gain_range_slow_hot and phase_range_slow_hot, run the trim
bench on the extracted arrays at slow_cold's corners with the temperature at 125 C, which
is ss with every passive and the HBT at wcs, 125 C and 2.375 V. Sign-off had run the trim
bench only at the three locked corners, and make corners runs that crossing on the
schematic alone, so neither had seen the gain reach there, 0.971 dB on the image tone in
the CI run of commit 6f4f4f8.

13.2 One reference session corrected both paths' drift
------------------------------------------------------

Stepped in one session, the image's first phase step at tt read 0.855 degree, against
0.830 degree for runs of one code each from rest, which need no drift correction because
every window opens at the same time. One-off decks on the extracted tt netlist of the run
of note 13.1, each path stepped through codes 0, 1 and 2, read 0.855, 0.848 and 0.846
degree with 1, 2 and 4 ns of settling a code, so settling was not the cause. The drift
correction was. The one reference session drove I alone, and Q's image drifts unlike I's
(0.082 degree over the first two windows against 0.060). With a reference session of Q
alone, the stepped session read 0.833 degree at 1 ns and 0.829 at 4 ns, and the wanted
tone 0.782 against 0.781 from rest. Each path now has its own reference session. The
trim bench runs four sessions a corner against three, and with the slow, hot crossing of
note 13.1 its share of a CI run grows by about 19 F, to about 52 F.

13.3 The trim node's amplitude set the first step and the Q gain
----------------------------------------------------------------

The phase array's block bench, extended by one-off decks to read the array's admittance
and the trim node's amplitude, showed both faults to come from the node's amplitude. At
tt the array held 41.0 fF at code 0 and 93.0 fF at code 15, the node's amplitude fell by
0.87 dB over the codes (1.23 dB at ss, wcs and 125 C), and the steps shrank from 0.789 to
0.654 degree. A phase that falls behind by omega R C loses amplitude as it goes, and each
closed switch adds the loss of its on-resistance. The steps shrink with the amplitude, so
the first step sets the limit while the last steps set the reach. What is left of the
amplitude change passes the follower and the CML pair and moves the Q gain that the image
sees, which took the gain reach at ss, 125 C and 2.375 V under 1 dB.

Each open unit hangs its cap on a switch node held by a keeper. The keeper is a long
device of 11.6 k at tt, so the open unit is nearly lossless. The attempts tried a short
keeper (w=0.5u l=0.45u, 3.6 k at tt and 5.4 k at ss and 125 C), which makes the open unit
lossy, so that a unit that closes takes conductance off the node as it adds capacitance
and gives back about half of the amplitude that its capacitance takes. In the block bench
the node's amplitude then moved 0.38 dB over the codes at tt (0.90 at ss and 125 C) and
the steps shrank 1.08 times instead of 1.21. The loss lowered the LO swing at the follower
bases by 0.36 dB at code 8 and 0.63 dB at code 0. A still stronger keeper flattened the
node further, but the pair then limited less and passed more of what was left, so the Q
gain per degree of trim rose again.

The attempts below ran on the schematic through the trim bench, the first five with the
single reference session of note 13.2, on the three conditions that set the rows (largest
phase step at tt, phase reach over the code square at fast_hot, gain reach over the code
square at ss, 125 C and 2.375 V).

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Array
     - Phase step, tt
     - Phase reach, fast_hot
     - Gain reach, slow and hot
   * - Long keeper, 1.97 um units (before)
     - 0.840 degree
     - 4.022 degrees
     - 1.002 dB
   * - Keeper 0.5u by 0.45u, 2.01 um units
     - 0.744 degree
     - 3.829 degrees
     - 1.027 dB
   * - Switch in two fingers, keeper 0.5u by 0.45u, 1.93 um units
     - 0.719 degree
     - 3.792 degrees
     - not run
   * - Switch in two fingers, keeper 0.8u by 0.45u, 2.17 um units
     - not run
     - 4.114 degrees
     - 1.019 dB
   * - Keeper 0.8u by 0.45u, 2.2 um units
     - not run
     - 3.972 degrees
     - 1.009 dB
   * - Keeper 1u by 0.45u, 2.3 um units
     - not run
     - 3.899 degrees
     - 1.003 dB
   * - Keeper 0.5u by 0.45u, 2.05 um units, 1.7 um half pair (two references)
     - 0.763 degree
     - 4.207 degrees
     - 1.011 dB

The phase reach over the code square is set at GTRIM 0 on one side and GTRIM 15 on the
other, because a gain code turns the I phase that the image sees by about 0.09 degree a
code at fast_hot on the schematic, more towards GTRIM 0 than towards 15. With the steps
now nearly even, the half pair that puts balance between codes 7 and 8 left the short
side 0.36 degree shorter than the other in the second attempt. The last attempt therefore
drew the half unit's two cells at 1.7 um where the units were 2.05 um, which moved balance
towards code 8 by about 0.3 LSB and evened the two sides. The switch in two fingers, which
halves its drain junction, gave the least Q gain per degree (0.0225 dB against 0.0245) but
the widest spread of the step over the corners, and it would have meant a new drawing of
every unit, so the last attempt kept one finger.

The attempt's units were then trimmed from 2.05 to 2.03 um, so that the extracted step
keeps half of the schematic's margin under the plan's 0.78 degree. On the extracted arrays
(``signoff sim signoff/frisk.toml trim`` on the working tree of commit 643a1a7) it read a
largest phase step of 0.775 degree at tt, a phase reach over the code square of 4.396
degrees at fast_hot and a gain reach over the code square of 0.994 dB at ss, 125 C and
2.375 V, against 0.833 degree (0.855 with one reference session), 4.259 degrees and 0.971
dB for the array of note 9.2 in the CI run of commit 6f4f4f8. On the schematic its phase reach at fast_hot read 4.118
degrees. The extracted switch nodes carry 1.6 fF of wiring each, which the schematic does
not, and the Q gain per degree of trim at ss, 125 C and 2.375 V was 0.030 dB there against
0.025 on the schematic.

Read against the whole budget table of the plan, the attempt gave the figures below,
extracted and on the image tone. The array of note 9.2 is read in the CI run of commit
6f4f4f8, and the attempt in the runs named above.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Budget
     - Plan
     - Array of note 9.2
     - Attempt
   * - Gain reach over the code square, one path driven, ss at 125 C and 2.375 V
     - at least 1.03 dB
     - 0.971 dB
     - 0.994 dB
   * - Phase reach over the code square, fast_hot
     - at least 4.1 degrees
     - 4.259 degrees
     - 4.396 degrees
   * - Largest gain step at tt
     - at most 0.19 dB
     - 0.195 dB
     - 0.195 dB
   * - Largest phase step at tt
     - at most 0.78 degree
     - 0.833 degree
     - 0.775 degree
   * - I phase per gain code, wanted tone, tt and fast_hot
     - at most 0.04 degree
     - 0.026 degree
     - 0.026 degree
   * - Q gain per phase code, wanted tone, ss at 125 C and 2.375 V
     - at most 0.02 dB
     - 0.022 dB
     - 0.019 dB
   * - Largest over smallest step at tt, gain and phase
     - 1.35 and 1.1
     - 1.269 and 1.219
     - 1.268 and 1.094
   * - Mean phase step at fast_hot over tt
     - at least 0.88
     - 0.822
     - 0.858

Two runs then showed the attempt to break rows that the array of note 9.2 meets. make
corners on its schematic read the phase reach over the code square at 3.41 degrees at
fast_cold (ff with every passive at bcs, 2.625 V, -40 C), where the record of note 12.9
read at least 4.26 degrees at every crossing, and a one-off run of the trim bench at the
supply and temperature crossings that make corners leaves out read 3.54 degrees at ff,
bcs, 2.375 V and -40 C and 3.99 degrees at tt, 2.625 V and -40 C. The short keeper
conducts most when fast and cold (2.5 k at ff and -40 C, against 3.6 k at tt and 5.4 k
at ss and 125 C), and there it takes the most capacitance from each unit. In the block
bench the mean step at ff and -40 C fell from 0.679 to 0.594 degree, and the node's
amplitude rose over the codes instead of falling. The sideband bench on its extracted
core at tt (``signoff sim signoff/frisk.toml sideband --corner tt --samples 2``, with the
2.05 um units) read trim_point_rejection at 44.8 dB for sample 2, under the own row's
45 dB, against 46.6 dB in the CI run of commit f573478. That miss was not traced.

The attempt was therefore left out, and the array of note 9.2 stays. phase_trim_step
and gain_range_slow_hot stand in the pending list with that array's figures, 0.833 degree
and 0.971 dB, after the attempts above. A loss that offsets the node's amplitude must not
grow when fast and cold, which a MOS keeper's does, and note 12.9 found about a third of
the Q gain's cross term at slow_cold to be the Q LO's timing through the shared summing
node, which no change of the array removes.

14. Model agreement with the model fixed before the run
=======================================================

model_agreement compared the model's output rejection with the transistors' at three
agreement codes after fitting the model's limiter width to the transistors' compression
from net sum to the output at those same codes, so the limiter's share of the judged
figure came from the judged run. The row now judges the model that the procedure runs
on, with every parameter fixed before the agreement run, and an own row,
model_agreement_fixed, states that condition.

14.1 The width of the stepped run did not hold at the agreement codes
---------------------------------------------------------------------

With the width fitted to the stepped run's four code steps, the model that the procedure
ran on missed the transistors by up to 2.07 dB at tt and 2.98 dB at fast_hot, recomputed
from the saved records of ``signoff sim signoff/frisk.toml sideband`` at each corner on
commit e624f77 (one-off script), and by up to 1.39 dB at slow_cold in the bench itself on
commit 2fe376f. Design note 12.8 put the cause in the shape of the model's limiter, a
single tanh width that does not hold from 25 dB of image down to 15 dB.

14.2 The limiter limits hard; the quads' third-harmonic band set the compression
---------------------------------------------------------------------------------

The limiter alone, driven from 175 ohm a side with the wanted tone at 100 mV peak
differential and the image 10 to 35 dB under it, gained 6.0 to 6.4 dB of rejection at every
level (one-off deck with the header of fast_hot sample 5), as a hard limiter does, while in
the macro it gained 4.2 to 4.5 dB at 23 to 28 dB of image at the sum (stepped run of the
same sample). Driven with the macro's own sum waveform, recorded in the stepped run, the
limiter alone gained 4.5 to 4.7 dB, so what set the compression rode on the sum.

Net sum carries the quads' third-harmonic band: 3 f_LO + f_IF at about 20 dB under the
wanted tone, and its image 3 f_LO - f_IF, which cancels with the I/Q error at the third
harmonic as the image does at the fundamental, at 36 dB under it for a phase code of 0 or
15 and 44 dB for a gain code of 0 or 15. The limiter's gain pulses at each zero crossing
of the wanted tone, so it mixes 3 f_LO - f_IF down to f_LO + f_IF as strongly as it passes
the image itself. Resynthesised from the record's spectrum, the wanted tone and image alone
gained 6.3 dB; with 3 f_LO - f_IF added, 4.5 dB at a phase code, and at a gain code
f_LO - 3 f_IF and the rest of the third-harmonic band took it to 4.6 dB. A phase code moves
the third-harmonic error three times as far as the fundamental's, as a delay does (the Q
gate's third harmonic turned 16.7 degrees from PTRIM 8 to 0 against 5.65 degrees at
the fundamental), so the gain in rejection depends on the code and on the error's kind, not
on the image's level.

The model's LO passed its trim all-pass as a rounded square, which moved the switching's
third harmonic about as far as its fundamental, and its sum kept 3 f_LO + f_IF 7 dB under
the transistors'. A soft limiter width made up for that on average. At the follower
bases, where the trim acts, the transistors' LO is nearly sinusoidal, its third harmonic
40 dB under the fundamental at tt, slow_cold and fast_hot (one-off LO deck of sample 1).

14.3 The model's quads, sum and limiter
---------------------------------------

The model now carries what the transistors do. Its LO passes four poles of 20 ps, which
put the trim node's third harmonic 40.7 dB down, so the all-passes move it as a delay would.
Each quad switches where its LO crosses zero, and the Q advance turns the LO before it
switches. Two poles between the quads and the limiter input are fitted to the tilt between
I's sidebands and to 3 f_LO + f_IF against the wanted tone in the stepped run's first
window. The limiter takes its width, input pole and output pole from a deck of the limiter
alone (datasheet section 7), which adds a 3 f_LO - f_IF tone to the image windows. The
fit reads the model's phase at each code where its quads switch, from the model's own LO
equations over one period in Python, and a test holds the compiled model to it within 0.05
degree. The stepped-run width fit and the width fitted to the agreement runs were removed.

Six attempts are recorded. Figures marked offline were recomputed from the saved
transistor records of the runs of note 14.1 at their agreement codes, the model refitted
to each sample's saved characterisation.

1. A hard limiter of 1 to 5 mV, as the limiter alone reads, on the old sum: up to 1.92 dB
   at tt and 2.22 dB at fast_hot, offline. The limiter's shape was not the cause.
2. Quads that switch and two sum poles, with the LO's two poles of 10 ps: 0.98, 1.54 and
   1.45 dB at tt, fast_hot and slow_cold offline, but the fit still read the all-pass's
   phase, and the model's phase law missed the stepped codes by up to 14 times its
   allowance. Reading the phase where the quads switch brought that to 3.7, and the
   agreement to 0.93, 1.69 and 1.23 dB.
3. The all-pass on a square-ish LO is no delay. With tau_t at 15 ps, the change of
   quadrature from 8.5 to 11 GHz, which passes zero where tau_l_q equals tau_l_i, rose
   again beyond it, to 2.3 degrees at 8 ps and 8.2 at 10 ps, so the LO shape fit had two
   roots. Four poles of 20 ps made it monotonic.
4. With those, a 1 ps time step moved a phase code's turn of the switching by up to 0.11
   degree against the fit's reading (0.18 with a switching width of 20 mV), 0.04 at 0.5 ps
   and 0.001 at 0.25 ps. Model runs now step 0.25 ps.
5. With the Q advance applied after the switching, the procedure on the model landed two
   gain codes from the sum's best in 2 of the 10 cases of its test. Applied before, on the
   sinusoidal LO, it lands within one code in all 10, and fast_hot offline went from 1.93
   to 1.73 dB.
6. The sideband bench at fast_hot on that model read 1.50 to 2.82 dB at five samples, and
   at sample 2 the agreement codes it drew put the transistors at 30.6 dB, outside the
   window, so the sample gave no figure. At codes 12/0 its gain in rejection was 2.5 dB
   against 4.7 (sample 1). The limiter alone turned a 3 f_LO - f_IF tone 20 dB down into an image 29.2
   dB down, the model's limiter 26.3 dB: the limiter's first stage passes less at 27.6 GHz
   than at 10.8. The limiter's input pole, fitted to that reading, is kept.

On the kept model, ``signoff sim signoff/frisk.toml sideband`` at each corner on the
working tree committed with this note read model_agreement at 0.56 to 1.08 dB at tt, 0.61
to 0.83 dB at slow_cold and 0.83 to 1.38 dB at fast_hot, against 0.96, 0.81 and 1.27 dB
with the width fitted to the judged runs in the CI run of commit f573478. The limiter deck
read a gain in rejection of 6.24 to 6.51 dB, and the model's limiter met its readings
within 0.04 dB at every sample, with widths of 4.8 to 5.5 mV, input poles of 4.5 to 8.6 ps
and output poles of 3.4 to 4.4 ps.
It draws mismatch of its own; six draws at fast_hot spread its gain in rejection by 0.03
dB and its third-band reading by 0.3 dB. The model bench (``signoff sim signoff/frisk.toml
model gain_law``) read model_gain_dnl at 0.135 LSB and model_rejection at 46.5 dB, against
0.137 LSB and 47.2 dB in the CI run of commit f573478, and model_phase_dnl at 0.100 LSB,
model_gain_reach at 1.060 dB and model_phase_reach at 4.83 degrees, against 0.109 LSB,
1.060 dB and 4.82 degrees in that of commit 6f4f4f8.

The model chose other codes at 4 of the 6 samples at tt and at fast_hot. The worst
trim_point_rejection read 46.58 dB at tt as before, 47.07 dB at slow_cold against 47.1,
and 46.13 dB at fast_hot against 47.96 (sample 2, now 6/8 against 5/8), over the own row's
45 dB. The worst model_band read 50.9, 51.7 and 49.9 dB.

A sample's sideband run now takes about 11 percent more ngspice CPU time, 6 s of it for
the limiter deck and about 23 s for the model runs at the finer step: the 18 samples took
110.1 CPU-minutes against 98.9, run one after another on the same machine, about 20 F at
the F of the CI run of commit 26e93a5 (32.7 s). That run read every figure above equal,
and its sideband bench took 192.7 F and its model bench 13.5 F.

* ----------------------------------------------------------------------------
* stimulus.inc  Ports of FRISK driven as on the chip
* ----------------------------------------------------------------------------
* The deck sets flo, fif, ion, qon, qgain, qlag and terr, and writes the
* trim-pin sources VG3..VG0 and VP3..VP0, static or stepped, before this file.
* The path enables and trim pins are sources, so that a trim search can change
* them without reloading the circuit and redrawing its mismatch.

.param tramp   = 1n
.param vemf    = 0.2
.param alo     = 0.15
.param tlo     = {1/flo}
.param tedge   = {20p/0.6}
.param tquart  = {0.25/fif + qlag/(360*fif)}
.param tqstart = {terr < 0 ? tquart : 0.25/fif}

* supplies
Vdd   VDD  0 {vdd}
Vdet  VDET 0 {vdd}
Ibias VDD IBIAS {ibias}

* IF, -10 dBm available from 50 ohm, raised-cosine start
* Q is I delayed by a quarter period, so it lags by 90 degrees. Its gain and
* lag error (qgain, qlag) hold from the start when terr is negative, and
* otherwise turn on over tramp from terr. Substituted values are bracketed,
* because ngspice reads "1 + -0.5*x" in a B source as 1 + 0.5*x.
VION ION 0 {ion}
VQON QON 0 {qon}
BIFI SIFI 0 V = v(ION)*{vemf} * (time < {tramp} ? 0.5*(1 - cos(pi*time/{tramp})) : 1)
+   * sin(2*pi*{fif}*time)
BIFQ SIFQ 0 V = v(QON)*{vemf}
+   * (1 + ({qgain - 1})*(time < {terr} ? 0 : (time < {terr + tramp}
+   ? 0.5*(1 - cos(pi*(time - {terr})/{tramp})) : 1)))
+   * (time < {tqstart} ? 0 : (time < {tqstart + tramp}
+   ? 0.5*(1 - cos(pi*(time - {tqstart})/{tramp})) : 1))
+   * sin(2*pi*{fif}*(time - {0.25/fif}) - ({qlag*pi/180})*(time < {terr} ? 0
+   : (time < {terr + tramp} ? 0.5*(1 - cos(pi*(time - {terr})/{tramp})) : 1)))
RIFI SIFI IFI 50
RIFQ SIFQ IFQ 50

* LO, 0.6 Vpp differential trapezoids with 20 ps 20-80 % edges, from mid level
* Each PWL repeats one period and the Q pair waits a quarter period at mid level.
VLOIP SLOIP 0 PWL(0 0 {tedge/2} {alo} {tlo/2-tedge/2} {alo} {tlo/2+tedge/2} {-alo}
+   {tlo-tedge/2} {-alo} {tlo} 0) r=0
VLOIN SLOIN 0 PWL(0 0 {tedge/2} {-alo} {tlo/2-tedge/2} {-alo} {tlo/2+tedge/2} {alo}
+   {tlo-tedge/2} {alo} {tlo} 0) r=0
VLOQP SLOQP 0 PWL(0 0 {tedge/2} {alo} {tlo/2-tedge/2} {alo} {tlo/2+tedge/2} {-alo}
+   {tlo-tedge/2} {-alo} {tlo} 0) r=0 td={tlo/4}
VLOQN SLOQN 0 PWL(0 0 {tedge/2} {-alo} {tlo/2-tedge/2} {-alo} {tlo/2+tedge/2} {alo}
+   {tlo-tedge/2} {alo} {tlo} 0) r=0 td={tlo/4}
RLOIP SLOIP LOIP 50
RLOIN SLOIN LOIN 50
RLOQP SLOQP LOQP 50
RLOQN SLOQN LOQN 50

* trim pins from 50 ohm
RG3 SG3 GTRIM3 50
RG2 SG2 GTRIM2 50
RG1 SG1 GTRIM1 50
RG0 SG0 GTRIM0 50
RP3 SP3 PTRIM3 50
RP2 SP2 PTRIM2 50
RP1 SP1 PTRIM1 50
RP0 SP0 PTRIM0 50

* macro and its load
XDUT IFI IFQ LOIP LOIN LOQP LOQN GTRIM3 GTRIM2 GTRIM1 GTRIM0
+ PTRIM3 PTRIM2 PTRIM1 PTRIM0 IBIAS OUTP OUTN VDD 0 frisk
XDET OUTP OUTN VDET 0 detector

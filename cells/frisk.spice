* ----------------------------------------------------------------------------
* frisk.spice  FRISK top cell, SSB upconverter with I/Q trim
* ----------------------------------------------------------------------------
.subckt frisk IFI IFQ LOIP LOIN LOQP LOQN GTRIM3 GTRIM2 GTRIM1 GTRIM0
+ PTRIM3 PTRIM2 PTRIM1 PTRIM0 IBIAS OUTP OUTN VDD VSS

* bias
XBIAS IBIAS NB VCH VG VDD VSS bias

* I path, gain trimmed
XPADI IFI VDD VSS if_pad
XAMPI IFI TI FIP FIN NB VDD VSS if_amp
XGTI  TI GTRIM3 GTRIM2 GTRIM1 GTRIM0 VDD VSS gain_trim

* Q path, gain array fixed at code 7 with the half cell on
XPADQ IFQ VDD VSS if_pad
XAMPQ IFQ TQ FQP FQN NB VDD VSS if_amp
XGTQ  TQ VSS VDD VDD VDD VDD VSS gain_trim

* I LO, phase array fixed at code 8 with the half cell off
XLOI LOIP LOIN MIP MIN AIP AIN VG NB VDD VSS lo_buffer
XPTI AIP AIN VDD VSS VSS VSS VSS VDD VSS phase_trim

* Q LO, phase trimmed
XLOQ LOQP LOQN MQP MQN AQP AQN VG NB VDD VSS lo_buffer
XPTQ AQP AQN PTRIM3 PTRIM2 PTRIM1 PTRIM0 VDD VDD VSS phase_trim

* quads and sum
XMIX FIP FIN FQP FQN MIP MIN MQP MQN SUMP SUMN VCH VSS mixer

* limiter
XLIM SUMP SUMN OUTP OUTN NB VDD VSS limiter

* wire loads, estimates before layout
* The I and Q runs are drawn alike, so each pair of nets carries the same estimate.
XWTI  TI VSS cparasitic c=10f
XWTQ  TQ VSS cparasitic c=10f
XWFIP FIP VSS cparasitic c=20f
XWFIN FIN VSS cparasitic c=20f
XWFQP FQP VSS cparasitic c=20f
XWFQN FQN VSS cparasitic c=20f
XWAIP AIP VSS cparasitic c=5f
XWAIN AIN VSS cparasitic c=5f
XWAQP AQP VSS cparasitic c=5f
XWAQN AQN VSS cparasitic c=5f
XWMIP MIP VSS cparasitic c=10f
XWMIN MIN VSS cparasitic c=10f
XWMQP MQP VSS cparasitic c=10f
XWMQN MQN VSS cparasitic c=10f
XWSP  SUMP VSS cparasitic c=10f
XWSN  SUMN VSS cparasitic c=10f
XWOP  OUTP VSS cparasitic c=5f
XWON  OUTN VSS cparasitic c=5f
XWNB  NB VSS cparasitic c=50f
.ends frisk

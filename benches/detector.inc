* ----------------------------------------------------------------------------
* detector.inc  CML detector load for the limiter output
* ----------------------------------------------------------------------------
.subckt detector OUTP OUTN VDD VSS

* wire from the limiter to the detector, 30 fF per side (estimate)
XCW1  OUTP VSS cparasitic c=30f
XCW2  OUTN VSS cparasitic c=30f

* tail reference, about 100 uA
XRR   VDD  NR   VSS rppd w=1u l=61.3u        ; 16 k
XMR   NR   NR   VSS VSS sg13_hv_nmos w=10u l=0.5u ng=2

* A diode-connected npn13G2 above each pair's loads holds the off collector
* one Vbe below VDD, so it tracks the bases over temperature. Loads straight
* from VDD would put 1.9 V across the off device at 2.625 V and -40 C, and a
* shared resistor saturates the pair at 125 C.

* first input pair, 3 mA
XQD1  VDD  VDD  T1  VSS npn13G2 Nx=4
XRL1  T1   D1N  VSS rppd w=4u l=0.73u        ; 65 ohm
XRL2  T1   D1P  VSS rppd w=4u l=0.73u
XQ1   D1N  OUTP E1  VSS npn13G2 Nx=2
XQ2   D1P  OUTN E1  VSS npn13G2 Nx=2
XMT1  E1   NR   VSS VSS sg13_hv_nmos w=300u l=0.5u ng=60

* second input pair, 3 mA
XQD2  VDD  VDD  T2  VSS npn13G2 Nx=4
XRL3  T2   D2N  VSS rppd w=4u l=0.73u        ; 65 ohm
XRL4  T2   D2P  VSS rppd w=4u l=0.73u
XQ3   D2N  OUTP E2  VSS npn13G2 Nx=2
XQ4   D2P  OUTN E2  VSS npn13G2 Nx=2
XMT2  E2   NR   VSS VSS sg13_hv_nmos w=300u l=0.5u ng=60

.ends detector

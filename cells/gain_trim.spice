* ----------------------------------------------------------------------------
* gain_trim.spice  4-bit switched-rppd gain trim
* ----------------------------------------------------------------------------
.subckt gain_trim LP LN B3 B2 B1 B0 H VDD VSS

* Each unit is split around its switch, so the switch sits at the differential
* virtual ground. The switch carries about half the unit resistance to keep the
* rppd short, because an open unit still loads the collector through its rppd
* capacitance. Bits 1 to 3 are drawn 2, 4 and 6 % over binary, as the simulated
* weights required.

* half cell
XRH1   LP  H1  VSS rppd w=0.5u l=19.4u
XMH    H1  H   H2  VDD sg13_hv_pmos w=0.525u l=1.2u ng=1
XRH2   H2  LN  VSS rppd w=0.5u l=19.4u

* bit 0
XR01   LP  N01 VSS rppd w=0.5u l=19.4u
XM0    N01 B0  N02 VDD sg13_hv_pmos w=0.525u l=0.45u ng=1
XR02   N02 LN  VSS rppd w=0.5u l=19.4u

* bit 1
XR11   LP  N11 VSS rppd w=1.02u l=19.4u
XM1    N11 B1  N12 VDD sg13_hv_pmos w=1.07u l=0.45u ng=1
XR12   N12 LN  VSS rppd w=1.02u l=19.4u

* bit 2
XR21   LP  N21 VSS rppd w=2.08u l=19.4u
XM2    N21 B2  N22 VDD sg13_hv_pmos w=2.18u l=0.45u ng=1
XR22   N22 LN  VSS rppd w=2.08u l=19.4u

* bit 3
XR31   LP  N31 VSS rppd w=4.23u l=19.4u
XM3    N31 B3  N32 VDD sg13_hv_pmos w=4.44u l=0.45u ng=1
XR32   N32 LN  VSS rppd w=4.23u l=19.4u
.ends gain_trim

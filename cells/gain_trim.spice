* ----------------------------------------------------------------------------
* gain_trim.spice  4-bit switched-rppd gain trim, shunt on the attenuator node
* ----------------------------------------------------------------------------
.subckt gain_trim T B3 B2 B1 B0 H VSS

* Every unit is an rppd, a cap_cmim across it and an sg13_hv nmos to VSS. The
* switch carries about a fifth of the unit, so its spread over the corners moves
* the LSB little. The cap gives each unit the small phase lead that cancels the
* phase slope of the attenuator into the amplifier's capacitive input.
* A bit at VDD closes its switches and lowers the gain.

* bit 0
XR0    T     N0    VSS rppd w=0.5u l=3.25u  ; 2.3 k with its switch, about 0.16 dB at the sum
XC0    T     N0    cap_cmim w=3.35u l=3.35u      ; 17 fF, phase lead of the unit
XM0    N0    B0    VSS VSS sg13_hv_nmos w=4u l=0.45u ng=1 ; about 500 ohm on, Vgs is the full VDD

* bit 1
XR1A   T     N1A   VSS rppd w=0.5u l=3.25u
XC1A   T     N1A   cap_cmim w=3.35u l=3.35u
XM1A   N1A   B1    VSS VSS sg13_hv_nmos w=4u l=0.45u ng=1
XR1B   T     N1B   VSS rppd w=0.5u l=3.25u
XC1B   T     N1B   cap_cmim w=3.35u l=3.35u
XM1B   N1B   B1    VSS VSS sg13_hv_nmos w=4u l=0.45u ng=1

* bit 2
XR2A   T     N2A   VSS rppd w=0.5u l=3.25u
XC2A   T     N2A   cap_cmim w=3.35u l=3.35u
XM2A   N2A   B2    VSS VSS sg13_hv_nmos w=4u l=0.45u ng=1
XR2B   T     N2B   VSS rppd w=0.5u l=3.25u
XC2B   T     N2B   cap_cmim w=3.35u l=3.35u
XM2B   N2B   B2    VSS VSS sg13_hv_nmos w=4u l=0.45u ng=1
XR2C   T     N2C   VSS rppd w=0.5u l=3.25u
XC2C   T     N2C   cap_cmim w=3.35u l=3.35u
XM2C   N2C   B2    VSS VSS sg13_hv_nmos w=4u l=0.45u ng=1
XR2D   T     N2D   VSS rppd w=0.5u l=3.25u
XC2D   T     N2D   cap_cmim w=3.35u l=3.35u
XM2D   N2D   B2    VSS VSS sg13_hv_nmos w=4u l=0.45u ng=1

* bit 3
XR3A   T     N3A   VSS rppd w=0.5u l=3.25u
XC3A   T     N3A   cap_cmim w=3.35u l=3.35u
XM3A   N3A   B3    VSS VSS sg13_hv_nmos w=4u l=0.45u ng=1
XR3B   T     N3B   VSS rppd w=0.5u l=3.25u
XC3B   T     N3B   cap_cmim w=3.35u l=3.35u
XM3B   N3B   B3    VSS VSS sg13_hv_nmos w=4u l=0.45u ng=1
XR3C   T     N3C   VSS rppd w=0.5u l=3.25u
XC3C   T     N3C   cap_cmim w=3.35u l=3.35u
XM3C   N3C   B3    VSS VSS sg13_hv_nmos w=4u l=0.45u ng=1
XR3D   T     N3D   VSS rppd w=0.5u l=3.25u
XC3D   T     N3D   cap_cmim w=3.35u l=3.35u
XM3D   N3D   B3    VSS VSS sg13_hv_nmos w=4u l=0.45u ng=1
XR3E   T     N3E   VSS rppd w=0.5u l=3.25u
XC3E   T     N3E   cap_cmim w=3.35u l=3.35u
XM3E   N3E   B3    VSS VSS sg13_hv_nmos w=4u l=0.45u ng=1
XR3F   T     N3F   VSS rppd w=0.5u l=3.25u
XC3F   T     N3F   cap_cmim w=3.35u l=3.35u
XM3F   N3F   B3    VSS VSS sg13_hv_nmos w=4u l=0.45u ng=1
XR3G   T     N3G   VSS rppd w=0.5u l=3.25u
XC3G   T     N3G   cap_cmim w=3.35u l=3.35u
XM3G   N3G   B3    VSS VSS sg13_hv_nmos w=4u l=0.45u ng=1
XR3H   T     N3H   VSS rppd w=0.5u l=3.25u
XC3H   T     N3H   cap_cmim w=3.35u l=3.35u
XM3H   N3H   B3    VSS VSS sg13_hv_nmos w=4u l=0.45u ng=1

* half unit, two units in series on one gate
XRHA   T     NHA   VSS rppd w=0.5u l=3.25u
XCHA   T     NHA   cap_cmim w=3.35u l=3.35u
XMHA   NHA   H     MH    VSS sg13_hv_nmos w=4u l=0.45u ng=1
XRHB   MH    NHB   VSS rppd w=0.5u l=3.25u
XCHB   MH    NHB   cap_cmim w=3.35u l=3.35u
XMHB   NHB   H     VSS   VSS sg13_hv_nmos w=4u l=0.45u ng=1
.ends gain_trim

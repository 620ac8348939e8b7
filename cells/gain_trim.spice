* ----------------------------------------------------------------------------
* gain_trim.spice  4-bit switched-rppd gain trim
* ----------------------------------------------------------------------------
.subckt gain_trim LP LN B3 B2 B1 B0 H VDD VSS

* Each unit is split around its switch, so the switch sits at the differential
* virtual ground. The switch carries about half the unit resistance to keep the
* rppd short, because an open unit still loads the collector through its rppd
* capacitance. Bits 1 to 3 are drawn 2, 4 and 6 % over binary, as the simulated
* weights required. Every unit is 1.38 times the block bench's size, because the
* mixer compresses the slope that the summing node sees.

* half cell
XRH1   LP  H1  VSS rppd w=0.689u l=19.4u              ; half unit, 0.5 LSB across the load
XMH    H1  H   H2  VDD sg13_hv_pmos w=0.724u l=1.2u ng=1 ; long channel, its on resistance is part of the unit
XRH2   H2  LN  VSS rppd w=0.689u l=19.4u

* bit 0
XR01   LP  N01 VSS rppd w=0.689u l=19.4u              ; one LSB, about 0.16 dB at the sum
XM0    N01 B0  N02 VDD sg13_hv_pmos w=0.724u l=0.45u ng=1 ; carries about half the unit resistance
XR02   N02 LN  VSS rppd w=0.689u l=19.4u

* bit 1
XR11A  LP  N11 VSS rppd w=0.7049u l=19.4u             ; 2 units of 0.7049u, each its own draw
XR11B  LP  N11 VSS rppd w=0.7049u l=19.4u
XM1    N11 B1  N12 VDD sg13_hv_pmos w=1.473u l=0.45u ng=1       ; switches scale with their bit
XR12A  N12 LN  VSS rppd w=0.7049u l=19.4u
XR12B  N12 LN  VSS rppd w=0.7049u l=19.4u

* bit 2
XR21A  LP  N21 VSS rppd w=0.7155u l=19.4u             ; 4 units of 0.7155u, each its own draw
XR21B  LP  N21 VSS rppd w=0.7155u l=19.4u
XR21C  LP  N21 VSS rppd w=0.7155u l=19.4u
XR21D  LP  N21 VSS rppd w=0.7155u l=19.4u
XM2    N21 B2  N22 VDD sg13_hv_pmos w=3u l=0.45u ng=1
XR22A  N22 LN  VSS rppd w=0.7155u l=19.4u
XR22B  N22 LN  VSS rppd w=0.7155u l=19.4u
XR22C  N22 LN  VSS rppd w=0.7155u l=19.4u
XR22D  N22 LN  VSS rppd w=0.7155u l=19.4u

* bit 3
XR31A  LP  N31 VSS rppd w=0.7288u l=19.4u            ; 8 units of 0.7288u, each its own draw
XR31B  LP  N31 VSS rppd w=0.7288u l=19.4u
XR31C  LP  N31 VSS rppd w=0.7288u l=19.4u
XR31D  LP  N31 VSS rppd w=0.7288u l=19.4u
XR31E  LP  N31 VSS rppd w=0.7288u l=19.4u
XR31F  LP  N31 VSS rppd w=0.7288u l=19.4u
XR31G  LP  N31 VSS rppd w=0.7288u l=19.4u
XR31H  LP  N31 VSS rppd w=0.7288u l=19.4u
XM3    N31 B3  N32 VDD sg13_hv_pmos w=6.116u l=0.45u ng=1
XR32A  N32 LN  VSS rppd w=0.7288u l=19.4u
XR32B  N32 LN  VSS rppd w=0.7288u l=19.4u
XR32C  N32 LN  VSS rppd w=0.7288u l=19.4u
XR32D  N32 LN  VSS rppd w=0.7288u l=19.4u
XR32E  N32 LN  VSS rppd w=0.7288u l=19.4u
XR32F  N32 LN  VSS rppd w=0.7288u l=19.4u
XR32G  N32 LN  VSS rppd w=0.7288u l=19.4u
XR32H  N32 LN  VSS rppd w=0.7288u l=19.4u
.ends gain_trim

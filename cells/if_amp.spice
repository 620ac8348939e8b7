* ----------------------------------------------------------------------------
* if_amp.spice  IF amplifier with input attenuator, single-ended to differential
* ----------------------------------------------------------------------------
.subckt if_amp IN T OUTP OUTN NB VDD VSS

* input attenuator
* The gain trim shunts node T to VSS. T sits at 0 V, so the trim switches see
* full gate drive, and both its source and its load are nearly real, so the
* trim moves the gain and not the phase.
XRS    IN  T   VSS rppd w=10u l=1u           ; 33 ohm, with the pad's 28 ohm the attenuator's source
XCC    BI  T   cap_cmim w=18.3u l=18.3u     ; 0.5 pF, 0.76 ns with the 1.5 k base bias

* base bias
XRB    VDD VB  VSS rppd w=1u l=23u           ; 0.7 V below VDD, tracks the load drop
XMB    VB  NB  VSS VSS sg13_hv_nmos w=10u l=0.5u ng=2
XCB    VB  VSS cap_cmim w=26u l=26u         ; 1 pF, reference base at AC ground
XRI    VB  BI  VSS rppd w=1u l=5.7u          ; 1.5 k

* input pair
XQ1    LN  BI  E1  VSS npn13G2 Nx=2         ; 1.5 mA each, below peak fT current for cold Vbe
XQ2    LP  VB  E2  VSS npn13G2 Nx=2
XRE1   E1  TAIL VSS rppd w=10u l=3.9u        ; 110 ohm
XRE2   E2  TAIL VSS rppd w=10u l=3.9u
XMT    TAIL NB VSS VSS sg13_hv_nmos w=300u l=0.5u ng=60   ; 3 mA

* loads
XRC1   VDD LN  VSS rppd w=4u l=6.5u          ; 440 ohm
XRC2   VDD LP  VSS rppd w=4u l=6.5u

* followers
* The shared collector resistor drops 0.5 V to hold follower Vce under 1.35 V when cold.
XRF    VDD FC  VSS rppd w=10u l=6.6u         ; 180 ohm at 2.8 mA
XQ3    FC  LP  OUTP VSS npn13G2 Nx=2
XQ4    FC  LN  OUTN VSS npn13G2 Nx=2
XMF1   OUTP NB VSS VSS sg13_hv_nmos w=140u l=0.5u ng=28   ; 1.4 mA
XMF2   OUTN NB VSS VSS sg13_hv_nmos w=140u l=0.5u ng=28
.ends if_amp

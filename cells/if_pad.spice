* ----------------------------------------------------------------------------
* if_pad.spice  IF bond pad, clamps, termination and coupling
* ----------------------------------------------------------------------------
.subckt if_pad PAD OUT VDD VSS

* pad capacitance, estimate
XCPAD  PAD VSS cparasitic c=100f

* grounded-gate clamps
XMCL   PAD VSS VSS VSS sg13_hv_nmos w=20u l=0.6u ng=4
XMCH   VDD PAD PAD VSS sg13_hv_nmos w=20u l=0.6u ng=4

* termination
XRT    PAD VSS VSS rppd w=20u l=3.7u        ; 52 ohm, centres the input on 50 ohm

* coupling
* The bottom plate sits on the pad, where its substrate capacitance is harmless.
XCC    OUT PAD cap_cmim w=18.3u l=18.3u     ; 0.5 pF, 0.76 ns with the 1.5 k base bias
.ends if_pad

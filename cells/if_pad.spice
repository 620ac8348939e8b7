* ----------------------------------------------------------------------------
* if_pad.spice  IF bond pad, clamps and termination
* ----------------------------------------------------------------------------
.subckt if_pad PAD VDD VSS

* pad capacitance, estimate
XCPAD  PAD VSS cparasitic c=100f

* grounded-gate clamps
XMCL   PAD VSS VSS VSS sg13_hv_nmos w=20u l=0.6u ng=4
XMCH   VDD PAD PAD VSS sg13_hv_nmos w=20u l=0.6u ng=4

* termination
* The amplifier's input attenuator hangs about 250 ohm on the pad as well, so
* the termination sits above 50 ohm to centre the match at the middle codes.
XRT    PAD VSS VSS rppd w=20u l=5u          ; 68 ohm
.ends if_pad
